PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/ciesh.sim.tone/spec/tone/tt

.PHONY: setup test check sim stimulus clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

check: test
	@echo "open rows and parts (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

sim:
	signoff sim signoff/ciesh.toml tone --corner tt
	$(PYTHON) -m measure.plot_spectrum $(SIM_DIR)/held.rec doc/tone_spectrum.png "tone at tt, schematic"

stimulus:
	$(PYTHON) benches/make_step.py
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
