`timescale 1ns / 1ps

// the controller and the always-on logic, isolation included, for d_cosim.
// ivlng passes at most 32 bits a port, so the output vector leaves as two ports; their bits follow
// each other, so the d_cosim instance still lists out[39] down to out[0]
module funcal_digital_cosim #(
    parameter int REPEATS = 11
) (
    input  logic [10:0]  in,
    output logic [39:32] out_high,
    output logic [31:0]  out_low
);

  logic [39:0] out;

  assign {out_high, out_low} = out;

  funcal_digital #(
      .REPEATS(REPEATS)
  ) digital (
      .clk    (in[0]),
      .rst_n  (in[1]),
      .pd     (in[2]),
      .cal    (in[3]),
      .tm     (in[5:4]),
      .tcode  (in[9:6]),
      .cmp    (in[10]),
      .dout   (out[9:0]),
      .valid  (out[10]),
      .busy   (out[11]),
      .calok  (out[12]),
      .smp    (out[13]),
      .rstp   (out[14]),
      .rstx   (out[15]),
      .dm     (out[20:16]),
      .dl     (out[26:21]),
      .cc     (out[30:27]),
      .trim   (out[36:31]),
      .clk_cmp(out[37]),
      .pda    (out[38]),
      .sleep  (out[39])
  );

endmodule
