RTL_SOURCES := $(wildcard rtl/*.sv) rtl/sim/pll_cosim.sv
MODEL_PRODUCTS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: rtl model

rtl: build/rtl/pll_cosim.vvp

model: $(MODEL_PRODUCTS)

build/rtl/pll_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s pll_cosim $^

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@
