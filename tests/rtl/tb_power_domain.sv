`timescale 1ns / 1ps

module tb_power_domain;

  parameter int REPEATS = 15;

  `include "harness.svh"

  localparam integer LEVEL = 603;

  integer length;
  integer code;
  integer good_cc;
  integer good_trim;
  integer valid_count;
  integer order_errors = 0;
  integer code_errors = 0;
  integer unknown_outputs = 0;
  integer releases;
  bit seen;
  bit watching = 1'b0;
  logic [47:0] outputs;

  assign outputs = {dout, valid, busy, calok, smp, rstp, rstx, dm, dl, cc, trim, clk_cmp, pda, sleep};

  always @(posedge valid) valid_count++;
  always @(posedge dut.ctrl_reset_late_n) releases++;

  // isolation is released only with both controller resets released, and the header opens only with the
  // controller isolated and held in reset
  always @(negedge dut.aon.isolate)
    if (watching && !(dut.ctrl_reset_n && dut.ctrl_reset_late_n)) order_errors++;
  always @(posedge dut.aon.sleep)
    if (watching && !(dut.aon.isolate && !dut.ctrl_reset_n && !dut.ctrl_reset_late_n)) order_errors++;

  // outside calibration the analog sees the stored codes, and no output is unknown; dout follows the
  // controller while rst_n is low, which the reset test covers
  always @(posedge clk or negedge clk) begin
    #2;
    if (watching && rst_n) begin
      if (!busy && (cc !== dut.aon.stored_cc || trim !== dut.aon.stored_trim)) code_errors++;
      for (int i = 0; i < 48; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    end
  end

  task automatic frames(input integer count);
    cycles(14 * count);
  endtask

  task automatic asleep(input real fraction);
    after_edge(fraction);
    pd = 1'b1;
    cycles(12);
    check(sleep && rail_off && dut.aon.isolate && !dut.ctrl_reset_late_n, "asleep: header open, controller isolated");
  endtask

  // the first conversion after pd falls, at the bench's level and the stored codes
  task automatic first_code(input string where);
    valid_count = 0;
    analog.vin = (LEVEL + 0.5) * analog.vref / 1024.0;
    wait_valid(24, seen);
    check(seen, $sformatf("%s: no valid within 24 cycles", where));
    check(dout >= LEVEL - 1 && dout <= LEVEL + 1, $sformatf("%s: first code %0d, near %0d", where, dout, LEVEL));
    check(cc == good_cc && trim == good_trim && calok, $sformatf("%s: codes %0d and %0d kept", where, cc, trim));
  endtask

  initial begin
    start();
    // an offset that calibrates to a trim far from 32, so a frame run at the reset codes misses by 9 LSB
    analog.cp1 = 1.0;
    analog.offset = -11.0e-3;
    calibrate(length);
    good_cc = cc;
    good_trim = trim;
    watching = 1'b1;

    begin_case("stored_codes_at_first_frame");
    check(calok && good_trim >= 50, $sformatf("reference calibration gave trim %0d", good_trim));
    for (int i = 0; i < 3; i++) begin
      asleep(0.2 + 0.3 * i);
      #(4000.0);
      after_edge(0.1 + 0.4 * i);
      pd = 1'b0;
      first_code($sformatf("wake %0d", i));
    end
    end_case();

    begin_case("pd_at_every_step_of_entry");
    for (int k = 1; k <= 12; k++) begin
      after_edge(0.3);
      pd = 1'b1;
      cycles(k);
      pd = 1'b0;
      first_code($sformatf("pd held %0d cycles", k));
    end
    end_case();

    begin_case("pd_pulse_shorter_than_entry");
    releases = 0;
    header_openings = 0;
    after_edge(0.5);
    pd = 1'b1;
    cycles(2);
    pd = 1'b0;
    first_code("short pulse");
    check(header_openings == 0 && releases == 0,
          $sformatf("a short pulse opened the header %0d times and released the controller %0d times", header_openings,
                    releases));
    end_case();

    begin_case("pd_at_every_step_of_wake");
    for (int k = 0; k <= 8; k++) begin
      asleep(0.4);
      after_edge(0.6);
      pd = 1'b0;
      cycles(k);
      pd = 1'b1;
      cycles(12);
      check(sleep && dut.aon.isolate && !dut.ctrl_reset_late_n, $sformatf("pd back %0d cycles into wake: asleep", k));
      after_edge(0.3);
      pd = 1'b0;
      first_code($sformatf("pd back %0d cycles into wake", k));
    end
    end_case();

    begin_case("pd_raised_during_ramp");
    asleep(0.4);
    releases = 0;
    header_openings = 0;
    // pd falls just before an edge and comes back within the ramp allowance
    after_edge(0.9);
    pd = 1'b0;
    #(0.1 * PERIOD + 300.0);
    check(!sleep, "header closed while pd is low");
    pd = 1'b1;
    #1 check(sleep, "header open again as pd rises");
    cycles(10);
    check(sleep && releases == 0 && dut.aon.isolate, "controller kept in reset and isolated");
    after_edge(0.3);
    pd = 1'b0;
    first_code("after the interrupted ramp");
    end_case();

    begin_case("cal_held_high_across_wake");
    after_edge(0.3);
    cal = 1'b1;
    wait (busy);
    wait (!busy);
    frames(2);
    check(!busy && calok, "the calibration that cal's edge started did not end");
    good_cc = cc;
    good_trim = trim;
    asleep(0.3);
    after_edge(0.3);
    pd = 1'b0;
    first_code("cal held high");
    frames(3);
    check(!busy, "wake-up with cal high started a calibration");
    cal = 1'b0;
    end_case();

    begin_case("tm_change_while_asleep");
    asleep(0.5);
    tm = 2'b10;
    cycles(4);
    after_edge(0.2);
    pd = 1'b0;
    wait_valid(24, seen);
    check(seen && dout == {good_trim[5:0], good_cc[3:0]},
          $sformatf("first frame after wake read back %0d, expected %0d", dout, {good_trim[5:0], good_cc[3:0]}));
    tm = 2'b00;
    frames(2);
    end_case();

    begin_case("rst_n_while_asleep");
    asleep(0.5);
    releases = 0;
    after_edge(0.4);
    rst_n = 1'b0;
    #50 check(cc == 8 && trim == 32 && !calok && !sleep, "in reset: codes 8 and 32, calok low, header closed");
    cycles(3);
    after_edge(0.4);
    rst_n = 1'b1;
    cycles(10);
    check(sleep && releases == 0 && dut.aon.isolate, "pd high after reset: back asleep without a release");
    after_edge(0.3);
    pd = 1'b0;
    wait_valid(24, seen);
    check(seen && cc == 8 && trim == 32 && !calok, "after reset and wake-up: codes 8 and 32");
    end_case();

    begin_case("power_on_with_pd_high");
    releases = 0;
    valid_count = 0;
    rst_n = 1'b0;
    pd = 1'b1;
    cycles(3);
    after_edge(0.4);
    rst_n = 1'b1;
    cycles(20);
    check(sleep && pda && releases == 0 && valid_count == 0, "power-on with pd high: asleep, controller never released");
    end_case();

    begin_case("domain_order");
    check(order_errors == 0, $sformatf("%0d isolation or header changes out of order", order_errors));
    check(code_errors == 0, $sformatf("%0d cycles with codes at the analog other than the stored ones", code_errors));
    check(unknown_outputs == 0, $sformatf("%0d unknown output bits", unknown_outputs));
    end_case();

    finish_bench();
  end

endmodule
