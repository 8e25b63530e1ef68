# Verilated logic for ngspice's d_cosim

build/cosim/sscg_cosim.so: sim/sscg_cosim.v $(wildcard rtl/*.sv) sim/build_cosim.sh
	sim/build_cosim.sh build/cosim
