// Reset testbench for the select logic

`timescale 1ns/1ns

module tb_reset;

  localparam int  HALF_PERIOD   = 50;
  localparam int  RESET_CYCLES  = 16;
  localparam int  RUN_CYCLES    = 600;
  localparam int  REPORT_CYCLES = 100;
  localparam int  MAX_MESSAGES  = 10;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;

  // Select inputs and outputs
  logic        en = 1'b0;
  logic [4:0]  addr = '0;
  logic [31:0] sel1;
  logic [3:0]  sel2;
  logic        busy;

  // Array controller inputs and outputs
  logic        start = 1'b0;
  logic [2:0]  mode = '0;
  logic [3:0]  row = '0;
  logic [3:0]  col = '0;
  logic        side = 1'b0;
  logic [15:0] wdata = '0;
  logic [15:0] sa_out = '0;
  logic [15:0] rdata;
  logic        ready;
  logic [15:0] wlin;
  logic [15:0] pre_bl_n;
  logic [15:0] pre_blc_n;
  logic [15:0] we;
  logic [15:0] d;
  logic        sae;

  logic [36:0] select_outputs;
  logic [97:0] ctrl_outputs;

  int seed = 32'h5eed_b1e7;
  int unknown_outputs = 0;
  int reset_checks = 0;
  int messages = 0;
  int cycle = 0;
  int paths_made = 0;
  int operations = 0;

  bleta_select select (
    .clk(clk), .rst_n(rst_n), .en(en), .addr(addr), .sel1(sel1), .sel2(sel2), .busy(busy)
  );

  array_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .row(row), .col(col), .side(side),
    .wdata(wdata), .sa_out(sa_out), .rdata(rdata), .ready(ready), .wlin(wlin), .pre_bl_n(pre_bl_n),
    .pre_blc_n(pre_blc_n), .we(we), .d(d), .sae(sae)
  );

  assign select_outputs = {sel1, sel2, busy};
  assign ctrl_outputs   = {rdata, ready, wlin, pre_bl_n, pre_blc_n, we, d, sae};

  always #HALF_PERIOD clk = ~clk;

  // Count the work the random inputs cause
  always @(posedge sel1 != 0) paths_made++;
  always @(negedge ready) if (rst_n) operations++;

  // Count the unknown bits of one output group
  task automatic check_group(input string name, input logic [127:0] bits, input int width);
    int unknown = 0;
    for (int i = 0; i < width; i++) begin
      reset_checks++;
      if ($isunknown(bits[i]))
        unknown++;
    end
    unknown_outputs += unknown;
    if (unknown > 0 && messages < MAX_MESSAGES) begin
      $display("FAIL %s: %0d unknown output bits at %0t ns, rst_n=%b", name, unknown, $time, rst_n);
      messages++;
    end
  endtask

  // Draw the next inputs
  task automatic drive_inputs;
    int draw = $random(seed);

    // Change the select request on about one clock in four, so paths get made between changes
    if (draw[1:0] == 2'd0) begin
      en   = (draw[4:2] != 3'd0);
      addr = draw[9:5];
    end

    start  = draw[10];
    mode   = draw[13:11];
    row    = draw[17:14];
    col    = draw[21:18];
    side   = draw[22];
    wdata  = $random(seed);
    sa_out = $random(seed);
  endtask

  initial begin
    $display("tb_reset: reset asserted at 0 ns with every input known");

    // Check at every falling edge, once the first rising edge has seen the reset
    @(posedge clk);
    while (cycle < RESET_CYCLES + RUN_CYCLES) begin
      @(negedge clk);
      check_group("bleta_select", 128'(select_outputs), $bits(select_outputs));
      check_group("array_ctrl", 128'(ctrl_outputs), $bits(ctrl_outputs));
      cycle++;

      if (cycle == RESET_CYCLES) begin
        rst_n = 1'b1;
        $display("tb_reset: reset released at %0t ns after %0d clocks", $time, cycle);
      end else if (cycle > RESET_CYCLES && (cycle - RESET_CYCLES) % REPORT_CYCLES == 0) begin
        $display("tb_reset: %0d clocks after release, %0d paths made, %0d array operations, %0d unknown of %0d bits",
                 cycle - RESET_CYCLES, paths_made, operations, unknown_outputs, reset_checks);
      end

      drive_inputs();
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", reset_checks);
    if (reset_checks == 0)
      $fatal(1, "tb_reset: no output bit was checked");
    if (unknown_outputs > 0)
      $fatal(1, "tb_reset: %0d output bits were unknown", unknown_outputs);
    $display("tb_reset: passed");
    $finish;
  end

endmodule
