CORNER ?= tt
STAGE ?= 0
CONFIG := signoff/pll.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIM := signoff sim $(CONFIG)
BENCHES := vco divider buffer peak comparator tspc pfd pump_static filter bias

.PHONY: test loop benches swap plots model noise logic layout datasheet sweep signoff

# python environment of requirements.txt, made once per clone
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: $(VENV)/ready
	python3 -m pytest -q tests

loop: $(VENV)/ready
	$(SIM) lock --corner $(CORNER)
	@echo "loop: the settling run and the ten-cycle run are not built yet; the whole transistor loop ran above"

benches: $(VENV)/ready
	@for bench in $(BENCHES); do $(SIM) $$bench --corner $(CORNER) || exit 1; done

swap: $(VENV)/ready
	SWAP_STAGE=$(STAGE) $(SIM) swap --corner $(CORNER)

signoff: $(VENV)/ready
	signoff run $(CONFIG)

plots: $(VENV)/ready
	python3 doc/plots.py build/signoff/pll/spec --corner tt

model noise logic layout datasheet sweep:
	@echo "$@: not built yet"
	@exit 1
