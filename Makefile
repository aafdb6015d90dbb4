# Spradel build and checks

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sine signoff crossings model-run model-sweep threshold-sweep clean

all: ctrl

include Makefile.ctrl

# Convert a sine on transistors at typical
sine: ctrl
	signoff sim signoff/spradel.toml sine --corner tt
	cp build/signoff/spradel.sim.sine/spec/sine/tt/spectrum.png doc/sine_spectrum_tt.png
	@echo "spectrum: doc/sine_spectrum_tt.png"

# Run the whole sign-off
signoff: ctrl
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Run the short benches at the corner crossings outside CI
CROSSING_BENCHES := ron ota1 ota2 clkgen decision dacsel threshold
CROSSING_CORNERS := ff_hot_low ss_passives_low ff_passives_high

# Every case runs, and a row that is not met, or a run that fails, fails the case.
crossings: ctrl
	@mkdir -p build/crossings
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    log=build/crossings/$$bench.$$corner.log; \
	    echo "== $$bench at $$corner"; \
	    signoff sim scripts/crossings.toml $$bench --corner $$corner --samples 0 > $$log 2>&1; \
	    status=$$?; \
	    grep -E '^(row |[a-z0-9_]+ [a-z0-9_]+.*: )' $$log; \
	    if [ $$status -ne 0 ] || ! grep -q '^row ' $$log || grep '^row ' $$log | grep -qv ', met '; then \
	      echo "-- $$bench at $$corner: FAILED (exit $$status, see $$log)"; \
	      failed="$$failed $$bench@$$corner"; \
	    else \
	      echo "-- $$bench at $$corner: passed"; \
	    fi; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi; \
	echo "crossings: every case passed"

# Run the model bench at typical for the sweeps
# signoff sim exits 1 on a missed row, which the SNDR row is today, so its status is not taken. The
# bench has finished when its log holds sndr_peak_db, and the sweeps fail on any figure it lacks.
MODEL_RUN := build/signoff/model_sweep
MODEL_LOG := $(MODEL_RUN)/spec/model/tt/command.log

model-run: ctrl layout extract
	rm -rf $(MODEL_RUN)
	-signoff sim signoff/spradel.toml model --corner tt --samples 0 --out $(MODEL_RUN)
	@grep -q '^sndr_peak_db = ' $(MODEL_LOG) || { echo "the model bench did not finish, see $(MODEL_LOG)"; exit 1; }

# Sweep the model's SNDR against amplitude at typical, with the block figures of a model bench run
model-sweep: model-run
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 python3 scripts/model_sweep.py $(MODEL_LOG)

# Sweep the model's worst peak SNDR against the nominal threshold at typical, with a 3 mV threshold sigma
threshold-sweep: model-run
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 python3 scripts/threshold_sweep.py $(MODEL_LOG) --sigma-mv 3

clean:
	rm -rf build

# Draw the first integrator and extract it
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ota1 integ1

.PHONY: layout extract layout-png

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl netlist/%.spice
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

extract: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds layout/extract.tcl scripts/extracted_netlist.py
	@mkdir -p build/extracted
	CELL=$* $(MAGIC) layout/extract.tcl > build/layout/$*.extract.log 2>&1 || { tail -20 build/layout/$*.extract.log; exit 1; }
	python3 scripts/extracted_netlist.py build/layout/$*.extracted.spice netlist/$*.spice $* $@

# Draw the layout pictures of the datasheet
layout-png: layout
	$(PYTHON_EXE) scripts/render_layout.py build/layout/integ1.gds doc/layout_integ1.png --width 900 --height 1000
	$(PYTHON_EXE) scripts/render_layout.py build/layout/ota1.gds doc/layout_ota1.png --width 800 --height 592

# Write the datasheet, its plots and the area from a sign-off run
# The OTA1 loop curve comes from OTA_RUN, which may be a one-corner run of the ota1 bench.
# The datasheet names its run by RUN, COMMIT and DATE (for example RUN=L COMMIT=6e6843d DATE=2026-12-25).
BUILD ?= build/signoff
OTA_RUN ?= $(BUILD)/spradel/spec/ota1/tt
PYTHON ?= python3

.PHONY: plots datasheet area

plots:
	$(PYTHON) scripts/datasheet_plots.py --build $(BUILD) --ota-run $(OTA_RUN)

datasheet:
	$(PYTHON) scripts/datasheet.py --build $(BUILD) --run "$(RUN)" --commit "$(COMMIT)" --date "$(DATE)"

area:
	$(PYTHON) scripts/area.py --build $(BUILD)

# Place and route the control logic
.PHONY: flow

flow: ctrl
	bash flow/run.sh

# Simulate the control logic
.PHONY: logic

logic: ctrl
	bash benches/logic.sh
