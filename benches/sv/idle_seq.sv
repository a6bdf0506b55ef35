// Idle bench wrapper

`timescale 1ns/1ns

// Split the output into ports of at most 32 bits, because ivlng moves each port as one 32-bit VPI word.
// Ascending ranges make pin k of the d_cosim instance carry bit k.
module idle_seq #(
  parameter int RESET_CYCLES  = 4,
  parameter int LOCAL_CYCLES  = 5,
  parameter int SETTLE_CYCLES = 4,
  parameter int SAMPLE_CYCLES = 1,
  parameter int DEAD_CYCLES   = 4
) (
  input  logic [0:17]    in_vec,
  output logic [0:31]    out_vec0,
  output logic [32:63]   out_vec1,
  output logic [64:95]   out_vec2,
  output logic [96:127]  out_vec3,
  output logic [128:130] out_vec4
);

  logic [130:0] out_bits;
  logic [15:0]  sa_bits;

  // Write the pattern only: the idle figure needs the cells set, and the read-back is the function bench's
  bench_sequencer #(
    .READ_BACK     (1'b0),
    .LINE_COUNT    (0),
    .RESET_CYCLES  (RESET_CYCLES),
    .LOCAL_CYCLES  (LOCAL_CYCLES),
    .SETTLE_CYCLES (SETTLE_CYCLES),
    .SAMPLE_CYCLES (SAMPLE_CYCLES),
    .DEAD_CYCLES   (DEAD_CYCLES)
  ) u_sequencer (
    .clk           (in_vec[0]),
    .vdd_ok        (in_vec[1]),
    .sa_out        (sa_bits),
    .sel1          (out_bits[31:0]),
    .sel2          (out_bits[35:32]),
    .busy          (out_bits[36]),
    .wlin          (out_bits[52:37]),
    .pre_bl_n      (out_bits[68:53]),
    .pre_blc_n     (out_bits[84:69]),
    .we            (out_bits[100:85]),
    .d             (out_bits[116:101]),
    .sae           (out_bits[117]),
    .sample        (out_bits[118]),
    .expect_zero   (out_bits[119]),
    .run           (out_bits[120]),
    .periph_errors (out_bits[128:121]),
    .done          (out_bits[129]),
    .remote        (out_bits[130])
  );

  // Map pins to bits
  for (genvar i = 0; i < 16; i++) begin : g_sense_pin
    assign sa_bits[i] = in_vec[2 + i];
  end

  for (genvar i = 0; i < 131; i++) begin : g_pin
    if (i < 32)
      assign out_vec0[i] = out_bits[i];
    else if (i < 64)
      assign out_vec1[i] = out_bits[i];
    else if (i < 96)
      assign out_vec2[i] = out_bits[i];
    else if (i < 128)
      assign out_vec3[i] = out_bits[i];
    else
      assign out_vec4[i] = out_bits[i];
  end

endmodule
