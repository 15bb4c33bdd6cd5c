# cielo-span: build, test and sign-off of the sub-GHz dual-band PA.
#   make setup      install what the project uses where it is missing
#   make            build everything from source (logic image, network netlist)
#   make test       every test of the project (solver, measurements, logic)
#   make system     the main job: the whole amplifier at typical (system bench)
#   make flow       the logic through the stock OpenROAD flow (mk/flow.mk)
#   make sweeps     the transistors' compression sweeps at tt (mk/datasheet.mk)
#   make model-sweeps  P1dB against frequency from the model at every corner
#   make datasheet  docs/datasheet.md and its curves, from a sign-off run and the sweeps
#   make signoff    the sign-off, every configuration in signoff/
SHELL := /bin/bash
.DEFAULT_GOAL := all
SIGNOFF ?= signoff

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk
include mk/datasheet.mk

.PHONY: all setup lcl test system signoff clean

all: logic lcl layout model

# The dual-band LCL network, solved from its inputs; the netlist is committed
# with its generator, and tests check that a fresh solve gives the same file.
lcl: spice/pa_lcl.spice
spice/pa_lcl.spice: solver/lcl.tcl solver/pa_lcl.cfg
	tclsh solver/lcl.tcl solver/pa_lcl.cfg -spice $@

# What the project uses, installed where it is missing, as root and with any
# HOME (even an empty one): Debian's make, tcl and tcllib (the solver and its
# tcltest suite) and patch (the planted faults), numpy for the measurement
# code and matplotlib for the datasheet's plots (docs/plots.py). `make setup`
# checks every time; test and system run it once, through its stamp. ngspice, Icarus, signoff, Magic and Netgen come with this kind of
# machine, from no registry: .ci/run checks that they are there.
DEBIAN_PACKAGES := make tcl tcllib patch
PYTHON_PACKAGES := numpy matplotlib
SETUP_STAMP := build/setup.stamp

setup:
	@missing=; \
	for package in $(DEBIAN_PACKAGES); do \
	    dpkg-query -W -f='$${Status}' $$package 2>/dev/null | grep -q 'ok installed' || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "setup: installing$$missing"; \
	    export DEBIAN_FRONTEND=noninteractive; \
	    apt-get update -qq && apt-get install -y -qq $$missing >/dev/null || exit 1; \
	fi; \
	for module in $(PYTHON_PACKAGES); do \
	    python3 -c "import $$module" 2>/dev/null && continue; \
	    echo "setup: installing $$module"; \
	    pip="python3 -m pip install -q --no-cache-dir --disable-pip-version-check --root-user-action=ignore"; \
	    $$pip $$module || $$pip --break-system-packages $$module || exit 1; \
	    python3 -c "import $$module" || exit 1; \
	done
	@mkdir -p $(dir $(SETUP_STAMP)) && touch $(SETUP_STAMP)

$(SETUP_STAMP):
	@$(MAKE) --no-print-directory setup

# The solver is Tcl: its netlist waits for setup, under -j too.
spice/pa_lcl.spice: | $(SETUP_STAMP)

test: all | $(SETUP_STAMP)
	bash tests/run

system: all | $(SETUP_STAMP)
	$(SIGNOFF) sim signoff/pa.toml system --corner tt

signoff: all
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
