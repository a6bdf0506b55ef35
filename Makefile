# BLETA build and test

PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS = $(wildcard schematic/*.sch)
NETLISTS = $(patsubst schematic/%.sch,build/netlist/%.spice,$(SCHEMATICS))
GENERATED = spice/sram_array.spice spice/sram_periphery.spice spice/bleta_top.spice benches/func.sp benches/srrv.sp benches/wwtv.sp \
            benches/logic.sp

.PHONY: all netlist logic generated check-generated pytest logic-check flow signoff test clean model \
        datasheet datasheet-runs

all: netlist logic

include sweep.mk

# Build the leaf netlists before any sweep or leakage run, and the model before a model sweep
sweep leak: netlist
sweep: $(if $(filter model,$(VIEW)),model)

# Leaf netlists from xschem
netlist: $(NETLISTS)

build/netlist/%.spice: schematic/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "netlist: xschem wrote no $@"; exit 1; }

# Layout of mux_slice in Magic, and its schematic for LVS
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_LEAVES = build/netlist/tg_force.spice build/netlist/tg_sense.spice build/netlist/level_shifter.spice

.PHONY: layout layout-png

layout: build/layout/mux_slice.gds build/netlist/mux_slice.spice

build/layout/mux_slice.gds: layout/mux_slice.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mux_slice.tcl < /dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

build/netlist/mux_slice.spice: spice/mux_slice.spice $(SLICE_LEAVES)
	@mkdir -p build/netlist
	cat spice/mux_slice.spice $(SLICE_LEAVES) > $@

layout-png: build/layout/mux_slice.gds
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/mux_slice.gds -rd png=doc/mux_slice.png

# Path model fitted to the extracted slice at the five corners, two corners at a time
MODEL_CORNERS = tt,ss_cold,ff_hot,fs_cold,sf_hot
MODEL_INPUTS = model/bleta_path.va bleta/model.py bleta/corners.py spice/bl_mux.spice benches/rpath.sp \
               benches/leak.sp benches/cload.sp signoff/bleta.toml signoff/bleta.limits.toml

model: build/model/fit.json

build/model/fit.json: $(MODEL_INPUTS) $(NETLISTS) build/layout/mux_slice.gds build/netlist/mux_slice.spice
	@rm -f $@
	signoff sim signoff/bleta.toml model --corner $(MODEL_CORNERS) -j 2 --out build/model/runs
	$(PYTHON) -m bleta.model collect --runs build/model/runs/spec/model --corners $(MODEL_CORNERS) --out build/model

# Icarus images for the co-simulated benches
logic:
	$(MAKE) -f logic.mk logic

logic-check:
	$(MAKE) -f logic.mk logic-check

# Select logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# Generated netlists and decks
generated:
	$(PYTHON) scripts/gen_sram.py
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_func.py
	$(PYTHON) scripts/gen_logic.py
	$(PYTHON) -m bleta bench --metric srrv --out benches/srrv.sp
	$(PYTHON) -m bleta bench --metric wwtv --out benches/wwtv.sp

check-generated: generated
	@git diff --exit-code -- $(GENERATED) || { echo "check-generated: committed files differ from their generators"; exit 1; }
	@echo "check-generated: committed files match their generators"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist logic layout
	signoff run signoff/slice.toml
	signoff run signoff/bleta.toml -j $(or $(JOBS),4)
	$(PYTHON) -m bleta record --folder build/signoff/bleta "signoff run signoff/bleta.toml -j $(or $(JOBS),4)"

# Datasheet from sign-off runs and the path model
DATASHEET_RUNS ?= build/signoff/bleta
MODEL_FIT ?= build/model/fit.json

datasheet:
	$(PYTHON) -m bleta datasheet $(foreach run,$(DATASHEET_RUNS),--run $(run)) --model $(MODEL_FIT)

# Runs for a datasheet without a whole sign-off: the short benches at every corner, then the
# SRRV and WWTV benches at tt one after the other, since each holds 2.5 GB
DATASHEET_OUT ?= build/datasheet
SHORT_BENCHES = leak verr ierr rpath lshift cload kelvin vdd_first bbm noise
ALL_CORNERS = tt,ss_cold,ff_hot,fs_cold,sf_hot

datasheet-runs: netlist logic layout
	signoff sim signoff/bleta.toml $(SHORT_BENCHES) -j 2 --corner $(ALL_CORNERS) --out $(DATASHEET_OUT)/short
	$(PYTHON) -m bleta record --folder $(DATASHEET_OUT)/short "signoff sim signoff/bleta.toml $(SHORT_BENCHES) -j 2 --corner $(ALL_CORNERS) --out $(DATASHEET_OUT)/short"
	signoff sim signoff/bleta.toml srrv -j 1 --corner tt --samples 0 --out $(DATASHEET_OUT)/srrv
	$(PYTHON) -m bleta record --folder $(DATASHEET_OUT)/srrv "signoff sim signoff/bleta.toml srrv -j 1 --corner tt --samples 0 --out $(DATASHEET_OUT)/srrv"
	signoff sim signoff/bleta.toml wwtv -j 1 --corner tt --samples 0 --out $(DATASHEET_OUT)/wwtv
	$(PYTHON) -m bleta record --folder $(DATASHEET_OUT)/wwtv "signoff sim signoff/bleta.toml wwtv -j 1 --corner tt --samples 0 --out $(DATASHEET_OUT)/wwtv"
	@echo "datasheet-runs: make datasheet DATASHEET_RUNS=\"$(DATASHEET_OUT)/short $(DATASHEET_OUT)/srrv $(DATASHEET_OUT)/wwtv\""

# The model and the datasheet come last, so the datasheet reads this sign-off run
test: netlist logic layout check-generated pytest logic-check signoff
	$(MAKE) model
	$(MAKE) datasheet

clean:
	rm -rf build
