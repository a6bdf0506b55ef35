// Whole-circuit bench sequencer

`timescale 1ns/1ns

module bench_sequencer #(
  parameter bit READ_BACK     = 1'b1,
  parameter int LINE_COUNT    = 32,
  parameter int RESET_CYCLES  = 4,
  parameter int LOCAL_CYCLES  = 5,
  // The sense lead starts from 0 V at the first path and charges through the sense tree with a
  // time constant of about 3.5 us at sf_hot, so the first probe holds local sense longer
  parameter int FIRST_LOCAL_CYCLES = 20,
  parameter int SETTLE_CYCLES = 4,
  parameter int SAMPLE_CYCLES = 1,
  parameter int RETURN_CYCLES = 5,
  parameter int DEAD_CYCLES   = 4
) (
  input  logic        clk,
  input  logic        vdd_ok,
  input  logic [15:0] sa_out,
  output logic [31:0] sel1,
  output logic [3:0]  sel2,
  output logic        busy,
  output logic [15:0] wlin,
  output logic [15:0] pre_bl_n,
  output logic [15:0] pre_blc_n,
  output logic [15:0] we,
  output logic [15:0] d,
  output logic        sae,
  output logic        sample,
  output logic        expect_zero,
  output logic        run,
  output logic [7:0]  periph_errors,
  output logic        done,
  output logic        remote
);

  `include "array_modes.svh"

  typedef enum logic [4:0] {
    ST_RESET,
    ST_WRITE_ISSUE,
    ST_WRITE_WAIT,
    ST_READ_ISSUE,
    ST_READ_WAIT,
    ST_PROBE_ISSUE,
    ST_PROBE_MAKE,
    ST_PROBE_MADE,
    ST_PROBE_WAIT,
    ST_LOCAL,
    ST_SETTLE,
    ST_SAMPLE,
    ST_RETURN,
    ST_PROBE_RELEASE,
    ST_PROBE_EXIT,
    ST_PROBE_OPEN,
    ST_FINISH,
    ST_DONE
  } step_t;

  step_t       step;
  logic [15:0] cycle_count;
  logic [4:0]  row_index;
  logic [5:0]  line_index;

  logic        rst_n;
  logic        start;
  logic [2:0]  mode;
  logic [3:0]  row;
  logic [3:0]  col;
  logic        side;
  logic [15:0] wdata;
  logic [15:0] rdata;
  logic        ready;
  logic        en;
  logic [4:0]  addr;
  logic [7:0]  row_errors;

  // Test pattern: cell (row, col) stores row[0] ^ row[1] ^ col[0], so every row and every column holds both values.
  function automatic logic [15:0] pattern_row(input logic [3:0] r);
    for (int c = 0; c < 16; c++)
      pattern_row[c] = r[0] ^ r[1] ^ c[0];
  endfunction

  // Count an unknown read bit as wrong
  function automatic logic [7:0] wrong_bits(input logic [15:0] read, input logic [15:0] expected);
    wrong_bits = '0;
    for (int c = 0; c < 16; c++)
      if (read[c] !== expected[c])
        wrong_bits = wrong_bits + 1'b1;
  endfunction

  // Probe cell of a bit-line
  function automatic logic [3:0] probe_row(input logic [4:0] line);
    probe_row = line[4] ? 4'd15 - line[3:0] : line[3:0];
  endfunction

  function automatic logic holds_zero(input logic [4:0] line);
    logic [15:0] row_data;
    row_data   = pattern_row(probe_row(line));
    holds_zero = line[4] ? row_data[line[3:0]] : ~row_data[line[3:0]];
  endfunction

  assign row_errors = wrong_bits(rdata, pattern_row(row_index[3:0]));

  // Reject counts the step logic cannot hold
  if (LINE_COUNT < 0 || LINE_COUNT > 32 || RESET_CYCLES < 1 || LOCAL_CYCLES < 1
      || FIRST_LOCAL_CYCLES < LOCAL_CYCLES || SETTLE_CYCLES < 1
      || SAMPLE_CYCLES < 1 || RETURN_CYCLES < 1)
  begin : g_bad_counts
    $error("bench_sequencer: LINE_COUNT must be 0 to 32, every cycle count at least 1, and FIRST_LOCAL_CYCLES at least LOCAL_CYCLES");
  end

  bleta_select #(.DEAD_CYCLES(DEAD_CYCLES)) u_select (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .addr  (addr),
    .sel1  (sel1),
    .sel2  (sel2),
    .busy  (busy)
  );

  array_ctrl u_array (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .mode      (mode),
    .row       (row),
    .col       (col),
    .side      (side),
    .wdata     (wdata),
    .sa_out    (sa_out),
    .rdata     (rdata),
    .ready     (ready),
    .wlin      (wlin),
    .pre_bl_n  (pre_bl_n),
    .pre_blc_n (pre_blc_n),
    .we        (we),
    .d         (d),
    .sae       (sae)
  );

  // Step through the test
  always_ff @(posedge clk or negedge vdd_ok) begin
    if (!vdd_ok) begin
      step          <= ST_RESET;
      cycle_count   <= '0;
      row_index     <= '0;
      line_index    <= '0;
      rst_n         <= 1'b0;
      start         <= 1'b0;
      mode          <= MODE_IDLE;
      row           <= '0;
      col           <= '0;
      side          <= 1'b0;
      wdata         <= '0;
      en            <= 1'b0;
      addr          <= '0;
      sample        <= 1'b0;
      expect_zero   <= 1'b0;
      run           <= 1'b1;
      periph_errors <= '0;
      done          <= 1'b0;
      remote        <= 1'b0;
    end else begin
      start <= 1'b0;

      case (step)
        // Hold the blocks in reset for a few clocks
        ST_RESET:
          if (cycle_count == 16'(RESET_CYCLES - 1)) begin
            rst_n       <= 1'b1;
            cycle_count <= '0;
            step        <= ST_WRITE_ISSUE;
          end else begin
            cycle_count <= cycle_count + 1'b1;
          end

        // Write the pattern row by row
        ST_WRITE_ISSUE: begin
          start  <= 1'b1;
          mode   <= MODE_WRITE;
          row    <= row_index[3:0];
          wdata  <= pattern_row(row_index[3:0]);
          step   <= ST_WRITE_WAIT;
        end

        // Ignore ready while start is still high, because the controller leaves idle only on the next clock.
        ST_WRITE_WAIT:
          if (!start && ready) begin
            mode <= MODE_IDLE;
            if (row_index == 5'd15) begin
              row_index <= '0;
              if (READ_BACK)
                step <= ST_READ_ISSUE;
              else
                step <= (LINE_COUNT > 0) ? ST_PROBE_ISSUE : ST_FINISH;
            end else begin
              row_index <= row_index + 1'b1;
              step      <= ST_WRITE_ISSUE;
            end
          end

        // Read back through the sense amplifiers
        ST_READ_ISSUE: begin
          start  <= 1'b1;
          mode   <= MODE_READ;
          row    <= row_index[3:0];
          step   <= ST_READ_WAIT;
        end

        ST_READ_WAIT:
          if (!start && ready) begin
            mode <= MODE_IDLE;
            if (periph_errors > 8'd255 - row_errors)
              periph_errors <= 8'd255;
            else
              periph_errors <= periph_errors + row_errors;
            if (row_index == 5'd15) begin
              row_index <= '0;
              step      <= (LINE_COUNT > 0) ? ST_PROBE_ISSUE : ST_FINISH;
            end else begin
              row_index <= row_index + 1'b1;
              step      <= ST_READ_ISSUE;
            end
          end

        // Select the bit-line while its precharge still holds it. The switch gates kick a floating
        // line by up to a few hundred mV at the make, so the stress starts only once the path is made.
        ST_PROBE_ISSUE: begin
          en     <= 1'b1;
          addr   <= line_index[4:0];
          step   <= ST_PROBE_MAKE;
        end

        // The select raises busy one clock after the request
        ST_PROBE_MAKE:
          if (busy)
            step <= ST_PROBE_MADE;

        // Stress the cell on the path just made
        ST_PROBE_MADE:
          if (!busy) begin
            start <= 1'b1;
            mode  <= MODE_READ_STRESS;
            row   <= probe_row(line_index[4:0]);
            col   <= line_index[3:0];
            side  <= line_index[4];
            step  <= ST_PROBE_WAIT;
          end

        // Slow the clock once the path is made
        ST_PROBE_WAIT:
          if (!start && !busy) begin
            run         <= 1'b0;
            cycle_count <= '0;
            step        <= ST_LOCAL;
          end

        // Stay in local sense while the sense lead charges to the bit-line through the sense tree,
        // then sense through it
        ST_LOCAL:
          if (cycle_count == 16'((line_index == '0 ? FIRST_LOCAL_CYCLES : LOCAL_CYCLES) - 1)) begin
            cycle_count <= '0;
            remote      <= 1'b1;
            step        <= ST_SETTLE;
          end else begin
            cycle_count <= cycle_count + 1'b1;
          end

        ST_SETTLE:
          if (cycle_count == 16'(SETTLE_CYCLES - 1)) begin
            cycle_count <= '0;
            sample      <= 1'b1;
            expect_zero <= holds_zero(line_index[4:0]);
            step        <= ST_SAMPLE;
          end else begin
            cycle_count <= cycle_count + 1'b1;
          end

        // Return to local sense after the sample and let FORCE come back to its set point. In remote
        // sense FORCE sits above the bit-line by the read current times the path resistance, and the
        // line would follow it above VDD once the word line falls.
        ST_SAMPLE:
          if (cycle_count == 16'(SAMPLE_CYCLES - 1)) begin
            cycle_count <= '0;
            sample      <= 1'b0;
            expect_zero <= 1'b0;
            remote      <= 1'b0;
            step        <= ST_RETURN;
          end else begin
            cycle_count <= cycle_count + 1'b1;
          end

        ST_RETURN:
          if (cycle_count == 16'(RETURN_CYCLES - 1)) begin
            cycle_count <= '0;
            mode        <= MODE_IDLE;
            step        <= ST_PROBE_RELEASE;
          end else begin
            cycle_count <= cycle_count + 1'b1;
          end

        // Break the path only once the word line is off and the precharge holds the bit-line again.
        // The falling switch gates pull a floating line down by up to about 1 V, which can flip a cell
        // whose word line is still on. The break runs on the fast clock, because FORCE has settled.
        ST_PROBE_RELEASE:
          if (ready) begin
            en   <= 1'b0;
            run  <= 1'b1;
            step <= ST_PROBE_EXIT;
          end

        // The select raises busy one clock after en falls
        ST_PROBE_EXIT:
          if (busy)
            step <= ST_PROBE_OPEN;

        ST_PROBE_OPEN:
          if (!busy && ready) begin
            if (line_index == 6'(LINE_COUNT - 1)) begin
              line_index <= '0;
              step       <= ST_FINISH;
            end else begin
              line_index <= line_index + 1'b1;
              step       <= ST_PROBE_ISSUE;
            end
          end

        // Deselect and finish
        ST_FINISH:
          if (!busy && ready) begin
            done <= 1'b1;
            step <= ST_DONE;
          end

        default: ;
      endcase
    end
  end

endmodule
