* load: one pa_stage instance at its quiescent gate voltage (default
* parameters), drain at Vdq, 3.162 V: its drain current must be Iq, 12 mA. Run by
* mk/model.mk with the OSDI library loaded by osdi in .spiceinit.
vg g 0 0.7301
vd d 0 3.162
nst g d 0 pa_stage_m
.model pa_stage_m pa_stage
.control
op
let id_ma = -1000 * i(vd)
print id_ma
.endc
.end
