* pa_ota: two-stage Miller OTA of cielo-span's replica bias loop.
*
* The loop (pa_top): inp = rep_d, inn = vref, out = vg. rep_d above vref means
* the replica draws less than M x I_b, so the OTA raises vg (the replica's gate,
* and through pa_bias's RC, hold switch and Rb the main gate). Gain inp -> out is
* positive: inp up -> o1 down -> o2 up -> out up.
*
* ibias: 10 uA flows in (I_0/2 from pa_bias, the untrimmed reference, so that
* the output limit below, I_0 x R, does not move with the trim code) and meets
* the NMOS diode xmb. Static current from vdd, tt: about 386 uA (tail 5, PMOS
* bias 10, limit reference 10, second stage 42, follower 320).
*
* Stages and why:
* - First stage: NMOS pair W 8 L 16 at 2.3 uA a side, strong inversion (Vov
*   about 0.4 V), so gm1 is only 14.5 uS at tt: the replica after the OTA adds
*   a gain of gm(replica) x R1 = 39 mS x 0.585 kohm = 23 (the 6-unit, 3 mA
*   replica; 26 mS and 15 with 4 units), and the loop's crossover is
*   gm1 x 23 x 0.8 / (2 pi Cc). 128 um2 a device keeps the pair's
*   offset at 1.3 mV sigma; the PMOS mirror (W 12 L 6, W/L 2, gm 17.5 uS, so
*   gm3/gm1 = 1.2) adds about 2.5 mV. 25 tt_mm samples of the whole bias: OTA
*   offset 2.7 mV sigma = 0.24% of the replica current (then R1 1.17 kohm and
*   a 1 mA replica; the ratio is the same with 0.585 kohm and 2 mA; with the
*   3 mA replica, R1 x I_rep is 1.5 times that, so about 0.15%).
*   Mirror pole gm3 / C(d2) = 17.5 uS / 0.25 pF: 11 MHz (its zero at 22 MHz).
*   The input common mode is vref, 1.1-1.2 V below vdd (1.82-2.41 V): the tail
*   keeps 0.4 V at ss, -40 C, 3.0 V.
* - Second stage: PMOS common source xm6 (W 32 L 1, 42 uA, gm 344 uS; 213 uS
*   with xmlim in triode as its source resistance) into the sink xm7 (4 x ibias).
*   Cc 11.4 pF (9 MIM of 25 x 25 um) from o2 to o1 through Rz 6.8 kohm
*   (> 1/gm6, 4.7 kohm): the zero sits in the left half plane near 6.5 MHz.
*   Cc and Rz - 1/gm6 follow the replica's gm: with the 4-unit replica Cc was
*   7.6 pF with Rz 7.9 kohm; the 6-unit replica at those values left 50.2 deg
*   at ff, -40 C (crossover 8.9 MHz), Cc 1.5 times with the zero kept 58.9
*   deg (6.9 MHz; the feed's larger cascode on rep_d, p4 below), and with
*   that cascode halved a unit (pa_bias) 63.9 deg.
*   Cc was 15.2 pF with Rz 5.9 kohm (crossover 1.3 MHz at tt): the loop then
*   took 100-120 ns to recover from the disturbance a tone start gives it (the
*   main gate's charge, vcas), and the output power was still moving 270 ns
*   after the tone started (design notes). Halving Cc with Rz 6.6 kohm left
*   57.6 deg at ff, -40 C; 9.7 kohm gave 76 deg but a zero at 4 MHz whose
*   doublet slowed the recovery again; 7.9 kohm keeps 68 deg.
* - Output follower xmf (NMOS, 320 uA): isolates the Miller node o2 from vg's
*   load (the replica gate, and the 0.53 kohm + 7.3 pF + Rb branch to the main
*   gate, which would otherwise take the second stage's gain away above 1 MHz).
*   320 uA, not 20: its output resistance, about 0.3 kohm, is the path by
*   which the main gate's charge returns when a tone starts (pa_bias, gate
*   feed), and the replica on vg sees that charge times this resistance; the
*   loop integrates it and takes its own 60-100 ns to recover. At 20 uA
*   (3 kohm) and at 80 uA the output power still moved 0.01 dB 100-300 ns
*   after a tone started at ff, 85 C; at 320 uA 0.003 dB (design review V1, W1).
*
* Poles of the replica loop (tt, code 23, stage released), with the devices
* that set them:
*   p1   ~1 kHz   o1: R(o1) 19 Mohm x Cc x (1 + A2) (xm2/xm4 output resistance,
*                 xcc, second-stage gain 65); loop gain at 1 kHz 63 dB
*   fc   3.4 MHz  crossover (tt): gm(xm1) x 23 x 0.8 / (2 pi 11.4 pF), lifted
*                 by the zero below
*   z1   ~6.5 MHz LHP zero of xrz/xcc (Rz - 1/gm6 = 2.1 kohm)
*   p2   11 MHz   first-stage mirror xm3/xm4 (zero at 22 MHz)
*   p3   ~110 MHz o2: gm6 / C(o2) (xm6, xm7, the clamp xmcl)
*   p4   rep_d: R1 x C(rep_d), 0.585 kohm x (pa_bias: the feed cascode
*                 xmf2, W 8 a unit, and the replica's six cascode drains);
*                 110 MHz with 2.6 pF at 4 units and a W 16 cascode, not
*                 measured again since
*   p5   ~70 MHz  vg: gm(xmf) / (C(vg) + Cf through Rf), 0.3 kohm x 7.3 pF
* Phase margin (benches/loop.sp, codes 0, 23 and 63, pa_core extracted):
* 70.1-94.7 deg over the five corners (least at ff, 85 C; clean-clone CI of
* 3ec640d, with pa_bias's faster line lb); 63.9 deg at ff, -40 C before that.
*
* Output limit (design review R8): out <= 1.4 V at every corner and at power-up.
* The pull-up is bounded twice. xmlim (gate from the PMOS diode xmpd at 10 uA)
* lets the second stage source at most about 160 uA. o2 is clamped by the PMOS
* xmcl (own n-well, body = o2) at vkn = vlim + Vgs(xmfd), where xmfd copies the
* follower at the follower's current density; vlim = (I_a - I_r) x Rlim =
* 7.5 uA x 137 kohm, and since I_a, I_r are copies of I_0 = Vgs/R0 the limit is
* a resistor ratio times the reference's Vgs, about 1.0 V. Then
* out = o2 - Vgs(xmf) <= vlim + (Vgs(xmfd) - Vgs(xmf)). Measured with the input
* forced high, from a 1 us supply ramp: out 1.02-1.09 V at the five corners;
* the loop needs at most 0.85 V (ss, -40 C, code 63).
* Without ibias everything here is off and out is pulled to gnd by nothing but
* leakage (the main gate is held by pa_bias in that state).
*
* Junction areas: multi-finger devices as in pa_core: ad = 0.145 W,
* as = 0.145 W + 0.29 W/nf, pd = W + 0.29 nf, ps = W + 2 W/nf + 0.29 nf.
* Estimated wire loads: plain capacitors to gnd, marked as such.
*
* Ports: inp, inn inputs; out (vg); vdd; gnd; ibias (10 uA in).
.subckt pa_ota inp inn out vdd gnd ibias

* ---- bias: 10 uA diode; tail 5 uA; PMOS bias 10 uA ----
xmb ibias ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=0.58 as=1.74 pd=4.29 ps=12.29
xm5 tail ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29
xmpn pbn ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=0.58 as=1.74 pd=4.29 ps=12.29
xmpd pbn pbn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=0.58 as=1.74 pd=4.29 ps=12.29

* ---- first stage: long-channel NMOS pair, PMOS mirror (diode on the inn side) ----
xm1 o1 inp tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=1.16 as=3.48 pd=8.29 ps=24.29
xm2 d2 inn tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 nf=1 ad=1.16 as=3.48 pd=8.29 ps=24.29
xm3 d2 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58
xm4 o1 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58

* ---- second stage: xmlim bounds the pull-up (16 x xmpd, saturates near 160 uA) ----
xmlim sl pbn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.32
xm6 o2 o1 sl vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.16
xm7 o2 ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=32.58
* Miller capacitor 7.6 pF with its nulling resistor 7.9 kohm (w 1, l 22)
* Rz 6.8 kohm
xrz o1 oz gnd sky130_fd_pr__res_high_po w=1 l=18.7
xcc oz o2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=9

* ---- output follower, 320 uA (1 uA/um, the density xmfd copies) ----
xmf vdd o2 out gnd sky130_fd_pr__nfet_g5v0d10v5 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.28
xmfs out ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.64 ps=148.64

* ---- limit of o2 at vlim + Vgs(follower copy) ----
* I_a = 10 uA from xmva; I_r = 2.5 uA through xmrd into xmri; Rlim 137 kohm
xmva vkn pbn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=0.58 as=1.74 pd=4.29 ps=12.29
xmfd vkn vkn vlim gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
xrl vlim gnd gnd sky130_fd_pr__res_high_po w=1 l=420
xmrd vcl vcl vkn vkn sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29
xmri vcl ibias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29
* the clamp: 64 x xmrd, takes 160 uA at o2 = vkn
xmcl gnd vcl o2 o2 sky130_fd_pr__pfet_g5v0d10v5 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=148.64

* ---- estimated wire loads ----
* o1 and o2 short local nets, about 50 um of metal 1
cw1 o1 gnd 5f
cw2 o2 gnd 5f
* out runs to pa_bias and the replica, about 150 um
cwo out gnd 15f
.ends pa_ota
