# Clock generator: tools, benches and sign-off
SHELL := /bin/bash
.DELETE_ON_ERROR:
.PHONY: all tools loop test unit signoff behavioural divider-corners blocks clean

CONFIG := signoff/sscg.toml

all: loop

include mk/measure.mk
include mk/cosim.mk

tools: build/bin/loopmeas build/bin/test_measure build/cosim/sscg_cosim.so

# Closed loop on transistors at the typical corner
loop: tools
	signoff sim $(CONFIG) loop --corner tt

# What CI runs
test: tools
	scripts/test-all

unit: build/bin/test_measure
	build/bin/test_measure
	tests/rtl/run.sh

signoff: tools
	signoff run $(CONFIG)

# Closed loop on behavioural oscillator and dividers, for tuning the logic
behavioural: build/cosim/sscg_cosim.so
	sim/run_loop.sh build/behavioural

# Longer sweeps, recorded under runs/
divider-corners:
	signoff sim $(CONFIG) divider --corner tt,ss,ff | tee runs/divider-corners.txt

blocks:
	for bench in dco_tuning dco_startup bias cml2cmos refbuf saff prescaler divider_top; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done | tee runs/blocks-tt.txt

clean:
	rm -rf build
