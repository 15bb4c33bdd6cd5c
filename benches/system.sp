* system: the whole amplifier with its calibration logic, from power-up.
* Both supplies ramp from zero; the logic (rtl/pa_cal.sv in Icarus through
* d_cosim) waits for bias_ok, waits 8 clocks, decides the 6-bit trim on the
* circuit's own comparator and releases the stage; an 868 MHz tone starts when
* done rises. post.py reads the fundamental at rfout over the last 20 periods.
* Drive: +2 dBm available from 50 ohm, the level stated for the lowest-gain
* corner, ff at 85 C (3.6 V), where the small-signal gain at 895 MHz is 9.4 dB
* (compress bench, schematic): +10 dBm needs about +0.6 dBm there.
.include powerup.inc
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
* Steps: at most 5 ns, as in the power-up benches, the truncation-error
* control shortening them while the tone is on (29 ps median, 54 ps at most
* in the record at tt: the same steps and figures as with a 100 ps limit over
* the whole run, which took twice the time, 517 s against 272 s); with 20 ps steps 12.678 dBm at
* tt against 12.627 dBm (schematic, an earlier design).
tran 1n 6.6u 6.43u 5n
meas tran gate_peak_v max v(xtop.g)
meas tran drain01_peak_v max v(xtop.xcore.s1)
wrdata system.dat v(rfout) v(done) v(vcore)
.endc
.end
