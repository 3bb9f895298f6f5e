CONFIG := signoff/fagel.toml
BENCHES := noise sparam twotone powerup
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all test sweep findings findings-gain-step findings-gain-step-extracted budget crossings runs plots clean gds straps png model-records touchstone model-check datasheet datasheet-twotone settling compression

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

test: gds cosim
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

sweep:
	$(PYTHON) scripts/unit_sweep.py

findings:
	$(PYTHON) scripts/findings.py

# the gain step's cases, on the schematic with the estimated loads of the split cascode
findings-gain-step:
	$(PYTHON) scripts/findings_gain_step.py

findings-gain-step-extracted: gds
	$(PYTHON) scripts/findings_gain_step.py --extracted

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

# the datasheet from runs/; the two-tone spectrum comes from runs/twotone_spectrum.csv
datasheet:
	$(PYTHON) scripts/datasheet.py

# one twotone run at typical on the extracted core, about 7 minutes, then the datasheet
datasheet-twotone: gds
	$(PYTHON) scripts/datasheet.py --twotone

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

.PHONY: modechange-back

# the way back to high gain at typical: the modechange deck with the low-gain request held from reset and dropped
# at t_request; MODECHANGE_BACK_FLAGS=--schematic runs it on the schematic core
MODECHANGE_BACK_FLAGS ?=
MODECHANGE_BACK_RUN = signoff sim $(CONFIG) modechange --corner typical --samples 0 -j 1 --at way_back=1 $(MODECHANGE_BACK_FLAGS) --out build/modechange_back
MODECHANGE_BACK_FIGURES := gain_before_db gain_end_db step_db settle_ns vce_input_min_v vb_droop_v en_b_ns en_s_ns mode_ack_ns

# the negative step misses the mode_change rows, so signoff sim exits 1 and only a run with no figures fails
modechange-back: cosim
	@mkdir -p build runs
	-$(MODECHANGE_BACK_RUN) > build/modechange_back.log 2>&1
	@line=$$(head -1 build/modechange_back.log); \
	case "$$line" in "modechange typical way_back=1"*": "*) ;; *) cat build/modechange_back.log; exit 1 ;; esac; \
	cpu=$$(sed -n 's/^Total analysis time (seconds) = //p' build/modechange_back/spec/modechange/*/run.log); \
	[ -n "$$cpu" ] || { echo "no analysis time in the run's log" >&2; exit 1; }; \
	header="corner,core"; values="typical,$(if $(findstring --schematic,$(MODECHANGE_BACK_FLAGS)),schematic,extracted)"; \
	for name in $(MODECHANGE_BACK_FIGURES); do \
		value=$$(echo "$$line" | sed -n "s/.*[:,] $$name=\([^,]*\).*/\1/p"); \
		[ -n "$$value" ] || { echo "no $$name in: $$line" >&2; exit 1; }; \
		header="$$header,$$name"; values="$$values,$$value"; \
	done; \
	{ echo "# generated by: $(MODECHANGE_BACK_RUN)"; echo "$$header,cpu_s"; echo "$$values,$$cpu"; } > runs/modechange_back.csv
	@cat runs/modechange_back.csv
