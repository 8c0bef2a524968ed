# Drynx: tests, sign-off and the recorded plots

PYTHON ?= .venv/bin/python
CONFIGS := signoff/drynx.toml
CORNER ?= tt

.PHONY: check test signoff pending venv behavioural tuning-plot lock-plot plots flow replay-check reversed-pump

check: test signoff pending

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; SIGNOFF FAIL (exit 1) or ERROR (exit 2) stops the check. One run
# more than there are cores, so that every long chain of runs starts at once.
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

signoff: venv
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config (-j $(JOBS))"; \
	  PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run -j $(JOBS) $$config || exit $$?; \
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

# the loop session at tt and the plot of its lock transient
lock-plot: doc/loop_lock_tt.png

runs/lock-tt/bench.txt: $(PYTHON) blocks/*.spice benches/*.py benches/*.sp model/*.py
	mkdir -p runs/lock-tt
	$(PYTHON) -m benches.loop --corner tt --folder runs/lock-tt > runs/lock-tt/bench.part 2>&1; \
	  status=$$?; mv runs/lock-tt/bench.part $@; tail -n 40 $@; exit $$status

doc/loop_lock_tt.png: runs/lock-tt/bench.txt benches/plots.py
	$(PYTHON) -m benches.plots lock $@ runs/lock-tt/transient.csv \
	  --title "Loop session at tt, schematic (make lock-plot)"

plots: tuning-plot lock-plot

# c(phi) of the ring benches' replayed refbuf against the full deck at eight phases, at tt;
# the file is written whatever the verdict, and the target fails when the replay is not usable
replay-check: runs/replay-check.txt

runs/replay-check.txt: $(PYTHON) blocks/*.spice benches/injection.sp benches/kicks.py benches/replay.py benches/replay_check.py
	mkdir -p runs
	$(PYTHON) -m benches.replay_check --corner tt --folder runs/replay-check > runs/replay-check.part 2>&1; \
	  status=$$?; mv runs/replay-check.part $@; cat $@; exit $$status

# the loop session at tt on a copy with the pump's tracking inputs swapped; the file is
# written whatever the verdict, and the target fails unless the session is called unlocked
reversed-pump: runs/reversed-pump.txt

runs/reversed-pump.txt: $(PYTHON) blocks/*.spice benches/*.py benches/*.sp model/*.py tests/reversed_pump.py tests/faults/loop_pump_reversed.patch
	mkdir -p runs
	$(PYTHON) -m tests.reversed_pump > runs/reversed-pump.part 2>&1; \
	  status=$$?; mv runs/reversed-pump.part $@; tail -n 20 $@; exit $$status
