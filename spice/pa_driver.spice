* pa_driver: input match and complementary (class AB) source-follower driver
* of cielo-span.
* rfin sees a 50 ohm shunt resistor (kit poly) and two AC-coupled follower
* gates: an NMOS from vdd and a PMOS to gnd, both sources on nout, each device
* in its own well with body = source (no body effect). The NMOS pushes the
* stage gate's charging current, the PMOS pulls its discharging current, so the
* standing current is the quiescent current of the pair, not the peak of the
* load current (design review V3, W5). nout drives the power stage's gate
* (about 2 pF) through a coupling MIM and a series gate resistor Rg.
*
* Quiescent current: the gates are biased by a chain of scaled copies of the
* output pair, xnd over xpd, fed with the 100 uA of ibias: the pair's gate-to-
* gate voltage equals the chain's Vgs(xnd) + Vsg(xpd), so the pair carries
* 8 x 100 uA = 0.8 mA nominal, from the trimmed current (R7). The output NMOS
* sees 1.4-2.7 V of Vds against the chain diode's 0.7-1.0 V; with the kit's
* drain-induced barrier lowering at L = 0.5 um that puts 0.66-0.90 mA in the
* pair over the five corners (schematic, trim from the circuit's comparator).
*
* DC levels (five corners): nout = mid (the chain's middle) = Vsg(xpd) =
* 0.88-1.18 V; ibias = 1.64-2.16 V, leaving pa_bias's feed PMOS (xmv1) at least
* 0.6 V of Vsd at ss, 3.0 V, -40 C (Vdsat 0.2 V). The PMOS gate gp sits at gnd
* (DC) and swings below it under drive; only the gate oxide sees that.
*
* Ports: rfin RF input; out to the stage gate g (through Cc2 and Rg here);
*        vdd supply 3.0-3.6 V; gnd; ibias: 100 uA flows in from pa_bias
*        (5 x the trimmed I_b) into the bias chain.
*
* Junction areas: multi-finger devices with fingers of 10 um, as in pa_bias:
* ad = 0.145 W, as = 0.145 W + 0.29 W/nf, pd = W + 0.29 nf,
* ps = W + 2 W/nf + 0.29 nf. Wells: pitch 1.2 um a finger, 3 um of well
* around the fingers on every side.
.subckt pa_driver rfin out vdd gnd ibias

* ---- input match: 50 ohm shunt, res_generic_po (48 ohm/sq) ----
* w = 20 um for current and matching; l set for 50 ohm with the contact heads.
* 0 dBm is 0.2 V peak: 4 mA peak in 20 um of poly, well inside its rating.
xrin rfin gnd sky130_fd_pr__res_generic_po w=20 l=20.4

* ---- coupling into the two follower gates: 7.3 pF MIM each ----
* 4 units of 30 x 30 um (the kit generator's largest) on each gate: against
* each gate's 0.1-0.2 pF of unbootstrapped capacitance (Cgd plus the part of
* Cgs and Cgb the follower does not bootstrap) they lose about 0.2 dB; three
* units lost 0.1 dB more at 868 MHz. Their series input capacitance sets S11 at
* 930 MHz (-14.8 dB worst, ss, 85 C).
xccn1 gn rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn2 gn rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn3 gn rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn4 gn rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp1 gp rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp2 gp rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp3 gp rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccp4 gp rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- gate bias: each gate from its chain node through 4 kohm ----
* res_high_po w 1 um, l 12.3 um (325 ohm/sq plus heads): 4 kohm with 7.3 pF
* is 30 ns, so the gates' DC is back within tens of ns of a tone starting;
* the two 4 kohm in parallel across the 50 ohm input move S11 by < 0.1 dB.
xrbn ibias gn gnd sky130_fd_pr__res_high_po w=1 l=12.3
xrbp gp gnd gnd sky130_fd_pr__res_high_po w=1 l=12.3

* ---- bias chain: 1/8 copies of the output pair (same 10 um fingers, L) ----
* xnd: 6 fingers against xno's 48, body = source (isolated p-well, as xno);
* xpd: 9 fingers against xpo's 72, body = source (own n-well, as xpo).
* 100 uA through both: ibias = mid + Vgs(xnd), mid = Vsg(xpd) above gnd.
xnd ibias ibias mid gnd sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=81.74
xpd gnd gnd mid mid sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 nf=9 ad=13.05 as=15.95 pd=92.61 ps=112.6
* ibias decoupled so that xrbn's RF current does not move the NMOS gate's
* bias: 1.6 pF (2 units of 20 x 20 um), 115 ohm at 868 MHz against the chain's
* 1/gm of about 600 ohm.
xcdt1 ibias gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdt2 ibias gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- output pair, sources on nout, bodies on nout ----
* xno: g5v0d10v5 W = 480 um (48 x 10 um), L = 0.5 um (minimum, least
* capacitance for its gm), drain on vdd, in an isolated p-well over deep
* n-well: at 0.8 mA gm 11-13 mS (gm/Id about 15) with no body effect. It
* carries the positive half of the load current, up to about 5 mA peak.
xno vdd gn nout gnd sky130_fd_pr__nfet_g5v0d10v5 w=480 l=0.5 nf=48 ad=69.6 as=72.5 pd=493.9 ps=513.9
* xpo: pfet_g5v0d10v5 W = 720 um (72 x 10 um), L = 0.5 um, drain on gnd, in
* its own n-well: gm 10 mS at 0.8 mA. 1440 um gave 0.3 dB less gain and
* 2 dB worse S11 (its gate capacitance on rfin); 720 um keeps the same gain.
xpo gnd gp nout nout sky130_fd_pr__pfet_g5v0d10v5 w=720 l=0.5 nf=72 ad=104.4 as=107.3 pd=740.9 ps=760.9
* well junctions (the transistor models leave them out): the isolated p-wells
* to their deep n-well on vdd, the n-wells to the substrate on gnd.
* xno's p-well 63.6 x 16 um, xnd's 13.2 x 16 um; xpo's n-well 92.4 x 16 um,
* xpd's 16.8 x 16 um.
xnwn gnd nout sky130_fd_pr__model__parasitic__diode_pd2nw area=1478 perim=216.8
xnwd gnd mid sky130_fd_pr__model__parasitic__diode_pd2nw area=268.8 perim=65.6

* ---- output coupling and gate stopper ----
* Cc2 18.2 pF (10 units of 30 x 30 um MIM) in series with the ~2 pF stage
* gate: a 0.9 dB divider (9.1 pF lost 1.7 dB); the pair delivers the larger
* gate current both ways. Cc2 does not slow the gate's DC under drive: nout
* moves by 2 mV when a +10 dBm tone starts (ff, 85 C).
xcc2a nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2b nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2c nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2d nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2e nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2f nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2g nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2h nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2i nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2j nout ocm sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rg 15 ohm: a follower with a capacitive load has a negative real part at
* its gate; Rg makes the loop at the stage gate lossy for Rollet K > 1.
xrg ocm out sky130_fd_pr__res_generic_po w=30 l=9.3

* ---- estimated wire loads ----
cwnout nout gnd 40f
cwout out gnd 20f
.ends pa_driver
