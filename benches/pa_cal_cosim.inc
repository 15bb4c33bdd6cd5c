* pa_cal_cosim: the calibration logic (rtl/pa_cal.sv) in a deck, through
* ngspice's d_cosim running Icarus (ivlng) on build/rtl/pa_cal.vvp (make logic).
* The logic's rail is {vcore}: inputs are read at one threshold, half of it
* (a band between two thresholds reads as unknown, and a clock crossing it gives
* Icarus two rising edges: 0->x and x->1); outputs swing 0..{vcore} with 0.3 ns
* edges behind 2 kohm (a small standard cell's output resistance); each input
* carries 5 fF (gate and wire estimate).
* One input vector and one output vector, in the module's port order
* (clk rst_n cal_en tm_precal bias_ok cmp / code[5:0] rel done sat, MSB first).
* The outputs read 0 until the logic first sees an input change (the first
* clock edge), then the reset values. A missing image only warns ("Unable to
* open input file") and leaves the outputs at 0: benches measure the rise of
* done, so that such a run fails.
* Benches include this file; $ROOT is the project's root (make logic builds
* the image).
.subckt pa_cal_cosim clk rst_n cal_en tm_precal bias_ok cmp code5 code4 code3 code2 code1 code0 rel done sat
abridge_in [clk rst_n cal_en tm_precal bias_ok cmp] [d_clk d_rst_n d_cal_en d_tm d_bias d_cmp] pa_cal_in
alogic [d_clk d_rst_n d_cal_en d_tm d_bias d_cmp] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rel d_done d_sat] pa_cal_vlog
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rel d_done d_sat] [o5 o4 o3 o2 o1 o0 orel odone osat] pa_cal_out
* output resistance of the driving cells
r5 o5 code5 2k
r4 o4 code4 2k
r3 o3 code3 2k
r2 o2 code2 2k
r1 o1 code1 2k
r0 o0 code0 2k
rrel orel rel 2k
rdone odone done 2k
rsat osat sat 2k
* input load of the receiving cells (gate and wire estimate)
cclk clk 0 5f
crst rst_n 0 5f
cen cal_en 0 5f
ctm tm_precal 0 5f
cbias bias_ok 0 5f
ccmp cmp 0 5f
.ends pa_cal_cosim
* pa_cal_cosim_dclk: the same with the clock as a digital node (d_clk), for a
* deck that makes its clock as digital events (powerup.inc, pa_clock_events)
.subckt pa_cal_cosim_dclk d_clk rst_n cal_en tm_precal bias_ok cmp code5 code4 code3 code2 code1 code0 rel done sat
abridge_in [rst_n cal_en tm_precal bias_ok cmp] [d_rst_n d_cal_en d_tm d_bias d_cmp] pa_cal_in
alogic [d_clk d_rst_n d_cal_en d_tm d_bias d_cmp] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rel d_done d_sat] pa_cal_vlog
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rel d_done d_sat] [o5 o4 o3 o2 o1 o0 orel odone osat] pa_cal_out
r5 o5 code5 2k
r4 o4 code4 2k
r3 o3 code3 2k
r2 o2 code2 2k
r1 o1 code1 2k
r0 o0 code0 2k
rrel orel rel 2k
rdone odone done 2k
rsat osat sat 2k
crst rst_n 0 5f
cen cal_en 0 5f
ctm tm_precal 0 5f
cbias bias_ok 0 5f
ccmp cmp 0 5f
.ends pa_cal_cosim_dclk
* the bridges and the logic, shared by both
.model pa_cal_in adc_bridge in_low={0.5*vcore} in_high={0.5*vcore}
.model pa_cal_out dac_bridge out_low=0 out_high={vcore} out_undef={0.5*vcore} t_rise=0.3n t_fall=0.3n input_load=1f
.model pa_cal_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_cal.vvp"]
