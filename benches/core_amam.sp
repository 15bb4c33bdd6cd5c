* core_amam: block records of pa_core's main path alone, for the fit of the
* stage's model (model/pa_stage.va, model/fit.py; design review R12, W4).
* The bias is the bench's own, not the circuit's: an ideal gate source at the
* quiescent point, found here by a DC search of the gate voltage that gives
* 12 mA in the main stage; the cascode gates at 2.26 V (pa_bias's vcas at tt,
* Vgs of its 10 uA/um device plus I_0 x 50 kohm); the replica's gate at the
* same DC, its drain at vdd - 1.2 V (vref), as in core_ratio.
* Drain: fed from vdd through R_B (11.5 ohm, the bias coil's loss, so the
* drain sits where the network puts it) and a 100 nH choke, loaded through
* 100 pF by R_L (40 ohm, solver/pa_lcl.cfg) and, for the drain limit, by
* 2 R_L (80 ohm), which takes the drain swing to its floor. The choke and the
* coupling capacitor settle within about 8 ns (50 MHz, Q 1.3); at 868 MHz
* they move the load by under 0.5%, and the fit reads the drain's own record.
* Records (wrdata): core_amam_<R>_<amplitude>.dat, 868 MHz at gate amplitudes
* from 10 mV to 0.5 V: time, v(g), i(vgate), i(vid) (the main drain current,
* into the core), v(drain); core_amam_dc.dat, the transfer curve at the
* quiescent drain; core_amam_iv_<offset>.dat, the output characteristic of a
* second instance at gate offsets 0..0.4 V from the quiescent point.
.include ../spice/pa_core.spice
.param vq=0.75 amp=0 fsig=868e6 rl=40 voff=0
vgate g 0 dc {vq} sin({vq} {amp} {fsig})
vrg rg 0 {vq}
vcs vcas 0 2.26
vrd rd 0 {vdd-1.2}
vid drain dd 0
xc g dd vcas rg rd 0 pa_core
vfeed vf 0 {vdd}
rfeed vf nf 11.5
lfeed nf drain 100n
cload drain nl 100p
rload nl 0 {rl}
* static output characteristic: a second core, drain from a voltage source
vgs2 g2 0 {vq+voff}
vds2 d2 0 {vdd}
xs g2 d2 vcas g2 rd2 0 pa_core
vrd2 rd2 0 {vdd-1.2}
.control
set wr_vecnames
set wr_singlescale
* ---- quiescent point: the gate voltage for 12 mA in the main stage ----
dc vgate 0.4 1.2 0.002
let imain = i(vid)
meas dc vq_v when imain=12m
print vq_v
wrdata core_amam_dc.dat imain
let vqx = vq_v
if vqx < 0.4
  echo "Error: core_amam: no quiescent point"
  quit 1
end
alterparam vq = $&vqx
reset
op
let iq_ma = 1000 * i(vid)
let vdq_v = v(drain)
print iq_ma vdq_v
* ---- output characteristic at gate offsets from the quiescent point ----
foreach off 0 0.1 0.2 0.3 0.4
  alterparam voff = $off
  reset
  dc vds2 0 3.6 0.02
  let id2 = -i(vds2)
  wrdata core_amam_iv_{$off}.dat id2
end
* ---- 868 MHz, a sweep of gate amplitudes: 80 ns, the last 30 ns kept ----
save v(g) i(vgate) i(vid) v(drain)
foreach r 40 80
  alterparam rl = $r
  foreach a 0.01 0.03 0.06 0.1 0.14 0.18 0.22 0.26 0.3 0.35 0.4 0.5
    alterparam amp = $a
    reset
    tran 10p 80n 50n
    wrdata core_amam_{$r}_{$a}.dat v(g) i(vgate) i(vid) v(drain)
  end
end
.endc
.end
