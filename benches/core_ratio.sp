* core_ratio: replica-to-main current ratio of pa_core at the quiescent point.
* Main and replica gates share one bias, swept; the cascode gates sit at
* 2.1 V (pa_bias's vcas, 2.07-2.14 V over the corners); the main drain at
* vdd - 0.25 V (the supply less the coil's DC drop), the replica drain at
* vdd - 1.2 V (vref). The quiescent point is where the main carries 12 mA.
* Figures: ratio = I_main / (4 I_rep) (main 24 units, replica 6: N = 4),
* and ratio_err_pct, the error of the calibrated Iq that the replica gives:
* the replica's drain at vref costs it about 2%, which 147 of pa_bias's 148
* feed units take out (the 148th centres the search's one-sided
* quantization, outside pa_core), so the replica's share of the Iq error is
* I_main x 147 / (4 x 150 x I_rep) against 1; printed as |that - 1| x 100.
.include ../spice/pa_core.spice
vgg gg 0 0.75
vcs vcas 0 2.1
vdm dm 0 {vdd-0.25}
vdr dr 0 {vdd-1.2}
xc  gg dm vcas gg dr 0 pa_core
.control
dc vgg 0.4 1.2 0.002
let imain = -i(vdm)
let irep = -i(vdr)
meas dc vq when imain=12m
meas dc im find imain at=vq
meas dc ir find irep at=vq
let ratio = im/(4*ir)
let ratio_err_pct = abs(im*147/(4*150*ir) - 1)*100
let vq_v = vq
print vq_v ratio ratio_err_pct
.endc
.end
