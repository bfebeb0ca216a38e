# Trock build and verification
SIGNOFF ?= signoff
CONFIG := signoff/trock.toml
CORNER ?= tt
CORNERS := tt ss_hot ff_cold
TUNING_CORNERS := tt ss_hot_bcs ff_cold_wcs
BLOCK_BENCHES := vco div4 div4_ctrl pfd_cp refdiv2 div8 c2c chain outgate output

LAYOUT := build/layout/div4.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all loop loop-full blocks $(BLOCK_BENCHES) pump pump-samples model flow area logic logic-full synth \
	typical-params plots tuning-plot lock-plot phase-noise layout layout-plot div4-layout crossings agreement \
	test signoff lock clean

all: test signoff

# drawn divide-by-4; every bench simulates its extracted netlist, so the GDS comes first
layout: $(LAYOUT)

$(LAYOUT): layout/div4.py
	$(KLAYOUT) -r layout/div4.py

layout-plot: $(LAYOUT)
	python3 layout/plot_div4.py

div4-layout: $(LAYOUT)
	$(SIGNOFF) run signoff/div4.toml

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: $(LAYOUT)
	bash benches/crossings.sh

# loop bench in its two CI runs at one corner: the settling run and the transistor run
loop: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# whole transistor loop at the three corners, outside CI
loop-full: $(LAYOUT)
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim benches/loop_full.toml loop --corner $$corner --out build/loop_full/$$corner || exit 1; \
	done

# every block bench at one corner, one after another
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES): $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

pump: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) pump --corner $(CORNER) --samples 0

pump-samples: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) pump --corner tt --samples 12

# parameter runs, noise budget and model runs at one corner, and the model locked at one temperature
# extreme with the codes calibrated at the other
model: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# logic testbench; the full form runs every shared case on the model too
logic:
	python3 tb/run.py

logic-full:
	python3 tb/run.py --full

# area by block from the devices, scaled by the drawn divide-by-4
area:
	python3 doc/area_estimate.py

# the logic through the stock OpenROAD flow, with its violations and slacks
flow:
	bash flow/run.sh

synth:
	mkdir -p build/synth
	yosys -q -p "read_slang rtl/*.sv --top trock_ctrl; synth -top trock_ctrl; stat" -l build/synth/yosys.log

# the oscillator, model and loop benches' tuning points side by side at one corner
AGREEMENT := build/agreement/$(CORNER)
agreement: $(LAYOUT)
	for bench in vco model loop; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out $(AGREEMENT) || exit 1; \
	done
	python3 benches/tuning_agreement.py $(AGREEMENT)/spec --corner $(CORNER)

# committed typical parameter set for integrators and the logic testbench
typical-params:
	python3 model/typical_params.py

# plots in doc/, each from named runs
plots: tuning-plot lock-plot phase-noise layout-plot

# the typical corner between the two passive crossings, where the tank reaches its extremes
tuning-plot: $(LAYOUT)
	for corner in $(TUNING_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) vco --corner $$corner --out build/vco/$$corner || exit 1; \
	done
	python3 benches/plot_tuning.py $(addprefix build/vco/,$(TUNING_CORNERS))

lock-plot: $(LAYOUT)
	$(SIGNOFF) sim benches/loop_full.toml loop --corner tt --out build/loop_full/tt
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/lock_plot
	python3 benches/plot_lock.py \
		"whole transistor loop (loop-full)=build/loop_full/tt/spec/loop/tt/full_errors.txt" \
		"settling run, fitted stand-ins (loop)=build/lock_plot/spec/loop/tt/settling_errors.txt"

phase-noise: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/noise
	python3 model/plot_phase_noise.py build/noise/spec/model/tt/phase_noise.csv \
		--run "signoff sim signoff/trock.toml model --corner tt" --output doc/phase_noise.png

test:
	python3 -m pytest -q tests

signoff: $(LAYOUT)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/div4.toml

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
