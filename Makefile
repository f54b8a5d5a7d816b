# Sylca build and checks

PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := signoff/sylca.limits.toml
CONFIG_RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all logic stimulus test signoff check top clean

all: logic stimulus

logic:
	$(MAKE) -C logic all synth

stimulus: $(BUILD)/benches/top_stimulus.txt

$(BUILD)/benches/top_stimulus.txt: benches/top_stimulus.py
	@mkdir -p $(dir $@)
	$(PYTHON) $< $@

test:
	$(PYTHON) -m pytest -q tests

# Run every configuration whole; a failure that is not pending fails here
signoff: all
	@for config in $(CONFIG_RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

check: all test signoff

# Whole circuit at the typical corner
top: all
	signoff sim signoff/sylca.toml top --corner tt

clean:
	rm -rf $(BUILD)
