PYTHON ?= python3
CORNER ?= tt

.PHONY: test unit signoff loop transistor-loop swaps plots clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/snipe.toml

loop:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.loop loop

transistor-loop:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.loop transistor

swaps:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.swap

plots:
	$(PYTHON) -m pip install --quiet matplotlib
	SNIPE_CORNER=tt $(PYTHON) -m benches.vco
	$(PYTHON) -m benches.plots

clean:
	rm -rf build
