include rtl/rtl.mk

CONFIG := signoff/beitaperdriver.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := sparam compression calibrate

.PHONY: all build layout merged test signoff typical review crossed recalibrate logic flow eye datasheet touchstone clean

all: build

# BUILD
build: rtl-cosim layout merged

# LAYOUT
PYTHON_EXE ?= /opt/eda/bin/python3
# Blocks that the driver simulates from Magic's extraction with their fingers merged
MERGED := dac bias replica comparator hold_shifter

layout:
	$(PYTHON_EXE) layout/ndpa_core.py build/layout/ndpa_core.gds
	$(PYTHON_EXE) layout/dac.py build/layout/dac.gds
	$(PYTHON_EXE) layout/hold_shifter.py build/layout/hold_shifter.gds
	$(PYTHON_EXE) layout/comparator.py build/layout/comparator.gds
	$(PYTHON_EXE) layout/replica.py build/layout/replica.gds
	$(PYTHON_EXE) layout/bias.py build/layout/bias.gds

# Magic's extraction of each block through its own configuration, fingers merged
merged: layout
	mkdir -p build/merged
	for cell in $(MERGED); do \
	  signoff extract signoff/$$cell.toml > build/layout/$$cell.extract.log || { cat build/layout/$$cell.extract.log; exit 1; }; \
	  python3 layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# CONTROLLER
logic:
	python3 benches/logic.py

flow:
	python3 flow/run.py

# TESTS
# The configurations run side by side, each with its log in build/, because
# the drawn core's checks fit in the cores that the driver's faults leave idle.
test: build
	python3 -m pytest -q tests
	status=0; pids=; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# TYPICAL BENCHES
typical: build
	for bench in $(TYPICAL_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	  cat build/signoff/beitaperdriver.sim.$$bench/spec/table.md; \
	done

# DESIGN-REVIEW RUNS
# Each bench's printout goes to build/review/BENCH.txt, its run folders to build/review/BENCH.
# A missed row or a failed run is written there and the next bench still runs.
# REVIEW_FLAGS=--schematic runs them on the schematic core in place of its extraction.
REVIEW_CORNERS := tt,ss_hot,ss_cold,ff_cold
REVIEW_SAMPLES := 300
REVIEW_JOBS := 2
REVIEW_FLAGS :=
REVIEW_BENCHES := code_sweep cascode_load settling comparator_check comparator_speed one_cell taps vcas_rail

define review_run
signoff sim $(CONFIG) $(1) $(2) $(REVIEW_FLAGS) -j $(REVIEW_JOBS) --out build/review/$(1) > build/review/$(1).txt \
  || echo "signoff sim $(1) exited with an error" >> build/review/$(1).txt; cat build/review/$(1).txt
endef

review: build
	mkdir -p build/review
	for bench in $(REVIEW_BENCHES); do \
	  $(call review_run,$$bench,--corner $(REVIEW_CORNERS)); \
	done
	$(call review_run,power,--corner tt)
	$(call review_run,comparator,--samples $(REVIEW_SAMPLES))
	$(call review_run,mismatch,--samples $(REVIEW_SAMPLES))
	! grep -l 'exited with an error' build/review/*.txt

# RECALIBRATION
# rst_n pulled low for 1 us in hold and released, at tt, run folder in build/recalibrate
recalibrate: build
	signoff sim $(CONFIG) recalibrate --corner tt --out build/recalibrate > build/recalibrate.txt || { cat build/recalibrate.txt; exit 1; }
	cat build/recalibrate.txt

# EYE
# The model's PRBS15 record at 25 and 32 Gb/s, run folders in build/eye
EYE_CORNERS := tt,ss_hot,ss_cold,ff_cold

eye: build
	signoff sim $(CONFIG) eye --corner $(EYE_CORNERS) -j 4 --out build/eye > build/eye.txt || { cat build/eye.txt; exit 1; }
	cat build/eye.txt

# CROSSED CORNERS
# The specification's ranges crossed beyond the locked corners, with two mismatch samples
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs
CROSSED_BENCHES := sparam compression mismatch comparator powerup calibrate hold

crossed: build
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 2 --out build/crossed

clean: rtl-clean
	rm -rf build

# DATASHEET
# Plots from the last signoff run and the eye runs, written into doc/
SIGNOFF_RUN := build/signoff/beitaperdriver
EYE_RUN := build/eye
DRAWN := ndpa_core replica bias dac comparator hold_shifter

datasheet:
	python3 doc/plots.py $(SIGNOFF_RUN) $(EYE_RUN)
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/layout_plot.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# TOUCHSTONE FILES
# One file a corner, named beitaperdriver_CORNER.s2p, in build/touchstone.
# signoff sim runs the sparam bench at its rows' own corners, which are the four
# below, and judges the typical-only hand calculation at tt alone. A failed run
# or a missed row stops the target, and so does a corner without its file.
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_cold

touchstone: build
	rm -rf build/touchstone
	signoff sim $(CONFIG) sparam -j 2 --out build/touchstone
	for corner in $(TOUCHSTONE_CORNERS); do \
	  cp build/touchstone/spec/sparam/$$corner/sparam.s2p build/touchstone/beitaperdriver_$$corner.s2p || exit 1; \
	done
