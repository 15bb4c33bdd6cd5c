* pa_comp: current comparator of cielo-span's calibration.
*
* cmp = 1 (vcore level) when I_b > I_ref, else 0.
* I_ref (20 uA, from the bench) flows into iref and meets an NMOS diode; its
* mirror sinks I_ref from ib, where pa_bias's PMOS mirror delivers the copy of
* the trimmed current I_b. ib is the comparison node.
*
* Gain stage (design review R11, Y7): a g5v0d10v5 inverter (xn1/xp1) reads
* ib, and Rf (1 Mohm, xrf) from its output o1 back to ib makes it a
* transimpedance stage: near balance ib is held at the inverter's threshold
* Vm through Rf / (1 + A), and o1 = Vm - Rf x (I_b - I_ref), 1 mV a nA. Two
* more inverters of the same size (xn2/xp2, xn3/xp3), whose thresholds are
* that same Vm, take o1 to a full vdd swing, so the decision falls where o1
* crosses Vm, at I_b = I_ref (a mismatch of the three thresholds of a few mV
* moves it by a few nA, against the mirrors' 20 nA sigma). The settling is
* linear, and its time does not grow as the difference shrinks: after
* 0.3 uA of one sign, 1 to 100 nA of the other is decided within 25 ns and
* cmp then holds (tt, ss -40 C and ff 85 C; the static threshold within
* 0.07% of I_ref at each, tests/cases/cal/comp_trip.cir). A complementary follower
* clamp (xnf/xpf, from o1 back onto ib) takes over beyond about 1 uA: it
* holds ib within about 0.1 V of Vm, so a full-scale step leaves ib near
* its threshold instead of at a rail. Without Rf (the first design) ib was a
* high-impedance node near balance, charged by the difference alone: 10 nA
* took 130-310 ns, 1-3 nA up to 740 ns or never, and a search whose trial lay that
* near I_ref took another bit at 4 MHz than at 2 MHz (design notes, "The
* comparator's near-balance decisions").
* This is the self-biased current comparator with a complementary follower
* clamp (H. Traff, "Novel approach to high speed CMOS current comparators",
* Electronics Letters 28(3), 1992) with a resistive feedback around its
* first inverter.
*
* Threshold accuracy: the decision falls where the two currents are equal; the
* inverters' offsets only move the voltage of ib or of o1, which the mirrors'
* output resistance and Rf turn into a few nA. Mirror mismatch dominates: each
* side is two g5v0d10v5 W 24 L 20 in series (L 40 in effect, 960 um2 a side,
* Vov about 0.55 V; the kit's models stop at L 20). 16 tt_mm samples
* (tests/cases/cal/comp_trip.cir): trip offset 0.12% sigma of 20 uA, as
* without Rf (0.13%), inside the 0.5% budget at 3 sigma; one W 24 L 20 a side
* gave 0.18% sigma. The diode sits at 1.6-1.8 V (iref), ib at 1.35-1.7 V:
* both mirror halves stay saturated at vdd 3.0 V.
*
* Level shift: o3 (0..vdd) drives a g5v0d10v5 inverter on vcore (xn4/xp4),
* whose thick gate takes the vdd swing; it drives cmp.
* Polarity: ib up (I_b > I_ref) -> o1 down -> o2 up -> o3 down -> cmp up.
*
* Static current (besides I_ref itself and I_b): 2.5-14 uA from vdd, mostly the
* three inverters near their threshold (W 0.42 L 2 NMOS keep it small); none
* from vcore but leakage (comp bench, I_b 0.1 uA over I_ref).
*
* Junction areas: multi-finger devices (nf even) as in pa_core: ad = 0.145 W,
* as = 0.145 W + 0.29 W/nf, pd = W + 0.29 nf, ps = W + 2 W/nf + 0.29 nf;
* single fingers: ad = as = 0.29 W, pd = ps = 2 W + 0.58.
* Estimated wire loads: plain capacitors to gnd, marked as such.
*
* Ports: ib (I_b copy in, comparison node), iref (I_ref in), vdd, vcore, gnd,
*        cmp (to pa_cal, vcore logic level).
.subckt pa_comp ib iref vdd vcore gnd cmp

* ---- reference diode and mirror: W 24 L 20 nf 4 (6 um fingers), two in series ----
xmr1 iref iref sr   gnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.16
xmr2 sr   iref gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.16
xmo1 ib   iref so   gnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.16
xmo2 so   iref gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.16

* ---- first inverter on ib (vdd), with Rf: the transimpedance stage ----
xn1 o1 ib gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 o1 ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Rf 1 Mohm (res_xhigh_po, 2 kohm/sq, W 0.35 L 135): 1 mV of o1 a nA. With
* 0.5 Mohm a difference of 1-10 nA took up to 220 ns (half the swing at o1
* for the next inverter), with 2 Mohm 10 nA took 150 ns at ss, -40 C
xrf o1 ib gnd sky130_fd_pr__res_xhigh_po w=0.35 l=135.1

* ---- clamp: complementary source followers from o1 back onto ib ----
* xnf sources up to 10 uA at Vgs about 1.2 V; xpf (own n-well tied to ib, no body
* effect) sinks it. W 1 L 0.5: small drains on ib.
xnf vdd o1 ib gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf gnd o1 ib ib  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- second and third inverters (vdd): the first's size, so its threshold ----
xn2 o2 o1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 o2 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 o3 o2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 o3 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- down-shift and output: g5v0d10v5 inverter on vcore, its thick gate takes o3 at vdd ----
xn4 cmp o3 gnd gnd     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 cmp o3 vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads ----
* iref: the gate line along the four mirror devices (about 100 um)
cwiref iref gnd 10f
* ib: from the mirror drains to the inverter and followers
cwib ib gnd 5f
.ends pa_comp
