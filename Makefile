PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/ciesh.sim.tone/spec/tone/tt
RECORDS_DIR := build/records
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RUN ?= the last make check
DRAWN := branch opamp
CURVES := plots/curves.toml
CURVE_DIR := build/curves
CURVE_BENCHES := tone step loop noise
CURVE_RUN := tt, extracted core, make plots
POWERUP_DIR := build/powerup
POWERUP_RUN = make powerup at commit $(shell git rev-parse --short HEAD), branch and opamp extracted, bias and clockgen schematics

# every row's bench over the crossing grid, as CONFIG:BENCH. bias reads the op-amps' tail and pull-up
# devices by name, which the extraction renumbers, so it runs on the schematics.
CROSSING_BENCHES := signoff/ciesh.toml:bias signoff/branch.toml:branch_feedthrough \
	signoff/ciesh.toml:loop signoff/ciesh.toml:noise signoff/opamp.toml:opamp_loop \
	signoff/opamp.toml:opamp_slew signoff/ciesh.toml:clockgen signoff/ciesh.toml:step signoff/ciesh.toml:memory \
	signoff/ciesh.toml:tone signoff/ciesh.toml:tone35
CROSSING_SCHEMATIC := bias
CROSSING_JOBS ?= 2

# KLayout finds the kit's PCell library and technology through KLAYOUT_PATH. With -zz it reads
# and writes no settings, so an empty HOME draws the same layout.
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT := klayout -zz

.PHONY: setup test check sim stimulus crossings layout extract plots records budget tables powerup clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# The kit's PCell library writes its preprocessed modules into the temp folder under fixed names
# and removes them after loading, so two KLayout runs at once (the faults build their copies in
# parallel) delete each other's files. Each run gets a temp folder of its own.
layout:
	mkdir -p build/gds
	for cell in $(DRAWN); do \
		scratch=$$(mktemp -d) || exit 1; \
		TMPDIR=$$scratch $(KLAYOUT) -r layout/$$cell.py -rd output=build/gds/$$cell.gds; status=$$?; \
		rm -rf $$scratch; [ $$status -eq 0 ] || exit 1; \
	done

# Magic writes every finger as a device of its own, so the extraction is merged to one device per
# transistor before the benches simulate it. A layout that does not match its schematic stops here.
extract: layout
	mkdir -p build/extracted
	for cell in $(DRAWN); do \
		signoff extract -D merged= --out build/extract/$$cell signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) -m layout.parallel build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# The curves run at tt on the extracted core, one bench at a time, from an empty folder so that a
# bench that fails leaves no old data for its plot to read.
plots: extract
	for cell in $(DRAWN); do \
		scratch=$$(mktemp -d) || exit 1; \
		TMPDIR=$$scratch $(KLAYOUT) -r layout/plot.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png \
			-rd width=900 -rd height=700; status=$$?; \
		rm -rf $$scratch; [ $$status -eq 0 ] || exit 1; \
	done
	rm -rf $(CURVE_DIR)
	for bench in $(CURVE_BENCHES); do \
		signoff sim $(CURVES) curve_$$bench --corner tt -j 1 --out $(CURVE_DIR)/$$bench || exit 1; \
	done
	$(PYTHON) -m measure.plot_spectrum $(CURVE_DIR)/tone/spec/curve_tone/tt/held.rec doc/tone_spectrum.png \
		"$(CURVE_RUN)"
	$(PYTHON) -m measure.plot_settling $(CURVE_DIR)/step/spec/curve_step/tt doc/settling.png \
		"full-scale step, $(CURVE_RUN)"
	$(PYTHON) -m measure.plot_loop $(CURVE_DIR)/loop/spec/curve_loop/tt doc/loop_gain.png \
		"loop gain, $(CURVE_RUN)"
	$(PYTHON) -m measure.plot_noise $(CURVE_DIR)/noise/spec/curve_noise/tt doc/noise_spectrum.png \
		"noise, $(CURVE_RUN)"

check: test extract
	@echo "open rows and parts (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

sim: extract
	signoff sim signoff/ciesh.toml tone --corner tt
	$(PYTHON) -m measure.plot_spectrum $(SIM_DIR)/held.rec build/tone_spectrum.png "tone at tt, extracted core, make sim"

stimulus:
	$(PYTHON) benches/make_step.py
	$(PYTHON) tests/cases/make_cases.py

# The model bench measures its parameters at every corner (CI runs it at tt, where its row is),
# and the long spectrum and the slow ramp are then made from them, misses included.
records: extract
	rm -rf $(RECORDS_DIR)
	for corner in $(CORNERS); do \
		signoff sim signoff/ciesh.toml model --corner $$corner -j 1 --out $(RECORDS_DIR)/$$corner & \
	done; wait
	$(PYTHON) -m model.records doc $(foreach corner,$(CORNERS),$(RECORDS_DIR)/$(corner)/spec/model/$(corner)/model.json)

# the model's terms from make records beside the rows of the last `signoff run signoff/ciesh.toml`
# (make check), named by RUN
budget:
	$(PYTHON) -m model.budget $(RECORDS_DIR) build/signoff/ciesh "$(RUN)" doc/error_budget.md

# the results tables of the datasheet and the README from the last make check, named by RUN
tables:
	$(PYTHON) -m model.tables build/signoff/ciesh "$(RUN)" doc/datasheet.md README.md

# The supply ramps from 0 to 1.0 V at the process, passives and temperature of ss_cold and ff_hot,
# and every sample after the ramp goes into doc/powerup.md, misses included.
powerup: extract
	rm -rf $(POWERUP_DIR)
	signoff sim signoff/ciesh.toml powerup --corner ss_cold,ff_hot --at vdd=1.0 -j 2 --out $(POWERUP_DIR)
	$(PYTHON) -m measure.powerup $(POWERUP_DIR)/spec/powerup "$(POWERUP_RUN)" doc/powerup.md ss_cold_vdd_1.0 ff_hot_vdd_1.0

crossings:
	$(PYTHON) benches/crossings.py -j $(CROSSING_JOBS) $(foreach bench,$(CROSSING_SCHEMATIC),--schematic $(bench)) \
		$(CROSSING_BENCHES)

clean:
	rm -rf build
