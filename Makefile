# NIARA build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEM ?= xschem
IVERILOG ?= iverilog
CONFIG := signoff/niara.toml

leaves := $(basename $(notdir $(wildcard xschem/*.sch)))
netlists := $(addprefix build/xschem/,$(addsuffix .spice,$(leaves)))
rtl := $(wildcard rtl/*.sv)
CC ?= cc
GUARD := build/ngspice/retry_guard.osdi

.PHONY: all netlist rtl guard test check loop loop-full loop-hold crossings wire-loads temperature mismatch flow behavioural signoff clean

all: netlist rtl guard

# the retry guard that every ngspice run loads after the kit's BSIM-CMG (design notes, Simulator stops)
guard: $(GUARD)

$(GUARD): ngspice/retry_guard.c
	@mkdir -p $(@D)
	$(CC) -O2 -std=c11 -Wall -Wextra -Werror -fPIC -shared -o $@ $< -ldl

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

# rerun every transistor bench with the wire load on each local net doubled, outside CI
# The table compares it with the last whole run in build/signoff/niara.
JOBS ?= $(shell nproc)
WIRE_BENCHES := bias preset pump vco mmd pfd buffer model loop
wire-loads: all
	@status=0; \
	signoff sim $(CONFIG) $(WIRE_BENCHES) --corner tt,ss,ff --at cwire=0.3e-15 -j $(JOBS) --out build/work/wire-loads || status=1; \
	$(PYTHON) tools/margins.py build/signoff/niara/spec/values.csv build/work/wire-loads/spec/values.csv \
	    --labels "0.15 fF" "0.3 fF" > build/work/wire-loads/margins.rst || status=1; \
	exit $$status

# run the block benches at the temperature crossings, outside CI
TEMPERATURE_BENCHES := bias preset pump vco mmd pfd buffer
temperature: all
	@status=0; \
	signoff sim $(CONFIG) $(TEMPERATURE_BENCHES) --corner ss --at temp=-40 -j $(JOBS) --out build/work/temperature-ss-cold || status=1; \
	signoff sim $(CONFIG) $(TEMPERATURE_BENCHES) --corner ff --at temp=125 --at vdd=0.665 -j $(JOBS) --out build/work/temperature-ff-hot || status=1; \
	$(PYTHON) tools/margins.py build/signoff/niara/spec/values.csv build/work/temperature-ss-cold/spec/values.csv \
	    --labels "ss, 125 C" "ss, -40 C" --corners ss > build/work/temperature-ss-cold/margins.rst || status=1; \
	$(PYTHON) tools/margins.py build/signoff/niara/spec/values.csv build/work/temperature-ff-hot/spec/values.csv \
	    --labels "ff, -40 C, 0.735 V" "ff, 125 C, 0.665 V" --corners ff > build/work/temperature-ff-hot/margins.rst || status=1; \
	exit $$status

# run the mismatch bench over its 20 seeds at tt, outside CI, through a configuration that adds
# its part to the project's
mismatch: all
	@mkdir -p build/work
	@printf 'include = ["signoff/niara.toml", "signoff/parts/mismatch.toml"]\nname = "niara"\n' > build/work/niara-mismatch.toml
	signoff sim build/work/niara-mismatch.toml mismatch --corner tt -j $(JOBS) --out build/work/mismatch

# close the loop on behavioural blocks, to size the filter
behavioural:
	$(PYTHON) benches/loop_behavioural.py

# place and route the logic with the stock ORFS flow and time it at the slow and fast corners
# route and time the logic with the stock flow, and run its layout fault, outside CI, through a
# configuration that adds the flow's part to the project's
flow: all
	@mkdir -p build/work
	@printf 'include = ["signoff/niara.toml", "signoff/parts/flow.toml"]\nname = "niara"\n' > build/work/niara-flow.toml
	signoff sim build/work/niara-flow.toml flow --corner tt --out build/work/flow

# run every sign-off configuration, whole
signoff: all
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "== signoff run $$config"; signoff run $$config; done

check: test signoff

clean:
	rm -rf build
