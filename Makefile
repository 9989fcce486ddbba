PYTHON ?= python3
CORNER ?= tt

.PHONY: test unit signoff loop swaps clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/snipe.toml

loop:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.loop loop

swaps:
	SNIPE_CORNER=$(CORNER) $(PYTHON) -m benches.swap

clean:
	rm -rf build
