`timescale 1ns / 1ps

// the controller and the always-on logic joined as in the macro, for simulation; each is synthesised alone
module funcal_digital #(
    parameter int REPEATS = 11
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cal,
    input  logic [1:0] tm,
    input  logic [3:0] tcode,
    input  logic       cmp,
    output logic [9:0] dout,
    output logic       valid,
    output logic       busy,
    output logic       calok,
    output logic       smp,
    output logic       rstp,
    output logic       rstx,
    output logic [4:0] dm,
    output logic [5:0] dl,
    output logic [3:0] cc,
    output logic [5:0] trim,
    output logic       clk_cmp,
    output logic       pda,
    output logic       sleep
);

  logic       ctrl_reset_n;
  logic       ctrl_reset_late_n;
  logic       sleep_request;
  logic       cal_request;
  logic [1:0] tm_sync;
  logic [3:0] stored_cc;
  logic [5:0] stored_trim;
  logic [9:0] ctrl_dout;
  logic       ctrl_valid;
  logic       ctrl_busy;
  logic       ctrl_smp;
  logic       ctrl_rstp;
  logic       ctrl_rstx;
  logic [4:0] ctrl_dm;
  logic [5:0] ctrl_dl;
  logic [3:0] ctrl_cc;
  logic [5:0] ctrl_trim;
  logic       ctrl_clk_cmp;
  logic       ctrl_store;
  logic       ctrl_calok;
  logic       ctrl_parked;

  funcal_ctrl #(
      .REPEATS(REPEATS)
  ) ctrl (
      .clk(clk), .reset_in_n(ctrl_reset_n), .reset_late_n(ctrl_reset_late_n), .sleep_request(sleep_request),
      .cal_request(cal_request), .tm(tm_sync), .tcode(tcode), .cmp(cmp), .stored_cc(stored_cc),
      .stored_trim(stored_trim), .dout(ctrl_dout), .valid(ctrl_valid), .busy(ctrl_busy), .smp(ctrl_smp),
      .rstp(ctrl_rstp), .rstx(ctrl_rstx), .dm(ctrl_dm), .dl(ctrl_dl), .cc(ctrl_cc), .trim(ctrl_trim),
      .clk_cmp(ctrl_clk_cmp), .store(ctrl_store), .calok(ctrl_calok), .parked(ctrl_parked)
  );

  funcal_aon aon (
      .clk(clk), .rst_n(rst_n), .pd(pd), .cal(cal), .tm(tm),
      .ctrl_dout(ctrl_dout), .ctrl_valid(ctrl_valid), .ctrl_busy(ctrl_busy), .ctrl_smp(ctrl_smp),
      .ctrl_rstp(ctrl_rstp), .ctrl_rstx(ctrl_rstx), .ctrl_dm(ctrl_dm), .ctrl_dl(ctrl_dl), .ctrl_cc(ctrl_cc),
      .ctrl_trim(ctrl_trim), .ctrl_clk_cmp(ctrl_clk_cmp), .ctrl_store(ctrl_store), .ctrl_calok(ctrl_calok),
      .ctrl_parked(ctrl_parked),
      .ctrl_reset_n(ctrl_reset_n), .ctrl_reset_late_n(ctrl_reset_late_n), .sleep_request(sleep_request),
      .cal_request(cal_request), .tm_sync(tm_sync), .stored_cc(stored_cc), .stored_trim(stored_trim),
      .dout(dout), .valid(valid), .busy(busy), .calok(calok), .smp(smp), .rstp(rstp), .rstx(rstx), .dm(dm),
      .dl(dl), .cc(cc), .trim(trim), .clk_cmp(clk_cmp), .pda(pda), .sleep(sleep)
  );

endmodule
