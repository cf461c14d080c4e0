# NIARA build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
IVERILOG ?= iverilog
CONFIG := signoff/niara.toml

leaves := $(basename $(notdir $(wildcard xschem/*.sch)))
netlists := $(addprefix build/xschem/,$(addsuffix .spice,$(leaves)))
rtl := $(wildcard rtl/*.sv)

.PHONY: all netlist rtl test check loop loop-full loop-hold crossings behavioural flow signoff clean

all: netlist rtl

# netlist every leaf
netlist: $(netlists)

build/xschem/%.spice: xschem/%.sch xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# regenerate the generated leaves from xschem/leaves/
.PHONY: schematics
schematics:
	$(PYTHON) tools/leafgen.py

# compile the logic for d_cosim and the unit benches
rtl: build/rtl/niara_logic.vvp

build/rtl/niara_logic.vvp: $(rtl)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s niara_logic $(rtl)

test: all
	$(PYTHON) -m pytest -q tests

# run the loop bench (settling run and lock run) at the typical corner
loop: all
	signoff sim $(CONFIG) loop --corner tt

# run the single full transistor loop at one corner, outside CI
CORNER ?= tt
loop-full: all
	NIARA_LOOP_FORM=full signoff sim $(CONFIG) loop --corner $(CORNER) --out build/work/loop-full-$(CORNER)

# run the model bench at the passive crossings, outside CI
# A crossing that misses a row still runs the other, and the target then fails.
crossings: all
	@status=0; \
	signoff sim $(CONFIG) model --corner ss --at rscale=0.8 --at cscale=0.8 --out build/work/crossing-ss-low || status=1; \
	signoff sim $(CONFIG) model --corner ff --at rscale=1.2 --at cscale=1.2 --out build/work/crossing-ff-high || status=1; \
	exit $$status

# run the settling run alone over 100 cycles at one corner (ff unless CORNER is given), outside CI
loop-hold: CORNER = ff
loop-hold: all
	NIARA_LOOP_FORM=long signoff sim $(CONFIG) loop --corner $(CORNER) --out build/work/loop-hold-$(CORNER)

# close the loop on behavioural blocks, to size the filter
behavioural:
	$(PYTHON) benches/loop_behavioural.py

# place and route the logic with the stock ORFS flow and time it at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/work/flow

# run every sign-off configuration, whole
signoff: all
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "== signoff run $$config"; signoff run $$config; done

check: test signoff

clean:
	rm -rf build
