* system: the whole amplifier with its calibration logic, from power-up.
* Both supplies ramp from zero; the logic (rtl/pa_cal.sv in Icarus through
* d_cosim) waits for bias_ok, waits 8 clocks, decides the 6-bit trim on the
* circuit's own comparator and releases the stage; an 868 MHz tone starts when
* done rises. post.py reads the fundamental at rfout over the last 20 periods.
* Drive: +2 dBm available from 50 ohm, the level stated for the lowest-gain
* corner, ff at 85 C (3.6 V), where the small-signal gain at 895 MHz is 9.4 dB
* (compress bench, schematic): +10 dBm needs about +0.6 dBm there.
.include powerup.inc
* Trapezoidal integration with reltol 3e-4 here, where the fixture sets Gear
* at the default 1e-3 (design notes, "The system record's steps at the
* clock's edges"): under Gear the tone's numerical damping followed the step,
* which moved between 31 and 32 ps at the clock's edges (the pulse's
* breakpoints, every 125 ns), and the output's power stepped by up to
* 0.004 dB there; under the trapezoidal rule at the default tolerance the
* record scattered by 0.002 dB between 10-period windows (48 ps steps). Either
* way the settling estimate refused records whose bias had settled (tt, then
* ss_hot). With reltol 3e-4 the record moves smoothly (27 ps steps; 354 s
* CPU at ss_hot, against about 260 s under Gear at the default). The
* trapezoidal rule rings at the logic's steps in capacitor currents, and this
* bench reads no supply current.
.options method=trap reltol=3e-4
.param amp=0.398 fsig=868e6
* the tone, from a 50 ohm generator, switched on by done
bsig src 0 v = 2*amp*sin(6.283185307*fsig*time) * u(v(done) - 0.5*v(vcore))
rsig src rfin 50
rload rfout 0 50
.control
set wr_vecnames
set wr_singlescale
save v(rfout) v(done) v(vcore) v(xtop.g) v(xtop.xcore.s1)
* the record keeps the last 170 ns (tone on), room for the three windows of 46
* periods (159 ns) that post.py's settling estimate reads (long windows: these
* steps, which the truncation-error control sets, scatter by up to 1e-3 dB
* between 23 ns windows, over the floor of short ones); peaks of the nfet_01v8
* gate and drain are taken over that window, at full drive (power-up peaks: startup).
* Steps: at most 5 ns, as in the power-up benches; the truncation-error
* control shortens them while the tone is on (27 ps median in the record at
* ss_hot; under Gear at the default tolerance 29-32 ps, whose figures matched
* those of a 100 ps limit over the whole run, which took twice the time).
* Under Gear, 20 ps steps read 12.678 dBm at tt against 12.627 dBm
* (schematic, an earlier design).
tran 1n 6.6u 6.43u 5n
meas tran gate_peak_v max v(xtop.g)
meas tran drain01_peak_v max v(xtop.xcore.s1)
wrdata system.dat v(rfout) v(done) v(vcore)
.endc
.end
