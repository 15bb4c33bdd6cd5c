# mk/model.mk: the Verilog-A model of the power stage (model/pa_stage.va),
# compiled by OpenVAF into the OSDI library that ngspice loads (osdi in a
# .spiceinit, or [spice] osdi in a signoff configuration).
# Included by the top Makefile; paths are from the project root.
#   make model        build/model/pa_stage.osdi, then a load check in ngspice

OPENVAF   ?= openvaf
NGSPICE   ?= ngspice
MODEL_DIR ?= build/model

.PHONY: model

model: $(MODEL_DIR)/pa_stage.loaded

$(MODEL_DIR)/pa_stage.osdi: model/pa_stage.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# The library loads and the model runs: an operating point of one instance at
# its quiescent gate voltage must carry Iq (tests/cases/model/load.cir prints
# id_ma; the check wants 12 mA within 0.1%). A load or run error fails here.
$(MODEL_DIR)/pa_stage.loaded: $(MODEL_DIR)/pa_stage.osdi tests/cases/model/load.cir
	cd $(MODEL_DIR) && printf 'set ngbehavior=hsa\nset num_threads=1\nosdi %s\n' "$(abspath $<)" > .spiceinit \
	    && $(NGSPICE) -b $(abspath tests/cases/model/load.cir) > load.log 2>&1 || { cat load.log; exit 1; }
	@awk '/^id_ma *=/ {found = 1; v = $$3 + 0; if (v < 11.988 || v > 12.012) bad = 1} \
	     END {exit !(found && !bad)}' $(MODEL_DIR)/load.log \
	    || { echo "model: pa_stage did not load or did not carry 12 mA at Vgq"; cat $(MODEL_DIR)/load.log; exit 1; }
	grep '^id_ma' $(MODEL_DIR)/load.log
	touch $@
