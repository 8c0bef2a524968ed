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

lock-plot: venv
	$(PYTHON) -m benches.loop --corner $(CORNER) --plot doc/lock_transient.png

tuning-plot: venv
	$(PYTHON) -m benches.ring_tuning_plot --corner $(CORNER) --plot doc/ring_tuning.png

plots: lock-plot tuning-plot
