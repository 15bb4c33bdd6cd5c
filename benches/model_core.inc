* model_core: pa_core alone, as extracted, for the fit of the stage's model
* (model/pa_stage.va, model/fit.py; design review R12, W4). Included by
* benches/model.py after the kit's header and the cells of the run, whose
* pa_core is the extracted netlist; model.py sets the parameters below from
* the transistor chain's released operating point at the corner, and writes
* the control section (transfer curve, output characteristics, RF records).
*
* Bias: the bench's own, not the circuit's (design review W4). An ideal gate
* source at vq, which the transfer curve moves to the voltage that gives
* 12 mA (the calibrated quiescent current); the cascode gates at vcs, the
* vcas that pa_bias gives the chain at the corner; the replica's gate at vq
* and its drain at vdd - 1.2 V (vref), as in the chain.
*
* Drain: fed from vdd through R_B (11.5 ohm, the bias coil's loss in pa_lcl,
* so the quiescent drain sits where the network puts it) and a 30 nH choke,
* loaded through 30 pF by rl: R_L (40 ohm, solver/pa_lcl.cfg) and 2 R_L
* (80 ohm), which takes the drain swing to its floor. The choke and the
* coupling capacitor carry the drain current's DC step when a tone starts:
* their loop (Q 0.6, 1.2 ns decay at 40 ohm, faster at 80 ohm) settles within
* 12 ns, so a record is 14 ns before a 20-period window (23.0 ns). At
* 868 MHz the choke (j164 ohm) takes about a quarter of the current: the fit
* reads the drain's own record, so the load only sets how far the drain
* swings. (A 100 nH choke on 100 pF decays in 3.9 ns and was given 50 ns.)
* For the output characteristics rb is set to 1 mohm and vfeed swept: the
* drain is then vfeed, in DC, at a gate offset voff from vq.
.param vq=0.73 voff=0 amp=0 fsig=868e6 rl=40 rb=11.5 vcs=2.26
vgate g 0 dc {vq+voff} sin({vq} {amp} {fsig})
vrg rg 0 {vq}
vcs vcas 0 {vcs}
vrd rd 0 {vdd-1.2}
* vid reads the main stage's drain current (into the core)
vid drain dd 0
xc g dd vcas rg rd 0 pa_core
vfeed vf 0 {vdd}
rfeed vf nf {rb}
lfeed nf drain 30n
cload drain nl 30p
rload nl 0 {rl}
