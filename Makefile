# Drynx: tests, sign-off and the recorded plots

PYTHON ?= .venv/bin/python
CONFIGS := signoff/drynx.toml
CORNER ?= tt

.PHONY: check test signoff pending venv behavioural lock-plot tuning-plot plots

check: test signoff pending

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

test: venv
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF FAIL (exit 1) or ERROR (exit 2) stops the check
signoff: venv
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run $$config || exit $$?; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# design runs, not part of the check
behavioural: venv
	$(PYTHON) -m benches.spice benches/loop_behavioural.sp --folder runs/behavioural

# the typical lock transient, both lock states, and its plot
lock-plot: doc/lock_transient.png

runs/lock-plot.txt: $(PYTHON) blocks/*.spice benches/loop.sp benches/loop.py
	mkdir -p runs
	$(PYTHON) -m benches.loop --corner tt --stop 3.386667e-7 --folder runs/lock-plot > runs/lock-plot.part
	mv runs/lock-plot.part $@
	cat $@

doc/lock_transient.png: runs/lock-plot.txt benches/plots.py
	$(PYTHON) -m benches.plots lock $@ runs/lock-plot/state_a runs/lock-plot/state_b \
	  --title "Whole transistor loop at tt, schematic (make lock-plot)"

# the ring's tuning curves at typical and their plot
tuning-plot: doc/ring_tuning.png

runs/tuning-plot.txt: $(PYTHON) blocks/*.spice benches/ring_tune.sp benches/ring_tune.py
	mkdir -p runs
	$(PYTHON) -m benches.ring_tune --corner tt --folder runs/tuning-plot > runs/tuning-plot.part
	mv runs/tuning-plot.part $@
	cat $@

doc/ring_tuning.png: runs/tuning-plot.txt benches/plots.py
	$(PYTHON) -m benches.plots tuning $@ runs/tuning-plot.txt \
	  --title "Ring tuning per band at tt, schematic (make tuning-plot)"

plots: lock-plot tuning-plot
