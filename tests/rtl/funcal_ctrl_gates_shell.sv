`timescale 1ns / 1ps

// the synthesised netlist under the rtl's name and ports, for gate-level runs of the testbenches
module funcal_ctrl #(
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
    output logic       pda
);

  wire gclk;

  initial if (REPEATS != 11) $fatal(1, "the netlist is synthesised with 11 repeats, not %0d", REPEATS);

  funcal_ctrl_gates gates (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .cal(cal),
      .\tm[0] (tm[0]),
      .\tm[1] (tm[1]),
      .\tcode[0] (tcode[0]),
      .\tcode[1] (tcode[1]),
      .\tcode[2] (tcode[2]),
      .\tcode[3] (tcode[3]),
      .cmp(cmp),
      .\dout[0] (dout[0]),
      .\dout[1] (dout[1]),
      .\dout[2] (dout[2]),
      .\dout[3] (dout[3]),
      .\dout[4] (dout[4]),
      .\dout[5] (dout[5]),
      .\dout[6] (dout[6]),
      .\dout[7] (dout[7]),
      .\dout[8] (dout[8]),
      .\dout[9] (dout[9]),
      .valid(valid),
      .busy(busy),
      .calok(calok),
      .smp(smp),
      .rstp(rstp),
      .rstx(rstx),
      .\dm[0] (dm[0]),
      .\dm[1] (dm[1]),
      .\dm[2] (dm[2]),
      .\dm[3] (dm[3]),
      .\dm[4] (dm[4]),
      .\dl[0] (dl[0]),
      .\dl[1] (dl[1]),
      .\dl[2] (dl[2]),
      .\dl[3] (dl[3]),
      .\dl[4] (dl[4]),
      .\dl[5] (dl[5]),
      .\cc[0] (cc[0]),
      .\cc[1] (cc[1]),
      .\cc[2] (cc[2]),
      .\cc[3] (cc[3]),
      .\trim[0] (trim[0]),
      .\trim[1] (trim[1]),
      .\trim[2] (trim[2]),
      .\trim[3] (trim[3]),
      .\trim[4] (trim[4]),
      .\trim[5] (trim[5]),
      .clk_cmp(clk_cmp),
      .pda(pda)
  );

  assign gclk = gates.gclk;

endmodule
