# mk/datasheet.mk: the longer sweeps, for the datasheet.
# Not part of CI: `make signoff` and .ci/run do not run them.
# Included by the top Makefile; paths are from the project root.
#   make sweeps        the sweep bench at tt (benches/sweep.sp, one frequency a
#                      run, two runs at a time; about an hour here), then
#                      docs/sweeps.md from its records (docs/sweeps.py)
#   make model-sweeps  the model bench at every corner with P1dB at every MHz
#                      of 430-440 and every 5 MHz of 860-930 (MODEL_P1DB_MHZ,
#                      benches/model.py), then docs/model-sweeps.md from its
#                      records (docs/model_sweeps.py)

SWEEP_DIR   ?= build/sweeps
# the high band first: its runs take the most records, so two at a time finish together
SWEEP_MHZ   ?= 930,895,868,860,440,434,430
SWEEP_JOBS  ?= 2
MODEL_SWEEP_DIR  ?= build/model-sweeps
MODEL_SWEEP_MHZ  ?= $(shell seq -s, 430 1 440),$(shell seq -s, 860 5 930)
# the model bench runs up to five ngspice processes at a time; two corners at once
MODEL_SWEEP_JOBS ?= 2
SIGNOFF_RUN      ?= build/signoff/pa
.PHONY: sweeps sweeps-md model-sweeps model-sweeps-md datasheet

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

# Each corner's run folder keeps model_p1db.dat, written before the bench
# judges its records: the table is written whatever the sim gave, with its
# failures (a corner without its record, a P1dB between refused records), and
# the target fails if the sim or the table found any.
model-sweeps: all
	mkdir -p $(dir $(MODEL_SWEEP_DIR)) && git describe --always --dirty --abbrev=12 > $(MODEL_SWEEP_DIR).commit
	MODEL_P1DB_MHZ=$(MODEL_SWEEP_MHZ) $(SIGNOFF) sim -j $(MODEL_SWEEP_JOBS) signoff/pa.toml model \
	    --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out $(MODEL_SWEEP_DIR); \
	status=$$?; $(MAKE) --no-print-directory model-sweeps-md || status=1; exit $$status

model-sweeps-md:
	python3 docs/model_sweeps.py $(MODEL_SWEEP_DIR) docs/model-sweeps.md

datasheet: | build/setup.stamp
	python3 docs/datasheet.py $(SIGNOFF_RUN) $(SWEEP_DIR) $(MODEL_SWEEP_DIR) docs
