# mk/datasheet.mk: the transistors' compression sweeps, for the datasheet.
# Not part of CI: `make signoff` and .ci/run do not run them.
# Included by the top Makefile; paths are from the project root.
#   make sweeps      the sweep bench at tt (benches/sweep.sp, one frequency a
#                    run, two runs at a time; about an hour here), then
#                    docs/sweeps.md from its records (docs/sweeps.py)

SWEEP_DIR   ?= build/sweeps
# the high band first: its runs take the most records, so two at a time finish together
SWEEP_MHZ   ?= 930,895,868,860,440,434,430
SWEEP_JOBS  ?= 2
.PHONY: sweeps sweeps-md

# signoff sim empties its --out folder first; the table is written only from
# a sim that exited 0 (every run of every frequency done). The commit that
# ran goes beside the folder ($(SWEEP_DIR).commit: signoff refuses an --out
# folder that holds files it did not write), for the table's heading.
sweeps: all
	mkdir -p $(dir $(SWEEP_DIR)) && git describe --always --dirty --abbrev=12 > $(SWEEP_DIR).commit
	$(SIGNOFF) sim -j $(SWEEP_JOBS) signoff/pa.toml sweep --corner tt --at fmhz=$(SWEEP_MHZ) --out $(SWEEP_DIR)
	$(MAKE) --no-print-directory sweeps-md

# The table again from the records already in $(SWEEP_DIR).
sweeps-md:
	python3 docs/sweeps.py $(SWEEP_DIR) docs/sweeps.md
