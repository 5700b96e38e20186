CORNER ?= tt
STAGE ?= 0
CONFIG := signoff/pll.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIM := signoff sim $(CONFIG)
BENCHES := vco pump divider buffer peak comparator tspc pfd pump_static filter bias

.PHONY: test loop benches swap plots model bandwidth noise logic gds draw layout datasheet sweep signoff

# python environment of requirements.txt, made once per clone
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: $(VENV)/ready
	python3 -m pytest -q tests

# the settling run, then the whole transistor loop from its start in lock through the phase step
loop: $(VENV)/ready
	@status=0; \
	if $(SIM) settle --corner $(CORNER); then summary="settle passed"; else summary="settle FAILED"; status=1; fi; \
	if $(SIM) loop --corner $(CORNER); then summary="$$summary, loop passed"; \
	else summary="$$summary, loop FAILED"; status=1; fi; \
	echo "loop $(CORNER): $$summary"; \
	exit $$status

# the logic bench with its reset test, then the stock OpenROAD flow on sg13g2_stdcell (about 10 minutes)
logic: $(VENV)/ready
	@status=0; \
	if $(SIM) logic --corner tt; then summary="logic bench and reset test passed"; \
	else summary="logic bench or reset test FAILED"; status=1; fi; \
	if $(SIM) flow; then summary="$$summary, flow passed"; else summary="$$summary, flow FAILED"; status=1; fi; \
	echo "logic: $$summary"; \
	exit $$status

model: $(VENV)/ready
	$(SIM) model --corner $(CORNER)
	$(SIM) loop --corner $(CORNER)

# the loop equations with fast transistors at 105 C and the upper supplies, outside the three corners
bandwidth: $(VENV)/ready
	$(SIM) bandwidth --corner ff_cold --at temp=105

benches: $(VENV)/ready
	@for bench in $(BENCHES); do $(SIM) $$bench --corner $(CORNER) || exit 1; done

swap: $(VENV)/ready
	SWAP_STAGE=$(STAGE) $(SIM) swap --corner $(CORNER)

signoff: $(VENV)/ready
	signoff run $(CONFIG)

plots: $(VENV)/ready
	python3 doc/plots.py build/signoff/pll/spec

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the drawn core from its script and the rppd marker that Magic leaves out
gds:
	mkdir -p build/layout
	rm -f build/layout/osc_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "^osc_core:" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$$PYTHON_EXE layout/add_extblock.py build/layout/osc_core.gds

# the drawn core and its simulated netlist, Magic's with the parallel fingers merged; the extraction
# refuses a layout that does not match its schematic
draw: gds
	signoff extract signoff/core.toml osc_core -D merged=
	cp build/extracted/osc_core.spice build/layout/osc_core_magic.spice
	python3 layout/merge_extracted.py build/layout/osc_core_magic.spice build/layout/osc_core_merged.spice

# the drawn core alone, then the loop, which simulates the core from its merged extracted netlist; each
# configuration passes with SIGNOFF PASS or OPEN
layout: draw $(VENV)/ready
	@status=0; \
	if signoff run signoff/core.toml; then summary="drawn core passed"; else summary="drawn core FAILED"; status=1; fi; \
	if signoff run $(CONFIG); then summary="$$summary, loop on the extracted core passed"; \
	else summary="$$summary, loop on the extracted core FAILED"; status=1; fi; \
	echo "layout: $$summary"; \
	exit $$status

# the jitter estimate at three corners; the typical corner's phase noise plot goes into the documents
noise: $(VENV)/ready
	@for corner in tt ss_hot ff_cold; do \
		$(SIM) noise --corner $$corner --out build/signoff/noise_$$corner || exit 1; \
	done
	mkdir -p doc
	cp build/signoff/noise_tt/spec/noise/tt/phase_noise.png doc/phase_noise_tt.png

datasheet sweep:
	@echo "$@: not built yet"
	@exit 1
