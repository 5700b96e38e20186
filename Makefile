CORNER ?= tt
STAGE ?= 0
CONFIG := signoff/pll.toml
SIM := signoff sim $(CONFIG)
BENCHES := vco divider buffer peak comparator tspc pfd pump_static filter bias

.PHONY: test loop benches swap plots model noise logic layout datasheet sweep signoff

test:
	python3 -m pytest -q tests

loop:
	$(SIM) lock --corner $(CORNER)
	@echo "loop: the settling run and the ten-cycle run are not built yet; the whole transistor loop ran above"

benches:
	@for bench in $(BENCHES); do $(SIM) $$bench --corner $(CORNER) || exit 1; done

swap:
	SWAP_STAGE=$(STAGE) $(SIM) swap --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

plots:
	python3 doc/plots.py build/signoff/pll/spec --corner tt

model noise logic layout datasheet sweep:
	@echo "$@: not built yet"
	@exit 1
