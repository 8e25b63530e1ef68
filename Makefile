# Clock generator: tools, benches and sign-off
SHELL := /bin/bash
.DELETE_ON_ERROR:
.PHONY: all tools first loop test unit signoff behavioural divider-corners dco-corners blocks plots clean model test-model

CONFIG := signoff/sscg.toml

all: first

include mk/measure.mk
include mk/cosim.mk
include mk/model.mk
include mk/noise.mk
include mk/logic.mk

tools: build/bin/loopmeas build/bin/test_measure build/cosim/sscg_cosim.so build/bin/sscg_model build/bin/test_model build/bin/sscg_logic_bench build/bin/test_logic_bench

# First result: the block benches and the loop model at tt, then signoff's table of the rows
first: tools
	set -o pipefail; signoff sim $(CONFIG) model --corner tt | tee build/model-tt.txt
	cat build/signoff/sscg.sim.model/spec/table.md

# Closed loop on transistors at the typical corner, with the whole run
loop: tools
	set -o pipefail; LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner tt | tee build/loop-tt.txt
	mkdir -p runs/loop-tt
	cp build/loop-tt.txt runs/loop-tt/summary.txt
	cp build/signoff/sscg.sim.loop/spec/loop/tt/figures.txt build/signoff/sscg.sim.loop/spec/loop/tt/phase.txt runs/loop-tt/

# What CI runs
test: tools
	scripts/test-all

unit: build/bin/test_measure
	build/bin/test_measure
	tests/rtl/run.sh

signoff: tools
	signoff run $(CONFIG)

# Loop model and its tests
model: build/bin/sscg_model

test-model: build/bin/test_model
	build/bin/test_model

# Closed loop on behavioural oscillator and dividers, for tuning the logic
behavioural: build/cosim/sscg_cosim.so
	sim/run_loop.sh build/behavioural

# Longer sweeps, recorded under runs/
divider-corners:
	set -o pipefail; signoff sim $(CONFIG) divider --corner tt,ss,ff --at temp=-40,125 | tee runs/divider-corners.txt

dco-corners:
	set -o pipefail; signoff sim $(CONFIG) dco_tuning --corner tt,ss,ff | tee runs/dco-tuning.txt

# Plots in doc/plots, from the recorded runs above
plots:
	scripts/plots

blocks:
	set -o pipefail; for bench in dco_tuning dco_startup bias cml2cmos refbuf saff prescaler divider_top; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done | tee runs/blocks-tt.txt

clean:
	rm -rf build
