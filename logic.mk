# Logic build and self-check

IVL_DIR       := build/ivl
IVL_FLAGS     := -g2012 -Wall -Wno-timescale -I rtl -I benches/sv
RTL_SOURCES   := rtl/bleta_select.sv rtl/array_ctrl.sv
RTL_INCLUDES  := rtl/array_modes.svh benches/sv/select_pins.svh
SEQ_SOURCES   := benches/sv/bench_sequencer.sv
LOGIC_WRAPPERS := func_seq idle_seq bbm_seq

.PHONY: logic logic-check

logic: $(LOGIC_WRAPPERS:%=$(IVL_DIR)/%.vvp)

# Build the power-up and logic-bench wrappers too, which stay out of the self-check
logic: $(IVL_DIR)/vdd_first_seq.vvp $(IVL_DIR)/logic_seq.vvp

# Build the reset testbench, which runs alone under vvp
logic: $(IVL_DIR)/tb_reset.vvp

$(IVL_DIR)/tb_reset.vvp: benches/sv/tb_reset.sv $(RTL_SOURCES) $(RTL_INCLUDES)
	@mkdir -p $(@D)
	@echo "logic: compiling tb_reset"
	iverilog $(IVL_FLAGS) -s tb_reset -o $@ $(RTL_SOURCES) $<

# Compile one d_cosim wrapper as its own root, because ivlng takes the first top-level module it finds
$(IVL_DIR)/%_seq.vvp: benches/sv/%_seq.sv $(SEQ_SOURCES) $(RTL_SOURCES) $(RTL_INCLUDES)
	@mkdir -p $(@D)
	@echo "logic: compiling $*_seq"
	iverilog $(IVL_FLAGS) -s $*_seq -o $@ $(RTL_SOURCES) $(SEQ_SOURCES) $<

# Build the whole-circuit images from copies at a 100 ns time precision. Icarus cannot step back,
# and the bridge stops the run when ngspice rejects an analog step that ends more than one
# precision tick behind the logic, so these benches keep their largest step within one tick.
COARSE_WRAPPERS := func_seq idle_seq
COARSE_SOURCES   = $(RTL_SOURCES) $(SEQ_SOURCES) benches/sv/$*_seq.sv

$(COARSE_WRAPPERS:%=$(IVL_DIR)/%.vvp): $(IVL_DIR)/%_seq.vvp: benches/sv/%_seq.sv $(SEQ_SOURCES) $(RTL_SOURCES) $(RTL_INCLUDES)
	@mkdir -p $(IVL_DIR)/coarse_$*
	@echo "logic: compiling $*_seq at a 100 ns time precision"
	@for source in $(COARSE_SOURCES); do \
	  copy=$(IVL_DIR)/coarse_$*/$$(basename $$source); \
	  sed 's#^`timescale 1ns/1ns$$#`timescale 100ns/100ns#' $$source > $$copy; \
	  grep -qx '`timescale 100ns/100ns' $$copy || { echo "logic: $$source has no 1ns/1ns timescale to coarsen"; exit 1; }; \
	done
	iverilog $(IVL_FLAGS) -s $*_seq -o $@ $(addprefix $(IVL_DIR)/coarse_$*/,$(notdir $(COARSE_SOURCES)))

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
