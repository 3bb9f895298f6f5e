# benches at typical through signoff sim, tests, and the recorded runs
CONFIG := signoff/fagel.toml
BENCHES := noise sparam twotone powerup
PYTHON ?= python3

.PHONY: all test sweep findings times plots clean

all:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typical --samples 0 | head -1 || exit 1; \
	done
	@cat spec/table.md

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

times:
	$(PYTHON) scripts/bench_times.py build/signoff/fagel/report.json > runs/bench_cpu.csv

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build spec
