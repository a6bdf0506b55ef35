// Logic self-check testbench

`timescale 1ns/1ns

// Break-before-make monitor
module select_monitor #(
  parameter int    DEAD_CYCLES = 4,
  parameter bit    EXACT       = 1'b1,
  parameter string NAME        = "select"
) (
  input  logic        clk,
  input  logic        active,
  input  logic [31:0] sel1,
  input  logic [3:0]  sel2,
  input  logic        busy,
  output int          failures,
  output int          makes
);

  logic [31:0] last_sel1;
  logic [3:0]  last_sel2;
  logic        last_busy;
  int          busy_cycles;

  initial begin
    failures    = 0;
    makes       = 0;
    last_sel1   = '0;
    last_sel2   = '0;
    last_busy   = 1'b0;
    busy_cycles = 0;
  end

  // Check one clock period
  always @(negedge clk) if (active) begin
    if ($countones(sel1) > 1 || $countones(sel2) > 1) begin
      $display("FAIL %s: more than one select at %0t ns: sel1=%h sel2=%b", NAME, $time, sel1, sel2);
      failures++;
    end

    if (sel1 != 0 && sel2 != (4'd1 << ($clog2(sel1) >> 3))) begin
      $display("FAIL %s: group select %b does not match sel1=%h at %0t ns", NAME, sel2, sel1, $time);
      failures++;
    end

    if (sel1 != 0 && ($countones(sel1) != 1 || $countones(sel2) != 1)) begin
      $display("FAIL %s: half-made path at %0t ns: sel1=%h sel2=%b", NAME, $time, sel1, sel2);
      failures++;
    end

    if (sel1 == 0 && sel2 != 0 && !busy) begin
      $display("FAIL %s: group select %b left on without a line at %0t ns", NAME, sel2, $time);
      failures++;
    end

    if (last_sel1 == 0 && sel1 != 0 && last_sel2 != sel2) begin
      $display("FAIL %s: line select made without its group a clock ahead at %0t ns", NAME, $time);
      failures++;
    end

    if (last_sel1 != 0 && sel1 != 0 && sel1 != last_sel1) begin
      $display("FAIL %s: sel1 moved from %h to %h without a dead time at %0t ns", NAME, last_sel1, sel1, $time);
      failures++;
    end

    if (last_sel2 != 0 && sel2 != 0 && sel2 != last_sel2) begin
      $display("FAIL %s: sel2 moved from %b to %b without a dead time at %0t ns", NAME, last_sel2, sel2, $time);
      failures++;
    end

    if (busy && sel1 != 0) begin
      $display("FAIL %s: line select on while busy at %0t ns", NAME, $time);
      failures++;
    end

    if (last_sel1 == 0 && sel1 != 0) begin
      makes++;
      if (!last_busy) begin
        $display("FAIL %s: path made without a dead time at %0t ns", NAME, $time);
        failures++;
      end
    end

    // Measure each dead time, the busy clocks with every switch open
    if (busy) begin
      if (sel2 == 0)
        busy_cycles++;
    end else if (last_busy) begin
      if (busy_cycles < DEAD_CYCLES || (EXACT && busy_cycles != DEAD_CYCLES)) begin
        $display("FAIL %s: dead time of %0d clocks at %0t ns, expected %s%0d", NAME, busy_cycles, $time,
                 EXACT ? "" : "at least ", DEAD_CYCLES);
        failures++;
      end
      busy_cycles = 0;
    end

    last_sel1 = sel1;
    last_sel2 = sel2;
    last_busy = busy;
  end

endmodule

// Behavioral array and multiplexer
module array_model #(
  parameter int    STUCK_COLUMN = -1,
  parameter string NAME         = "array"
) (
  input  logic        clk,
  input  logic        active,
  input  logic [31:0] sel1,
  input  logic [3:0]  sel2,
  input  logic [15:0] wlin,
  input  logic [15:0] pre_bl_n,
  input  logic [15:0] pre_blc_n,
  input  logic [15:0] we,
  input  logic [15:0] d,
  input  logic        sae,
  input  logic        sample,
  input  logic        expect_zero,
  output logic [15:0] sa_out,
  output int          failures,
  output int          samples,
  output logic [31:0] lines_seen
);

  logic [15:0] cells [16];
  logic [15:0] last_we;
  logic [15:0] last_d;
  logic [31:0] last_sel1;
  logic        last_sample;
  int          row;
  int          line;

  initial begin
    failures    = 0;
    samples     = 0;
    lines_seen  = '0;
    last_sample = 1'b0;
    last_we     = '0;
    last_d      = '0;
    last_sel1   = '0;
    sa_out      = '0;
    for (int r = 0; r < 16; r++)
      cells[r] = 16'hxxxx;
  end

  // Update the cells in mid cycle
  always @(negedge clk) if (active) begin
    if ($countones(wlin) > 1) begin
      $display("FAIL %s: %0d word lines on at %0t ns", NAME, $countones(wlin), $time);
      failures++;
    end
    row = $clog2(wlin);

    if (wlin != 0 && (we & ~(pre_bl_n & pre_blc_n)) != 0) begin
      $display("FAIL %s: write driver against precharge at %0t ns", NAME, $time);
      failures++;
    end

    // A stressed bit-line leaves its precharge only while its path is made
    if (wlin != 0 && we == 0 && $countones(pre_bl_n) + $countones(pre_blc_n) == 1
        && sel1 != (pre_bl_n != 0 ? 32'(pre_bl_n) : 32'(pre_blc_n) << 16)) begin
      $display("FAIL %s: bit-line released for a stress without its path at %0t ns", NAME, $time);
      failures++;
    end

    // A path breaks only on a line that its precharge holds, with every word line off
    if (last_sel1 != 0 && sel1 == 0
        && (wlin != 0 || ({pre_blc_n, pre_bl_n} & last_sel1) != 0)) begin
      $display("FAIL %s: path broken on a released bit-line at %0t ns", NAME, $time);
      failures++;
    end
    last_sel1 = sel1;

    // Data may change only on a column whose precharge holds both bit-lines
    if (((d ^ last_d) & (pre_bl_n | pre_blc_n)) != 0) begin
      $display("FAIL %s: write data changed on a released column at %0t ns", NAME, $time);
      failures++;
    end

    // Data must be set a clock before its write enable rises
    if ((we & ~last_we & (d ^ last_d)) != 0) begin
      $display("FAIL %s: write data and enable change in the same clock at %0t ns", NAME, $time);
      failures++;
    end
    last_we = we;
    last_d  = d;

    // Write enabled columns
    if (wlin != 0) begin
      for (int c = 0; c < 16; c++)
        if (we[c])
          cells[row][c] = d[c];
    end

    // Sense the open row
    if (sae) begin
      if (wlin == 0 || pre_bl_n != 16'hffff || pre_blc_n != 16'hffff) begin
        $display("FAIL %s: sense enable without an open row and released precharge at %0t ns", NAME, $time);
        failures++;
      end
      sa_out = cells[row];
      if (STUCK_COLUMN >= 0)
        sa_out[STUCK_COLUMN] = 1'b0;
    end

    // Check each multiplexer reading
    if (sample && !last_sample) begin
      samples++;
      line = $clog2(sel1);
      if ($countones(sel1) != 1 || $countones(wlin) != 1) begin
        $display("FAIL %s: sample without one select and one word line at %0t ns", NAME, $time);
        failures++;
      end else begin
        lines_seen[line] = 1'b1;
        if (line < 16 ? (pre_bl_n != (16'd1 << line) || pre_blc_n != 0)
                      : (pre_blc_n != (16'd1 << (line - 16)) || pre_bl_n != 0)) begin
          $display("FAIL %s: precharge not released on bit-line %0d alone at %0t ns", NAME, line, $time);
          failures++;
        end
        if (we != 0) begin
          $display("FAIL %s: write driver on during a sample at %0t ns", NAME, $time);
          failures++;
        end
        if (expect_zero !== (line < 16 ? ~cells[row][line % 16] : cells[row][line % 16])) begin
          $display("FAIL %s: expect_zero=%b for bit-line %0d, row %0d holds %b", NAME, expect_zero, line, row,
                   cells[row][line % 16]);
          failures++;
        end
      end
    end
    last_sample = sample;
  end

endmodule

module tb_logic;

  localparam int DEAD_CYCLES = 4;
  localparam int FAST_HALF   = 50;
  localparam int SLOW_HALF   = 2500;
  localparam int TIME_LIMIT  = 20_000_000;

  int failures;
  int unknown_outputs;

  // Select block under direct drive
  logic        clk;
  logic        rst_n;
  logic        en;
  logic [4:0]  addr;
  logic [31:0] sel1;
  logic [3:0]  sel2;
  logic        busy;
  int          unit_failures;
  int          unit_makes;
  logic        unit_active;
  logic [15:0] lfsr;

  bleta_select #(.DEAD_CYCLES(DEAD_CYCLES)) u_select (
    .clk (clk), .rst_n (rst_n), .en (en), .addr (addr), .sel1 (sel1), .sel2 (sel2), .busy (busy)
  );

  select_monitor #(.DEAD_CYCLES(DEAD_CYCLES), .EXACT(1'b0), .NAME("bleta_select")) u_unit_monitor (
    .clk (clk), .active (unit_active), .sel1 (sel1), .sel2 (sel2), .busy (busy),
    .failures (unit_failures), .makes (unit_makes)
  );

  // Exact dead time and placement
  int          since_change;
  logic        last_en;
  logic [4:0]  last_addr;
  logic [31:0] prior_sel1;
  logic [3:0]  prior_sel2;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      since_change <= 1000;
      last_en      <= 1'b0;
      last_addr    <= '0;
    end else if (en != last_en || addr != last_addr) begin
      since_change <= 0;
      last_en      <= en;
      last_addr    <= addr;
    end else begin
      since_change <= since_change + 1;
    end
  end

  always @(negedge clk) if (unit_active) begin
    if (prior_sel2 == 0 && sel2 != 0 && since_change != DEAD_CYCLES) begin
      $display("FAIL bleta_select: group made %0d clocks after the request, expected %0d", since_change, DEAD_CYCLES);
      failures++;
    end
    if (prior_sel1 == 0 && sel1 != 0) begin
      if (since_change != DEAD_CYCLES + 1) begin
        $display("FAIL bleta_select: path made %0d clocks after the request, expected %0d", since_change,
                 DEAD_CYCLES + 1);
        failures++;
      end
      if (!last_en || sel1 != (32'd1 << last_addr) || sel2 != (4'd1 << last_addr[4:3])) begin
        $display("FAIL bleta_select: made sel1=%h sel2=%b for en=%b addr=%0d", sel1, sel2, last_en, last_addr);
        failures++;
      end
    end
    if (busy != (since_change < (last_en ? DEAD_CYCLES + 1 : DEAD_CYCLES))) begin
      $display("FAIL bleta_select: busy=%b %0d clocks after a change at %0t ns", busy, since_change, $time);
      failures++;
    end
    // Reduce the concatenation, because this Icarus release flags it as unknown in $isunknown
    if ((^{sel1, sel2, busy}) === 1'bx) begin
      unknown_outputs++;
    end
    prior_sel1 = sel1;
    prior_sel2 = sel2;
  end

  // Functional sequencers
  logic        func_clk;
  logic        fault_clk;
  logic        idle_clk;
  logic        bbm_clk;
  logic        vdd_ok;
  logic [15:0] func_sa;
  logic [15:0] fault_sa;
  logic [15:0] idle_sa;
  logic [0:31] func_out0,  fault_out0,  idle_out0;
  logic [32:63] func_out1, fault_out1,  idle_out1;
  logic [64:95] func_out2, fault_out2,  idle_out2;
  logic [96:127] func_out3, fault_out3, idle_out3;
  logic [128:130] func_out4, fault_out4, idle_out4;
  logic [130:0] func_bits, fault_bits, idle_bits;
  logic [0:31]  bbm_out0;
  logic [32:37] bbm_out1;
  logic [37:0]  bbm_bits;
  logic [0:17]  func_in, fault_in, idle_in;

  // Pack and unpack the wrapper vectors
  for (genvar i = 0; i < 131; i++) begin : g_unpack
    if (i < 32) begin : g_word0
      assign func_bits[i] = func_out0[i];  assign fault_bits[i] = fault_out0[i];  assign idle_bits[i] = idle_out0[i];
    end else if (i < 64) begin : g_word1
      assign func_bits[i] = func_out1[i];  assign fault_bits[i] = fault_out1[i];  assign idle_bits[i] = idle_out1[i];
    end else if (i < 96) begin : g_word2
      assign func_bits[i] = func_out2[i];  assign fault_bits[i] = fault_out2[i];  assign idle_bits[i] = idle_out2[i];
    end else if (i < 128) begin : g_word3
      assign func_bits[i] = func_out3[i];  assign fault_bits[i] = fault_out3[i];  assign idle_bits[i] = idle_out3[i];
    end else begin : g_word4
      assign func_bits[i] = func_out4[i];  assign fault_bits[i] = fault_out4[i];  assign idle_bits[i] = idle_out4[i];
    end
  end
  for (genvar i = 0; i < 38; i++) begin : g_bbm_unpack
    if (i < 32) begin : g_word0
      assign bbm_bits[i] = bbm_out0[i];
    end else begin : g_word1
      assign bbm_bits[i] = bbm_out1[i];
    end
  end
  assign func_in[0]  = func_clk;
  assign fault_in[0] = fault_clk;
  assign idle_in[0]  = idle_clk;
  assign func_in[1]  = vdd_ok;
  assign fault_in[1] = vdd_ok;
  assign idle_in[1]  = vdd_ok;
  for (genvar i = 0; i < 16; i++) begin : g_pack
    assign func_in[2 + i]  = func_sa[i];
    assign fault_in[2 + i] = fault_sa[i];
    assign idle_in[2 + i]  = idle_sa[i];
  end

  func_seq u_func (.in_vec (func_in), .out_vec0 (func_out0), .out_vec1 (func_out1), .out_vec2 (func_out2),
                   .out_vec3 (func_out3), .out_vec4 (func_out4));
  func_seq u_fault (.in_vec (fault_in), .out_vec0 (fault_out0), .out_vec1 (fault_out1), .out_vec2 (fault_out2),
                    .out_vec3 (fault_out3), .out_vec4 (fault_out4));
  idle_seq u_idle (.in_vec (idle_in), .out_vec0 (idle_out0), .out_vec1 (idle_out1), .out_vec2 (idle_out2),
                   .out_vec3 (idle_out3), .out_vec4 (idle_out4));
  bbm_seq u_bbm (.in_vec ({bbm_clk, vdd_ok}), .out_vec0 (bbm_out0), .out_vec1 (bbm_out1));

  int          func_failures, fault_failures, idle_failures;
  int          func_samples, fault_samples, idle_samples;
  logic [31:0] func_lines, fault_lines, idle_lines;
  int          func_bbm_failures, fault_bbm_failures, idle_bbm_failures, bbm_failures;
  int          func_makes, fault_makes, idle_makes, bbm_makes;
  logic        system_active;

  array_model #(.NAME("func_seq")) u_func_array (
    .clk (func_clk), .active (system_active), .sel1 (func_bits[31:0]), .sel2 (func_bits[35:32]),
    .wlin (func_bits[52:37]), .pre_bl_n (func_bits[68:53]), .pre_blc_n (func_bits[84:69]),
    .we (func_bits[100:85]), .d (func_bits[116:101]), .sae (func_bits[117]), .sample (func_bits[118]),
    .expect_zero (func_bits[119]), .sa_out (func_sa), .failures (func_failures), .samples (func_samples),
    .lines_seen (func_lines)
  );
  array_model #(.STUCK_COLUMN(5), .NAME("func_seq stuck sense")) u_fault_array (
    .clk (fault_clk), .active (system_active), .sel1 (fault_bits[31:0]), .sel2 (fault_bits[35:32]),
    .wlin (fault_bits[52:37]), .pre_bl_n (fault_bits[68:53]), .pre_blc_n (fault_bits[84:69]),
    .we (fault_bits[100:85]), .d (fault_bits[116:101]), .sae (fault_bits[117]), .sample (fault_bits[118]),
    .expect_zero (fault_bits[119]), .sa_out (fault_sa), .failures (fault_failures), .samples (fault_samples),
    .lines_seen (fault_lines)
  );
  array_model #(.NAME("idle_seq")) u_idle_array (
    .clk (idle_clk), .active (system_active), .sel1 (idle_bits[31:0]), .sel2 (idle_bits[35:32]),
    .wlin (idle_bits[52:37]), .pre_bl_n (idle_bits[68:53]), .pre_blc_n (idle_bits[84:69]),
    .we (idle_bits[100:85]), .d (idle_bits[116:101]), .sae (idle_bits[117]), .sample (idle_bits[118]),
    .expect_zero (idle_bits[119]), .sa_out (idle_sa), .failures (idle_failures), .samples (idle_samples),
    .lines_seen (idle_lines)
  );

  select_monitor #(.EXACT(1'b0), .NAME("func_seq")) u_func_monitor (
    .clk (func_clk), .active (system_active), .sel1 (func_bits[31:0]), .sel2 (func_bits[35:32]),
    .busy (func_bits[36]), .failures (func_bbm_failures), .makes (func_makes)
  );
  select_monitor #(.EXACT(1'b0), .NAME("func_seq stuck sense")) u_fault_monitor (
    .clk (fault_clk), .active (system_active), .sel1 (fault_bits[31:0]), .sel2 (fault_bits[35:32]),
    .busy (fault_bits[36]), .failures (fault_bbm_failures), .makes (fault_makes)
  );
  select_monitor #(.EXACT(1'b0), .NAME("idle_seq")) u_idle_monitor (
    .clk (idle_clk), .active (system_active), .sel1 (idle_bits[31:0]), .sel2 (idle_bits[35:32]),
    .busy (idle_bits[36]), .failures (idle_bbm_failures), .makes (idle_makes)
  );
  select_monitor #(.EXACT(1'b1), .NAME("bbm_seq")) u_bbm_monitor (
    .clk (bbm_clk), .active (system_active), .sel1 (bbm_bits[31:0]), .sel2 (bbm_bits[35:32]),
    .busy (bbm_bits[36]), .failures (bbm_failures), .makes (bbm_makes)
  );

  // The SMU senses through the tree only while a path is made and the clock is slow,
  // and each of the 32 reads switches it to remote sense once
  int remote_failures, remote_entries;
  logic func_remote_last;
  always @(negedge func_clk) begin
    if (system_active && func_bits[130] === 1'b1
        && (func_bits[36] !== 1'b0 || func_bits[120] !== 1'b0 || func_bits[31:0] === 32'd0))
      remote_failures++;
    if (system_active && func_bits[130] === 1'b1 && func_remote_last !== 1'b1)
      remote_entries++;
    func_remote_last = func_bits[130];
  end

  // Count unknown outputs after reset
  always @(negedge func_clk) if (system_active && $isunknown(func_bits)) unknown_outputs++;
  always @(negedge fault_clk) if (system_active && $isunknown(fault_bits)) unknown_outputs++;
  always @(negedge idle_clk) if (system_active && $isunknown(idle_bits)) unknown_outputs++;
  always @(negedge bbm_clk) if (system_active && $isunknown(bbm_bits)) unknown_outputs++;

  // Run each clock at the rate its sequencer asks for
  initial begin
    clk = 1'b0;
    forever #FAST_HALF clk = ~clk;
  end
  initial begin
    func_clk = 1'b0;
    forever #(func_bits[120] === 1'b0 ? SLOW_HALF : FAST_HALF) func_clk = ~func_clk;
  end
  initial begin
    fault_clk = 1'b0;
    forever #(fault_bits[120] === 1'b0 ? SLOW_HALF : FAST_HALF) fault_clk = ~fault_clk;
  end
  initial begin
    idle_clk = 1'b0;
    forever #(idle_bits[120] === 1'b0 ? SLOW_HALF : FAST_HALF) idle_clk = ~idle_clk;
  end
  initial begin
    bbm_clk = 1'b0;
    forever #FAST_HALF bbm_clk = ~bbm_clk;
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      $display("FAIL %s", message);
      failures++;
    end
  endtask

  // Array controller under direct drive
  logic        ctrl_start;
  logic [2:0]  ctrl_mode;
  logic [3:0]  ctrl_row;
  logic [3:0]  ctrl_col;
  logic        ctrl_side;
  logic [15:0] ctrl_rdata;
  logic        ctrl_ready;
  logic [15:0] ctrl_wlin, ctrl_pre_bl_n, ctrl_pre_blc_n, ctrl_we, ctrl_d;
  logic        ctrl_sae;

  array_ctrl u_ctrl (
    .clk (clk), .rst_n (rst_n), .start (ctrl_start), .mode (ctrl_mode), .row (ctrl_row), .col (ctrl_col),
    .side (ctrl_side), .wdata (16'h0f0f), .sa_out (16'h1234), .rdata (ctrl_rdata), .ready (ctrl_ready),
    .wlin (ctrl_wlin), .pre_bl_n (ctrl_pre_bl_n), .pre_blc_n (ctrl_pre_blc_n), .we (ctrl_we), .d (ctrl_d),
    .sae (ctrl_sae)
  );

  task automatic ctrl_stress(input logic [2:0] mode, input logic [3:0] row, input logic [3:0] col,
                             input logic side);
    @(negedge clk);
    ctrl_mode  = mode;
    ctrl_row   = row;
    ctrl_col   = col;
    ctrl_side  = side;
    ctrl_start = 1'b1;
    @(negedge clk);
    ctrl_start = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  task automatic ctrl_leave;
    @(negedge clk);
    ctrl_mode = 3'd0;
    repeat (4) @(negedge clk);
    check(ctrl_ready && ctrl_wlin == 0 && ctrl_pre_bl_n == 0 && ctrl_pre_blc_n == 0 && ctrl_we == 0,
          "array_ctrl: stress exit did not return to idle levels");
  endtask

  initial begin
    failures        = 0;
    unknown_outputs = 0;
    unit_active     = 1'b0;
    system_active   = 1'b0;
    rst_n           = 1'b0;
    en              = 1'b0;
    addr            = '0;
    prior_sel1      = '0;
    prior_sel2      = '0;
    lfsr            = 16'hace1;
    vdd_ok          = 1'b0;
    ctrl_start      = 1'b0;
    ctrl_mode       = 3'd0;
    ctrl_row        = '0;
    ctrl_col        = '0;
    ctrl_side       = 1'b0;

    // Reset state
    $display("tb_logic: reset state");
    #5;
    check(sel1 === 0 && sel2 === 0 && busy === 0, "bleta_select: outputs not off in reset");
    check(ctrl_wlin === 0 && ctrl_pre_bl_n === 0 && ctrl_pre_blc_n === 0 && ctrl_we === 0 && ctrl_d === 0
          && ctrl_sae === 0, "array_ctrl: outputs not at reset levels");
    repeat (3) @(negedge clk);
    rst_n       = 1'b1;
    unit_active = 1'b1;

    // Directed worst cases
    $display("tb_logic: directed select changes");
    en = 1'b1; addr = 5'd0;  repeat (8) @(negedge clk);
    addr = 5'd1;             repeat (8) @(negedge clk);
    addr = 5'd9;             repeat (8) @(negedge clk);
    addr = 5'd25;            repeat (8) @(negedge clk);
    en = 1'b0;               repeat (8) @(negedge clk);
    en = 1'b1;               repeat (8) @(negedge clk);
    addr = 5'd26;            repeat (2) @(negedge clk);
    addr = 5'd27;            repeat (8) @(negedge clk);

    // Random changes, some inside a dead time
    $display("tb_logic: random select changes");
    repeat (4000) begin
      @(negedge clk);
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      if (lfsr[2:0] == 3'd0) begin
        addr = lfsr[8:4];
        en   = (lfsr[11:9] != 3'd0);
      end
    end
    check(unit_makes > 100, $sformatf("bleta_select: only %0d paths made in the random run", unit_makes));

    // Asynchronous reset with a path made
    $display("tb_logic: reset with a path made");
    en = 1'b1; addr = 5'd17; repeat (8) @(negedge clk);
    check(sel1 == (32'd1 << 17), "bleta_select: path to bit-line 17 not made");
    #20 rst_n = 1'b0;
    #1 check(sel1 === 0 && sel2 === 0 && busy === 0, "bleta_select: reset did not open every select at once");
    unit_active = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Static stress levels
    $display("tb_logic: array_ctrl stress levels");
    ctrl_stress(3'd3, 4'd6, 4'd6, 1'b0);
    check(ctrl_wlin == 16'h0040 && ctrl_pre_bl_n == 16'h0040 && ctrl_pre_blc_n == 0 && ctrl_we == 0 && !ctrl_sae,
          "array_ctrl: READ_STRESS on the BL side");
    ctrl_leave();
    ctrl_stress(3'd3, 4'd9, 4'd6, 1'b1);
    check(ctrl_wlin == 16'h0200 && ctrl_pre_bl_n == 0 && ctrl_pre_blc_n == 16'h0040 && ctrl_we == 0,
          "array_ctrl: READ_STRESS on the BLC side");
    ctrl_leave();
    ctrl_stress(3'd4, 4'd2, 4'd11, 1'b0);
    check(ctrl_wlin == 16'h0004 && ctrl_pre_bl_n == 16'h0800 && ctrl_pre_blc_n == 16'h0800
          && ctrl_we == 16'h0800 && ctrl_d == 16'h0800, "array_ctrl: WRITE_STRESS on the BL side pulls BLC");
    ctrl_leave();
    ctrl_stress(3'd4, 4'd2, 4'd11, 1'b1);
    check(ctrl_wlin == 16'h0004 && ctrl_we == 16'h0800 && ctrl_d == 0,
          "array_ctrl: WRITE_STRESS on the BLC side pulls BL");
    ctrl_leave();

    // Whole sequences
    $display("tb_logic: func_seq, idle_seq and bbm_seq");
    #1000 vdd_ok = 1'b1;
    system_active = 1'b1;
    fork
      wait (func_bits[129] === 1'b1 && fault_bits[129] === 1'b1 && idle_bits[129] === 1'b1
            && bbm_bits[37] === 1'b1);
      #TIME_LIMIT;
    join_any
    repeat (20) @(negedge func_clk);
    disable fork;

    check(func_bits[129] === 1'b1, "func_seq: done not reached");
    check(fault_bits[129] === 1'b1, "func_seq stuck sense: done not reached");
    check(idle_bits[129] === 1'b1, "idle_seq: done not reached");
    check(bbm_bits[37] === 1'b1, "bbm_seq: done not reached");
    check(func_bits[128:121] === 8'd0, $sformatf("func_seq: periph_errors = %0d", func_bits[128:121]));
    check(fault_bits[128:121] === 8'd8,
          $sformatf("func_seq stuck sense: periph_errors = %0d, expected 8", fault_bits[128:121]));
    check(idle_bits[128:121] === 8'd0, $sformatf("idle_seq: periph_errors = %0d", idle_bits[128:121]));
    check(func_samples == 32 && func_lines == 32'hffff_ffff,
          $sformatf("func_seq: %0d samples over lines %h", func_samples, func_lines));
    check(idle_samples == 0 && idle_makes == 0, "idle_seq: a select or sample was seen");
    check(bbm_makes == 5, $sformatf("bbm_seq: %0d paths made, expected 5", bbm_makes));
    check(func_bits[52:37] === 0 && func_bits[84:53] === 0 && func_bits[31:0] === 0,
          "func_seq: end state is not idle");
    check(remote_failures == 0 && remote_entries == 32,
          $sformatf("func_seq: remote sense %0d times, %0d outside a made path", remote_entries, remote_failures));
    check(idle_bits[130] === 1'b0, "idle_seq: remote sense left on");

    failures += unit_failures + func_failures + fault_failures + idle_failures
              + func_bbm_failures + fault_bbm_failures + idle_bbm_failures + bbm_failures;
    $display("func_seq: periph_errors = %0d, samples = %0d, done at %0t ns", func_bits[128:121], func_samples,
             $time);
    $display("func_seq stuck sense: periph_errors = %0d", fault_bits[128:121]);
    $display("bleta_select random run: paths made = %0d", unit_makes);
    $display("bbm_seq: paths made = %0d", bbm_makes);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
