# etv130_hv: make says the order, Python (python -m etv <step>) does the work.
# `make lib` builds every view and runs every sign-off; `make test` runs the test suite.
# Every view and every check is a file that make targets: a view, or a check's stamp (ok) that the
# step writes only when the check passes (and removes when it starts). Each has its real
# prerequisites, so a second `make lib` with nothing changed runs no tool, and a touched input
# re-runs what depends on it. `make help` lists the targets and their files.
VENV    ?= .venv
PY      ?= $(VENV)/bin/python
PYTHON3 ?= python3
ETV     := $(PY) -m etv
JOBS    ?= 2
SETUP   := $(VENV)/ok
B       := build
VIEWS   := $(B)/views
LIBGDS  := $(B)/gds/etv130_hv.gds
GDS     ?= $(LIBGDS)
LEF     := $(VIEWS)/etv130_hv.lef
CDL     := $(VIEWS)/etv130_hv.cdl
TRACKS  := $(VIEWS)/etv130_hv.tracks
VERILOG := $(VIEWS)/etv130_hv.v
VARS    := $(B)/make/vars.mk
MAKEFLAGS += --no-print-directory

# The cell and corner lists, each cell's data folder and each helper's sources (SRC.<module>) come
# from the venv's Python: VARS is made after setup and included (make re-reads itself once it is).
NOVARS := help setup clean test
ifneq ($(filter-out $(NOVARS),$(or $(MAKECMDGOALS),help)),)
include $(VARS)
endif

# prerequisites: the step code and the helpers a step runs; the kit's files (where PDK_ROOT has them)
src      = etv/__main__.py etv/flow.py $(sort $(foreach m,$(1),$(SRC.$(m))))
kitfiles = $(wildcard $(addprefix $(PDK_ROOT)/sky130A/libs.tech/,$(1)))
KIT_DRC  := $(call kitfiles,magic/sky130A.magicrc klayout/drc/sky130A_mr.drc klayout/drc/sky130A.lydrc)
KIT_LVS  := $(call kitfiles,magic/sky130A.magicrc netgen/sky130A_setup.tcl)
KIT_PINS := $(call kitfiles,klayout/drc/pin_label_purposes_overlapping_drawing.rb.drc)
KIT_SIM  := $(call kitfiles,magic/sky130A.magicrc combined/sky130.lib.spice)
DRAW     := rules/sky130.tsv rules/template.toml $(wildcard cells/*/cell.toml cells/*/candidates.toml)
DECK     := drc/etv130_hv.drc etv/tcl/drc.tcl
SPEC     := spec/etv130_hv.toml
REPORTS   = $(RATIO) $(CANDIDATES)                     # committed reports in cells/: views of their own
CELLDATA  = $(filter-out $(REPORTS),$(wildcard cells/*/*))

# the targets' files
drc_ok    = $(B)/$(1)/drc/ok
lvs_ok    = $(B)/$(1)/lvs/ok
pins_ok   = $(B)/$(1)/pins/ok
rc        = $(B)/$(1)/rc/$(1).rc.spice
result    = $(B)/$(1)/char/$(2)/result.json
liberty   = $(VIEWS)/etv130_hv__$(1).lib
LIBERTY    = $(foreach k,$(CORNERS),$(call liberty,$(k)))
RESULTS    = $(foreach c,$(LOGIC),$(foreach k,$(CORNERS),$(call result,$(c),$(k))))
DATASHEETS = $(LOGIC:%=$(VIEWS)/datasheets/%.md)
ABUTMENT  := $(B)/abutment/drc/ok
PROBES    := $(B)/probes/ok
XOR       := $(B)/xor/ok
RESIM     := $(B)/resim/ok
KITBENCH  := $(B)/kitbench/result.json
SHIFTBENCH := $(B)/shiftbench/result.json
VIEWCHECK := $(B)/viewcheck/ok
BLOCK     := $(B)/block/ok
UNMET     := UNMET.md
RATIO     := cells/lsup_pass/ratio-report.md
DRIVERS   := rules/driver-report.md
CANDIDATES = $(SIZED:%=cells/%/candidates.md)

.PHONY: help setup lib gds lef cdl tracks kitbench shiftbench resim drc abutment lvs pins check extract char liberty verilog datasheet \
        views probes xor block unmet ratio drivers candidates test clean

help:
	@echo "etv130_hv - SKY130 thick-oxide standard cells"
	@echo "  make setup      Python venv (.venv) with requirements.txt; every target below makes it first"
	@echo "  make lib        every view and every sign-off below (the library's build)"
	@echo "  make test       the test suite, tiers in order: rules, probes, cell, block; with the"
	@echo "                  specification's damaged copies (tests/faults/), each caught by its check"
	@echo " views (each target is its file):"
	@echo "  make gds        $(LIBGDS)"
	@echo "  make lef        $(LEF) (our SITE and every MACRO)"
	@echo "  make cdl        $(CDL) (from the hand-kept templates)"
	@echo "  make tracks     $(TRACKS) (the row template's routing tracks, tracks.info form)"
	@echo "  make extract    Magic R+C extraction: $(call rc,<cell>), each logic cell"
	@echo "  make char       ngspice on the R+C extraction: $(call result,<cell>,<corner>)"
	@echo "  make liberty    $(call liberty,<corner>)"
	@echo "  make verilog    $(VERILOG) (specify delays from the tt Liberty)"
	@echo "  make kitbench   $(KITBENCH): the kit's hvl cells beside ours on our bench (UNMET's targets)"
	@echo "  make shiftbench $(SHIFTBENCH): the level shifters' proofs, ours and hvl's (delays, static"
	@echo "                  current, minimum VDDL, power-down, SOA; ours also each Liberty corner's stated VDDL"
	@echo "                  range, ideal input and behind the weakest 1.8 V driver), on the R+C netlist;"
	@echo "                  written when ours pass"
	@echo "  make datasheet  $(VIEWS)/datasheets/<cell>.md (ours, hvl on our bench, hvl published)"
	@echo "  make unmet      $(UNMET): the specification ($(SPEC)) against what is built and measured, with"
	@echo "                  the test suite's rows (python -m tests.faults: the damaged copies not built)"
	@echo "  make ratio      $(RATIO): lsup_pass's pass-to-bleed ratio, open loop (committed)"
	@echo "  make drivers    $(DRIVERS): what each output of the kit's hd cells sinks held at 0.3 V in every"
	@echo "                  input state, each Liberty corner: the weakest 1.8 V driver (committed)"
	@echo "  make candidates cells/<name>/candidates.md of each cell drawn from candidate sizings (lsup_pass,"
	@echo "                  lsup_cross): each candidate drawn, DRC, LVS, R+C, on the shifter bench"
	@echo "                  (build/<name>/candidates/<c>/); the winner (committed)"
	@echo " checks (each writes its stamp, the target, only when it passes):"
	@echo "  make probes     every rule-table row in every form: at the rule clean, one grid step past caught"
	@echo "                  ($(PROBES))"
	@echo "  make drc        Magic drc(full) + KLayout decks, each cell between tap cells ($(call drc_ok,<cell>))"
	@echo "  make abutment   the abutment array (every cell beside every other, R0/MX/R0 rows) ($(ABUTMENT))"
	@echo "  make lvs        Magic extraction + netgen against the CDL, exact device sizes, the CDL's port order"
	@echo "                  in the library's pin order, each cell ($(call lvs_ok,<cell>))"
	@echo "  make pins       pins on drawing: the kit's pin deck and ours (etv/pins.py), each cell"
	@echo "                  ($(call pins_ok,<cell>))"
	@echo "  make check GDS=FILE CELL=NAME"
	@echo "                  every sign-off of one cell of any GDS (a cell edited by hand): DRC between"
	@echo "                  taps and beside every cell, LVS, pins; results in build/check/<cell>/;"
	@echo "                  python -m etv check --gds FILE --cell NAME exits 0 clean, 1 faults, 2 bad input"
	@echo "  make resim      every Liberty entry against an independent bench, seeded points off the grid"
	@echo "                  ($(RESIM); report build/resim/report.md)"
	@echo "  make views      committed lib/ views equal the regenerated ones; LEF pins on GDS pins ($(VIEWCHECK))"
	@echo "  make xor        no cell a near copy of a kit cell, libs.ref and ../shared/kit-hvl (diff, poly, li1, met1)"
	@echo "                  ($(XOR))"
	@echo "  make block      OpenROAD: blocks/chain8, 8 bits through every row cell (level shifters, VDDL routed"
	@echo "                  to their straps, inv_1, inv_2, taps, fillers), routed, merged, DRC + LVS ($(BLOCK))"
	@echo "  make clean      remove build/"

setup: $(SETUP)
$(SETUP): requirements.txt
	@$(PYTHON3) -c 'import sys, venv; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || { echo "make setup:" \
	  "'$(PYTHON3)' is not Python 3.11 or later with its venv module (Debian: apt-get install python3-venv);" \
	  "no venv, so no step can run" >&2; exit 2; }
	$(PYTHON3) -m venv $(VENV)
	@$(VENV)/bin/pip install -q -r requirements.txt || { echo "make setup: pip could not install" \
	  "requirements.txt into $(VENV) (is PyPI reachable?)" >&2; exit 2; }
	touch $@

$(VARS): $(SETUP) $(wildcard etv/*.py cells/*/cell.toml) rules/corners.toml
	@mkdir -p $(@D)
	$(ETV) list --make > $@.tmp && mv $@.tmp $@

# the stages run at most $(JOBS) steps at once; probes runs its own tools side by side
lib: $(SETUP)
	$(MAKE) -j$(JOBS) gds lef cdl tracks
	$(MAKE) -j$(JOBS) drc abutment lvs pins xor
	$(MAKE) probes
	$(MAKE) -j$(JOBS) char
	$(MAKE) kitbench
	$(MAKE) shiftbench
	$(MAKE) liberty resim verilog datasheet views block unmet

# --- views ------------------------------------------------------------------------------------

gds: $(LIBGDS)
$(LIBGDS): $(DRAW) $(call src,gds) | $(SETUP)
	$(ETV) gds

lef: $(LEF)
$(LEF): $(LIBGDS) $(call src,lef gds) | $(SETUP)
	$(ETV) lef

tracks: $(TRACKS)
$(TRACKS): rules/template.toml $(call src,lef) | $(SETUP)
	$(ETV) tracks

cdl: $(CDL)
$(CDL): rules/template.toml $(wildcard cells/*/*.cdl cells/*/cell.toml cells/*/candidates.toml) $(call src,cdl) | $(SETUP)
	$(ETV) cdl

extract: $(foreach c,$(LOGIC),$(call rc,$(c)))
char: $(RESULTS)
define logic_cell   # $(1): a logic cell: its R+C netlist, and its characterisation at each corner
$(call rc,$(1)): $(LIBGDS) etv/tcl/extract.tcl $(KIT_SIM) $(call src,magic) | $(SETUP)
	$(ETV) extract --cell $(1)
$(foreach k,$(CORNERS),$(call result,$(1),$(k))): $(B)/$(1)/char/%/result.json: $(call rc,$(1)) \
    rules/corners.toml $(KIT_SIM) $(call src,char) | $(SETUP)
	$(ETV) char --cell $(1) --corner $$*
endef
$(foreach c,$(LOGIC),$(eval $(call logic_cell,$(c))))

liberty: $(LIBERTY)
define corner_lib   # $(1): a corner
$(call liberty,$(1)): $(foreach c,$(LOGIC),$(call result,$(c),$(1))) $(LIBGDS) rules/corners.toml $(SPEC) \
    $(wildcard cells/*/cell.toml) $(call src,liberty) | $(SETUP)
	$(ETV) liberty --corner $(1)
endef
$(foreach k,$(CORNERS),$(eval $(call corner_lib,$(k))))

verilog: $(VERILOG)
$(VERILOG): $(call liberty,$(TYPICAL)) $(wildcard cells/*/cell.toml) $(call src,verilog) | $(SETUP)
	$(ETV) verilog

kitbench: $(KITBENCH)
$(KITBENCH): $(LIBGDS) $(wildcard cells/*/reference.toml ../shared/kit-hvl/cells/*.gds) rules/corners.toml \
    etv/tcl/extract.tcl $(KIT_SIM) $(call src,kitbench) | $(SETUP)
	$(ETV) kitbench

shiftbench: $(SHIFTBENCH)
$(SHIFTBENCH): $(LIBGDS) $(wildcard ../shared/kit-hvl/cells/*.gds ../shared/kit-hvl/SHA256SUMS.cells) \
    rules/corners.toml $(SPEC) etv/tcl/extract.tcl $(KIT_SIM) $(call src,shiftbench) | $(SETUP)
	$(ETV) shiftbench

datasheet: $(DATASHEETS)
$(DATASHEETS) &: $(LIBERTY) $(KITBENCH) $(SHIFTBENCH) $(wildcard cells/*/cell.toml cells/*/reference.toml) rules/kit-shifters.toml $(call src,datasheet shiftbench) | $(SETUP)
	$(ETV) datasheet

unmet: $(UNMET)
# the test suite's rows (the specification's damaged copies not built: tests/faults) first, then UNMET.md
$(UNMET): $(LIBERTY) $(KITBENCH) $(SHIFTBENCH) $(SPEC) $(wildcard cells/*/reference.toml cells/*/cell.toml lib/* lib/datasheets/*) \
    $(call src,unmet datasheet shiftbench drivers) tests/faults/__init__.py tests/faults/__main__.py | $(SETUP)
	@mkdir -p $(B)/unmet
	$(PY) -m tests.faults $(B)/unmet/test-rows.tsv
	$(ETV) unmet --rows $(B)/unmet/test-rows.tsv

ratio: $(RATIO)
$(RATIO): cells/lsup_pass/candidates.toml cells/lsup_pass/cell.toml cells/lsup_pass/lsup_pass.cdl rules/corners.toml $(SPEC) \
    rules/sky130.tsv rules/template.toml $(KIT_SIM) $(call src,ratio) | $(SETUP)
	$(ETV) ratio

drivers: $(DRIVERS)
$(DRIVERS): rules/corners.toml $(call kitfiles,combined/sky130.lib.spice) \
    $(wildcard $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) $(call src,drivers) | $(SETUP)
	$(ETV) drivers

candidates: $(CANDIDATES)
define candidates_table   # $(1): a cell drawn from candidate sizings (short name)
cells/$(1)/candidates.md: $(DRAW) cells/$(1)/$(1).cdl rules/corners.toml $(DECK) etv/tcl/extract.tcl etv/tcl/lvs.tcl \
    $(KIT_DRC) $(KIT_LVS) $(KIT_SIM) $(call src,candidates) | $(SETUP)
	$(ETV) candidates --cell $(1)_1
endef
$(foreach c,$(SIZED),$(eval $(call candidates_table,$(c))))

# --- checks: each target a stamp the check writes when it passes ------------------------------

probes: $(PROBES)
$(PROBES): rules/sky130.tsv $(DECK) $(KIT_DRC) $(call src,probes) | $(SETUP)
	$(ETV) probes

drc: $(foreach c,$(CELLS),$(call drc_ok,$(c)))
$(call drc_ok,%): $(LIBGDS) $(DECK) $(KIT_DRC) $(call src,signoff arrays gds) | $(SETUP)
	$(ETV) drc --cell $*
abutment: $(ABUTMENT)
$(ABUTMENT): $(LIBGDS) $(DECK) $(KIT_DRC) $(call src,signoff arrays gds) | $(SETUP)
	$(ETV) abutment

lvs: $(foreach c,$(CELLS),$(call lvs_ok,$(c)))
$(call lvs_ok,%): $(LIBGDS) etv/tcl/extract.tcl etv/tcl/lvs.tcl $(KIT_LVS) $(call src,check) | $(SETUP)
	$(ETV) lvs --cell $*
$(foreach c,$(CELLS),$(eval $(call lvs_ok,$(c)): $(filter-out $(REPORTS),$(wildcard $(DIR.$(c))/*))))   # the cell's CDL template

pins: $(foreach c,$(CELLS),$(call pins_ok,$(c)))
$(call pins_ok,%): $(LIBGDS) $(KIT_PINS) $(call src,check) | $(SETUP)
	$(ETV) pins --cell $*

xor: $(XOR)
$(XOR): $(LIBGDS) $(wildcard ../shared/kit-hvl/cells/*.gds) $(call src,xor) | $(SETUP)
	$(ETV) xor

resim: $(RESIM)
$(RESIM): $(LIBERTY) $(foreach c,$(LOGIC),$(call rc,$(c))) rules/corners.toml $(SPEC) $(KIT_SIM) $(call src,resim) | $(SETUP)
	$(ETV) resim

views: $(VIEWCHECK)
$(VIEWCHECK): $(LIBGDS) $(LEF) $(CDL) $(TRACKS) $(LIBERTY) $(VERILOG) $(DATASHEETS) $(SPEC) $(wildcard lib/* lib/datasheets/*) \
    $(call src,views lef liberty verilog datasheet) | $(SETUP)
	$(ETV) views

block: $(BLOCK)
$(BLOCK): $(LIBGDS) $(LEF) $(CDL) $(wildcard blocks/*/*) etv/tcl/block.tcl etv/tcl/vddl.tcl etv/tcl/lvs_block.tcl \
    etv/tcl/extract.tcl $(DECK) $(SPEC) $(KIT_DRC) $(KIT_LVS) $(call src,block) | $(SETUP)
	$(ETV) block

# GDS=FILE on the command line names the file to check (default: the library's GDS, made first)
check: $(filter $(LIBGDS),$(GDS)) | $(SETUP)
	@test -n "$(CELL)" || { echo "make check: CELL=NAME is required (and GDS=FILE)" >&2; exit 2; }
	$(ETV) check --gds $(GDS) --cell $(CELL)

test: $(SETUP)
	$(PY) -m pytest

clean:
	rm -rf $(B)
