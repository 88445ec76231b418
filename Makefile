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
TEMP ?= $(TEMP_$(CORNER))
VDD ?= $(VDD_$(CORNER))
SEEDS ?= 30

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk

.PHONY: all build sim mc unit test datasheet clean

all: build

build: cosim gates

# HAND RUNS
# make sim runs the adc bench through signoff's netlist of the lock corner that
# CORNER names, with its passives, so the mismatch draw and the codes are CI's.
LOCK_CORNER_tt := tt
LOCK_CORNER_ss := ss_cold
LOCK_CORNER_ff := ff_hot
LOCK_ABOUT_tt := tt, 1.8 V, 27 C, res and cap typical
LOCK_ABOUT_ss := ss, 1.62 V, -40 C, res and cap high
LOCK_ABOUT_ff := ff, 1.98 V, 85 C, res and cap low
SIM_AT := $(if $(filter-out $(TEMP_$(CORNER)),$(TEMP)),--at temp=$(TEMP)) \
  $(if $(filter-out $(VDD_$(CORNER)),$(VDD)),--at vdd=$(VDD))
SIM_RUNS := build/signoff/rutile.sim.adc/spec/adc

.PHONY: sim-conditions

sim-conditions:
	@case "$(CORNER)" in tt|ss|ff) ;; \
	  *) echo "make sim: CORNER=$(CORNER) is unknown; allowed: tt, ss, ff" >&2; exit 2 ;; esac
	@awk -v t="$(TEMP)" 'BEGIN { exit !(t ~ /^-?[0-9]+(\.[0-9]+)?$$/ && t >= -40 && t <= 85) }' \
	  || { echo "make sim: TEMP=$(TEMP) is not allowed; allowed: -40 to 85 C" >&2; exit 2; }
	@awk -v v="$(VDD)" 'BEGIN { exit !(v ~ /^[0-9]+(\.[0-9]+)?$$/ && v >= 1.62 && v <= 1.98) }' \
	  || { echo "make sim: VDD=$(VDD) is not allowed; allowed: 1.62 to 1.98 V" >&2; exit 2; }
	@test -f $(MODELS) || { echo "make sim: no sky130A kit at $(MODELS); set PDK_ROOT to the folder that holds sky130A" >&2; exit 2; }

sim: sim-conditions cosim
	@echo "make sim: lock corner $(LOCK_CORNER_$(CORNER)) ($(LOCK_ABOUT_$(CORNER)))$(if $(strip $(SIM_AT)), run at $(TEMP) C and $(VDD) V$(comma) which is no corner of the lock)"
	signoff sim signoff/rutile.toml adc --corner $(LOCK_CORNER_$(CORNER)) $(SIM_AT) > build/sim.log 2>&1 \
	  || { tail -20 build/sim.log; exit 1; }
	@log=$$(ls $(SIM_RUNS)/*/run.log) && grep -E '^(trim_code|done_clocks|tdone|vin_[0-9]|code_[0-9])' $$log \
	  && $(PYTHON) scripts/codefit.py $$log

# make mc runs the offset bench through signoff on the extracted comparator with the
# untrimmed loop on. Its first six seeds are those of the CI samples at tt. A row is
# printed as each seed finishes, and the whole table at the end.
comma := ,
RUN_MC := build/mc
MC_STATUS := build/mc.status

mc: cosim layout
	@test "$(SEEDS)" -ge 2 2>/dev/null || { echo "make mc: SEEDS=$(SEEDS) is not allowed; signoff sim draws 2 or more samples" >&2; exit 2; }
	@rm -rf $(MC_STATUS) $(RUN_MC)
	@$(PYTHON) scripts/mc_table.py --header
	@{ signoff sim signoff/rutile.toml offset --samples $(SEEDS) --corner tt --at untrimmed_loop=1 \
	    -j $(JOBS) --out $(RUN_MC) > build/mc.log 2>&1; echo $$? > $(MC_STATUS); } & \
	  $(PYTHON) scripts/mc_table.py $(RUN_MC) $(SEEDS) --follow $(MC_STATUS); wait
	@test "$$(cat $(MC_STATUS))" = 0 || { tail -20 build/mc.log; echo "make mc: signoff sim failed, see build/mc.log" >&2; exit 1; }
	@echo
	$(PYTHON) scripts/mc_table.py $(RUN_MC) $(SEEDS)

# DATASHEET
# From the last make test run (its report.json files and bench logs) and the last make mc
datasheet:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet.py

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test: build layout unit logic-test
	signoff run signoff/rutile.toml
	signoff run signoff/comparator.toml

clean:
	rm -rf build
