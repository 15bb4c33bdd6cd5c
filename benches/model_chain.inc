* model_chain: the stage's Verilog-A model (model/pa_stage.va, OSDI) in the
* chain, for the model rows: P1dB over both bands, PAE, and the agreement
* with the transistor chain (design review R12, W4). Included by
* benches/model.py after the kit's header, the cells of the run and the
* fitted card (model/fit.py --card: .model pa_stage_fit and pa_stage_vgq);
* model.py sets the parameters below and writes the control section.
*
*   src -50 ohm- rfin -> pa_driver -> g -> pa_stage -> drain -> pa_lcl -> rfout -> 50 ohm
*
* What is the transistor chain's and what is the bench's:
* - pa_driver and pa_lcl are the same subcircuits the transistor chain has
*   (the driver's schematic, the generated network), from the run's cells.
* - The stage is pa_stage with the card fitted at this corner on pa_core
*   alone (benches/model_core.inc), at 12 mA and the corner's vcas.
* - The driver's bias current idrv is what pa_bias gives the driver in the
*   transistor chain at this corner, released and calibrated (model.py reads
*   it from that chain's operating point): an ideal source here, as pa_bias's
*   5-unit PMOS copy is a current source.
* - The stage gate's DC: an ideal source at the card's quiescent gate
*   voltage (12 mA) through a copy of pa_bias's gate feed, the same kit
*   devices and sizes: Rf 0.53 kohm, Cf 7.3 pF, the series switch on (gate at
*   vdd, as relh after release) and Rb 1.34 kohm. Rb loads the gate against
*   the driver (0.3 dB of gain), so the model chain carries it; the replica
*   loop and the OTA behind vg do not take part at RF (Cf is 25 ohm at
*   868 MHz), so an ideal source stands for them. The feed is a copy: a slip
*   in pa_bias's own feed moves only the transistor chain (design review W4).
* - vddpa feeds the stage through pa_lcl's bias coil, as in the chain; vdd
*   feeds the driver's supply alone (the bias blocks are not here): the
*   model's PAE takes the vdd and vcore power from the transistor chain
*   (benches/model.py).
*
* Drive: vsig is an open-circuit EMF of 2 amp behind 50 ohm, so the
* available power is amp^2 / (2 x 50 ohm), as in the compress and pae
* benches; ac 1 is the small-signal source of the ac analysis, whose gain
* (2 |v(rfout)|)^2 places the drives: available power from a 50 ohm source is
* the figure a sweep of P1dB and gain at an output power is defined on, and
* it is what the transistor chain's benches use, so the two chains' gains
* compare directly.
.param amp=0.01 fsig=868e6 idrv=100u
vsdd   vdd   0 {vdd}
vsddpa vddpa 0 {vdd}
vsig src 0 dc 0 ac 1 sin(0 {2*amp} {fsig})
rsig src rfin 50
rload rfout 0 50
xdrv rfin g vdd 0 ibdrv pa_driver
idrv vdd ibdrv dc {idrv}
* the gate feed: a copy of pa_bias's (xrf, xcf, xs1, xrb), from vgq
vgq vgb 0 {pa_stage_vgq}
xrf vgb vf 0 sky130_fd_pr__res_high_po w=2 l=2
xcf vf 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xs1 vf vdd gb 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=20.58
xrb gb g 0 sky130_fd_pr__res_high_po w=2 l=7
nstage g drain 0 pa_stage_fit
xlcl vddpa drain rfout 0 pa_lcl
