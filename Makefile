# Drynx: tests, sign-off and the recorded plots

PYTHON ?= .venv/bin/python
CONFIGS := signoff/drynx.toml
CORNER ?= tt

.PHONY: check test signoff pending venv behavioural tuning-plot plots flow replay-check reversed-pump cal-check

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
flow:
	tclsh flow/drynx_ctrl.tcl

behavioural: venv
	$(PYTHON) -m benches.spice benches/loop_behavioural.sp --folder runs/behavioural

# the ring's tuning curves at typical and their plot
tuning-plot: doc/ring_tuning.png

runs/tuning-plot.txt: $(PYTHON) blocks/*.spice benches/band.sp benches/band.py benches/ring_tune.py
	mkdir -p runs
	$(PYTHON) -m benches.ring_tune --corner tt --folder runs/tuning-plot > runs/tuning-plot.part
	mv runs/tuning-plot.part $@
	cat $@

doc/ring_tuning.png: runs/tuning-plot.txt benches/plots.py
	$(PYTHON) -m benches.plots tuning $@ runs/tuning-plot.txt \
	  --title "Ring tuning per band at tt, schematic (make tuning-plot)"

plots: tuning-plot

# c(phi) of the ring benches' replayed refbuf against the full deck at eight phases, at tt;
# the file is written whatever the verdict, and the target fails when the replay is not usable
replay-check: runs/replay-check.txt

runs/replay-check.txt: $(PYTHON) blocks/*.spice benches/injection.sp benches/kicks.py benches/replay.py benches/replay_check.py
	mkdir -p runs
	$(PYTHON) -m benches.replay_check --corner tt --folder runs/replay-check > runs/replay-check.part 2>&1; \
	  status=$$?; mv runs/replay-check.part $@; cat $@; exit $$status

# the settling run at tt on a copy with the pump's tracking inputs swapped; the file is
# written whatever the verdict, and the target fails unless the run is caught
reversed-pump: runs/reversed-pump.txt

runs/reversed-pump.txt: $(PYTHON) blocks/*.spice benches/*.py benches/*.sp benches/*.spice tests/reversed_pump.py tests/faults/loop_pump_reversed.patch
	mkdir -p runs
	$(PYTHON) -m tests.reversed_pump > runs/reversed-pump.part 2>&1; \
	  status=$$?; mv runs/reversed-pump.part $@; tail -n 20 $@; exit $$status

# CAL's search in the settling deck against the same search in the whole transistor deck, at tt
cal-check: runs/cal-check.txt

runs/cal-check.txt: $(PYTHON) blocks/*.spice benches/*.py benches/*.sp benches/*.spice model/*.py
	mkdir -p runs
	$(PYTHON) -m benches.loop_cal_check --corner tt --folder runs/cal-check > runs/cal-check.part 2>&1; \
	  status=$$?; mv runs/cal-check.part $@; tail -n 30 $@; exit $$status
