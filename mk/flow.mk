# mk/flow.mk: the calibration logic (rtl/pa_cal.sv) through the stock OpenROAD
# flow ($FLOW_HOME, OpenROAD-flow-scripts) on sky130hd, configured by
# flow/config.mk and flow/pa_cal.sdc. Included by the top Makefile.
#   make flow     synthesis to the routed and filled design,
#                 build/flow/results/sky130hd/pa_cal/base/6_final.odb
# Every work folder (logs, objects, reports, results) is under build/flow;
# nothing is written into $FLOW_HOME or the source tree. flow/report.py reads
# the slacks and the routing violations from its reports.

FLOW_WORK  ?= $(CURDIR)/build/flow
FLOW_CORES ?= 2

.PHONY: flow flow-clean

# Two threads at most. Yosys's abc wants TERM set and a short TMPDIR.
flow:
	@test -f "$(FLOW_HOME)/Makefile" || { echo "flow: FLOW_HOME ($(FLOW_HOME)) holds no flow" >&2; exit 1; }
	@mkdir -p $(FLOW_WORK)
	env TERM=$${TERM:-dumb} TMPDIR=/tmp \
	    $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk FLOW_ROOT=$(CURDIR) \
	    WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish

flow-clean:
	rm -rf $(FLOW_WORK)
