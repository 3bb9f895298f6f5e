# benches at typical through signoff sim, tests, and the recorded runs
CONFIG := signoff/fagel.toml
BENCHES := noise sparam twotone powerup
PYTHON ?= python3

.PHONY: all test sweep findings runs plots clean

all:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typical --samples 0 | head -1; \
	done
	@head -2 build/signoff/fagel.sim.noise/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/fagel.sim.$$bench/spec/table.md; done

test:
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

sweep:
	$(PYTHON) scripts/unit_sweep.py

findings:
	$(PYTHON) scripts/findings.py

runs:
	$(PYTHON) scripts/signoff_runs.py build/signoff/fagel/report.json > runs/signoff_runs.csv

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build spec
