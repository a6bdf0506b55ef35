// Power-up bench wrapper

`timescale 1ns/1ns

// Ascending ranges make pin k of the d_cosim instance carry bit k.
module vdd_first_seq #(
  parameter int RESET_CYCLES = 4,
  parameter int DEAD_CYCLES  = 4
) (
  input  logic [0:1]   in_vec,
  output logic [0:31]  out_vec0,
  output logic [32:37] out_vec1
);

  logic        clk;
  logic        vdd_ok;
  logic        rst_n;
  logic [15:0] cycle_count;
  logic [31:0] sel1;
  logic [3:0]  sel2;
  logic        busy;

  assign clk    = in_vec[0];
  assign vdd_ok = in_vec[1];

  // Release reset a few clocks after VDD is valid
  always_ff @(posedge clk or negedge vdd_ok) begin
    if (!vdd_ok) begin
      rst_n       <= 1'b0;
      cycle_count <= '0;
    end else if (!rst_n) begin
      if (cycle_count == 16'(RESET_CYCLES - 1))
        rst_n <= 1'b1;
      else
        cycle_count <= cycle_count + 1'b1;
    end
  end

  // Request no path, so every switch must stay off
  bleta_select #(.DEAD_CYCLES(DEAD_CYCLES)) u_select (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (1'b0),
    .addr  (5'd0),
    .sel1  (sel1),
    .sel2  (sel2),
    .busy  (busy)
  );

  // Map pins to bits
  `include "select_pins.svh"
  assign out_vec1[37] = rst_n;

  // Reject a count the reset logic cannot hold
  if (RESET_CYCLES < 1) begin : g_bad_counts
    $error("vdd_first_seq: RESET_CYCLES must be at least 1");
  end

endmodule
