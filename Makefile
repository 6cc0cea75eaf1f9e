PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/ciesh.sim.tone/spec/tone/tt

# each block's shortest bench as CONFIG:BENCH; loop and feedthrough stand in for the op-amp and
# branch benches of their own configurations
CROSSING_BENCHES := signoff/ciesh.toml:bias signoff/ciesh.toml:clockgen \
	signoff/opamp.toml:opamp_loop signoff/branch.toml:branch_feedthrough \
	signoff/ciesh.toml:loop signoff/ciesh.toml:feedthrough

.PHONY: setup test check sim stimulus crossings clean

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

crossings:
	$(PYTHON) benches/crossings.py $(CROSSING_BENCHES)

clean:
	rm -rf build
