CONFIG ?= signoff/loftra.toml
BENCH ?= rw
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build netlist synth stimulus test bench signoff characterise strike2-corners clean

all: build

build: netlist synth stimulus

stimulus:
	$(PYTHON) scripts/stimulus.py

netlist:
	bash scripts/netlist.sh

synth:
	bash scripts/synth.sh

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make bench BENCH=access CORNER=ss
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

characterise:
	$(PYTHON) scripts/characterise.py

# longer sweeps, results recorded in doc/
strike2-corners: build
	for corner in tt ss ff sf fs; do signoff sim $(CONFIG) strike2 --corner $$corner || exit 1; done

clean:
	rm -rf build
