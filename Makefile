# busbar-bitcells: views, sign-off and tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
JOBS ?= 2
BUILD := build

.PHONY: all views layouts schematics benches lefs signoff schematic-gate test tests characterise update-lef extracted sizing mux-sizing sense-sizing constants clean

# Sign-off runs first, then what reads them; a failing run does not stop the datasheet from recording it
all: views
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory schematic-gate || status=1; \
	$(MAKE) --no-print-directory kit-peer || status=1; \
	$(MAKE) --no-print-directory model || status=1; \
	$(MAKE) --no-print-directory datasheet || status=1; \
	exit $$status

views: layouts schematics benches lefs extracted

# ---- schematics and benches

# A test may point these at its own copy of the parameters and its own build folder
BITCELL_PARAMS ?= cells/bitcell_dvt/params.tcl
BENCHES := butterfly write_trip ncurve read_current leakage drv
CELL_SOURCES := $(wildcard cells/*/*.sch cells/*/*.sym)
BITCELL_SUBCKT := ^\.subckt bitcell_dvt BL BLB WL VDD VSS Q QB VPB VNB$$

schematics: $(BUILD)/schematic/bitcell_dvt.spice $(BUILD)/schematic/bitcell_svt.spice $(BUILD)/schematic/bitcell_strap.spice

benches: $(foreach bench,$(BENCHES),$(BUILD)/benches/$(bench).spice $(BUILD)/benches/$(bench)_full.spice)

# Full forms of the benches on the extracted netlists, with the gain table
characterise: views $(foreach bench,$(BENCHES),$(BUILD)/benches/$(bench)_full.spice)
	signoff sim signoff/bitcell.toml $(BENCHES) $(addprefix svt_,$(TWIN_BENCHES)) --samples 0 -D form=_full -j $(JOBS) --out $(BUILD)/signoff/characterise >$(BUILD)/logs/characterise.log 2>&1; \
	status=$$?; grep -E '^(row |Not a sign-off)' $(BUILD)/logs/characterise.log; \
	tclsh cells/bitcell_dvt/gain_table.tcl $(BUILD)/signoff/characterise/spec/values.csv && exit $$status

# xschem exits 1 where HOME has no .xschem, and exits 0 with '?' in the netlist where a
# tcleval() attribute fails, so the netlist is checked before it replaces the old one.
# Arguments: Tcl run before the rc file, a pattern the netlist must hold.
NETLIST = echo "netlist $@" && mkdir -p "$$HOME/.xschem" $(@D) && \
	{ $(XSCHEM) --preinit '$(1)' -o $(abspath $(@D)) -N $(@F).tmp $< >$@.log 2>&1 \
	  && ! grep -n '?' $@.tmp && grep -q '$(2)' $@.tmp \
	  || { echo "netlist of $< failed or lacks '$(2)'"; cat $@.log; rm -f $@.tmp; exit 1; }; } \
	&& mv $@.tmp $@ && rm -f $@.log

$(BUILD)/schematic/bitcell_dvt.spice: cells/bitcell_dvt/bitcell_dvt.sch cells/bitcell_dvt/bitcell_dvt.sym $(BITCELL_PARAMS)
	@$(call NETLIST,set top_is_subckt 1; source $(BITCELL_PARAMS),$(BITCELL_SUBCKT))

$(BUILD)/schematic/bitcell_svt.spice: cells/bitcell_svt/bitcell_svt.sch cells/bitcell_svt/bitcell_svt.sym cells/bitcell_svt/params.tcl $(BITCELL_PARAMS)
	@$(call NETLIST,set top_is_subckt 1; source cells/bitcell_svt/params.tcl,^\.subckt bitcell_svt BL BLB WL VDD VSS Q QB VPB VNB$$)

$(BUILD)/schematic/bitcell_strap.spice: cells/bitcell_strap/bitcell_strap.sch cells/bitcell_strap/bitcell_strap.sym
	@$(call NETLIST,set top_is_subckt 1,^\.subckt bitcell_strap VDD VSS$$)

# The twin's forms of a bench: the same deck with the standard-Vt cell as its device under test
TWIN_BENCHES := butterfly write_trip leakage

benches: $(foreach bench,$(TWIN_BENCHES),$(BUILD)/benches/svt_$(bench).spice $(BUILD)/benches/svt_$(bench)_full.spice)

$(BUILD)/benches/svt_%.spice: $(BUILD)/benches/%.spice
	sed -e 's/\<bitcell_dvt\>/bitcell_svt/g' $< > $@.tmp && grep -q '^xdut .* bitcell_svt$$' $@.tmp && mv $@.tmp $@

# CI form and full form of each bench; bench_form picks the steps inside the schematic
$(BUILD)/benches/%_full.spice: benches/%.sch $(CELL_SOURCES) $(BITCELL_PARAMS)
	@$(call NETLIST,source $(BITCELL_PARAMS); set bench_form full,$(BITCELL_SUBCKT))

$(BUILD)/benches/%.spice: benches/%.sch $(CELL_SOURCES) $(BITCELL_PARAMS)
	@$(call NETLIST,source $(BITCELL_PARAMS); set bench_form ci,$(BITCELL_SUBCKT))

# ---- layouts and LEF

PRIMITIVES := $(wildcard lib/primitives/*.tcl)
RUN_MAGIC = mkdir -p $(BUILD)/logs && $(3) SCRIPT=$(1) $(MAGIC) tools/batch.tcl </dev/null >$(BUILD)/logs/$(2).log 2>&1 || { tail -20 $(BUILD)/logs/$(2).log; exit 1; }
ROW_CELLS := bitcell_dvt bitcell_svt bitcell_strap
DUMMY_CELLS := bitcell_dummy_row bitcell_dummy_col bitcell_dummy_corner

layouts: $(foreach cell,$(ROW_CELLS) $(DUMMY_CELLS),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/bitcell_dvt.gds $(BUILD)/mag/bitcell_dvt_frame.tcl: cells/bitcell_dvt/layout.tcl cells/bitcell_dvt/params.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/bitcell_dvt/layout.tcl,layout_bitcell_dvt)

$(BUILD)/gds/bitcell_svt.gds: cells/bitcell_dvt/layout.tcl cells/bitcell_svt/params.tcl cells/bitcell_dvt/params.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/bitcell_dvt/layout.tcl,layout_bitcell_svt,CELL=bitcell_svt PARAMS=cells/bitcell_svt/params.tcl)

$(foreach cell,$(DUMMY_CELLS),$(BUILD)/gds/$(cell).gds): $(BUILD)/gds/bitcell_dummy_%.gds: cells/bitcell_dvt/layout.tcl cells/bitcell_dvt/params.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/bitcell_dvt/layout.tcl,layout_bitcell_dummy_$*,CELL=bitcell_dummy_$* VARIANT=dummy_$* PARAMS=cells/bitcell_dvt/params.tcl)

$(BUILD)/gds/bitcell_strap.gds: cells/bitcell_strap/layout.tcl $(BUILD)/mag/bitcell_dvt_frame.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/bitcell_strap/layout.tcl,layout_bitcell_strap)

lefs: $(foreach cell,$(ROW_CELLS),$(BUILD)/lef/$(cell).lef) $(BUILD)/lef/site.lef

$(BUILD)/lef/bitcell_dvt.lef: $(BUILD)/gds/bitcell_dvt.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_bitcell_dvt,CELL=bitcell_dvt CLASS=CORE SITE=bitcell_site)

$(BUILD)/lef/bitcell_svt.lef: $(BUILD)/gds/bitcell_svt.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_bitcell_svt,CELL=bitcell_svt CLASS=CORE SITE=bitcell_site)

$(BUILD)/lef/bitcell_strap.lef: $(BUILD)/gds/bitcell_strap.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_bitcell_strap,CELL=bitcell_strap CLASS="CORE WELLTAP" SITE=bitcell_site)

$(BUILD)/lef/site.lef: $(BUILD)/mag/bitcell_dvt_frame.tcl tools/site.tcl
	tclsh tools/site.tcl $< $@ bitcell_site

# Sizing from hand equations; `make sizing WRITE=--write` rewrites the sizes in params.tcl
sizing:
	tclsh cells/bitcell_dvt/sizing.tcl $(WRITE)

# Read pfet of the column mux from the droop; `make mux-sizing WRITE=--write` rewrites mux(read_w)
mux-sizing:
	tclsh cells/column_mux/sizing.tcl $(WRITE)

sense-sizing:
	tclsh cells/sense_amp/sizing.tcl $(WRITE)

# Device constants of the kit's models, measured once and committed as test cases
constants:
	tclsh cells/bitcell_dvt/device_constants.tcl -o tests/cases/device_constants.tcl
	tclsh cells/bitcell_dvt/device_constants.tcl -deck cells/column_mux/device_constants.sp -params cells/column_mux/params.tcl -ioff 1 -o tests/cases/column_mux_constants.tcl
	tclsh cells/bitcell_dvt/device_constants.tcl -deck cells/sense_amp/device_constants.sp -params cells/sense_amp/params.tcl -o tests/cases/sense_amp_constants.tcl
	tclsh cells/bitcell_dvt/device_constants.tcl -deck cells/sense_amp/device_constants_lvt.sp -params cells/sense_amp/params.tcl -corners "tt ss sf" -o tests/cases/sense_amp_lvt_constants.tcl

# Flat extracted netlists, as signoff simulates them
extracted: $(BUILD)/extracted/bitcell_dvt.spice

$(BUILD)/extracted/bitcell_dvt.spice: $(foreach cell,$(ROW_CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/schematic/$(cell).spice) signoff/bitcell.toml
	signoff extract signoff/bitcell.toml >$(BUILD)/logs/extract_bitcell.log 2>&1 || { cat $(BUILD)/logs/extract_bitcell.log; exit 1; }

# Copies the built LEF views over the committed ones, after a change that moves them
update-lef: lefs
	cp $(BUILD)/lef/*.lef lef/

# ---- primitive demonstration: cross-coupled pair and tap straps

$(BUILD)/gds/demo_pair.gds: cells/demo_pair/layout.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/demo_pair/layout.tcl,layout_demo_pair)

$(BUILD)/schematic/demo_pair.spice: cells/demo_pair/demo_pair.sch
	@$(call NETLIST,set top_is_subckt 1,^\.subckt demo_pair )

layouts: $(BUILD)/gds/demo_pair.gds
schematics: $(BUILD)/schematic/demo_pair.spice

# ---- primitive demonstrations: mirror and ring

DEMO_CELLS := demo_mirror demo_ring
DEMO_SUBCKT_demo_mirror := ^\.subckt demo_mirror REF OUT VSS$$
DEMO_SUBCKT_demo_ring := ^\.subckt demo_ring D G S VSS$$

.PHONY: demos
views: demos

demos: $(foreach cell,$(DEMO_CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/schematic/$(cell).spice) $(BUILD)/benches/mirror.spice

$(foreach cell,$(DEMO_CELLS),$(BUILD)/gds/$(cell).gds): $(BUILD)/gds/%.gds: cells/%/layout.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,$<,layout_$*)

$(BUILD)/schematic/demo_mirror.spice: cells/demo_mirror/demo_mirror.sch cells/demo_mirror/demo_mirror.sym
	@$(call NETLIST,set top_is_subckt 1,$(DEMO_SUBCKT_demo_mirror))

$(BUILD)/schematic/demo_ring.spice: cells/demo_ring/demo_ring.sch cells/demo_ring/demo_ring.sym
	@$(call NETLIST,set top_is_subckt 1,$(DEMO_SUBCKT_demo_ring))

$(BUILD)/benches/mirror.spice: benches/mirror.sch cells/demo_mirror/demo_mirror.sch cells/demo_mirror/demo_mirror.sym
	@$(call NETLIST,,$(DEMO_SUBCKT_demo_mirror))

# ---- primitive demonstrations: tiles

DEMO_TILE_CELLS := $(foreach cell,bitcell_dvt bitcell_strap $(DUMMY_CELLS),$(BUILD)/gds/$(cell).gds) $(BUILD)/mag/bitcell_dvt_frame.tcl

$(BUILD)/gds/demo_tile.gds $(BUILD)/mag/demo_tile.mag &: cells/demo_tile/layout.tcl cells/demo_tile/params.tcl $(DEMO_TILE_CELLS) $(PRIMITIVES)
	$(call RUN_MAGIC,cells/demo_tile/layout.tcl,layout_demo_tile,BUILD=$(BUILD))

$(BUILD)/schematic/demo_tile.spice: cells/demo_tile/schematic.tcl cells/demo_tile/params.tcl
	@mkdir -p $(@D)
	tclsh cells/demo_tile/schematic.tcl $@

layouts: $(BUILD)/gds/demo_tile.gds
schematics: $(BUILD)/schematic/demo_tile.spice

# ---- arrays: layout, schematic netlist, LEF and extracted netlist

ARRAY_CELLS := array_8x8 array_16x16
ARRAY_LIBRARY := $(foreach cell,bitcell_dvt bitcell_strap $(DUMMY_CELLS),$(BUILD)/gds/$(cell).gds) $(BUILD)/mag/bitcell_dvt_frame.tcl

layouts: $(foreach cell,$(ARRAY_CELLS),$(BUILD)/gds/$(cell).gds)
schematics: $(foreach cell,$(ARRAY_CELLS),$(BUILD)/schematic/$(cell).spice)
lefs: $(foreach cell,$(ARRAY_CELLS),$(BUILD)/lef/$(cell).lef)
extracted: $(foreach cell,$(ARRAY_CELLS),$(BUILD)/extracted/$(cell).spice)

$(BUILD)/gds/array_%.gds: arrays/build.tcl arrays/params.tcl $(ARRAY_LIBRARY) $(PRIMITIVES)
	$(call RUN_MAGIC,arrays/build.tcl,layout_array_$*,ARRAY=array_$* BUILD=$(BUILD))

$(BUILD)/schematic/array_%.spice: arrays/array_%.sch arrays/array_%.sym $(CELL_SOURCES) $(BITCELL_PARAMS)
	@$(call NETLIST,set top_is_subckt 1; source $(BITCELL_PARAMS),^\.subckt array_$* WL0 )

# Pattern benches, generated with their vectors by arrays/pattern.tcl and committed
benches: $(foreach cell,$(ARRAY_CELLS),$(BUILD)/benches/pattern_$(cell:array_%=%).spice)

$(BUILD)/benches/pattern_%.spice: benches/pattern_%.sch benches/pattern_%.vec arrays/array_%.sch arrays/array_%.sym $(CELL_SOURCES) $(BITCELL_PARAMS)
	@$(call NETLIST,source $(BITCELL_PARAMS),^xarray wl0 )

# Word-line delay bench of the 16x16, generated by arrays/wl_delay.tcl and committed. It probes WL0 at
# extracted pieces, so the committed schematic must still name the pieces of the current extraction.
# It is built for the sign-off of the clean tree only, and kept out of views: a bitcell fault rebuilds
# the views, which renames the pieces.
WL_DELAY_BENCH := $(BUILD)/benches/wl_delay_16x16.spice

$(BUILD)/benches/wl_delay_%.spice: benches/wl_delay_%.sch $(BUILD)/extracted/array_%.spice arrays/wl_delay.tcl arrays/pattern.tcl arrays/xschem_bench.tcl arrays/array_%.sch arrays/array_%.sym $(CELL_SOURCES) $(BITCELL_PARAMS)
	@tclsh arrays/wl_delay.tcl -array array_$* -build $(BUILD) -check 1
	@$(call NETLIST,source $(BITCELL_PARAMS),^xarray wl0 )

# Pins on their top layer only, so that no router reaches the word-line landings inside the array
$(BUILD)/lef/array_%.lef: $(BUILD)/gds/array_%.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_array_$*,CELL=array_$* CLASS=BLOCK LEF_OPTIONS=-toplayer)

# One extraction writes both arrays' netlists
$(foreach cell,$(ARRAY_CELLS),$(BUILD)/extracted/$(cell).spice) &: $(foreach cell,$(ARRAY_CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/schematic/$(cell).spice) $(BUILD)/schematic/bitcell_dvt.spice $(BUILD)/schematic/bitcell_strap.spice signoff/array.toml
	signoff extract signoff/array.toml -D netlist_16x16= >$(BUILD)/logs/extract_array.log 2>&1 || { cat $(BUILD)/logs/extract_array.log; exit 1; }

# The 16x16 is simulated on its own netlist: Magic's, with the small couplings between nets other than
# the bitlines and supplies grounded at both ends (signoff/array.toml, key extracted)
extracted: $(BUILD)/reduced/array_16x16.spice

$(BUILD)/reduced/array_%.spice: $(BUILD)/extracted/array_%.spice arrays/ground_coupling.tcl
	tclsh arrays/ground_coupling.tcl -in $< -out $@

# ---- the 16x16's own netlist against Magic's: every sampled bitline at two points, within 2 mV

.PHONY: netlist-check netlist-magic netlist-compare

NETLIST_CHECK := $(BUILD)/netlist_check
# Pattern runs on our netlist: those of the last sign-off run, like the model's
NETLIST_OURS ?= $(BUILD)/signoff/array/spec/pattern_16x16
NETLIST_POINTS := ss:1.4:125 ff:1.95:-40

netlist-check: netlist-magic
	@$(MAKE) --no-print-directory netlist-compare

# The same bench on Magic's netlist of the same extraction, both points at once. A fresh extraction would
# add its own spread of up to 3 mV on a sample, since signoff places the coupling capacitance afresh.
netlist-magic: views
	@mkdir -p $(NETLIST_CHECK) $(BUILD)/tests; \
	magic_run() { signoff sim signoff/array.toml pattern_16x16 -D netlist_16x16=$(BUILD)/extracted/array_16x16.spice --corner $$1 --at vdd=$$2 --at temp=$$3 -j 1 \
	        --out $(NETLIST_CHECK)/$$1 >$(NETLIST_CHECK)/$$1.log 2>&1; echo "Magic's netlist at $$1, $$2 V, $$3 C: signoff sim exited $$?"; }; \
	for point in $(NETLIST_POINTS); do \
	    IFS=: read corner vdd temp <<<"$$point"; magic_run $$corner $$vdd $$temp & \
	done; wait

netlist-compare:
	@mkdir -p $(BUILD)/tests; folders=""; \
	for point in $(NETLIST_POINTS); do \
	    IFS=: read corner vdd temp <<<"$$point"; \
	    folders="$$folders $$(echo $(NETLIST_OURS)/$${corner}_temp_$${temp}*_vdd_$$vdd) $(NETLIST_CHECK)/$$corner/spec/pattern_16x16/$${corner}_temp_$${temp}.0_vdd_$$vdd"; \
	done; \
	$(call TIMED,tclsh arrays/netlist_check.tcl benches/pattern_16x16.vec $$folders,netlist check)

# ---- bank budget: one bank-sized run (12 cycles of 5 ns) of the 16x16 behind ideal stand-ins, timed
# on one core before the periphery is drawn (outside CI)

.PHONY: bank-budget

$(BUILD)/benches/bank_standin_16x16.spice: bank/standin_bench.tcl arrays/xschem_bench.tcl
	@mkdir -p $(@D)
	tclsh bank/standin_bench.tcl $@

bank-budget: views $(BUILD)/benches/bank_standin_16x16.spice
	@mkdir -p $(BUILD)/tests; rm -rf $(BUILD)/signoff/bank_budget; \
	$(call TIMED,signoff sim signoff/bank_budget.toml bank_standin --corner ss --at vdd=1.4 --at temp=125 -j 1 --out $(BUILD)/signoff/bank_budget >$(BUILD)/logs/bank_budget.log 2>&1,bank budget run); \
	code=$$?; grep -E 'bank_standin ss|Total elapsed|Netlist loading|Subckt and Param|Netlist parsing|Total iterations|Transient timepoints|fill-in|Matrix factor time' \
	    $(BUILD)/logs/bank_budget.log $(BUILD)/signoff/bank_budget/spec/bank_standin/*/run.log; exit $$code

# ---- second figures of the arrays: word-line R and C, gate C and bitline C against hand figures

.PHONY: array-rc

array-rc: $(foreach cell,$(ARRAY_CELLS),$(BUILD)/extracted/$(cell).spice)
	@mkdir -p $(BUILD)/tests
	@status=0; for cell in $(ARRAY_CELLS); do \
	    $(call TIMED,tclsh arrays/array_rc.tcl -array $$cell -build $(BUILD),array_rc $$cell) || status=1; \
	done; exit $$status

# ---- precharge row: precharge and equalizer on the column pitch, and its strap

PRECHARGE_CELLS := precharge precharge_strap
PRECHARGE_PARAMS ?= cells/precharge/params.tcl

layouts: $(foreach cell,$(PRECHARGE_CELLS),$(BUILD)/gds/$(cell).gds)
schematics: $(foreach cell,$(PRECHARGE_CELLS),$(BUILD)/schematic/$(cell).spice)
lefs: $(foreach cell,$(PRECHARGE_CELLS),$(BUILD)/lef/$(cell).lef) $(BUILD)/lef/precharge_site.lef

$(BUILD)/gds/precharge.gds $(BUILD)/mag/precharge_frame.tcl &: cells/precharge/layout.tcl $(PRECHARGE_PARAMS) $(BUILD)/mag/bitcell_dvt_frame.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/precharge/layout.tcl,layout_precharge,BUILD=$(BUILD) PARAMS=$(PRECHARGE_PARAMS))

$(BUILD)/gds/precharge_strap.gds: cells/precharge_strap/layout.tcl $(BUILD)/mag/precharge_frame.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/precharge_strap/layout.tcl,layout_precharge_strap,BUILD=$(BUILD))

$(BUILD)/schematic/precharge.spice: cells/precharge/precharge.sch cells/precharge/precharge.sym $(PRECHARGE_PARAMS)
	@$(call NETLIST,set top_is_subckt 1; source $(PRECHARGE_PARAMS),^\.subckt precharge BL BLB PREB VDD VSS VPB$$)

$(BUILD)/schematic/precharge_strap.spice: cells/precharge_strap/precharge_strap.sch cells/precharge_strap/precharge_strap.sym
	@$(call NETLIST,set top_is_subckt 1,^\.subckt precharge_strap PREB VDD VSS$$)

$(BUILD)/lef/precharge.lef: $(BUILD)/gds/precharge.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_precharge,BUILD=$(BUILD) CELL=precharge CLASS=CORE SITE=precharge_site)

$(BUILD)/lef/precharge_strap.lef: $(BUILD)/gds/precharge_strap.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_precharge_strap,BUILD=$(BUILD) CELL=precharge_strap CLASS="CORE WELLTAP" SITE=precharge_site)

$(BUILD)/lef/precharge_site.lef: $(BUILD)/mag/precharge_frame.tcl tools/site.tcl
	tclsh tools/site.tcl $< $@ precharge_site

# ---- precharge bench: CI and full forms, bench_form picks the time step

PRECHARGE_SUBCKT := ^\.subckt precharge BL BLB PREB VDD VSS VPB$$

benches: $(BUILD)/benches/precharge.spice $(BUILD)/benches/precharge_full.spice

$(BUILD)/benches/precharge_full.spice: benches/precharge.sch cells/precharge/precharge.sch cells/precharge/precharge.sym $(PRECHARGE_PARAMS)
	@$(call NETLIST,source $(PRECHARGE_PARAMS); set bench_form full,$(PRECHARGE_SUBCKT))

$(BUILD)/benches/precharge.spice: benches/precharge.sch cells/precharge/precharge.sch cells/precharge/precharge.sym $(PRECHARGE_PARAMS)
	@$(call NETLIST,source $(PRECHARGE_PARAMS); set bench_form ci,$(PRECHARGE_SUBCKT))

# ---- column mux row: one group of four columns to a data-line pair, and its strap

MUX_CELLS := column_mux column_mux_strap
MUX_PARAMS ?= cells/column_mux/params.tcl
MUX_SUBCKT := ^\.subckt column_mux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 DL DLB VDD VSS$$
MUX_STRAP_SUBCKT := ^\.subckt column_mux_strap SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS$$

layouts: $(foreach cell,$(MUX_CELLS),$(BUILD)/gds/$(cell).gds)
schematics: $(foreach cell,$(MUX_CELLS),$(BUILD)/schematic/$(cell).spice)
lefs: $(foreach cell,$(MUX_CELLS),$(BUILD)/lef/$(cell).lef)

$(BUILD)/gds/column_mux.gds $(BUILD)/mag/column_mux_frame.tcl &: cells/column_mux/layout.tcl $(MUX_PARAMS) $(BUILD)/mag/bitcell_dvt_frame.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/column_mux/layout.tcl,layout_column_mux,BUILD=$(BUILD) PARAMS=$(MUX_PARAMS))

$(BUILD)/gds/column_mux_strap.gds: cells/column_mux_strap/layout.tcl $(BUILD)/mag/column_mux_frame.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/column_mux_strap/layout.tcl,layout_column_mux_strap,BUILD=$(BUILD))

$(BUILD)/schematic/column_mux.spice: cells/column_mux/column_mux.sch cells/column_mux/column_mux.sym $(MUX_PARAMS)
	@$(call NETLIST,set top_is_subckt 1; source $(MUX_PARAMS),$(MUX_SUBCKT))

$(BUILD)/schematic/column_mux_strap.spice: cells/column_mux_strap/column_mux_strap.sch cells/column_mux_strap/column_mux_strap.sym
	@$(call NETLIST,set top_is_subckt 1,$(MUX_STRAP_SUBCKT))

# Blocks with their wells tied inside, so the LEF has no site
$(BUILD)/lef/column_mux.lef: $(BUILD)/gds/column_mux.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_column_mux,BUILD=$(BUILD) CELL=column_mux CLASS=BLOCK)

$(BUILD)/lef/column_mux_strap.lef: $(BUILD)/gds/column_mux_strap.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_column_mux_strap,BUILD=$(BUILD) CELL=column_mux_strap CLASS=BLOCK)

# ---- column mux benches: CI and full forms, bench_form picks the step

MUX_SOURCES := cells/column_mux/column_mux.sch cells/column_mux/column_mux.sym $(MUX_PARAMS)
MUX_BENCHES := column_mux mux_droop mux_write
# The droop and write benches draw the bitcell's devices, so they read its parameters too
MUX_CELL_BENCHES := mux_droop mux_write

benches: $(foreach bench,$(MUX_BENCHES),$(BUILD)/benches/$(bench).spice $(BUILD)/benches/$(bench)_full.spice)

$(BUILD)/benches/column_mux_full.spice: benches/column_mux.sch $(MUX_SOURCES)
	@$(call NETLIST,source $(MUX_PARAMS); set bench_form full,$(MUX_SUBCKT))

$(BUILD)/benches/column_mux.spice: benches/column_mux.sch $(MUX_SOURCES)
	@$(call NETLIST,source $(MUX_PARAMS); set bench_form ci,$(MUX_SUBCKT))

$(MUX_CELL_BENCHES:%=$(BUILD)/benches/%_full.spice): $(BUILD)/benches/%_full.spice: benches/%.sch $(MUX_SOURCES) $(CELL_SOURCES) $(BITCELL_PARAMS)
	@$(call NETLIST,source $(MUX_PARAMS); source $(BITCELL_PARAMS); set bench_form full,$(MUX_SUBCKT))

$(MUX_CELL_BENCHES:%=$(BUILD)/benches/%.spice): $(BUILD)/benches/%.spice: benches/%.sch $(MUX_SOURCES) $(CELL_SOURCES) $(BITCELL_PARAMS)
	@$(call NETLIST,source $(MUX_PARAMS); source $(BITCELL_PARAMS); set bench_form ci,$(MUX_SUBCKT))

# ---- sense amplifier: one per mux group, and the comparison variant with its quenchers held off (never placed)

SENSE_PARAMS ?= cells/sense_amp/params.tcl
SENSE_SUBCKT := ^\.subckt sense_amp DL DLB PREB SAE STB DOUT VDD VSS$$
SENSE_NOQ_SUBCKT := ^\.subckt sense_amp_noq DL DLB PREB SAE STB DOUT VDD VSS$$
SENSE_SOURCES := cells/sense_amp/sense_amp.sch cells/sense_amp/sense_amp.sym cells/sense_amp/sense_amp_noq.sch cells/sense_amp/sense_amp_noq.sym $(SENSE_PARAMS)

layouts: $(BUILD)/gds/sense_amp.gds $(BUILD)/gds/sense_amp_noq.gds
schematics: $(BUILD)/schematic/sense_amp.spice $(BUILD)/schematic/sense_amp_noq.spice
lefs: $(BUILD)/lef/sense_amp.lef

$(BUILD)/gds/sense_amp.gds: cells/sense_amp/layout.tcl $(SENSE_PARAMS) $(BUILD)/mag/column_mux_frame.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/sense_amp/layout.tcl,layout_sense_amp,BUILD=$(BUILD) PARAMS=$(SENSE_PARAMS))

# The quench bench's comparison cell: the same layout with the quenchers held off
$(BUILD)/gds/sense_amp_noq.gds: cells/sense_amp/layout.tcl $(SENSE_PARAMS) $(BUILD)/mag/column_mux_frame.tcl $(PRIMITIVES)
	$(call RUN_MAGIC,cells/sense_amp/layout.tcl,layout_sense_amp_noq,BUILD=$(BUILD) PARAMS=$(SENSE_PARAMS) VARIANT=noq)

$(BUILD)/schematic/sense_amp.spice: cells/sense_amp/sense_amp.sch cells/sense_amp/sense_amp.sym $(SENSE_PARAMS)
	@$(call NETLIST,set top_is_subckt 1; source $(SENSE_PARAMS),$(SENSE_SUBCKT))

$(BUILD)/schematic/sense_amp_noq.spice: cells/sense_amp/sense_amp_noq.sch cells/sense_amp/sense_amp_noq.sym $(SENSE_PARAMS)
	@$(call NETLIST,set top_is_subckt 1; source $(SENSE_PARAMS),$(SENSE_NOQ_SUBCKT))

$(BUILD)/lef/sense_amp.lef: $(BUILD)/gds/sense_amp.gds tools/lef.tcl
	$(call RUN_MAGIC,tools/lef.tcl,lef_sense_amp,BUILD=$(BUILD) CELL=sense_amp CLASS=BLOCK)


# ---- sense amplifier benches: CI and full forms. The sense bench draws the mux and the bitcell's read
# stack too, and the quench bench the variant without quenchers.

SENSE_BENCHES := sense sense_mc quench

benches: $(foreach bench,$(SENSE_BENCHES),$(BUILD)/benches/$(bench).spice $(BUILD)/benches/$(bench)_full.spice)

$(SENSE_BENCHES:%=$(BUILD)/benches/%_full.spice): $(BUILD)/benches/%_full.spice: benches/%.sch $(SENSE_SOURCES) $(MUX_SOURCES) $(CELL_SOURCES) $(BITCELL_PARAMS)
	@$(call NETLIST,source $(SENSE_PARAMS); source $(MUX_PARAMS); source $(BITCELL_PARAMS); set bench_form full,$(SENSE_SUBCKT))

$(SENSE_BENCHES:%=$(BUILD)/benches/%.spice): $(BUILD)/benches/%.spice: benches/%.sch $(SENSE_SOURCES) $(MUX_SOURCES) $(CELL_SOURCES) $(BITCELL_PARAMS)
	@$(call NETLIST,source $(SENSE_PARAMS); source $(MUX_PARAMS); source $(BITCELL_PARAMS); set bench_form ci,$(SENSE_SUBCKT))

# ---- sign-off

SIGNOFF_CONFIGS := bitcell primitives array periphery
SCHEMATIC_BENCHES := $(BENCHES) $(addprefix svt_,$(TWIN_BENCHES))
PERIPHERY_BENCHES := precharge $(MUX_BENCHES) sense quench
TIMED = start=$$(date +%s); $(1); code=$$?; echo "$(2): $$(( $$(date +%s) - start )) s, exit $$code" | tee -a $(BUILD)/tests/wall_times.log; [ $$code -eq 0 ]

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    $(MAKE) --no-print-directory signoff-$$config || status=1; \
	done; exit $$status

.PHONY: $(addprefix signoff-,$(SIGNOFF_CONFIGS))

$(addprefix signoff-,$(SIGNOFF_CONFIGS)): signoff-%: views $(WL_DELAY_BENCH)
	@mkdir -p $(BUILD)/tests
	@$(call TIMED,signoff run signoff/$*.toml -j $(JOBS),signoff run $*)

# Figures before extraction, gated against signoff/pending (signoff sim reads no pending list)
schematic-gate: views
	@mkdir -p $(BUILD)/tests
	@rm -rf $(BUILD)/signoff/bitcell_schematic; $(call TIMED,signoff sim signoff/bitcell.toml $(SCHEMATIC_BENCHES) --schematic --samples 0 -j $(JOBS) --out $(BUILD)/signoff/bitcell_schematic,signoff sim bitcell --schematic) ; \
	tclsh tools/schematic_gate.tcl bitcell $(BUILD)/signoff/bitcell_schematic/spec/table.md signoff/pending; status=$$?; \
	rm -rf $(BUILD)/signoff/periphery_schematic; $(call TIMED,signoff sim signoff/periphery.toml $(PERIPHERY_BENCHES) --schematic --samples 0 -j $(JOBS) --out $(BUILD)/signoff/periphery_schematic,signoff sim periphery --schematic) ; \
	tclsh tools/schematic_gate.tcl periphery $(BUILD)/signoff/periphery_schematic/spec/table.md signoff/pending || status=1; \
	exit $$status

# ---- behavioural model of the arrays: lint, testbench on the pattern vectors, reads against the pattern runs

.PHONY: model

MODEL_ARRAYS := 8x8 16x16
MODEL_SOURCES := models/sram_array.v models/tb_sram_array.v
# Pattern run folders of the last sign-off run, one for each point of the pattern rows
MODEL_RUNS ?= $(BUILD)/signoff/array/spec
MODEL_POINTS := $(foreach corner,tt ss ff,$(foreach temp,-40 125,$(foreach vdd,1.4 1.95,$(corner)_temp_$(temp)_vdd_$(vdd))))

views: $(foreach size,$(MODEL_ARRAYS),$(BUILD)/model/tb_$(size).vvp)

$(BUILD)/model/tb_%.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -P tb_sram_array.ROWS=$(word 1,$(subst x, ,$*)) -P tb_sram_array.COLUMNS=$(word 2,$(subst x, ,$*)) \
	    -s tb_sram_array -o $@.tmp $(MODEL_SOURCES) && mv $@.tmp $@

model: $(foreach size,$(MODEL_ARRAYS),$(BUILD)/model/tb_$(size).vvp)
	@status=0; for size in $(MODEL_ARRAYS); do \
	    echo "== model $$size"; lint=$(BUILD)/model/lint_$$size.log; reads=$(BUILD)/model/reads_$$size.txt; rm -f $$reads; \
	    verilator --lint-only -Wall -GROWS=$${size%x*} -GCOLUMNS=$${size#*x} models/sram_array.v >$$lint 2>&1 && ! grep -q '^%' $$lint \
	        || { cat $$lint; echo "lint of models/sram_array.v at $$size failed"; status=1; }; \
	    vvp -n $(BUILD)/model/tb_$$size.vvp +vectors=benches/pattern_$$size.vec +reads=$$reads || status=1; \
	    tclsh arrays/model_bits.tcl benches/pattern_$$size.vec $$reads $(addprefix $(MODEL_RUNS)/pattern_$$size/,$(MODEL_POINTS)) || status=1; \
	done; exit $$status

# ---- the kit's SRAM cell beside ours on the same benches, printed only (doc/kit_peer.rst)

.PHONY: kit-peer


KIT_PEER_INPUTS := $(foreach cell,bitcell_dvt bitcell_svt,$(BUILD)/schematic/$(cell).spice $(BUILD)/gds/$(cell).gds $(BUILD)/lef/$(cell).lef) \
	$(foreach bench,butterfly write_trip read_current leakage,$(BUILD)/benches/$(bench).spice)

kit-peer: $(KIT_PEER_INPUTS)
	@mkdir -p $(BUILD)/tests
	@$(call TIMED,tclsh cells/bitcell_dvt/kit_peer.tcl -jobs $(JOBS) -build $(BUILD),kit peer)

# ---- datasheet

.PHONY: datasheet

DATASHEET ?= doc/datasheet.rst

# Reads the runs that signoff, schematic-gate and kit-peer leave in $(BUILD); it runs none of them
datasheet:
	@mkdir -p $(BUILD)/tests
	@$(call TIMED,tclsh tools/datasheet.tcl -build $(BUILD) -out $(DATASHEET),datasheet)

# ---- mismatch

.PHONY: mc

SAMPLES ?= 200
MISMATCH_OUT := $(BUILD)/signoff/bitcell_mismatch
MISMATCH_RUN := signoff sim signoff/bitcell.toml butterfly --samples $(SAMPLES) --corner tt --seed 0 -j $(JOBS) --out $(MISMATCH_OUT)

# signoff draws samples 1 to SAMPLES with --seed 0. The figures are printed even when a
# row misses, and the target then fails.
mc: views
	@mkdir -p $(BUILD)/logs; echo "$(MISMATCH_RUN)"; status=0; \
	$(MISMATCH_RUN) >$(BUILD)/logs/mismatch.log 2>&1 || status=1; \
	grep -E '^(row |SIGNOFF )' $(BUILD)/logs/mismatch.log || tail -20 $(BUILD)/logs/mismatch.log; \
	tclsh cells/bitcell_dvt/mismatch.tcl --samples $(SAMPLES) $(MISMATCH_OUT) || status=1; \
	exit $$status

# ---- corner crossings: each block's shortest bench past the sign-off grid, outside CI
# (doc/corner_crossings.rst). Each run leaves command.txt, the command that made it, in its folder, and
# tools/crossings.tcl writes the tables from the runs in the order given. signoff sim exits 1 whenever a
# row misses, stretch rows too, so its exit code is printed and the tables judge the figures.

.PHONY: crossings

CROSSINGS := $(BUILD)/crossings
CROSSING_TABLES ?= doc/corner_crossings_tables.rst
CROSSING_POINTS := --at vdd=1.4,1.95 --at temp=-40,125
CROSSING_CORNERS := tt ss ff sf fs
CROSSING_ARRAY_CORNERS := tt ss ff sf fs ff_rc_high ss_rc_low tt_rc_high tt_rc_low
CROSSING_WIRING_CORNERS := ff_wire_high ss_wire_low tt_wire_high tt_wire_low ss_wire_high
CROSSING_BITCELL_BENCHES := butterfly write_trip read_current leakage

crossings: views $(WL_DELAY_BENCH)
	@mkdir -p $(CROSSINGS); folders=""; \
	run() { name=$$1; shift; folder=$(CROSSINGS)/$$name; rm -rf $$folder; \
	    echo "== $$name: signoff sim $$*"; \
	    signoff sim "$$@" -j $(JOBS) --out $$folder >$(CROSSINGS)/$$name.log 2>&1; code=$$?; \
	    grep -E '^row ' $(CROSSINGS)/$$name.log; echo "signoff sim exited $$code"; \
	    mkdir -p $$folder && echo "signoff sim $$*" >$$folder/command.txt; folders="$$folders $$folder"; }; \
	for corner in $(CROSSING_CORNERS); do \
	    run bitcell_$$corner signoff/bitcell.toml $(CROSSING_BITCELL_BENCHES) --corner $$corner $(CROSSING_POINTS) --samples 0; \
	done; \
	for temp in -40 125; do \
	    run mismatch_read_snm_sf_$$temp signoff/bitcell.toml butterfly --samples $(SAMPLES) --corner sf --at vdd=1.4 --at temp=$$temp --seed 0; \
	done; \
	run mismatch_write_trip_fs_125 signoff/bitcell.toml write_trip --samples $(SAMPLES) --corner fs --at vdd=1.4 --at temp=125 --seed 0; \
	for corner in $(CROSSING_CORNERS); do \
	    run mirror_$$corner signoff/crossings_primitives.toml mirror --corner $$corner $(CROSSING_POINTS); \
	done; \
	for corner in $(CROSSING_ARRAY_CORNERS); do \
	    run array_8x8_$$corner signoff/crossings_array.toml pattern_8x8 --corner $$corner $(CROSSING_POINTS); \
	done; \
	for corner in $(CROSSING_WIRING_CORNERS); do \
	    run array_8x8_$$corner signoff/crossings_array.toml pattern_8x8_wiring --corner $$corner $(CROSSING_POINTS); \
	done; \
	run array_8x8_tt_wire_nominal signoff/crossings_array.toml pattern_8x8_wiring --corner tt_wire_nominal --at vdd=1.4 --at temp=-40; \
	run array_16x16_ss_wire_high signoff/crossings_array.toml pattern_16x16_wiring wl_delay_16x16_wiring --corner ss_wire_high --at vdd=1.4 --at temp=125; \
	tclsh tools/crossings.tcl -out $(CROSSING_TABLES) $$folders

# ---- tests

tests: views
	@mkdir -p $(BUILD)/tests
	@set -o pipefail; TEST_JOBS=$(JOBS) tclsh tests/run.tcl | tee $(BUILD)/tests/summary.log

# Every step runs; the target fails at the end if any did. The array's sign-off is the longest step, and
# for parts of it signoff keeps only one core busy: the word-line delay run after the last pattern runs,
# and the faults, each of which it runs on one core (the 12 runs of wl_poly_open one after another). So
# it starts first, in the background with its output in a log, and the own tests run beside it at the
# lowest priority (nice 19), which takes those idle cores and hardly slows the pattern runs. The tests
# count no seconds. The other sign-off runs, which have signoff's time-outs, run at normal priority.
# The 16x16's two runs on Magic's netlist start after them, beside the array's faults.
ARRAY_SIGNOFF_LOG := $(BUILD)/logs/signoff_array.log

test:
	@mkdir -p $(BUILD)/tests $(BUILD)/logs; rm -f $(BUILD)/tests/wall_times.log; status=0; \
	$(MAKE) --no-print-directory views $(WL_DELAY_BENCH) || status=1; \
	echo "== signoff run array, in the background (its log follows the other runs)"; \
	$(MAKE) --no-print-directory signoff-array >$(ARRAY_SIGNOFF_LOG) 2>&1 & array=$$!; \
	nice -n 19 $(MAKE) --no-print-directory tests || status=1; \
	$(MAKE) --no-print-directory signoff-bitcell || status=1; \
	$(MAKE) --no-print-directory signoff-primitives || status=1; \
	$(MAKE) --no-print-directory signoff-periphery || status=1; \
	$(MAKE) --no-print-directory schematic-gate || status=1; \
	echo "== the kit's SRAM cell beside ours (printed only)"; \
	$(MAKE) --no-print-directory kit-peer || status=1; \
	$(MAKE) --no-print-directory netlist-magic >$(BUILD)/logs/netlist_magic.log 2>&1 & magic=$$!; \
	wait $$array || status=1; \
	echo "== signoff run array"; cat $(ARRAY_SIGNOFF_LOG); \
	wait $$magic || status=1; \
	echo "== the 16x16's netlist against Magic's (sampled bitlines)"; cat $(BUILD)/logs/netlist_magic.log; \
	$(MAKE) --no-print-directory netlist-compare || status=1; \
	echo "== behavioural model against the pattern runs"; \
	$(MAKE) --no-print-directory model || status=1; \
	echo "== second figures of the arrays (extracted netlists against hand figures)"; \
	$(MAKE) --no-print-directory array-rc || status=1; \
	echo "== read-current gain over the standard-Vt twin (sign-off run, extracted)"; \
	tclsh cells/bitcell_dvt/gain_table.tcl $(BUILD)/signoff/bitcell/spec/values.csv || status=1; \
	echo "== datasheet from the runs above"; \
	$(MAKE) --no-print-directory datasheet DATASHEET=$(BUILD)/datasheet/datasheet.rst || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== wall times"; cat $(BUILD)/tests/wall_times.log 2>/dev/null; \
	exit $$status

clean:
	rm -rf $(BUILD) spec
