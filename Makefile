CONFIG ?= signoff/onefold.toml
CORNER ?= tt
BENCH ?= loop
PYTHON ?= python3

.PHONY: setup loop sim test signoff crossings plots clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# typical-corner loop, the main job
loop: setup
	signoff sim $(CONFIG) loop --corner tt

# one bench at one corner: make sim BENCH=pump CORNER=ss
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)
	@cat signoff/pending

# each block's shortest bench at the crossings of the corners, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py

plots: setup
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
