# Logic build and self-check

IVL_DIR       := build/ivl
IVL_FLAGS     := -g2012 -Wall -Wno-timescale -I rtl
RTL_SOURCES   := rtl/bleta_select.sv rtl/array_ctrl.sv
RTL_INCLUDES  := rtl/array_modes.svh
SEQ_SOURCES   := benches/sv/bench_sequencer.sv
LOGIC_WRAPPERS := func_seq idle_seq bbm_seq

.PHONY: logic logic-check

logic: $(LOGIC_WRAPPERS:%=$(IVL_DIR)/%.vvp)

# Compile one d_cosim wrapper as its own root, because ivlng takes the first top-level module it finds
$(IVL_DIR)/%_seq.vvp: benches/sv/%_seq.sv $(SEQ_SOURCES) $(RTL_SOURCES) $(RTL_INCLUDES)
	@mkdir -p $(@D)
	@echo "logic: compiling $*_seq"
	iverilog $(IVL_FLAGS) -s $*_seq -o $@ $(RTL_SOURCES) $(SEQ_SOURCES) $<

$(IVL_DIR)/tb_logic.vvp: benches/sv/tb_logic.sv $(LOGIC_WRAPPERS:%=benches/sv/%.sv) $(SEQ_SOURCES) \
                         $(RTL_SOURCES) $(RTL_INCLUDES)
	@mkdir -p $(@D)
	@echo "logic: compiling tb_logic"
	iverilog $(IVL_FLAGS) -s tb_logic -o $@ $(RTL_SOURCES) $(SEQ_SOURCES) \
	    $(LOGIC_WRAPPERS:%=benches/sv/%.sv) benches/sv/tb_logic.sv

# Fail unless the testbench prints both totals as zero
logic-check: $(IVL_DIR)/tb_logic.vvp
	@echo "logic: running tb_logic"
	vvp -n $< > $(IVL_DIR)/tb_logic.log
	@cat $(IVL_DIR)/tb_logic.log
	@grep -qx 'failures = 0' $(IVL_DIR)/tb_logic.log || { echo "logic: tb_logic failed"; exit 1; }
	@grep -qx 'unknown_outputs = 0' $(IVL_DIR)/tb_logic.log || { echo "logic: tb_logic has unknown outputs"; exit 1; }
	@echo "logic: tb_logic passed"
