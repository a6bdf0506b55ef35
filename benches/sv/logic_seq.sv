// Logic bench wrapper

`timescale 1ns/1ns

// Split the output into ports of at most 32 bits, because ivlng moves each port as one 32-bit VPI word.
// Ascending ranges make pin k of the d_cosim instance carry bit k.
module logic_seq #(
  parameter int RESET_CYCLES   = 4,
  parameter int DEAD_CYCLES    = 4,
  parameter int SETTLE_CYCLES  = 6,
  parameter int STRESS_CYCLES  = 12,
  parameter int RESTORE_CYCLES = 8,
  parameter int RESTART_CYCLES = 2
) (
  input  logic [0:1]   in_vec,
  output logic [0:31]  out_vec0,
  output logic [32:63] out_vec1,
  output logic [64:95] out_vec2
);

  `include "array_modes.svh"

  localparam int STEP_COUNT = 40;

  typedef enum logic [2:0] {
    P_RESET,
    P_REQUEST,
    P_WAIT,
    P_SETTLE,
    P_STRESS,
    P_RESTORE,
    P_DONE
  } phase_t;

  logic        clk;
  logic        vdd_ok;
  logic        rst_n;
  logic        en;
  logic [4:0]  addr;
  logic [31:0] sel1;
  logic [3:0]  sel2;
  logic        busy;
  logic        start;
  logic [2:0]  mode;
  logic [3:0]  row;
  logic [15:0] wlin;
  logic [15:0] pre_bl_n;
  logic [15:0] pre_blc_n;
  logic [15:0] we;
  logic [15:0] d;
  logic [15:0] rdata;
  logic        ready;
  logic        sae;
  logic        done;
  phase_t      phase;
  logic [5:0]  step_index;
  logic [15:0] cycle_count;
  logic [6:0]  step_code;
  logic        restarted;

  assign clk    = in_vec[0];
  assign vdd_ok = in_vec[1];

  // Request of each step: {restart, en, addr}
  // The first steps cover a neighbour in the group, another group, the other side, a deselect, a
  // reselect and a change during the dead time. The rest visit every line once in a scrambled order.
  function automatic logic [6:0] step_request(input logic [5:0] index);
    case (index)
      6'd0:    step_request = {1'b0, 1'b1, 5'd0};
      6'd1:    step_request = {1'b0, 1'b1, 5'd1};
      6'd2:    step_request = {1'b0, 1'b1, 5'd9};
      6'd3:    step_request = {1'b0, 1'b1, 5'd25};
      6'd4:    step_request = {1'b0, 1'b0, 5'd25};
      6'd5:    step_request = {1'b0, 1'b1, 5'd25};
      6'd6:    step_request = {1'b1, 1'b1, 5'd3};
      6'd39:   step_request = {1'b0, 1'b0, 5'd0};
      default: step_request = {1'b0, 1'b1, 5'((13 * (index - 7) + 5) % 32)};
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

  array_ctrl u_ctrl (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .mode      (mode),
    .row       (row),
    .col       (addr[3:0]),
    .side      (addr[4]),
    .wdata     (16'h0000),
    .sa_out    (16'h0000),
    .rdata     (rdata),
    .ready     (ready),
    .wlin      (wlin),
    .pre_bl_n  (pre_bl_n),
    .pre_blc_n (pre_blc_n),
    .we        (we),
    .d         (d),
    .sae       (sae)
  );

  assign step_code = step_request(step_index);

  // Step through the select changes, with a read stress on each made path
  always_ff @(posedge clk or negedge vdd_ok) begin
    if (!vdd_ok) begin
      rst_n       <= 1'b0;
      en          <= 1'b0;
      addr        <= '0;
      start       <= 1'b0;
      mode        <= MODE_IDLE;
      row         <= '0;
      step_index  <= '0;
      cycle_count <= '0;
      restarted   <= 1'b0;
      done        <= 1'b0;
      phase       <= P_RESET;
    end else begin
      start       <= 1'b0;
      cycle_count <= cycle_count + 1'b1;
      case (phase)
        P_RESET:
          if (cycle_count == 16'(RESET_CYCLES - 1)) begin
            rst_n       <= 1'b1;
            cycle_count <= '0;
            phase       <= P_REQUEST;
          end
        P_REQUEST: begin
          en          <= step_code[5];
          addr        <= step_code[6] ? 5'd12 : step_code[4:0];
          restarted   <= 1'b0;
          cycle_count <= '0;
          phase       <= P_WAIT;
        end
        // Move the request once more inside the dead time on a restart step
        P_WAIT:
          if (step_code[6] && !restarted && cycle_count == 16'(RESTART_CYCLES)) begin
            addr      <= step_code[4:0];
            restarted <= 1'b1;
          end else if (!busy && cycle_count > 16'(RESTART_CYCLES)) begin
            cycle_count <= '0;
            if (en)
              phase <= P_SETTLE;
            else
              phase <= P_RESTORE;
          end
        P_SETTLE:
          if (cycle_count == 16'(SETTLE_CYCLES - 1)) begin
            start       <= 1'b1;
            mode        <= MODE_READ_STRESS;
            row         <= step_index[3:0];
            cycle_count <= '0;
            phase       <= P_STRESS;
          end
        P_STRESS:
          if (cycle_count == 16'(STRESS_CYCLES - 1)) begin
            mode        <= MODE_IDLE;
            cycle_count <= '0;
            phase       <= P_RESTORE;
          end
        P_RESTORE:
          if (cycle_count == 16'(RESTORE_CYCLES - 1)) begin
            cycle_count <= '0;
            if (step_index == 6'(STEP_COUNT - 1)) begin
              done  <= 1'b1;
              phase <= P_DONE;
            end else begin
              step_index <= step_index + 1'b1;
              phase      <= P_REQUEST;
            end
          end
        default: ;
      endcase
    end
  end

  // Map pins to bits
  `include "select_pins.svh"
  assign out_vec1[37] = done;
  assign out_vec1[38] = en;
  for (genvar i = 0; i < 5; i++) begin : g_addr_pin
    assign out_vec1[39 + i] = addr[i];
  end
  assign out_vec1[44] = (phase == P_STRESS);
  for (genvar i = 45; i < 64; i++) begin : g_spare_pin
    assign out_vec1[i] = 1'b0;
  end
  for (genvar i = 0; i < 16; i++) begin : g_precharge_pin
    assign out_vec2[64 + i] = pre_bl_n[i];
    assign out_vec2[80 + i] = pre_blc_n[i];
  end

  // Reject counts the step logic cannot hold
  if (RESET_CYCLES < 1 || SETTLE_CYCLES < 1 || STRESS_CYCLES < 1 || RESTORE_CYCLES < 1
      || RESTART_CYCLES >= DEAD_CYCLES) begin : g_bad_counts
    $error("logic_seq: every count must be at least 1 and the restart must fall inside the dead time");
  end

endmodule
