* pa_bias: bias of cielo-span's power stage.
*
* What it makes, from vdd 3.0-3.6 V (g5v0d10v5 devices; 1.8 V devices only in
* the last inverter of bias_ok, on vcore):
*   I_0     untrimmed reference, 20 uA nominal, sourced into iunit (pa_dac's diode)
*   I_b     the trimmed current: pa_dac sinks I_b = k x I_0 from itrim
*   ib_cmp  1 x I_b into pa_comp (cascoded)
*   rep_d   148 x I_b into the replica's cascode drain (cascoded), about 3 mA
*   ibias_drv  5 x I_b = 100 uA into pa_driver
*   ibias_ota  I_0/2 = 10 uA into pa_ota (untrimmed on purpose: the OTA's output
*           limit is I_0 x R, a resistor ratio times a Vgs; on I_b it would move
*           with the trim code)
*   vref    vdd - 1.1..1.2 V, class-AB buffered; R1 (0.585 kohm) joins rep_d to it
*   vcas    cascode gate, Vgs(cascode at the stage's 10 uA/um) + 1.0 V, from a
*           PMOS follower at 9 I_0 (vcas back within 0.1 mV 60 ns after a
*           tone starts)
*   vg -> RC (0.53 kohm, 7.3 pF) -> hold switch -> Rb (1.34 kohm) -> g; g clamped
*           to gnd while rel is low
*   bias_ok vcore-level flag: the reference up with its headroom (vdd 2.39-2.94 V)
*
* pa_top wires pa_ota inp = rep_d, inn = vref, out = vg, ibias = ibias_ota, and
* the replica's gate rep_g to vg directly (the RC is outside the loop).
*
* Untrimmed reference (design review V2, W2; xp1, xf, xp2, xm1, xm2, R0):
* I_0 = Vgs(xm1)/R0, and the code is held after calibration, so Iq follows
* I_0 over temperature and supply. R0 is res_high_po, +514 ppm/K (the kit's
* lowest coefficient; res_generic_po has +892). xm1 (W 1.8 L 2) runs above its
* zero-temperature-coefficient point: at 17-23 uA its Vgs is 1.44-1.53 V and
* rises about 0.75 mV/K, R0's coefficient times Vgs, so the ratio holds. (W 4 L 2
* sits at the zero point, 1.25 V; the W 10 L 2 of the first design, at 1.07 V,
* falls 0.5 mV/K and left I_0 at -1150 ppm/K: Iq -7..+6% at tt, 14-16% from
* one end to the other at the other corners.) The loop: xp2 feeds xm1; xm1's
* drain rb drives the follower xm2, whose source holds R0 at Vgs(xm1); R0's
* current returns through xm2 to xp1. xp1's gate pb is driven from its drain d1
* by the follower xf (load xfs, I_0/2), so d1 sits a Vgs above pb: with a plain
* diode at pb (W 20 L 4 needs 1.4-1.6 V at 20 uA) xm2 had no headroom left at
* 3.0 V and I_0 moved 2.5-4% from 3.0 to 3.6 V. 1 pF from d1 to vdd makes d1 the
* dominant pole of that local loop. xp2, xp3 (ra's feed) and xpu (to pa_dac)
* are cascoded by wide devices on pb (W 160 L 1, own n-wells), whose lower Vsg
* holds the W 20 L 4 drains 0.35-0.55 V below vdd (xp1's: 0.6-0.67 V), so the
* copies do not move with vdd (plain copies moved I_0 by 1.3-1.4% from 3.0 to
* 3.6 V; cascoded, 0.1%).
* ra is a W 10 L 2 diode (xma) fed I_0, so the NMOS mirrors keep their ratio.
* Cost: xp1, xp2, xp3 and xf draw 3.5 I_0 (about 70 uA) where the first design
* drew 2 I_0: 30 uA more from vdd.
* Residue: the device's coefficient depends on its overdrive, so on I_0, and
* the resistor corner moves I_0 by 14%: the fast corner (low resistance) tilts
* up, the slow one down; both show a bow of about 0.7% (R0's second-order
* coefficient and the mobility's curvature). W 1.8 balances them (W 1.7 left
* 2.3% of tilt at ff, -40 C).
* I_0 into pa_dac at 27 C, 3.3 V: tt 19.6 uA, ss 17.3, ff 23.0 (-13%..+15%).
* Over -40..85 C at 3.0 and 3.6 V, from its lowest to its highest: tt 1.1%,
* ss 1.6%, ff 1.3%; 0.1% of it from the supply. Iq at the held code (drift
* bench, calibrated at the corner), lowest to highest over both sweeps: tt
* 0.9%, ss -40 C 1.6%, ss 85 C 1.6%, ff -40 C 1.7%, ff 85 C 1.6%; the rest of
* the chain (replica ratio, vref, vcas) adds 0.3-0.8% to I_0's share. Trim
* codes found: 25 (tt), 36-37 (ss), 12-13 (ff) of 0-63.
* Start-up: xst pulls pb down through a long device (W 1 L 8) while st is high;
* st is pulled up by xsu (W 0.5 L 20, about 1 uA) and pulled low by xsd once
* ra is up, so the start-up is off when the loop runs. A strong start-up
* (W 1 L 1) held ss, -40 C in a false state with ra at 0.65 V. The loop has no
* other state: a folded variant (R0 fed by a pb copy, xm1's drain on xm2's gate)
* latched with R0's feed in triode and I_0 at 270 uA, and was dropped.
*
* Trimmed current I_b (unit: PMOS W 48 L 3 with Rs 10.3 kohm, 0.2 V at 20 uA):
* the unit's size is set by matching: comparator copy against the feed (then
* 49 units), 25 tt_mm samples: 0.27% sigma (3 sigma 0.8%, budget 1%); units of
* 64 um2 without Rs gave 0.57%. All copies hang on the line lb, 154 units
* (about 38 pF; 105 units and 26 pF with the 4-unit replica, 56 units and
* 14 pF before that):
* a plain diode at itrim would settle in 0.4 us, too slow for the comparator's
* 250 ns a bit. So the diode xmd is regulated: pa_dac sinks I_b from xmd's drain
* (itrim), and lb is driven from itrim through a PMOS follower (xpf, own n-well,
* 2 I_0), a 0.3 V drop (Rls, bypassed by Cls) and an NMOS follower (xmf,
* isolated p-well, 480 uA): lb = itrim + Vsg(xpf) - 0.3 V - Vgs(xmf), which
* keeps itrim 1.27-1.69 V below vdd at the five corners (pa_dac's NMOS
* switches need it) and xmd saturated. Compensation: Ci 0.8 pF at itrim
* (dominant pole of this local loop); the line pole is gm(xmf)/C(lb).
* Settling (design review Y7): a trial of the search must have the copy
* within a few nA of its final value by the sampling edge, 250 ns after the
* code edge, or a trial that lies that near I_ref is decided one way at 4 MHz
* and the other at 2 MHz. With lb's 106 units (the 4-unit replica), xmf at
* 80 uA, Ci 1.6 pF and xpf at I_0, the copy rang after a rising step: up to
* 0.28 uA off at 250 ns after a 25% step (ff, 85 C), within 10 nA only after
* 198-588 ns; with xmf at 320 uA (W scaled, the same Vgs), Ci halved and
* xpf's source current doubled, within 10 nA in 116-298 ns. For lb's 154
* units xmf is at 480 uA: within 10 nA of final in 164-344 ns after a 25%
* rise, 120-188 ns after a 25% fall, 42-104 ns after an LSB (five corners;
* at 250 ns up to 0.11 uA off after the 25% rise at ss 85 C; at 320 uA
* 180-436 ns) (tests/cases/bias/ib_step.cir's set-up with the comparator
* input at 1.37 V, I_b 20 -> 25 -> 24.75 -> 20 uA). Ci 3.2 pF overdamped the
* 106-unit line (0.14-0.3 uA off at 250 ns); Ci 0.65 or 1.05 pF left the
* 154-unit line about as at 0.8 pF.
* Cascodes: the comparator copy and the feed have cascodes whose gates
* pcasc, pcas sit at lb - I_0/4 x 140 kohm (0.7 V below lb), each bypassed
* to lb, so both units follow lb; two separate nodes so that the feed's swing
* does not reach the comparator copy. The feed's cascode is W 8 L 1 a unit,
* half the copy's W 16: its drain is on rep_d, whose capacitance with R1 is a
* pole of the replica loop (pa_ota, p4), and the 6-unit replica's feed at
* W 16 a unit left the loop 58.9 deg at ff, -40 C (63.9 at W 8). At twice the
* density its Vsg is higher: the feed's units sit at f1 2.62 V against the
* copy's c1 2.52 V (tt, 3.3 V; ib_step case), 0.1 V less Vsd on L 3 units
* degenerated by Rs (their share of the calibrated Iq's centre is in the
* feed ratio below, measured on the cal bench).
* Feed ratio 148, not 150: the replica (pa_core, 6 of the 30 units, N = 4)
* draws 1.4-2.2% less than 1/4 of the main stage at the same gate, because
* its drain sits at vref, 0.9-1.2 V below the main drain, which 147 units
* (2% of 150) take out; and the search keeps I_b at or under I_ref, so the
* code lands up to one LSB (1.2%) low, 0.6% on average. With the 4-unit
* replica (N = 6) 98 of 100 units left the calibrated Iq 0.6-1.1% low at
* all five corners and 99 left it +0.08..+0.44% (cal bench, extracted
* core): the centre, +0.26%, lies at 98.74 units of 100, 148.1 of 150, so
* one unit over the 147 centres the search's step. The replica is 3 mA
* (design review R6 asked for at least 100 um and 1 mA): at 100 um its
* current sigma, 1.8-2.2% with the kit's mismatch, left the calibrated Iq
* over 5% in 3 of 60 samples, and at 200 um (2 mA) one sample over 5% at
* ff_cold (pa_core's header).
*
* R1 and vref (design review R1): R1 makes rep_d a low-gain node,
* gm(replica) x R1 = 39 mS x 0.585 kohm = 23 (the 6-unit replica). vref = vdd - 0.5 I_0 x Rt
* (Rt 121 kohm, about 1.2 V), buffered by a class-AB pair (xvn from vdd, xvp to
* gnd, 15-24 uA through both) so that R1's current at imbalance, up to the
* feed's 3 mA either way at start-up, does not drag the OTA's input out of its range. A
* plain divider or a one-sided follower let the loop lock with rep_d at 0.1 V
* and the OTA dead, or oscillate rail to rail.
*
* Loop poles are listed in pa_ota (with the devices of both blocks that set them).
*
* vcas (design review R5, R8, X3, X4): xnc (W 2 L 0.5) carries I_0, 10 uA/um
* like the stage's cascode, on top of Rv = 41.4 kohm: vca = Vgs + I_0 Rv =
* 2.07-2.14 V at the five corners (hold bench). The nfet_01v8 drains sit near
* 0.9 V at 12 mA; with the stage held (off) they rise to vcas less the
* cascode's threshold at its leakage, 1.49-1.80 V (s1; up to 1.83 V over every
* unit, ff, 85 C). With Rv 50 kohm (vcas 0.19 V higher) they sat at 2.01 V
* held at ff, 85 C, over the 1.98 V rating with no tone at all, and a tone
* while held took drain-gate to 2.28 V (design notes). vcas is vca through a PMOS follower (design review
* V1, W1): the stage's cascode, swung by the drain, pumps charge into vcas
* under drive, and fed from 50 kohm it moved for 0.55 us (6 mV at ff, 85 C,
* 868 MHz). xpvd (W 4 L 1, I_0) shifts vca down by a Vsg to vcl; xpvf (W 36
* L 1, 9 I_0 from xpvs) at the same current density shifts it back up, both in
* their own n-wells (body = source), so vcas = vca within their Vt mismatch.
* The cascode gates see this block's 10.9 pF (18 ohm at 868 MHz) behind the
* route to pa_core (25 ohm, an estimate in pa_top) and, beside them, the
* core's own 2.7 pF at its vcas strap (design review X5): about 23 ohm in all
* at 868 MHz (design notes, "The vcas and gate wiring that the extraction
* leaves out").
* Under drive the RF at vcas (the 10.9 pF MIM, 18 ohm at 868 MHz) is
* rectified by the follower: vcas rises 5-11 mV when a tone starts. With xpvf
* at 3 I_0 (W 12) it rose with a 55 ns time constant, which the replica loop
* followed and the output power showed as a tail still 0.006-0.010 dB from
* settled 270 ns after the tone started (design notes); at 9 I_0 vcas settles
* within 60 ns and the tail is 0.001-0.002 dB. Headroom: xpvs keeps 0.66 V at
* vcas 2.34 V, vdd 3.0 V. Cost: 200 uA (xpvs 9 I_0, the level shift I_0).
* vca's 7.3 pF (xcva, 0.31 us with Rv): at power-up the reference's start-up
* drives every pb copy hard, vca overshot to 3.1 V at the end of a 1 us
* ramp, and the faster follower carried it to vcas: the nfet_01v8 drain
* reached 2.29 V (ff, 85 C; 1.98 V allowed). With the capacitor: 1.955 V
* (with the follower at 3 I_0 and no capacitor it was 1.957 V); with Rv
* 41.4 kohm, 1.859 V over every unit (the slow ramp; startup bench).
*
* Gate feed and hold (design review R9): vg -> Rf 0.53 kohm -> vf (Cf 7.3 pF)
* -> xs1 (series switch, gate relh) -> Rb 1.34 kohm -> g. Under drive the
* stage gate's nonlinear capacitance moves g's average by several mV when a
* tone starts (design review V1, W1); the charge must flow back through this
* feed. With Rb 10.4 kohm over Cc2 + C_gate (about 11.5 pF) it took 100-170 ns
* and the output power moved 0.25 dB after the tone started (ff, 85 C,
* 868 MHz). Now Rb x 11.5 pF is 15 ns, and the charge reaches vg, whose
* impedance (pa_ota's follower, 320 uA, about 0.3 kohm) sets how far the loop is
* disturbed: settled within 0.005 dB 120 ns after the tone starts. RF at vg
* (R1: rectified in the replica, it moves Iq): Cf / Rb passes 3.7% of the gate
* swing to vf at 434 MHz and Rf / vg halves it: about 5 mV at vg at +10 dBm,
* a rectified error near 0.1% of Iq. Rb also loads g: 1.34 kohm against the
* driver's 50 ohm costs 0.3 dB of gain. xs2 (W 1 L 0.5) clamps g
* to gnd while holdh is high; its off capacitance at g is about 2 fF. rel
* (vcore level) pulls y down through xmr; y is pulled up to vdd by xyu
* (about 1 uA), and xrpd holds rel low when nothing drives it; so with vcore at
* 0 or rel floating, y is high, holdh high, relh low: g at gnd, Rb open.
* After rel rises, the stage current is within 2% of its final value in
* 120-180 ns (five corners, 1 us and 20 us supply ramps).
*
* bias_ok (design review X1): the reference has its headroom once xp2's
* cascode xp2c is saturated. xpk, a copy of xp2c at its current density,
* sits on pb with its source vdiv where rbx, xp2c's source, stands; a
* comparator (xq1..xq4, tail from the reference) sets nvd high when
* vdiv exceeds rb, xp2c's drain. So the flag reads the devices that set the
* headroom, and follows their thresholds and rb over process, resistor corner
* and temperature: over every crossing of tt, ss and ff with either resistor
* corner at -40 and 85 C it rises 6-30 mV of vdd above the supply at which
* I_0 is 0.3% short of its value at 3.6 V. While nvd is high xphs adds I_0/4
* into xpk (switch xph): 51-77 mV of hysteresis on a 20 mV/us ramp. With the
* reference off, the tail is off and xrqd holds nvd low; 1.8 pF at nvd keeps
* the comparator's output low while the reference starts. Two vdd inverters
* make okh; the
* thick-oxide xo3n on vcore pulls okl (held up to vcore by 400 kohm) down,
* and a 1.8 V inverter on vcore drives bias_ok. bias_ok is low without vdd;
* on a 20 mV/us ramp it rises at vdd = 2.62-2.66 V at the five corners, and at
* 2.94 V at most over the crossings (ss, 85 C, low resistors, where rb is
* highest; 2.96 V at worst over 20 mismatch samples there), I_0 then within
* 0.23% of its value at 3.6 V (trip bench, the five corners and
* signoff/pa_crossings.toml). A threshold fixed in vdd - rb (a
* resistor ratio times Vgs(xm1)) cannot do both: it rose over 3.0 V at ss and
* tt with low resistors while lying 0.11-0.15 V above the need at -40 C
* (design notes).
* Below vcore = 0.8 V the last inverter is not defined.
*
* Supply current from vdd at tt (besides the 3 mA feed and the driver's 100 uA),
* by branch: about 920 uA: 266 uA as first built (of which I_0 into pa_dac and
* the comparator copy are 40 uA), the reference's third I_0 and its follower
* (about 30 uA), the vcas follower and its level shift (200 uA), the line
* lb's follower at six times its first current and xpf's source doubled
* (420 uA, the comparator path's settling, design review Y7). Of the first
* 266 uA, bias_ok's headroom sense takes 0.5 I_0 (xpks and xphs, 9.8 uA at
* tt; 0.25 I_0 while bias_ok is low), 4.4 uA more than the 340/267 kohm
* divider of the first build (5.4 uA at 3.3 V). With pa_ota
* (386 uA, its output follower 320 uA) the bias takes about 1.31 mA, over the
* 0.5 mA that the architecture's Budgets share among the OTA, bias, DAC and
* comparator: the price of settling under drive (design review V1, W1), paid
* back by the class-AB driver (pa_driver), which takes 2.2 mA less.
*
* Junction areas: multi-finger devices as in pa_core: ad = 0.145 W,
* as = 0.145 W + 0.29 W/nf, pd = W + 0.29 nf, ps = W + 2 W/nf + 0.29 nf.
* Resistors: res_high_po, 325 ohm/sq, body to gnd; value noted on each.
* Estimated wire loads: plain capacitors to gnd, marked as such.
*
* Ports: vdd, vcore, gnd; iunit (I_0 out, to pa_dac); itrim (pa_dac sinks I_b);
*        ib_cmp (I_b copy out, to pa_comp); rep_d (feed out, replica drain);
*        vref; vg (the OTA's output); g (main gate); vcas; ibias_drv (5 I_b out);
*        ibias_ota (I_0/2 out); rel (vcore level in); bias_ok (vcore level out).
.subckt pa_bias vdd vcore gnd iunit itrim ib_cmp rep_d vref vg g vcas ibias_drv ibias_ota rel bias_ok

* ======== untrimmed reference, I_0 = Vgs(xm1)/R0, xm1 above its zero-TC point ========
* pb diode: xp1's gate driven from its drain d1 through the follower xf, so
* that d1 sits a Vgs above pb and xm2 keeps its headroom at 3.0 V
xp1 d1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
* follower d1 -> pb, isolated p-well (body = source), W 20 L 1: Vgs 0.8-1.0 V
xf vdd d1 pb pb sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
* its load, I_0/2 from ra (W 5 L 2)
xfs pb ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=0.725 as=2.175 pd=5.29 ps=15.29
* compensation of the d1 diode loop, 1 pF to vdd
xcd vdd d1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
* I_0 into xm1, cascoded by a wide device on pb (W 160 L 1, own n-well, its
* Vsg 0.35-0.55 V under the W 20 L 4's): xp2's drain held that far below vdd
* whatever the supply
xp2 rbx pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
xp2c rb pb rbx rbx sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=184.64
* follower onto R0, isolated p-well (body = source), W 400 L 0.5: deep in
* weak inversion (0.06 uA/um), its Vgs 0.49-0.84 V over the corners, 0.18-0.31 V
* under the W 20 L 1's, so rb = Vgs(xm1) + Vgs(xm2) leaves xp2 its headroom
* at 3.0 V with low resistors too (see bias_ok in the header)
xm2 d1 rb rr rr sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=431.6
* reference device W 1.8 L 2: Vgs 1.44-1.53 V at I_0, where its coefficient
* (about +0.75 mV/K) cancels R0's
xm1 rb rr gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=2 nf=1 ad=0.261 as=0.783 pd=2.09 ps=5.69
* R0 74.2 kohm
xr0 rr gnd gnd sky130_fd_pr__res_high_po w=1 l=227
* ra: the NMOS mirrors' gate, a W 10 L 2 diode fed I_0 (cascoded as xp2)
xp3 rax pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
xp3c ra pb rax rax sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=184.64
xma ra ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
* start-up, off once ra is up
xsu st gnd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.072 as=0.217 pd=0.79 ps=1.79
xsd st ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xst pb st gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29

* ---- copies of I_0: to the DAC (cascoded as xp2, so that its drain stays a
* fixed 0.35-0.55 V below vdd, near xp1's 0.6 V, whatever the supply), to the
* OTA ----
xpu iux pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
xpuc iunit pb iux iux sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=184.64
xpo ibias_ota pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=1.45 as=4.35 pd=10.29 ps=30.29

* ======== vcas: vca = Vgs(xnc at 10 uA/um) + I_0 x Rv, then a PMOS follower ========
* two I_0 units into vca: I_0 for the diode stack, I_0 for the level shift xpvd
xpv vca pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
xpv2 vca pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
xnc vca vca nv gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29
* Rv 41.4 kohm (325 ohm/sq, 126 squares and the heads): vcas 0.19 V under
* its first 50 kohm, for the held drains (above)
xrv nv gnd gnd sky130_fd_pr__res_high_po w=1 l=126
* 10.9 pF decoupling
* vcl = vca - Vsg(xpvd at I_0, 5 uA/um), own n-well; I_0 drawn by xnvd (ra)
xpvd vcl vcl vca vca sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=0.58 as=1.74 pd=4.29 ps=12.29
xnvd vcl ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
* follower: 9 I_0 (xpvs, nine units) at xpvd's density, so vcas = vcl + Vsg = vca
xpvs vcas pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=180 l=4 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.22
xpvf gnd vcl vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=36 l=1 nf=6 ad=5.22 as=6.96 pd=37.74 ps=49.74
* 10.9 pF decoupling: 18 ohm at 868 MHz against the cascode's Cgd
xcv vcas gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
* 7.3 pF on vca: filters the start-up overshoot (see the header)
xcva vca gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* ======== vref = vdd - 0.5 I_0 x Rt, class-AB buffer ========
xvt vgn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=40.58
* NMOS diode and follower in isolated p-wells (body = source)
xvdn vgn vgn vx vx sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.32
* Rt 121 kohm carries I_0/2
xrt vdd vx gnd sky130_fd_pr__res_high_po w=1 l=370
xvdp vgp vgp vx vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.32
xvs vgp ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=15 l=2 nf=3 ad=2.175 as=3.625 pd=15.87 ps=25.87
xvn vdd vgn vref vref sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.32
xvp gnd vgp vref vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.16
xcr vref gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* ======== trimmed current: regulated diode xmd, line lb ========
xmd itrim lb sd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=65.74
* Rs 10.3 kohm (0.2 V at 20 uA), the same in every unit
xrd vdd sd gnd sky130_fd_pr__res_high_po w=2 l=61
* level shift itrim -> lb: PMOS follower (own n-well, 2 I_0), 0.3 V drop,
* NMOS follower at 480 uA (24 I_0 from xnf)
xpfs n1s pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.16
xpf gnd itrim n1s n1s sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.16
* Rls 30.6 kohm at 10 uA, bypassed by 1 pF
xrls n1s n1 gnd sky130_fd_pr__res_high_po w=1 l=92
xcls n1s n1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
xnls n1 ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=0.725 as=2.175 pd=5.29 ps=15.29
xmf vdd n1 lb lb sky130_fd_pr__nfet_g5v0d10v5 w=480 l=1 nf=48 ad=69.6 as=72.5 pd=493.92 ps=513.92
xnf lb ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=240 l=2 nf=48 ad=34.8 as=36.25 pd=253.92 ps=263.92
* compensation of the regulated diode, 0.8 pF
xci itrim vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* ---- cascode gates: lb - I_0/4 x Rsh (Rsh 140 kohm), one for the feed, one for the comparator copy ----
xrsh lb pcas gnd sky130_fd_pr__res_high_po w=1 l=430
xnpc pcas ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 nf=1 ad=0.362 as=1.087 pd=2.79 ps=7.79
xcpc lb pcas sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
xrshc lb pcasc gnd sky130_fd_pr__res_high_po w=1 l=430
xnpcc pcasc ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 nf=1 ad=0.362 as=1.087 pd=2.79 ps=7.79
xcpcc lb pcasc sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1

* ---- comparator copy: 1 unit, cascoded ----
xmc1 c1 lb sc1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=65.74
xrc1 vdd sc1 gnd sky130_fd_pr__res_high_po w=2 l=61
xmc2 ib_cmp pcasc c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=32.58
* ---- replica feed: 148 units, cascoded (W 8 L 1 a unit: the loop's rep_d pole) ----
xmf1 f1 lb sf1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=7104 l=3 nf=888 ad=1030.08 as=1032.4 pd=7361.52 ps=7377.52
xrf1 vdd sf1 gnd sky130_fd_pr__res_high_po w=2 l=61 mult=148 m=148
xmf2 rep_d pcas f1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1184 l=1 nf=148 ad=171.68 as=174.0 pd=1226.92 ps=1242.92
* ---- driver bias: 5 units ----
xmv1 ibias_drv lb sv1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=3 nf=30 ad=34.8 as=37.12 pd=248.7 ps=264.7
xrv1 vdd sv1 gnd sky130_fd_pr__res_high_po w=2 l=61 mult=5 m=5
* mute while held (design review X3): holdh pulls the driver's bias chain to
* gnd, so the NMOS follower is off; the PMOS follower, its gate at gnd, only
* follows the tone's troughs. With a tone at the input while held, g then
* swings +-0.15-0.19 V (+6 dBm available) against +-0.43 V unmuted.
* W 4 L 0.5 holds ibias_drv under 0.1 V against xmv1's 5 I_b. Cost: after
* the release the chain recharges (100 uA into about 11 pF) and the output
* comes back to its full level in 150-250 ns (hold bench).
xmute ibias_drv holdh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=0.58 as=1.74 pd=4.29 ps=12.29

* ======== R1: replica drain to vref, 0.585 kohm ========
xr1 rep_d vref gnd sky130_fd_pr__res_high_po w=4 l=5

* ======== gate feed: RC, hold switch, Rb, clamp ========
* Rf 0.53 kohm, Cf 7.3 pF (four 30 x 30 um units): RF filter of vg, short enough
* a path for the gate's charge (see the header)
xrf vg vf gnd sky130_fd_pr__res_high_po w=2 l=2
xcf vf gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
* series switch, W 10: about 0.15 kohm on, small against Rb
xs1 vf relh gb gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
* Rb 1.34 kohm: 15 ns over Cc2 + C_gate
xrb gb g gnd sky130_fd_pr__res_high_po w=2 l=7
xs2 g holdh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29

* ======== rel level shift: held unless rel is driven high ========
xrpd rel vdd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.061 as=0.183 pd=0.71 ps=1.55
xmr y rel gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29
xyu y gnd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.072 as=0.217 pd=0.79 ps=1.79
xi1n relh y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29
xi1p relh y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29
xi2n holdh relh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29
xi2p holdh relh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29

* ======== bias_ok: the reference's headroom, read on xp2's cascode ========
* nvd high when vdiv exceeds rb (see the header). vdiv = pb + Vsg(xpk):
* xpk is xp2c's device (L 1, own n-well) at its current density (W 40 at
* I_0/4 from xpks, a quarter unit, against W 160 at I_0), so vdiv stands
* where rbx, xp2c's source, stands while xp2c is saturated; the comparator's
* own offset puts the trip 6-30 mV of vdd above the supply at which I_0 is
* 0.3% short (W 60 tripped 30 mV higher, too near 3.0 V over the samples)
* (vdiv keeps the name of the divider it replaced, which the decks'
* nodesets use)
xpks vdiv pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=0.725 as=2.175 pd=5.29 ps=15.29
xpk gnd pb vdiv vdiv sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.16
xphs qh pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=0.725 as=2.175 pd=5.29 ps=15.29
* hysteresis: I_0/4 more into xpk while nvd is high (xph on while nvb is
* low), vdiv up by about n Ut ln 2
xph vdiv nvb qh vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29
* the comparator: W 16 L 2 pair, W 8 L 4 loads (with a W 4 L 2 pair and
* loads the trip's sigma over 20 samples was 9.3 mV, against 7.7 mV; ss,
* 85 C, low resistors)
xq1 dq vdiv tq gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=32.58
xq2 nvd rb tq gnd sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=32.58
xq3 dq dq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=1.16 as=3.48 pd=8.29 ps=24.29
xq4 nvd dq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=1.16 as=3.48 pd=8.29 ps=24.29
xqt tq ra gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=0.725 as=2.175 pd=5.29 ps=15.29
* 500 kohm: nvd low when the comparator is not biased
xrqd nvd gnd gnd sky130_fd_pr__res_high_po w=0.5 l=770
* 1.8 pF: nvd rose for 50 ns at vdd 2.0 V while the reference started (ff,
* 85 C, high resistors, a 1 V/us ramp: rb lagging vdiv); the comparator's
* few uA now take some 0.3 us to lift nvd to the inverter's threshold
xcnd nvd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
xo1n nvb nvd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29
xo1p nvb nvd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29
xo2n okh nvb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29
xo2p okh nvb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29
* down-shift: thick-oxide pull-down against 400 kohm to vcore
xo3n okl okh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29
xro3 vcore okl gnd sky130_fd_pr__res_high_po w=0.5 l=615
xo4n bias_ok okl gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.435 pd=1.29 ps=3.29
xo4p bias_ok okl vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.87 pd=2.29 ps=6.29

* ---- estimated wire loads ----
* lb spans the copies (106 units), about 300 um of metal 2
cwlb lb gnd 30f
* rep_d and vg run to pa_core and pa_ota, about 200 um each
cwrd rep_d gnd 20f
cwvg vg gnd 20f
* itrim and ib_cmp run to pa_dac and pa_comp, about 150 um each
cwit itrim gnd 15f
cwcm ib_cmp gnd 15f
* vcas to the core, about 200 um
cwvc vcas gnd 20f
.ends pa_bias
