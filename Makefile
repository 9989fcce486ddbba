PYTHON ?= python3
CORNER ?= tt

.PHONY: test unit signoff cold-start fit model pumpview relock logic standin loop transistor-loop swaps crossings \
	plots clean

# the unit tests run beside the sign-off, on a core of their own
test:
	$(MAKE) -j2 unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/snipe.toml

cold-start:
	SNIPE_CORNER=tt $(PYTHON) -m benches.model cold-start

fit:
	SNIPE_CORNER=tt $(PYTHON) -m benches.model fit

model:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.model

pumpview:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.pumpview

relock:
	SNIPE_CORNER=$(CORNER) SNIPE_TEMP=85 $(PYTHON) -m benches.relock

logic:
	SNIPE_CORNER=tt $(PYTHON) -m benches.logic

standin:
	$(PYTHON) -m benches.logic.standin

loop:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.loop

transistor-loop:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.loop transistor $(LOOP_ARGS)

swaps:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.swap

crossings:
	$(PYTHON) -m benches.crossings

plots:
	$(PYTHON) -m pip install --quiet matplotlib
	SNIPE_CORNER=tt $(PYTHON) -m benches.vco
	$(PYTHON) -m benches.plots

clean:
	rm -rf build
