# rakmono build: leaf netlists, logic, benches and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := refmirror core switches steering drivers
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/logic/rakmono_logic.spice
PYTHON ?= python3

.PHONY: all netlists layout logic logic-sim logic-smoke flow test sweep signoff clean

all: netlists logic layout

# leaf schematics to SPICE
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# core layout from its Magic script; magic exits 0 on a script error, so the GDS is checked
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# decoder and register, synthesised and turned into kit cells
logic: $(LOGIC)

build/logic/rakmono_logic.v: rtl/rakmono_logic.sv rtl/synth.sh
	bash rtl/synth.sh

$(LOGIC): build/logic/rakmono_logic.v rakmono/gatenet.py
	$(PYTHON) -m rakmono.gatenet $< $@

logic-sim:
	bash benches/logic.sh

# gate netlist at transistor level, tt
logic-smoke: $(LOGIC)
	bash benches/logic_smoke.sh

# OpenROAD flow of the logic at the slow and fast corners
flow:
	bash flow/run.sh

test: all
	$(PYTHON) -m pytest -q tests

# typical sweep of all 1024 codes: DNL, INL and the smallest step
sweep: all
	signoff sim signoff/rakmono.toml linearity --corner tt --samples 0

signoff: all
	signoff run signoff/rakmono.toml

clean:
	rm -rf build
