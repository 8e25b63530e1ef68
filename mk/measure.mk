# Loop measurement program and its unit tests

MEASURE_CXX ?= g++
MEASURE_FLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP

MEASURE_LIBRARY := build/obj/src/measure/wrdata.o build/obj/src/measure/measure.o \
                   build/obj/src/measure/loopmeas.o

build/obj/src/measure/%.o: src/measure/%.cpp
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_FLAGS) -c $< -o $@

build/obj/tests/measure/%.o: tests/measure/%.cpp
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_FLAGS) -Isrc/measure -c $< -o $@

build/bin/loopmeas: $(MEASURE_LIBRARY) build/obj/src/measure/main.o
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $^ -o $@

build/bin/test_measure: $(MEASURE_LIBRARY) build/obj/tests/measure/test_measure.o
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $^ -o $@

# Run from the project's root: the tests read tests/cases/measure and write under build/
.PHONY: test-measure
test-measure: build/bin/test_measure
	build/bin/test_measure

-include $(wildcard build/obj/src/measure/*.d build/obj/tests/measure/*.d)
