// Break-before-make bench sequencer

`timescale 1ns/1ns

// Ascending ranges make pin k of the d_cosim instance carry bit k, and no port exceeds the 32 bits ivlng can move.
module bbm_seq #(
  parameter int RESET_CYCLES = 4,
  parameter int HOLD_CYCLES  = 20,
  parameter int DEAD_CYCLES  = 4
) (
  input  logic [0:1]   in_vec,
  output logic [0:31]  out_vec0,
  output logic [32:37] out_vec1
);

  localparam int STEP_COUNT = 7;

  logic        clk;
  logic        vdd_ok;
  logic        rst_n;
  logic        en;
  logic [4:0]  addr;
  logic [31:0] sel1;
  logic [3:0]  sel2;
  logic        busy;
  logic        done;
  logic [2:0]  step_index;
  logic [15:0] cycle_count;
  logic        finishing;

  assign clk    = in_vec[0];
  assign vdd_ok = in_vec[1];

  // Select steps: start, same group neighbour, other group, other side, deselect, reselect, deselect
  function automatic logic [5:0] step_request(input logic [2:0] index);
    case (index)
      3'd0:    step_request = {1'b1, 5'd0};
      3'd1:    step_request = {1'b1, 5'd1};
      3'd2:    step_request = {1'b1, 5'd9};
      3'd3:    step_request = {1'b1, 5'd25};
      3'd4:    step_request = {1'b0, 5'd25};
      3'd5:    step_request = {1'b1, 5'd25};
      default: step_request = {1'b0, 5'd25};
    endcase
  endfunction

  bleta_select #(.DEAD_CYCLES(DEAD_CYCLES)) u_select (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .addr  (addr),
    .sel1  (sel1),
    .sel2  (sel2),
    .busy  (busy)
  );

  // Step through the select changes
  always_ff @(posedge clk or negedge vdd_ok) begin
    if (!vdd_ok) begin
      rst_n       <= 1'b0;
      en          <= 1'b0;
      addr        <= '0;
      step_index  <= '0;
      cycle_count <= '0;
      finishing   <= 1'b0;
      done        <= 1'b0;
    end else if (!rst_n) begin
      if (cycle_count == 16'(RESET_CYCLES - 1)) begin
        rst_n       <= 1'b1;
        cycle_count <= 16'(HOLD_CYCLES - 1);
      end else begin
        cycle_count <= cycle_count + 1'b1;
      end
    end else if (done) begin
      cycle_count <= '0;
    end else if (cycle_count == 16'(HOLD_CYCLES - 1) && finishing) begin
      done <= 1'b1;
    end else if (cycle_count == 16'(HOLD_CYCLES - 1)) begin
      {en, addr}  <= step_request(step_index);
      cycle_count <= '0;
      if (step_index == 3'(STEP_COUNT - 1))
        finishing <= 1'b1;
      else
        step_index <= step_index + 1'b1;
    end else begin
      cycle_count <= cycle_count + 1'b1;
    end
  end

  // Map pins to bits
  `include "select_pins.svh"
  assign out_vec1[37] = done;

  // Reject counts the step logic cannot hold
  if (RESET_CYCLES < 1 || HOLD_CYCLES <= DEAD_CYCLES) begin : g_bad_counts
    $error("bbm_seq: RESET_CYCLES must be at least 1 and HOLD_CYCLES above DEAD_CYCLES");
  end

endmodule
