CONFIG := signoff/fagel.toml
BENCHES := noise sparam twotone powerup
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all test sweep findings findings-gain-step findings-gain-step-extracted findings-linearity budget crossings runs plots clean gds straps png model-records touchstone model-check datasheet areas settling compression

# a missed row makes signoff sim exit 1, which here is a result to print, so only a run with no figures fails
all:
	@mkdir -p build
	@for bench in $(BENCHES); do \
		rm -rf build/signoff/fagel.sim.$$bench; \
		signoff sim $(CONFIG) $$bench --corner typical --samples 0 > build/sim.$$bench.log 2>&1; \
		head -1 build/sim.$$bench.log | grep -q "^$$bench typical: [a-z_0-9]*=" || { cat build/sim.$$bench.log; exit 1; }; \
		head -1 build/sim.$$bench.log; \
	done
	@head -2 build/signoff/fagel.sim.noise/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/fagel.sim.$$bench/spec/table.md; done

# the drawn blocks' configurations run mostly one-core tools (DRC, extraction, LVS), so they run beside the whole
# circuit's, which spreads its benches over every core, and print after it
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

test: gds cosim
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	@pids=""; for config in $(BLOCK_CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do echo; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

sweep:
	$(PYTHON) scripts/unit_sweep.py

findings:
	$(PYTHON) scripts/findings.py

# the gain step's cases, on the schematic with the estimated loads of the split cascode
findings-gain-step:
	$(PYTHON) scripts/findings_gain_step.py

findings-gain-step-extracted: gds
	$(PYTHON) scripts/findings_gain_step.py --extracted

# the linearity mode's IIP3 attempts on the drawn core, each drawn as well as written
findings-linearity: gds cosim
	$(PYTHON) scripts/findings_linearity.py

budget:
	$(PYTHON) scripts/budget.py

crossings: gds
	$(PYTHON) scripts/crossings.py

# the model at every corner, its sweeps and the reference-current runs; the s2p files come with it
model-records: gds
	$(PYTHON) scripts/model_runs.py records

touchstone: gds
	$(PYTHON) scripts/model_runs.py touchstone

# the model at typical against runs/model.csv, which the model fault runs on its patched copy
model-check:
	$(PYTHON) scripts/model_runs.py check

# transient records on the extracted core; each runs at most three ngspice jobs, so run them one after the other
settling: gds
	$(PYTHON) scripts/records_tran.py settling

compression: gds
	$(PYTHON) scripts/records_tran.py compression

# the datasheet and its two plots from runs/
datasheet:
	$(PYTHON) scripts/datasheet.py

# bounding boxes of the drawn cells, for the datasheet's area table
areas: gds
	$(KLAYOUT_PYTHON) scripts/areas.py build/gds > build/areas.csv
	mv build/areas.csv runs/areas.csv

runs:
	$(PYTHON) scripts/signoff_runs.py build/signoff/fagel/report.json > build/signoff_runs.csv
	mv build/signoff_runs.csv runs/signoff_runs.csv

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build

# the strap estimate is remade with the gds, and the sign-off compares it with the committed copies
# the kit's via PCell writes a fixed file name in TMPDIR, so each build keeps its own
KLAYOUT_RUN = TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON)
LEAF_CELLS := steer load bias_switch

gds:
	@mkdir -p build/tmp
	$(KLAYOUT_RUN) layout/core.py build/gds/fagel_core.gds
	$(PYTHON) scripts/straps.py build/gds/fagel_core.straps.csv build/gds/straps.csv build/gds/straps.sp
	for cell in $(LEAF_CELLS); do $(KLAYOUT_RUN) layout/$$cell.py build/gds/fagel_$$cell.gds || exit 1; done

straps: gds
	cp build/gds/straps.csv runs/straps.csv
	cp build/gds/straps.sp spice/straps.sp

png: gds
	klayout -zz -r layout/png.py -rd gds=build/gds/fagel_core.gds -rd png=doc/layout.png
	for cell in $(LEAF_CELLS); do klayout -zz -r layout/png.py -rd gds=build/gds/fagel_$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; done

.PHONY: logic reset flow

# the mode logic in Icarus, its reset test, and the stock OpenROAD flow on it
logic:
	mkdir -p build/logic && iverilog -g2012 -Wall -Wno-timescale -o build/logic/fagel_mode_tb.vvp tests/logic/fagel_mode_tb.sv rtl/fagel_mode.sv && vvp -n build/logic/fagel_mode_tb.vvp

reset:
	mkdir -p build/logic && iverilog -g2012 -Wall -Wno-timescale -o build/logic/fagel_mode_reset.vvp tests/logic/fagel_mode_reset.sv rtl/fagel_mode.sv && vvp -n build/logic/fagel_mode_reset.vvp

flow:
	$(PYTHON) scripts/flow.py

.PHONY: cosim

# the mode logic compiled for d_cosim, which the modechange and powerup decks run inside ngspice
cosim:
	mkdir -p build/logic && iverilog -g2012 -Wall -Wno-timescale -s fagel_mode_cosim -o build/logic/fagel_mode_cosim.vvp tests/logic/fagel_mode_cosim.sv rtl/fagel_mode.sv

.PHONY: modechange-back linearity-change reset-low

# transient records of the whole circuit through the logic, run outside CI (scripts/mode_records.py):
# the way back to high gain at typical, a change of linearity at typical and slow_cold, and a reset from the
# low-gain mode at typical and at the fast and hot crossing at 1.65 V; MODE_RECORD_FLAGS=--schematic runs the
# schematic core
MODE_RECORD_FLAGS ?=

modechange-back: cosim gds
	$(PYTHON) scripts/mode_records.py way-back $(MODE_RECORD_FLAGS)

linearity-change: cosim gds
	$(PYTHON) scripts/mode_records.py linearity $(MODE_RECORD_FLAGS)

reset-low: cosim gds
	$(PYTHON) scripts/mode_records.py reset-low $(MODE_RECORD_FLAGS)
