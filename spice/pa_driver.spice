* pa_driver: input match and complementary (class AB) source-follower driver
* of cielo-span.
* rfin sees a 50 ohm shunt resistor (kit poly) and two AC-coupled follower
* gates: an NMOS from vdd and a PMOS to gnd, sources joined at nout. The NMOS
* pushes the stage gate's charging current and the PMOS pulls its discharging
* current, so the standing current is the pair's quiescent current, not the
* peak of the load current (design review V3, W5). nout drives the power
* stage's gate (about 2 pF) through a coupling MIM and a series gate resistor Rg.
*
* Quiescent current: each gate is biased from a chain of 1/8 copies of the
* output pair, xnd over xpd, that carries the 100 uA of ibias; the pair's
* gate-to-gate voltage is the chain's Vgs(xnd) + Vsg(xpd), so the pair carries
* 8 x 100 uA = 0.8 mA nominal, a ratio of the trimmed current (R7). The output
* NMOS sees 1.8-2.7 V of Vds against its copy's 0.9-1.2 V (drain-induced
* barrier lowering at L = 0.5 um), so the pair carries 0.88-1.07 mA over the
* five corners. Under a +10 dBm drive the driver's supply current rises by
* 0.1-0.2 mA (class AB).
*
* DC levels (five corners): nout = mid = Vsg(xpd) = 0.94-1.22 V;
* ibias = mid + Vgs(xnd) = 1.85-2.43 V, which leaves pa_bias's feed PMOS (xmv1)
* 0.35 V of Vsd at ss, 3.0 V, -40 C (its Vdsat 0.2 V). The PMOS gate gp
* sits at gnd (DC) and swings below it under drive; only its oxide sees that.
*
* Wells: xpo and xpd each in an n-well tied to their source (no body effect);
* the n-well to substrate junctions are the kit's pd2nw diode. The NMOS devices
* sit on the substrate, body on gnd. An isolated p-well over deep n-well
* (body = source) gave 0.15-0.45 dB more gain at 868 MHz (ff, 85 C) and
* 0.25 V more headroom at ibias, but its p-well to deep n-well junction, as
* the kit's pw2dn diode on nout and mid, slowed each RF transient from about
* 1 minute to 1.5-10 minutes.
*
* Ports: rfin RF input; out to the stage gate g (through Cc2 and Rg here);
*        vdd supply 3.0-3.6 V; gnd; ibias: 100 uA flows in from pa_bias
*        (5 x the trimmed I_b) into the bias chain.
*
* Junction areas: multi-finger devices with fingers of 10 um, as in pa_bias:
* ad = 0.145 W, as = 0.145 W + 0.29 W/nf, pd = W + 0.29 nf,
* ps = W + 2 W/nf + 0.29 nf. n-wells: pitch 1.2 um a finger, 3 um of well
* around the fingers on every side.
.subckt pa_driver rfin out vdd gnd ibias

* ---- input match: 50 ohm shunt, res_generic_po (48 ohm/sq) ----
* w = 20 um for current and matching; l set for 50 ohm with the contact heads.
* 0 dBm is 0.2 V peak: 4 mA peak in 20 um of poly, well inside its rating.
xrin rfin gnd sky130_fd_pr__res_generic_po w=20 l=20.4

* ---- coupling into the two follower gates: 7.3 pF MIM each ----
* 4 units of 30 x 30 um (the kit generator's largest) on each gate: against
* each gate's capacitance that the follower does not bootstrap (Cgd plus
* part of Cgs, an estimated 0.1-0.2 pF); three units a gate gave 0.1-0.15 dB
* less gain. Their series input capacitance sets S11 at 930 MHz.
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
* the two 4 kohm (2 kohm in parallel) load the 50 ohm input by 2.5%.
xrbn ibias gn gnd sky130_fd_pr__res_high_po w=1 l=12.3
xrbp gp gnd gnd sky130_fd_pr__res_high_po w=1 l=12.3

* ---- bias chain: 1/8 copies of the output pair (same 10 um fingers, L) ----
* xnd: 6 fingers against xno's 48, body on gnd as xno's, source at mid, which
* sits where nout does, so both see the same body effect;
* xpd: 9 fingers against xpo's 72, body = source (own n-well, as xpo).
* 100 uA through both: ibias = mid + Vgs(xnd), mid = Vsg(xpd) above gnd.
xnd ibias ibias mid gnd sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=81.74
xpd gnd gnd mid mid sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 nf=9 ad=13.05 as=15.95 pd=92.61 ps=112.6
* ibias decoupled so that xrbn's RF current does not move the NMOS gate's
* bias: 1.6 pF (2 units of 20 x 20 um), 115 ohm at 868 MHz against the chain's
* 1/gm of about 600 ohm.
xcdt1 ibias gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdt2 ibias gnd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- output pair, sources on nout ----
* xno: g5v0d10v5 W = 480 um (48 x 10 um), L = 0.5 um (minimum: least
* capacitance for its gm), drain on vdd: at its 0.9-1.1 mA, gm 14-17 mS
* (gm/Id 13-20), body effect gmb 2.2-2.6 mS. It carries the positive half of
* the load current, peaks of several mA. W = 640 um gave no more gain.
xno vdd gn nout gnd sky130_fd_pr__nfet_g5v0d10v5 w=480 l=0.5 nf=48 ad=69.6 as=72.5 pd=493.9 ps=513.9
* xpo: pfet_g5v0d10v5 W = 720 um (72 x 10 um), L = 0.5 um, drain on gnd, in
* its own n-well: gm 10.6-11.7 mS at 0.9-1.1 mA; it carries the negative half.
* W = 1440 um gave no more gain and 2 dB worse S11 (-12.7 dB at ss, 85 C:
* its gate capacitance on rfin); 960 um, the same gain as 720 um.
xpo gnd gp nout nout sky130_fd_pr__pfet_g5v0d10v5 w=720 l=0.5 nf=72 ad=104.4 as=107.3 pd=740.9 ps=760.9
* n-well to substrate junctions (the transistor models leave them out):
* xpo's n-well 92.4 x 16 um on nout, xpd's 16.8 x 16 um on mid.
xnwn gnd nout sky130_fd_pr__model__parasitic__diode_pd2nw area=1478 perim=216.8
xnwd gnd mid sky130_fd_pr__model__parasitic__diode_pd2nw area=268.8 perim=65.6

* ---- output coupling and gate stopper ----
* Cc2 18.2 pF (10 units of 30 x 30 um MIM) in series with the ~2 pF stage
* gate: a 0.9 dB divider (9.1 pF lost 1.7 dB); the pair delivers the larger
* gate current both ways. nout moves by under 2 mV when a +10 dBm tone
* starts (ff, 85 C), so Cc2 passes no slow step to the gate.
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
