# The stock OpenROAD flow (OpenROAD-flow-scripts, $FLOW_HOME) for pa_cal, the
# calibration logic, on sky130hd. Read through mk/flow.mk (`make flow`), which
# sets FLOW_ROOT to the project's root and keeps every work folder under
# build/flow.
export DESIGN_NAME     = pa_cal
export DESIGN_NICKNAME = pa_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/pa_cal.sv
export SDC_FILE      = $(FLOW_ROOT)/flow/pa_cal.sdc
# SystemVerilog through yosys's built-in slang front end.
export SYNTH_HDL_FRONTEND = slang

# Both timing corners in every OpenROAD step, so that repair sees setup at the
# slow one and hold at the fast one. vcore is 1.62-1.98 V over -40..85 C:
# slow = ss, 1.60 V, 100 C (under the rail's low end, over the hottest case);
# fast = ff, 1.95 V, -40 C (the kit's fastest hd view, 30 mV under the rail's
# high end).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired to 0.1 ns beyond zero.
export HOLD_SLACK_MARGIN = 0.1

# About 100 cells (1,570 um2 after synthesis): a 90 x 90 um die, 70 x 70 um
# of rows, which leaves room for the met4/met5 power straps (27 um pitch)
# and the 15 pins.
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.5
