# pa_cal: timing constraints for the stock flow (flow/config.mk).
# Times in ns, capacitance in pF (sky130_fd_sc_hd Liberty units).

# ---- clock: 4 MHz from the system's reference ----
create_clock -name clk -period 250 [get_ports clk]
# Setup: 0.25 ns for the reference's jitter from one edge to the next. Hold
# compares one edge with itself, where only the tree's skew counts (timed, the
# clock propagated): 0.05 ns.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- 5% on-chip variation on cells and nets, at both corners ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drive and load at the ports ----
# Inputs driven as by a small buffer; outputs load an up-shifter's input pair
# in pa_dac and its wire, about 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---- the decision loop: code out, cmp back, within one period ----
# A trial bit leaves on a rising edge, crosses the up-shifters, steers the DAC,
# settles through pa_bias's mirror, and pa_comp decides (150 ns for a half LSB,
# design review R11); cmp is sampled at the next edge. Of the 250 ns the analog
# path gets 200 ns (150 ns decision, 50 ns up-shifters, DAC and mirror), and the
# logic 25 ns on each side: code must be out 25 ns after the edge (output delay
# 225 ns), and cmp may arrive 225 ns after it.
set code_out [get_ports {code[*]}]
set_output_delay -clock clk -max 225 $code_out
set_output_delay -clock clk -min 0   $code_out
set_input_delay  -clock clk -max 225 [get_ports cmp]
# cmp can change at any time at balance: its hold check is kept from 0 ns.
set_input_delay  -clock clk -min 0   [get_ports cmp]

# rel, done and sat are levels to the power stage and the system; the same
# 25 ns after the edge as the code.
set flags_out [get_ports {rel done sat}]
set_output_delay -clock clk -max 225 $flags_out
set_output_delay -clock clk -min 0   $flags_out

# ---- asynchronous inputs ----
# bias_ok (vdd domain), cal_en and tm_precal each enter a two-flop synchroniser;
# rst_n clears the two reset flops directly (asserted asynchronously, released
# through them). Their arrival has no relation to clk, so their hold and
# removal checks are cut; their setup and recovery checks become a 5 ns bound
# from the pin to the first stage, without clock latency, rather than a full
# false path: the synchroniser then keeps its flops near their pins and the
# 15-clock calibration budget holds to a few ns. The 0 ns input delay is only
# the bound's reference.
set async_in [get_ports {bias_ok cal_en tm_precal rst_n}]
set_input_delay -clock clk 0 $async_in
# bound from each asynchronous pin to its first synchroniser stage
set_max_delay 5 -ignore_clock_latency -from $async_in
# no hold or removal check where the arrival is unrelated to clk
set_false_path -hold -from $async_in
