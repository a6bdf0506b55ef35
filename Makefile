# BLETA build and test

PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS = $(wildcard schematic/*.sch)
NETLISTS = $(patsubst schematic/%.sch,build/netlist/%.spice,$(SCHEMATICS))
GENERATED = spice/sram_array.spice spice/sram_periphery.spice spice/bleta_top.spice benches/func.sp benches/srrv.sp benches/wwtv.sp

.PHONY: all netlist logic generated check-generated pytest logic-check signoff test clean

all: netlist logic

include sweep.mk

# Leaf netlists from xschem
netlist: $(NETLISTS)

build/netlist/%.spice: schematic/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "netlist: xschem wrote no $@"; exit 1; }

# Icarus images for the co-simulated benches
logic:
	$(MAKE) -f logic.mk logic

logic-check:
	$(MAKE) -f logic.mk logic-check

# Generated netlists and decks
generated:
	$(PYTHON) scripts/gen_sram.py
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_func.py
	$(PYTHON) -m bleta bench --metric srrv --out benches/srrv.sp
	$(PYTHON) -m bleta bench --metric wwtv --out benches/wwtv.sp

check-generated: generated
	@git diff --exit-code -- $(GENERATED) || { echo "check-generated: committed files differ from their generators"; exit 1; }
	@echo "check-generated: committed files match their generators"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist logic
	signoff run signoff/bleta.toml -j $(or $(JOBS),4)

test: netlist logic check-generated pytest logic-check signoff

clean:
	rm -rf build
