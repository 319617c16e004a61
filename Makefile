# ----------------------------------------------------------------------------
# Makefile    netlists, main job and tests of the Shavix modulator
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)
CROSSING_BENCHES := clkgen comparator ota1 ota2 noise integ1_step model
CROSSING_OUT     := crossing
LAYOUT   := ota1 integ1_network integ1

.PHONY: all netlists layout layout-png dc model-lint unit test crossings slow-hot datasheet characteristics clean
all: netlists layout

# ---------------------------------------------------------------- netlists ---
netlists: $(NETLISTS)

# Symbols are primitives, so each netlist holds its own cell only.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; exit 1; }

# ------------------------------------------------------------------ layout ---
layout: build/layout/integ1.spice

# One Magic script run in its folder, $(1) the script and $(2) the folder.
# Magic goes on after a script error, so its log is searched for one.
define magic_run
(cd $(2) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(1).tcl \
    </dev/null >$(1).log 2>&1); \
! grep -i 'error' $(2)/$(1).log || { echo "$(2)/$(1).log: Magic reported an error"; exit 1; }
endef

# Each cell is drawn in a folder of its own, so the generated devices of one
# script never overwrite those of another, and integ1.tcl reads their GDS.
build/layout/integ1.gds: $(patsubst %,layout/%.tcl,$(LAYOUT))
	@rm -rf $(addprefix $(@D)/,$(LAYOUT)) $@ && mkdir -p $(@D)
	@for script in $(LAYOUT); do \
	    echo "magic layout/$$script.tcl"; \
	    mkdir -p $(@D)/$$script; \
	    $(call magic_run,$$script,$(@D)/$$script); \
	done
	@cp $(@D)/integ1/integ1.gds $@

build/layout/integ1.spice: build/layout/integ1.gds layout/extract.tcl scripts/caporder.tcl
	@rm -f $@
	@mkdir -p $(@D)/extract
	@$(call magic_run,extract,$(@D)/extract)
	@cp $(@D)/extract/integ1.spice $@
	@grep 'integ1.spice:' $(@D)/extract/extract.log

# The committed picture of the layout, doc/integ1_layout.png
PYTHON_EXE ?= python3
layout-png: build/layout/integ1.gds
	$(PYTHON_EXE) scripts/render_layout.py $< doc/integ1_layout.png 600

# ---------------------------------------------------------------- main job ---
# Half-scale DC input at the typical corner, in each mode
dc: netlists layout
	signoff sim signoff/shavix.toml dc --corner tt --samples 0

# ------------------------------------------------------------------- tests ---
MODEL := model/shavix_model.sv model/shavix_model_tb.sv

# --timing lets Verilator accept the delays of the testbench
model-lint:
	verilator --lint-only -Wall --timing --top-module shavix_model_tb $(MODEL)

unit: model-lint
	tclsh tests/all.tcl

# signoff's failing lines are printed again at the end, below the pending
# list, so that the tail of a CI log names what failed.
test: netlists layout unit
	@status=0; rm -f build/signoff_lines.txt build/signoff_failed; \
	for config in $(CONFIGS); do \
	    { signoff run $$config -j $(JOBS) 2>&1 || touch build/signoff_failed; } \
	        | tee -a build/signoff_lines.txt; \
	done; \
	test ! -e build/signoff_failed || status=1; \
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "---- signoff's verdict, FAIL, ERROR and fail lines, repeated from above"; \
	grep -E '^(FAIL|ERROR|SIGNOFF)|^ +fail ' build/signoff_lines.txt || echo "(none)"; \
	exit $$status

# Block benches at the crossings of the ranges, outside CI
CROSSINGS := slow ss_hot ff_cold ff_low_hot ss_bcs ff_wcs
crossings: netlists layout
	@mkdir -p runs
	@for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) \
	        | tee runs/$(CROSSING_OUT)_$$corner.txt; \
	done

# The 288-clock dc rows and the agreement bench at slow_hot, outside CI
slow-hot: netlists layout
	@mkdir -p runs
	signoff sim signoff/shavix.toml dc --corner slow_hot --samples 3 -j $(JOBS) | tee runs/slow_hot_dc.txt
	signoff sim signoff/shavix.toml agree --corner slow_hot --samples 0 -j $(JOBS) | tee runs/slow_hot_agree.txt

# --------------------------------------------------------------- datasheet ---
# Model at tt in each mode, its SNDR sweep into runs/ and the plots in doc/
DATASHEET       := build/datasheet
DATASHEET_MODES := audio:1 listening:0

datasheet: netlists layout
	@rm -rf $(DATASHEET) && mkdir -p $(DATASHEET) runs
	@set -e; for pair in $(DATASHEET_MODES); do \
	    mode=$${pair%:*}; speed=$${pair#*:}; \
	    run=$(DATASHEET)/$$mode/spec/model/tt_speed_$$speed.0; \
	    signoff sim signoff/shavix.toml model --corner tt --samples 0 -j 1 --at speed=$$speed \
	        --out $(DATASHEET)/$$mode; \
	    cp $$run/model_spectrum.txt $(DATASHEET)/spectrum_$$mode.txt; \
	    cp $$run/model_parameters.txt $(DATASHEET)/parameters_$$mode.txt; \
	    tclsh scripts/sweep.tcl $$run $$mode runs/sndr_sweep_$$mode.txt; \
	done
	gnuplot -e "spectrum_audio='$(DATASHEET)/spectrum_audio.txt'; \
	    spectrum_listening='$(DATASHEET)/spectrum_listening.txt'; \
	    sweep_audio='runs/sndr_sweep_audio.txt'; sweep_listening='runs/sndr_sweep_listening.txt'; \
	    doc='doc'" scripts/datasheet.gp

# Electrical characteristics of the datasheet from the last sign-off run
# RUN names that run in the table's text, for example
# make characteristics RUN="the CI run on commit 1234567"
characteristics:
	@test -n "$(RUN)" || { echo "characteristics: set RUN to the run that made the values"; exit 1; }
	tclsh scripts/characteristics.tcl build/signoff/shavix/spec/values.csv "$(RUN)" doc/characteristics.rst

clean:
	rm -rf build
