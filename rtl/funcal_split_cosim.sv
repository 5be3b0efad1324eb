`timescale 1ns / 1ps

// the controller and the always-on logic for d_cosim, with the isolation cells left to the deck, which
// runs them as kit transistors between the controller's outputs and the rest.
// ivlng passes at most 32 bits a port, so the output vector leaves as two ports; their bits follow
// each other, so the d_cosim instance still lists out[54] down to out[0]
module funcal_split_cosim #(
    parameter int REPEATS = 11
) (
    input  logic [24:0]  in,
    output logic [54:32] out_high,
    output logic [31:0]  out_low
);

  logic [54:0] out;
  logic        ctrl_reset_n;
  logic        ctrl_reset_late_n;
  logic        sleep_request;
  logic        cal_request;
  logic [1:0]  tm_sync;
  logic [3:0]  stored_cc;
  logic [5:0]  stored_trim;

  assign {out_high, out_low} = out;

  funcal_ctrl #(
      .REPEATS(REPEATS)
  ) ctrl (
      .clk          (in[0]),
      .reset_in_n   (ctrl_reset_n),
      .reset_late_n (ctrl_reset_late_n),
      .sleep_request(sleep_request),
      .cal_request  (cal_request),
      .tm           (tm_sync),
      .tcode        (in[9:6]),
      .cmp          (in[10]),
      .stored_cc    (stored_cc),
      .stored_trim  (stored_trim),
      .dout         (out[9:0]),
      .valid        (out[10]),
      .busy         (out[11]),
      .smp          (out[12]),
      .rstp         (out[13]),
      .rstx         (out[14]),
      .dm           (out[19:15]),
      .dl           (out[25:20]),
      .cc           (out[29:26]),
      .trim         (out[35:30]),
      .clk_cmp      (out[36]),
      .store        (out[37]),
      .calok        (out[38]),
      .parked       (out[39])
  );

  funcal_aon_logic aon (
      .clk              (in[0]),
      .rst_n            (in[1]),
      .pd               (in[2]),
      .cal              (in[3]),
      .tm               (in[5:4]),
      .busy             (in[11]),
      .work_cc          (in[15:12]),
      .work_trim        (in[21:16]),
      .store            (in[22]),
      .store_calok      (in[23]),
      .parked           (in[24]),
      .isolate          (out[40]),
      .dout_open        (out[41]),
      .ctrl_reset_n     (ctrl_reset_n),
      .ctrl_reset_late_n(ctrl_reset_late_n),
      .sleep_request    (sleep_request),
      .cal_request      (cal_request),
      .tm_sync          (tm_sync),
      .stored_cc        (stored_cc),
      .stored_trim      (stored_trim),
      .calok            (out[42]),
      .cc               (out[46:43]),
      .trim             (out[52:47]),
      .pda              (out[53]),
      .sleep            (out[54])
  );

endmodule
