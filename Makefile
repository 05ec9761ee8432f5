# ============================================================================
# Makefile            Igulo netlists, cosimulation library, tests, sign-off
# ============================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD       := build
CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=$(BUILD)/spice/%.spice)
COSIM       := $(BUILD)/cosim/igulo_sar_cosim.so
LEAVES      := drv_last pa_nn ldo
LAYOUTS     := $(LEAVES) igulo_core
MAGS        := $(LAYOUTS:%=$(BUILD)/mag/%.mag)
EXTRACTED   := $(LEAVES:%=$(BUILD)/extracted/%.merged.spice)
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
PYTHON      ?= python3

# xschem needs a home with a .xschem folder, and undo kept in memory for parallel runs
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
               --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all setup netlists cosim layout extracted core_png gate_res test loop loads signoff crossed ldo_tail slow_ldo clean

all: setup netlists cosim layout extracted

# ----------------------------------------------------------------------------
# Python packages of the measurement code
# ----------------------------------------------------------------------------
setup: $(BUILD)/python.stamp

$(BUILD)/python.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

$(BUILD)/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(notdir $@) $(abspath $<) > $(BUILD)/spice/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/spice/$*.log; echo "no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# ----------------------------------------------------------------------------
# Drawn core: each layout/CELL.tcl writes build/mag/CELL.mag and its subcells
# ----------------------------------------------------------------------------
layout: $(MAGS)

$(BUILD)/mag/%.mag: layout/%.tcl layout/common/paint.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 \
	  || { cat $*.log; echo "magic failed on $*"; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "no layout for $*"; exit 1; }

# The assembled core reads its leaves
$(BUILD)/mag/igulo_core.mag: $(LEAVES:%=$(BUILD)/mag/%.mag)

# Magic's extraction of the leaves with parallel fingers as one device, for
# the long testbenches
extracted: $(EXTRACTED)

$(BUILD)/extracted/%.merged.spice: $(BUILD)/mag/%.mag $(BUILD)/spice/%.spice layout/merge_parallel.py
	signoff extract signoff/igulo_core.toml $* > $(BUILD)/mag/$*.extract.log 2>&1 \
	  || { cat $(BUILD)/mag/$*.extract.log; exit 1; }
	$(PYTHON) layout/merge_parallel.py $(BUILD)/extracted/$*.spice > $@

# Picture of the assembled core for the README (committed, remade by this target)
core_png: layout
	@mkdir -p $(BUILD)/gds
	cd $(BUILD)/mag && printf 'load igulo_core\ngds write ../gds/igulo_core.gds\nquit -noprompt\n' > ../gds/igulo_core.tcl \
	  && magic -dnull -noconsole -rcfile $(MAGICRC) ../gds/igulo_core.tcl < /dev/null > ../gds/igulo_core.log 2>&1
	$${PYTHON_EXE:-python3} layout/core_png.py $(BUILD)/gds/igulo_core.gds doc/core_layout.png

# ----------------------------------------------------------------------------
# Drawn gate resistance, added to copies of the extraction (outside CI)
# ----------------------------------------------------------------------------
# Each run pair is with the gate resistors and with 1 mohm links in their
# place, so both netlists hold the same gate nodes. The copies go in as the
# cells' schematics, because an extracted netlist given to signoff loses its
# resistors in the match.
GATE_RES       := $(BUILD)/gate_res
GATE_RES_CELLS := drv_last pa_nn
GATE_RES_RUNS  := tuning:--corner~ss_cold gate_overlap:--corner~ff_hot~--at~vdd=1.98~--at~temp=70

define gate_res_config
	sed -E -e '/^layout +=.*\/(drv_last|pa_nn)\.mag"/d' \
	  -e 's#^extracted = "build/extracted/(drv_last|pa_nn)\.merged\.spice"#schematic = "$(GATE_RES)/$(1)/\1.merged.spice"#' \
	  signoff/igulo.toml > $(GATE_RES)/$(1).toml
	printf '\n[[bench]]\nname = "gate_overlap"\ndeck = "benches/pa/gate_overlap.spice"\npost = "PYTHONPATH=. python3 benches/pa/gate_overlap.py"\n' \
	  >> $(GATE_RES)/$(1).toml
endef

gate_res: extracted
	@mkdir -p $(GATE_RES)
	set -o pipefail; $(PYTHON) layout/gate_res.py $(GATE_RES_CELLS) --out $(GATE_RES)/with | tee $(GATE_RES)/gates.txt
	$(PYTHON) layout/gate_res.py $(GATE_RES_CELLS) --out $(GATE_RES)/without --scale 0 > /dev/null
	$(call gate_res_config,with)
	$(call gate_res_config,without)
	@rm -f $(GATE_RES)/summary.txt
	for run in $(GATE_RES_RUNS); do \
	  bench=$${run%%:*}; options=$$(echo $${run#*:} | tr '~' ' '); \
	  for netlist in with without; do \
	    signoff sim $(GATE_RES)/$$netlist.toml $$bench $$options --out $(GATE_RES)/$$bench.$$netlist \
	      > $(GATE_RES)/$$bench.$$netlist.log 2>&1 || { cat $(GATE_RES)/$$bench.$$netlist.log; exit 1; }; \
	    grep -E "^$$bench " $(GATE_RES)/$$bench.$$netlist.log | sed "s/^/$$netlist: /" | tee -a $(GATE_RES)/summary.txt; \
	  done; \
	done

# ----------------------------------------------------------------------------
# Search logic for d_cosim
# ----------------------------------------------------------------------------
cosim: $(COSIM)

$(COSIM): rtl/igulo_sar.sv rtl/igulo_sar_cosim.sv
	@mkdir -p $(@D)
	rm -rf $(@D)/igulo_sar_cosim_obj_dir
	# vlnggen names the library after the first .v file and passes -sv on to Verilator
	cp rtl/igulo_sar_cosim.sv $(@D)/igulo_sar_cosim.v
	cp rtl/igulo_sar.sv $(@D)/igulo_sar.v
	cd $(@D) && ngspice -- vlnggen -sv --top-module igulo_sar_cosim \
	  igulo_sar_cosim.v igulo_sar.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(@D)/vlnggen.log; echo "vlnggen made no library"; exit 1; }

# ----------------------------------------------------------------------------
# Main job, tests, sign-off
# ----------------------------------------------------------------------------
loop: all
	signoff sim signoff/igulo.toml loop_full --corner tt | tee $(BUILD)/loop_full.log
	@grep -E '^loop_full tt:' $(BUILD)/loop_full.log | tr ',' '\n' | grep -E 'port_mv|cal_error_db|final_code|model_code|model_error_db'

# ----------------------------------------------------------------------------
# Whole searches over row-1 loads, outside CI
# ----------------------------------------------------------------------------
# Matched port and reflection 0.6 at 0 and 30 degrees, at every corner, three
# runs side by side, then at each corner the row-1 load whose model search
# ends at the lowest code, again three side by side. In model_loads 270, 285
# and 300 degrees tie for the lowest code at every corner, and 270 degrees
# draws the most PA current of the three. LOAD_OPTIONS=--schematic simulates
# the drawn core from its schematics.
MISMATCHED   := --at gamma=0.6 --at phase=0,30
LOWEST       := tt:270 ss_cold:270 ff_hot:270
LOAD_FIGURES := final_code|port_mv|cal_error_db|model_code|model_error_db|cpu_s
LOAD_OPTIONS ?=

define load_summary
	@grep -h '^loop_full ' $(BUILD)/loads/$(1).log | while read -r line; do \
	  figures=$$(echo "$$line" | grep -oE '\b($(LOAD_FIGURES))=[^, ]*' | tr '\n' ' '); \
	  echo "$${line%%:*}: $${figures:-$${line#*: }}"; \
	done | tee -a $(BUILD)/loads/summary.txt
endef

define load_run
	-signoff sim signoff/igulo.toml loop_full --corner tt,ss_cold,ff_hot -j 3 $(LOAD_OPTIONS) \
	  --out $(BUILD)/loads/$(1) $(2) > $(BUILD)/loads/$(1).log 2>&1
	$(call load_summary,$(1))
endef

loads: all
	@mkdir -p $(BUILD)/loads
	@rm -f $(BUILD)/loads/summary.txt
	$(call load_run,matched,)
	$(call load_run,mismatched,$(MISMATCHED))
	-for entry in $(LOWEST); do \
	  corner=$${entry%%:*}; \
	  signoff sim signoff/igulo.toml loop_full --corner $$corner --at gamma=0.6 --at phase=$${entry#*:} \
	    $(LOAD_OPTIONS) --out $(BUILD)/loads/lowest_$$corner > $(BUILD)/loads/lowest_$$corner.log 2>&1 & \
	done; wait
	cat $(foreach entry,$(LOWEST),$(BUILD)/loads/lowest_$(firstword $(subst :, ,$(entry))).log) > $(BUILD)/loads/lowest.log
	$(call load_summary,lowest)

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/igulo.toml
	signoff run signoff/igulo_core.toml

# ----------------------------------------------------------------------------
# Each block's shortest testbench at the crossed corners (outside CI)
# ----------------------------------------------------------------------------
CROSSED_BENCHES := drv_current pa_switch ldo_loop ldo_start dac_ldo det_response cmp_resolve

ldo_tail: all
	signoff sim benches/design.toml ldo_tail --corner tt

crossed: all
	@mkdir -p $(BUILD)/crossed
	for bench in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$bench > $(BUILD)/crossed/$$bench.log 2>&1; \
	  grep -E "^$$bench " $(BUILD)/crossed/$$bench.log; \
	done

# ----------------------------------------------------------------------------
# Search logic: testbench around the model, reset test, OpenROAD flow
# ----------------------------------------------------------------------------
.PHONY: logic logic_flow

logic:
	signoff sim signoff/igulo.toml logic_bench logic_reset --corner tt --out $(BUILD)/signoff_logic

logic_flow:
	signoff sim signoff/igulo.toml logic_flow --corner tt --out $(BUILD)/signoff_logic_flow

# ----------------------------------------------------------------------------
# Noise estimates of the detector pair and the comparator (outside CI)
# ----------------------------------------------------------------------------
.PHONY: noise

noise: all
	set -o pipefail; signoff sim benches/design.toml noise --corner tt,ss_cold,ff_hot -j 2 --out $(BUILD)/noise | tee $(BUILD)/noise.log

# ----------------------------------------------------------------------------
# Datasheet curves and results table from the last sign-off and make loads
# ----------------------------------------------------------------------------
.PHONY: datasheet
PLOT_RUN   ?= $(BUILD)/signoff/igulo
PLOT_LOADS ?= $(BUILD)/loads

datasheet: setup
	$(PYTHON) doc/make_plots.py $(PLOT_RUN) doc --loads $(PLOT_LOADS)
	$(PYTHON) doc/make_tables.py signoff/igulo.toml $(PLOT_RUN)/spec/values.csv doc/results.rst

# ----------------------------------------------------------------------------
# Last-bit bench against the planted slow LDO (review case R7, outside CI)
# ----------------------------------------------------------------------------
# The patch is applied to a copy of the project. It changes the LDO's
# schematic only, so the copy simulates every cell from its schematic.
SLOW_LDO       := $(BUILD)/slow_ldo
SLOW_LDO_PATCH := tests/faults/ldo_slow_tail.patch

slow_ldo: all
	rm -rf $(SLOW_LDO)
	mkdir -p $(SLOW_LDO)
	rsync -a --exclude /build --exclude .git ./ $(SLOW_LDO)/
	patch -d $(SLOW_LDO) -p1 --quiet < $(SLOW_LDO_PATCH)
	$(MAKE) -C $(SLOW_LDO) netlists cosim
	set -o pipefail; cd $(SLOW_LDO) && signoff sim signoff/igulo.toml loop_lsb --corner tt --samples 0 -j 1 --schematic \
	  | tee $(abspath $(BUILD))/slow_ldo.log
	@grep -E '^loop_lsb ' $(BUILD)/slow_ldo.log | tr ',' '\n' | grep -E 'wrong_decisions|trip|final'

clean:
	rm -rf $(BUILD)
