// SRAM array controller

`timescale 1ns/1ns

module array_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [2:0]  mode,
  input  logic [3:0]  row,
  input  logic [3:0]  col,
  input  logic        side,
  input  logic [15:0] wdata,
  input  logic [15:0] sa_out,
  output logic [15:0] rdata,
  output logic        ready,
  output logic [15:0] wlin,
  output logic [15:0] pre_bl_n,
  output logic [15:0] pre_blc_n,
  output logic [15:0] we,
  output logic [15:0] d,
  output logic        sae
);

  `include "array_modes.svh"

  typedef enum logic [2:0] {
    S_IDLE,
    S_SETUP,
    S_WORD_FIRST,
    S_WORD_SECOND,
    S_WORD_OFF,
    S_PRECHARGE,
    S_STRESS
  } state_t;

  state_t      state;
  logic [2:0]  mode_held;
  logic [3:0]  row_held;
  logic [3:0]  col_held;
  logic        side_held;
  logic [15:0] wdata_held;

  assign ready = (state == S_IDLE);

  // Sequence state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      mode_held  <= MODE_IDLE;
      row_held   <= '0;
      col_held   <= '0;
      side_held  <= 1'b0;
      wdata_held <= '0;
      rdata      <= '0;
    end else begin
      case (state)
        S_IDLE:
          if (start && mode != MODE_IDLE) begin
            mode_held  <= mode;
            row_held   <= row;
            col_held   <= col;
            side_held  <= side;
            wdata_held <= wdata;
            if (mode == MODE_READ_STRESS || mode == MODE_WRITE_STRESS)
              state <= S_STRESS;
            else if (mode == MODE_WRITE || mode == MODE_READ)
              state <= S_SETUP;
          end
        S_SETUP:       state <= S_WORD_FIRST;
        S_WORD_FIRST:  state <= S_WORD_SECOND;
        S_WORD_SECOND: begin
          if (mode_held == MODE_READ)
            rdata <= sa_out;
          state <= S_WORD_OFF;
        end
        S_WORD_OFF:    state <= S_PRECHARGE;
        S_PRECHARGE:   state <= S_IDLE;
        S_STRESS:
          if (mode != mode_held)
            state <= S_WORD_OFF;
        default:       state <= S_IDLE;
      endcase
    end
  end

  // Array drive levels
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wlin      <= '0;
      pre_bl_n  <= '0;
      pre_blc_n <= '0;
      we        <= '0;
      d         <= '0;
      sae       <= 1'b0;
    end else begin
      case (state)
        S_IDLE:
          if (start) begin
            case (mode)
              MODE_WRITE: begin
                pre_bl_n  <= '1;
                pre_blc_n <= '1;
                we        <= '1;
                d         <= wdata;
              end
              MODE_READ: begin
                pre_bl_n  <= '1;
                pre_blc_n <= '1;
              end
              MODE_READ_STRESS: begin
                wlin <= 16'd1 << row;
                if (side)
                  pre_blc_n <= 16'd1 << col;
                else
                  pre_bl_n  <= 16'd1 << col;
              end
              MODE_WRITE_STRESS: begin
                // Pull the bit-line opposite the addressed one, so the addressed storage node is driven towards 1.
                wlin      <= 16'd1 << row;
                pre_bl_n  <= 16'd1 << col;
                pre_blc_n <= 16'd1 << col;
                we        <= 16'd1 << col;
                d         <= side ? 16'd0 : (16'd1 << col);
              end
              default: ;
            endcase
          end
        S_SETUP:
          wlin <= 16'd1 << row_held;
        S_WORD_FIRST:
          if (mode_held == MODE_READ)
            sae <= 1'b1;
        S_WORD_SECOND: begin
          wlin <= '0;
          sae  <= 1'b0;
        end
        S_STRESS:
          if (mode != mode_held)
            wlin <= '0;
        S_WORD_OFF: begin
          pre_bl_n  <= '0;
          pre_blc_n <= '0;
          we        <= '0;
          d         <= '0;
        end
        default: ;
      endcase
    end
  end

endmodule
