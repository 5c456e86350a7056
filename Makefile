# rakmono build: leaf netlists, logic, benches and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := refmirror core switches steering drivers
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/logic/rakmono_logic.spice
PYTHON ?= python3

.PHONY: all netlists logic logic-sim logic-smoke flow test sweep signoff clean

all: netlists logic

# leaf schematics to SPICE
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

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
