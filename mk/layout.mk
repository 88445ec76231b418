LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/comparator.gds
LAYOUT_SOURCES := layout/comparator.tcl
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
PEX_NETLIST := $(LAYOUT_DIR)/comparator_pex.spice
PEX_RUN := $(LAYOUT_DIR)/pex_decision

.PHONY: layout lvs pex layout-png

# DRAWN CORE
# Magic waits on its console after a script error, so stdin is closed and the
# GDS is removed first; a missing GDS is then the failure.
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(LAYOUT_SOURCES)
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	$(MAGIC) layout/comparator.tcl < /dev/null > $(LAYOUT_DIR)/layout.log 2>&1 || true
	@test -s $@ || { grep -E 'Error|error' $(LAYOUT_DIR)/layout.log || tail -20 $(LAYOUT_DIR)/layout.log; \
	  echo "make layout: no GDS written, see $(LAYOUT_DIR)/layout.log" >&2; exit 1; }

# LVS
# Magic extracts the flattened GDS and netgen compares it with the schematic.
# Sub-cell labels are erased first, so every net takes its top-cell name. Dummy
# transistors with every terminal on one net, and dummy resistors with both ends
# on one net, are dropped before the match.
define magic_extract
	rm -rf $(LAYOUT_DIR)/$(1) && mkdir -p $(LAYOUT_DIR)/$(1) && rm -f $(4)
	printf '%s\n' "gds read $(CURDIR)/$(LAYOUT_GDS)" \
	  'foreach cell [cellname list allcells] { if {$$cell ne "comparator"} { load $$cell; select top cell; erase labels } }' \
	  "load comparator" "flatten comparator_flat" "load comparator_flat" "extract do local" $(2) \
	  "extract all" "ext2spice lvs" $(3) "ext2spice -o $(CURDIR)/$(4)" "quit -noprompt" \
	  > $(LAYOUT_DIR)/$(1)/extract.tcl
	cd $(LAYOUT_DIR)/$(1) && $(MAGIC) extract.tcl < /dev/null > extract.log 2>&1 || true
	@test -s $(4) || { tail -20 $(LAYOUT_DIR)/$(1)/extract.log; echo "Magic wrote no $(4)" >&2; exit 1; }
	sed -i 's/\bcomparator_flat\b/comparator/' $(4)
endef

lvs: $(LAYOUT_GDS)
	$(call magic_extract,lvs_extract,,,$(LAYOUT_DIR)/comparator_lvs.spice)
	awk '$$1 ~ /^X/ && $$6 ~ /fet/ && $$2 == $$3 && $$3 == $$4 && $$4 == $$5 { next } \
	  $$1 ~ /^X/ && $$5 ~ /res_/ && $$2 == $$3 { next } { print }' \
	  $(LAYOUT_DIR)/comparator_lvs.spice > $(LAYOUT_DIR)/comparator_lvs_nodummy.spice
	netgen -batch lvs "$(LAYOUT_DIR)/comparator_lvs_nodummy.spice comparator" \
	  "circuits/comparator.sp comparator" $(NETGEN_SETUP) $(LAYOUT_DIR)/lvs.report \
	  < /dev/null > $(LAYOUT_DIR)/lvs.log 2>&1
	@grep -q 'Circuits match uniquely' $(LAYOUT_DIR)/lvs.report && \
	  ! grep -q 'failed pin matching\|do not match' $(LAYOUT_DIR)/lvs.report \
	  && echo "make lvs: comparator layout matches circuits/comparator.sp" \
	  || { grep -B2 -A30 'Subcircuit summary' $(LAYOUT_DIR)/lvs.report | tail -60; \
	  echo "make lvs: mismatch, see $(LAYOUT_DIR)/lvs.report" >&2; exit 1; }

# EXTRACTED DECISION RUN
# Capacitance only. The decision bench runs at the slow cold corner (ss, 1.62 V,
# -40 C, res and cap high) on a copy whose comparator include points at the
# extracted netlist.
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
PEX_MODELS := continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice \
  continuous/parameters_cap_high.spice continuous/models_global.spice continuous/models_fet.spice \
  continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
  continuous/models_capacitors.spice corners/ss.spice corners/ss/specialized_cells.spice \
  rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice

pex: $(LAYOUT_GDS) $(DRIVER_SPICE)
	$(call magic_extract,pex_extract,"extract do capacitance" "extract do coupling",\
	  "ext2spice cthresh 0" "ext2spice extresist off",$(PEX_NETLIST))
	rm -rf $(PEX_RUN) && mkdir -p $(PEX_RUN)/benches
	ln -sfn $(CURDIR)/circuits $(PEX_RUN)/circuits
	ln -sfn $(CURDIR)/build $(PEX_RUN)/build
	sed 's|^\.include \.\./circuits/comparator\.sp|.include $(CURDIR)/$(PEX_NETLIST)|' \
	  benches/decision.sp > $(PEX_RUN)/benches/decision.sp
	grep -q '$(PEX_NETLIST)' $(PEX_RUN)/benches/decision.sp
	printf '%s\n' "* decision on the extracted comparator at ss, 1.62 V, -40 C, res and cap high" \
	  ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
	  $(foreach model,$(PEX_MODELS),".include $(COMBINED)/$(model)") \
	  ".temp -40" ".include benches/decision.sp" ".param vdd=1.62 tclkq=0.75n" ".end" \
	  > $(PEX_RUN)/decision.sp
	cd $(PEX_RUN) && ngspice -b decision.sp > decision.log 2>&1 || { tail -20 decision.log; exit 1; }
	@grep -q '^tdec_ns = ' $(PEX_RUN)/decision.log \
	  || { tail -20 $(PEX_RUN)/decision.log; echo "make pex: no decision time printed" >&2; exit 1; }
	@grep -E '^(1 mV decision|tdec_ns|tdec_after_fs_ns)' $(PEX_RUN)/decision.log

# PICTURE
layout-png: $(LAYOUT_GDS)
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py $(LAYOUT_GDS) doc/comparator_layout.png
