# mk/datasheet.mk: the transistors' compression sweeps and the datasheet's
# curves. Not part of CI: `make signoff` and .ci/run do not run them.
# Included by the top Makefile; paths are from the project root.
#   make sweeps      the sweep bench at tt (benches/sweep.sp, one frequency a
#                    run, two runs at a time; about an hour here), then
#                    docs/sweeps.md from its records (docs/sweeps.py)
#   make datasheet   docs/img/*.png from an existing sign-off run and sweep
#                    folder (docs/plots.py); fails if either is missing

SWEEP_DIR   ?= build/sweeps
# the high band first: its runs take the most records, so two at a time finish together
SWEEP_MHZ   ?= 930,895,868,860,440,434,430
SWEEP_JOBS  ?= 2
SIGNOFF_RUN ?= build/signoff/pa
# e.g. PLOTS_FLAGS="--name 'CI run of <commit>'" to name the sign-off run in the pictures
PLOTS_FLAGS ?=

.PHONY: sweeps sweeps-md datasheet plots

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

# The datasheet's plots: both runs must exist (a sign-off run of
# signoff/pa.toml and a sweep run); docs/plots.py fails on any missing record.
datasheet plots: | $(SETUP_STAMP)
	@test -f $(SIGNOFF_RUN)/spec/values.csv || { echo "datasheet: no sign-off run in $(SIGNOFF_RUN) (signoff run signoff/pa.toml)"; exit 1; }
	@test -d $(SWEEP_DIR)/spec/sweep || { echo "datasheet: no sweep run in $(SWEEP_DIR) (make sweeps)"; exit 1; }
	python3 docs/plots.py $(SIGNOFF_RUN) $(SWEEP_DIR) $(PLOTS_FLAGS)
