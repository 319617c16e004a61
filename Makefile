# ----------------------------------------------------------------------------
# Makefile    netlists, main job and tests of the Shavix modulator
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)

.PHONY: all netlists dc unit test crossings clean
all: netlists

# ---------------------------------------------------------------- netlists ---
netlists: $(NETLISTS)

# Symbols are primitives, so each netlist holds its own cell only.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; exit 1; }

# ---------------------------------------------------------------- main job ---
# Half-scale DC input at the typical corner, both modes
dc: netlists
	signoff sim signoff/shavix.toml dc --corner tt --at speed=1,0 --samples 0

# ------------------------------------------------------------------- tests ---
unit:
	tclsh tests/all.tcl

test: netlists unit
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# Block benches at the crossings of the ranges, outside CI
crossings: netlists
	@mkdir -p runs
	signoff sim signoff/shavix.toml clkgen comparator ota1 ota2 noise --corner slow --at temp=85 --at speed=1 \
	    | tee runs/crossing_slow_hot.txt
	signoff sim signoff/shavix.toml clkgen comparator ota1 ota2 noise --corner fast --at temp=-20 --at speed=1 \
	    | tee runs/crossing_fast_cold.txt

clean:
	rm -rf build
