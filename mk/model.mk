# Event-driven loop model around the Verilated logic, and its tests

MODEL_CXX ?= g++
MODEL_VERILATED := build/model/verilated
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT)
MODEL_FLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP -Isrc/model -isystem $(MODEL_VERILATED) -isystem build/model/digital \
               -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

MODEL_SOURCES := params dco taps noise loop analysis scenarios
MODEL_OBJECTS := $(MODEL_SOURCES:%=build/model/obj/%.o)
MODEL_DIGITAL := build/model/digital
MODEL_LOGIC := $(MODEL_VERILATED)/Vsscg_logic__ALL.a $(MODEL_DIGITAL)/Vsscg_digital__ALL.a $(MODEL_VERILATED)/libverilated.a

# --public-flat-rw lets logic_port.cpp preset the delay line for the relock check and read the
# digital top's internal state for the records. The core and the digital top are built apart and
# share the first build's runtime library.
$(MODEL_VERILATED)/Vsscg_logic__ALL.a $(MODEL_VERILATED)/libverilated.a &: $(wildcard rtl/*.sv)
	@mkdir -p $(MODEL_VERILATED)
	verilator --cc --build -j 2 --top-module sscg_logic --public-flat-rw -Wno-fatal \
	  --Mdir $(MODEL_VERILATED) -MAKEFLAGS "CXX=g++" -CFLAGS "-O2 -std=c++17" $(wildcard rtl/*.sv) > build/model/verilate.log 2>&1 \
	  || { tail -30 build/model/verilate.log; exit 1; }

$(MODEL_DIGITAL)/Vsscg_digital__ALL.a: $(wildcard rtl/*.sv)
	@mkdir -p $(MODEL_DIGITAL)
	verilator --cc --build -j 2 --top-module sscg_digital --public-flat-rw -Wno-fatal \
	  --Mdir $(MODEL_DIGITAL) -MAKEFLAGS "CXX=g++" -CFLAGS "-O2 -std=c++17" $(wildcard rtl/*.sv) > build/model/verilate-digital.log 2>&1 \
	  || { tail -30 build/model/verilate-digital.log; exit 1; }

build/model/obj/logic_port.o: src/model/logic_port.cpp $(MODEL_LOGIC)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_FLAGS) -c $< -o $@

build/model/obj/%.o: src/model/%.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_FLAGS) -c $< -o $@

build/model/obj/test_model.o: tests/model/test_model.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_FLAGS) -c $< -o $@

build/bin/sscg_model: $(MODEL_OBJECTS) build/model/obj/logic_port.o build/model/obj/main.o $(MODEL_LOGIC)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $^ -o $@ -pthread

build/bin/test_model: $(MODEL_OBJECTS) build/model/obj/logic_port.o build/model/obj/test_model.o $(MODEL_LOGIC)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $^ -o $@ -pthread

-include $(wildcard build/model/obj/*.d)
