# Sylca build and checks

BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Put the project's Python first, so the benches' post scripts find numpy
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all python logic stimulus layout test signoff check top crossings agreement clean

all: python logic stimulus layout

# Python packages in a project environment
python: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@echo "python: installing requirements.txt into $(VENV)"
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

logic:
	$(MAKE) -C logic all synth

stimulus: $(BUILD)/benches/top_stimulus.txt $(BUILD)/benches/loop_stimulus.txt $(BUILD)/benches/preset_stimulus.txt $(BUILD)/benches/tone_stimulus.txt

$(BUILD)/benches/%_stimulus.txt: benches/top_stimulus.py $(VENV)/installed
	@mkdir -p $(dir $@)
	$(PYTHON) $< $* $@

# Drawn MSB core, written to build/gds/msb_core.gds
layout:
	$(MAKE) -C layout

test: python logic
	$(PYTHON) -m pytest -q tests

# Run every configuration whole; a failure that is not pending fails here
signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

check: all test signoff

# Whole circuit at the typical corner
top: all
	signoff sim signoff/sylca.toml top --corner tt

# Each block's shortest bench at the crossings of the supply, temperature and
# process ranges, outside CI; results go to build/crossings/
crossings: all
	$(PYTHON) benches/crossings.py

# Model against the extracted array, three seeds at each corner, outside CI
# because each run takes 18 to 21 CPU-minutes; results go to build/agreement/
agreement: all
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/agreement.toml agreement --corner $$corner --samples 3 -j 3 --out $(BUILD)/agreement/$$corner || exit 1; \
	done

clean:
	rm -rf $(BUILD)
