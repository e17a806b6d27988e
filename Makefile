CORNER ?= tt
VENV := build/venv
SYSTEM_PYTHON ?= /usr/bin/python3
SIGNOFF_PATH := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: loop corners osc blocks test signoff plots model budget layout bist datasheet

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv --help >/dev/null 2>&1 || (apt-get update -qq && apt-get install -y -qq python3-venv)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# TRANSISTOR LOOP
loop: $(VENV)/ready
	$(SIGNOFF_PATH) signoff sim signoff/keaquad.toml loop --corner $(CORNER)

corners: $(VENV)/ready
	$(SIGNOFF_PATH) signoff sim signoff/keaquad.toml loop --corner ss
	$(SIGNOFF_PATH) signoff sim signoff/keaquad.toml loop --corner ff

osc: $(VENV)/ready
	$(SIGNOFF_PATH) signoff sim signoff/keaquad.toml osc --corner $(CORNER)

BLOCK_BENCHES := bias cp pfd pump div trim monblocks muxorder
blocks: $(VENV)/ready
	for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF_PATH) signoff sim bench/blocks.toml $$bench --corner $(CORNER) || exit 1; done

# TESTS AND SIGN-OFF
test: $(VENV)/ready
	$(VENV)/bin/python -m pytest tests -q

signoff: $(VENV)/ready
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF_PATH) signoff run $$config || exit 1; done

# PLOTS FROM THE LAST RUNS
plots: $(VENV)/ready
	$(VENV)/bin/python bench/plot_tuning.py build/signoff/keaquad.sim.osc/spec/osc/tt/osc_table.csv doc/tuning_tt.png "osc bench, tt, schematic"
	$(VENV)/bin/python bench/plot_lock.py build/signoff/keaquad.sim.loop/spec/loop/tt/lock.csv doc/lock_tt.png "loop bench, tt, schematic"

# MODELS AROUND THE LOGIC
model: $(VENV)/ready
	$(SIGNOFF_PATH) $(VENV)/bin/python bench/logic.py --strict

# NOT BUILT YET
budget layout bist datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1
