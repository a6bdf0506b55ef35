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

  typedef enum logic [3:0] {
    S_IDLE,
    S_DATA,
    S_SETUP,
    S_WORD_FIRST,
    S_WORD_SECOND,
    S_WORD_OFF,
    S_PRECHARGE,
    S_DATA_OFF,
    S_STRESS
  } state_t;

  state_t      state;
  logic [2:0]  mode_held;
  logic [3:0]  row_held;
  logic [3:0]  col_held;
  logic        side_held;
  logic [15:0] wdata_held;

  logic        writing;

  assign ready   = (state == S_IDLE);
  assign writing = (mode_held == MODE_WRITE || mode_held == MODE_WRITE_STRESS);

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
            if (mode == MODE_WRITE || mode == MODE_WRITE_STRESS)
              state <= S_DATA;
            else if (mode == MODE_READ_STRESS)
              state <= S_STRESS;
            else if (mode == MODE_READ)
              state <= S_SETUP;
          end
        S_DATA:
          if (mode_held == MODE_WRITE_STRESS)
            state <= S_STRESS;
          else
            state <= S_SETUP;
        S_SETUP:       state <= S_WORD_FIRST;
        S_WORD_FIRST:  state <= S_WORD_SECOND;
        S_WORD_SECOND: begin
          if (mode_held == MODE_READ)
            rdata <= sa_out;
          state <= S_WORD_OFF;
        end
        S_WORD_OFF:    state <= S_PRECHARGE;
        S_PRECHARGE:
          if (writing)
            state <= S_DATA_OFF;
          else
            state <= S_IDLE;
        S_DATA_OFF:    state <= S_IDLE;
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
              // Set the data a clock ahead of the enable and the precharge release, so the edge on
              // the 16 um gate at the top of each driver stack lands on a held bit-line.
              MODE_WRITE:
                d <= wdata;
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
              // Pull the bit-line opposite the addressed one, so the addressed storage node is driven towards 1
              MODE_WRITE_STRESS:
                d <= side ? 16'd0 : (16'd1 << col);
              default: ;
            endcase
          end
        S_DATA:
          if (mode_held == MODE_WRITE_STRESS) begin
            wlin      <= 16'd1 << row_held;
            pre_bl_n  <= 16'd1 << col_held;
            pre_blc_n <= 16'd1 << col_held;
            we        <= 16'd1 << col_held;
          end else begin
            pre_bl_n  <= '1;
            pre_blc_n <= '1;
            we        <= '1;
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
        // Release the data a clock after the precharge is back, so its edge on the 16 um gate at the
        // top of the driver stack lands on a held bit-line and does not kick it below ground
        S_WORD_OFF: begin
          pre_bl_n  <= '0;
          pre_blc_n <= '0;
          we        <= '0;
          if (!writing)
            d <= '0;
        end
        S_DATA_OFF:
          d <= '0;
        default: ;
      endcase
    end
  end

endmodule
