`timescale 1ns / 1ps

module tb_reset;

  parameter int REPEATS = 15;

  `include "harness.svh"

  integer unknown_outputs = 0;
  integer samples = 0;
  logic [58:0] outputs;
  logic [43:0] ctrl_outputs;

  assign outputs = {dout, valid, busy, calok, smp, rstp, rstx, dm, dl, cc, trim, clk_cmp, pda, rst_n};
  // the controller's own outputs, ahead of isolation, and the always-on logic's outputs to it
  assign ctrl_outputs = {dut.ctrl_dout, dut.ctrl_valid, dut.ctrl_busy, dut.ctrl_smp, dut.ctrl_rstp, dut.ctrl_rstx,
                         dut.ctrl_dm, dut.ctrl_dl, dut.ctrl_cc, dut.ctrl_trim, dut.ctrl_clk_cmp, dut.ctrl_store,
                         dut.ctrl_calok, dut.ctrl_parked, dut.ctrl_reset_n, dut.ctrl_reset_late_n, dut.sleep_request,
                         dut.cal_request};

  task automatic sample_outputs;
    samples++;
    for (int i = 0; i < 44; i++)
      if (ctrl_outputs[i] !== 1'b0 && ctrl_outputs[i] !== 1'b1) unknown_outputs++;
    for (int i = 1; i < 59; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  endtask

  initial begin
    begin_case("no_unknown_output_after_reset");
    // inputs known, reset asserted before the first clock edge
    #1 rst_n = 1'b0;
    #(PERIOD / 4.0);
    sample_outputs();
    repeat (3) begin
      @(posedge clk) #2 sample_outputs();
      @(negedge clk) #2 sample_outputs();
    end
    rst_n = 1'b1;
    repeat (3 * 14) begin
      @(posedge clk) #2 sample_outputs();
      @(negedge clk) #2 sample_outputs();
    end
    // reset again in the middle of a frame and of a calibration
    pulse_cal();
    cycles(40);
    rst_n = 1'b0;
    #2 sample_outputs();
    repeat (4) @(posedge clk) #2 sample_outputs();
    rst_n = 1'b1;
    repeat (2 * 14) begin
      @(posedge clk) #2 sample_outputs();
      @(negedge clk) #2 sample_outputs();
    end
    check(unknown_outputs == 0, $sformatf("%0d unknown output bits in %0d samples", unknown_outputs, samples));
    end_case();
    $display("unknown_outputs = %0d", unknown_outputs);
    finish_bench();
  end

endmodule
