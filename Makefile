# Clock generator: tools, benches and sign-off
SHELL := /bin/bash
.DELETE_ON_ERROR:
.PHONY: all tools first loop test unit signoff behavioural divider-corners divider-limit stagger-corners dco-corners blocks plots clean model test-model test-stagger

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

# Known-answer tests of the stagger bench's measures
test-stagger:
	tests/stagger/run.sh

# Closed loop on behavioural oscillator and dividers, for tuning the logic
behavioural: build/cosim/sscg_cosim.so
	sim/run_loop.sh build/behavioural

# Longer sweeps, recorded under runs/
divider-corners:
	set -o pipefail; signoff sim $(CONFIG) divider --corner tt,ss,ff --at temp=-40,125 | tee runs/divider-corners.txt

stagger-corners:
	mkdir -p build
	command="signoff sim -j 2 $(CONFIG) stagger --corner tt,ss,ff --at temp=-40,125"; \
	start=$$(date +%s); \
	$$command > build/stagger-corners.txt; status=$$?; \
	{ echo "# $$command"; \
	  echo "# schematic, commit $$(git rev-parse --short HEAD); $$(( $$(date +%s) - start )) s wall on two cores"; \
	  cat build/stagger-corners.txt; } > runs/stagger-corners-reset.txt; \
	cat runs/stagger-corners-reset.txt; \
	exit $$status

# Divider's highest counting frequency at ss, 1.71 V and -40 C: 1.10 to 1.25 times the ss top of
# 1.746 GHz. Rows fail above the limit, so signoff's status is not the target's. The target fails
# only when a frequency has no count_errors figure.
DIVIDER_LIMIT_HZ := 1.921e9,1.991e9,2.05e9,2.096e9,2.183e9

divider-limit:
	mkdir -p build
	command="signoff sim -j 2 $(CONFIG) divider --corner ss --at temp=-40 --at fclk=$(DIVIDER_LIMIT_HZ)"; \
	start=$$(date +%s); \
	$$command > build/divider-limit.txt 2>&1; \
	{ echo "# $$command"; \
	  echo "# schematic, commit $$(git rev-parse --short HEAD); $$(( $$(date +%s) - start )) s wall on two cores"; \
	  cat build/divider-limit.txt; } > runs/divider-limit.txt
	cat runs/divider-limit.txt
	test $$(grep -c '^divider ss .*fclk=.*count_errors=' runs/divider-limit.txt) -eq $$(tr , '\n' <<< '$(DIVIDER_LIMIT_HZ)' | wc -l)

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
