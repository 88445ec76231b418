# Rutile: 10-bit SAR ADC channel on SKY130

SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
JOBS ?= $(shell nproc)

CORNER ?= tt
TEMP_tt := 27
TEMP_ss := -40
TEMP_ff := 85
VDD_tt := 1.8
VDD_ss := 1.62
VDD_ff := 1.98
TCLKQ_tt := 0.35n
TCLKQ_ss := 0.75n
TCLKQ_ff := 0.25n
TEMP ?= $(TEMP_$(CORNER))
VDD ?= $(VDD_$(CORNER))
TCLKQ ?= $(TCLKQ_$(CORNER))
SEEDS ?= 30

include mk/logic.mk

.PHONY: all build sim mc unit test clean

all: build

build: cosim gates

# HAND RUNS
# A hand run copies the benches beside a header of its own and gives d_cosim
# the project's path, which signoff otherwise fills in for $ROOT.
RUN_SIM := build/sim/$(CORNER)_$(TEMP)

define bench_copy
	rm -rf $(1) && mkdir -p $(1)/benches
	ln -sfn $(CURDIR)/circuits $(1)/circuits
	ln -sfn $(CURDIR)/build $(1)/build
	for deck in benches/*.sp; do sed 's|$$ROOT|$(CURDIR)|g' $$deck > $(1)/$$deck; done
endef

define bench_header
	printf '%s\n' "* $(2) at $(CORNER), $(VDD) V, $(TEMP) C" \
	  ".lib $(MODELS) $(3)" ".temp $(TEMP)" "$(4)" \
	  ".include benches/$(2).sp" \
	  ".param vdd=$(VDD) tclkq=$(TCLKQ)" ".end" > $(1)/$(2)$(5).sp
endef

sim: cosim
	$(call bench_copy,$(RUN_SIM))
	$(call bench_header,$(RUN_SIM),adc,$(CORNER),,)
	cd $(RUN_SIM) && ngspice -b adc.sp > adc.log 2>&1 || { tail -20 $(RUN_SIM)/adc.log; exit 1; }
	@grep -E '^(trim_code|done_clocks|tdone|vin_[0-9]|code_[0-9])' $(RUN_SIM)/adc.log
	@$(PYTHON) scripts/codefit.py $(RUN_SIM)/adc.log

RUN_MC := build/mc

mc: cosim
	$(call bench_copy,$(RUN_MC))
	for seed in $$(seq 1 $(SEEDS)); do \
	  $(call bench_header,$(RUN_MC),offset,tt_mm,.option seed=$$seed,_$$seed); done
	cd $(RUN_MC) && seq 1 $(SEEDS) | xargs -P $(JOBS) -I{} sh -c 'ngspice -b offset_{}.sp > offset_{}.log 2>&1'
	$(PYTHON) scripts/mc_table.py $(RUN_MC) $(SEEDS)

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test: build unit logic-test
	signoff run signoff/rutile.toml

clean:
	rm -rf build
