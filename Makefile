# Trock build and verification
SIGNOFF ?= signoff
CONFIG := signoff/trock.toml
CORNER ?= tt
CORNERS := tt ss_hot ff_cold
BLOCK_BENCHES := vco div4 div4_ctrl pfd_cp refdiv2 div8 c2c chain outgate output

.PHONY: all loop loop-full blocks $(BLOCK_BENCHES) pump pump-samples model logic logic-full synth \
	typical-params plots tuning-plot lock-plot phase-noise test signoff lock clean

all: test signoff

# loop bench in its two CI runs at one corner: the settling run and the transistor run
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# whole transistor loop at the three corners, outside CI
loop-full:
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim benches/loop_full.toml loop --corner $$corner --out build/loop_full/$$corner || exit 1; \
	done

# every block bench at one corner, one after another
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

pump:
	$(SIGNOFF) sim $(CONFIG) pump --corner $(CORNER) --samples 0

pump-samples:
	$(SIGNOFF) sim $(CONFIG) pump --corner tt --samples 12

# parameter runs, noise budget and model runs at one corner
model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# logic testbench; the full form runs every shared case on the model too
logic:
	python3 tb/run.py

logic-full:
	python3 tb/run.py --full

synth:
	mkdir -p build/synth
	yosys -q -p "read_slang rtl/*.sv --top trock_ctrl; synth -top trock_ctrl; stat" -l build/synth/yosys.log

# committed typical parameter set for integrators and the logic testbench
typical-params:
	python3 model/typical_params.py

# plots in doc/, each from named runs
plots: tuning-plot lock-plot phase-noise

tuning-plot:
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) vco --corner $$corner --out build/vco/$$corner || exit 1; \
	done
	python3 benches/plot_tuning.py build/vco/tt build/vco/ss_hot build/vco/ff_cold

lock-plot:
	$(SIGNOFF) sim benches/loop_full.toml loop --corner tt --out build/loop_full/tt
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/lock_plot
	python3 benches/plot_lock.py \
		"whole transistor loop (loop-full)=build/loop_full/tt/spec/loop/tt/full_errors.txt" \
		"settling run, fitted stand-ins (loop)=build/lock_plot/spec/loop/tt/settling_errors.txt"

phase-noise:
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/noise
	python3 model/plot_phase_noise.py build/noise/spec/model/tt/phase_noise.csv \
		--run "signoff sim signoff/trock.toml model --corner tt" --output doc/phase_noise.png

test:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
