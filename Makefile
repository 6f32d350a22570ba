CONFIG := signoff/mayvane.toml
SIGNOFF ?= signoff
PYTHON ?= python3

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# keep python bytecode under build/
export PYTHONPYCACHEPREFIX := $(CURDIR)/build/pycache

.PHONY: all build rtl model test clean crossings
.DEFAULT_GOAL := all

# the build and the blocks bench at tt, whose rows are all met; the loop is make bench-loop
all: build
	$(SIGNOFF) sim $(CONFIG) blocks --corner tt

build: rtl model

-include rtl.mk

ifeq ($(wildcard rtl.mk),)
rtl model:
	@echo "make: rtl.mk is missing, so '$@' cannot be built" >&2
	@exit 1
endif

test: build
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

bench-%: build
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

# crossings of the specification's ranges, run outside CI
CROSSING_BENCHES ?= dco dtc power

# signoff sim moves only one of vdd, temp or a parameter in a run, so ff at 0.665 V and 125 C
# is run as its two halves, and cap_scale and res_scale are swept one at a time

crossing_slow_cold := --corner slow --at temp=-40
crossing_fast_hot := --corner fast --at temp=125
crossing_fast_low := --corner fast --at vdd=0.665
crossing_cap := --corner tt --at cap_scale=0.8,1.2
crossing_res := --corner tt --at res_scale=0.8,1.2

CROSSINGS := slow_cold fast_hot fast_low cap res
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach case,$(CROSSINGS),$(bench)-$(case)))

# every case runs and leaves its log and status even when another fails
crossings: $(addprefix crossing-,$(CROSSING_RUNS))
	@for run in $(CROSSING_RUNS); do \
	    printf '%-24s %s\n' "$$run" "$$(cat build/crossings/$$run.status)"; \
	done | tee build/crossings/summary.txt
	@! grep -qx fail $(patsubst %,build/crossings/%.status,$(CROSSING_RUNS))

crossing-%: build
	@mkdir -p build/crossings
	if $(SIGNOFF) sim $(CONFIG) $(word 1,$(subst -, ,$*)) $(crossing_$(word 2,$(subst -, ,$*))) \
	        --out build/crossings/$* 2>&1 | tee build/crossings/$*.log; then \
	    echo pass > build/crossings/$*.status; \
	else \
	    echo fail > build/crossings/$*.status; \
	fi

clean:
	rm -rf build
