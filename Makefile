CONFIG ?= signoff/loftra.toml
BENCH ?= rw
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all build packages netlist synth stimulus layout layout-report layout-plot test bench signoff characterise strike2-corners strike1-access dice-sweep standby-clock cellrw-levels sense-offset crossings pattern16 flow logic model-corners plots reset-run clean

all: build

build: packages netlist synth stimulus layout

# the python packages that the scripts and tests import, installed only where one is missing
packages:
	$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

stimulus:
	$(PYTHON) scripts/stimulus.py

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the drawn cell and its mirrored tile, GDS and .mag into build/layout
layout:
	rm -rf build/layout
	$(MAGIC) layout/cell13t.tcl > /dev/null
	$(MAGIC) layout/tile.tcl > /dev/null
	test -s build/layout/cell13t.gds && test -s build/layout/cell13t_tile.gds

# d to a2 spacing of the drawn cell beside the DICE pair spacing
layout-report: layout
	$(PYTHON_EXE) scripts/layout_report.py build/layout/cell13t.gds cell13t

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/cell13t.gds doc/cell13t_layout.png

netlist:
	bash scripts/netlist.sh

synth:
	bash scripts/synth.sh

# the sequencer through the kit's stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) scripts/flow.py

test: packages
	$(PYTHON) -m pytest -q tests

# the logic testbench and the reset test in Icarus, once, into build/logic
logic:
	$(PYTHON) scripts/logic_bench.py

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

# strikes inside the struck word's own access at every corner, each into build/strike1-access/CORNER
strike1-access: build
	for corner in tt ss ff sf fs; do \
	    signoff sim $(CONFIG) strike1_access --corner $$corner --out build/strike1-access/$$corner || exit 1; done

# the DICE pair search at ss with the reference at other PMOS to NMOS width ratios, into build/dice-sweep
DICE_RATIOS ?= 0.4 0.5 1.0 1.5
dice-sweep: build
	DICE_RATIOS="$(DICE_RATIOS)" signoff sim $(CONFIG) dice_sweep --corner ss --out build/dice-sweep

# cellrw at ss, 40 samples at each end, with the critical cell holding 1 from the levels of a long hold
# and of a read that an rfa pulse meets, into build/cellrw_levels
cellrw-levels: build
	$(PYTHON) scripts/cellrw_levels.py

# standby at ff with the clock running through one window, into build/standby-clock
standby-clock: build
	signoff sim $(CONFIG) standby_clock --corner ff --out build/standby-clock

# the full 16-word pattern on the whole extracted array, each corner into build/pattern16/CORNER,
# its four segments on PATTERN_WORKERS simulators at once
PATTERN_CORNERS ?= tt ss ff sf fs
PATTERN_WORKERS ?= 4
pattern16: build
	for corner in $(PATTERN_CORNERS); do \
	    STRIKE_WORKERS=$(PATTERN_WORKERS) signoff sim $(CONFIG) pattern16 --corner $$corner --out build/pattern16/$$corner || exit 1; done

# plots in doc/ from the run folders under build/plots; a run is made once, and deleting its folder
# makes it again
PLOTS = doc/read_ss.png doc/strike_curve_ss.png doc/retention_ff.png
plots: layout-plot $(PLOTS)

build/plots/access_waves-ss/done: | build
	signoff sim $(CONFIG) access_waves --corner ss --out $(@D)
	touch $@

build/plots/strike_curve-ss/done: | build
	signoff sim $(CONFIG) strike_curve --corner ss --out $(@D)
	touch $@

build/plots/retention-ff/done: | build
	signoff sim $(CONFIG) retention --corner ff --out $(@D)
	touch $@

doc/read_ss.png: build/plots/access_waves-ss/done scripts/plots.py
	$(PYTHON) scripts/plots.py read build/plots/access_waves-ss $@

doc/strike_curve_ss.png: build/plots/strike_curve-ss/done scripts/plots.py
	$(PYTHON) scripts/plots.py strike-curve build/plots/strike_curve-ss $@

doc/retention_ff.png: build/plots/retention-ff/done scripts/plots.py
	$(PYTHON) scripts/plots.py retention build/plots/retention-ff $@

# reset at each tick of a write and of a read, each corner into build/reset-run/CORNER; every corner
# runs before a miss or a failed case fails the target
RESET_CORNERS ?= tt ss
reset-run: build
	status=0; for corner in $(RESET_CORNERS); do \
	    signoff sim $(CONFIG) reset_run --corner $$corner --out build/reset-run/$$corner || status=1; done; \
	exit $$status

# the model bench at every corner, and the logic testbench on each corner's figures
MODEL_CORNERS ?= tt ss ff sf fs
model-corners: build
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; \
	    SIGNOFF_DIR=build/model/$$corner/logic $(PYTHON) scripts/logic_bench.py \
	        build/model/$$corner/spec/model/$$corner/model/figures.txt || exit 1; done

clean:
	rm -rf build

# sense-amplifier offset, 20 mismatch samples at each corner and both temperature ends
sense-offset: build
	for corner in tt ss ff sf fs; do for temp in -40 85; do \
	    signoff sim $(CONFIG) sense --corner $$corner --samples 20 --at temp=$$temp || exit 1; done; done

# the shortest bench of each block once at the corner crossings outside the signoff corners,
# each into build/crossings/BENCH-CROSSING
CROSSING_BENCHES ?= pulse hold refresh sense timer
crossings: build
	mkdir -p build/crossings && rm -f build/crossings/failures.txt
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner ss --at temp=-40 --out build/crossings/$$bench-ss-m40 || echo "$$bench ss -40 C failed" >> build/crossings/failures.txt; \
	    signoff sim $(CONFIG) $$bench --corner ff --at temp=85 --at vdd=1.08 --out build/crossings/$$bench-ff-85-1v08 || echo "$$bench ff 85 C 1.08 V failed" >> build/crossings/failures.txt; \
	    signoff sim $(CONFIG) $$bench --corner ff --at temp=-40 --out build/crossings/$$bench-ff-m40 || echo "$$bench ff -40 C failed" >> build/crossings/failures.txt; \
	done
