// Bit-line select sequencer

`timescale 1ns/1ns

module bleta_select #(
  parameter int DEAD_CYCLES = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [4:0]  addr,
  output logic [31:0] sel1,
  output logic [3:0]  sel2,
  output logic        busy
);

  localparam int COUNT_WIDTH = (DEAD_CYCLES > 1) ? $clog2(DEAD_CYCLES) : 1;

  logic                   en_held;
  logic [4:0]             addr_held;
  logic [COUNT_WIDTH-1:0] dead_count;

  // Break before make
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_held    <= 1'b0;
      addr_held  <= '0;
      dead_count <= '0;
      sel1       <= '0;
      sel2       <= '0;
      busy       <= 1'b0;
    end else if (en != en_held || addr != addr_held) begin
      // Open every switch on any request change. A change during a dead time restarts it.
      en_held    <= en;
      addr_held  <= addr;
      dead_count <= COUNT_WIDTH'(DEAD_CYCLES - 1);
      sel1       <= '0;
      sel2       <= '0;
      busy       <= 1'b1;
    end else if (busy) begin
      if (dead_count != 0) begin
        dead_count <= dead_count - 1'b1;
      end else if (!en_held) begin
        busy <= 1'b0;
      end else if (sel2 == 0) begin
        // Close the group switch a clock ahead of the line switch, so the line switch never
        // meets a floating group bus, whose gate-coupled kick would reach the bit-line
        sel2 <= 4'd1 << addr_held[4:3];
      end else begin
        sel1 <= 32'd1 << addr_held;
        busy <= 1'b0;
      end
    end
  end

  // Reject a zero dead time
  if (DEAD_CYCLES < 1) begin : g_bad_dead_time
    $error("bleta_select: DEAD_CYCLES must be at least 1");
  end

endmodule
