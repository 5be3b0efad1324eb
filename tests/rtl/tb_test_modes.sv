`timescale 1ns / 1ps

module tb_test_modes;

  parameter int REPEATS = 15;

  `include "harness.svh"

  integer length;
  integer good_cc;
  integer good_trim;
  integer valid_count;
  integer code;
  integer misplaced_changes = 0;
  bit seen;

  // outside calibration the cc code may move only at the start of the guard cycle
  always @(cc)
    if (!busy && rst_n && dut.ctrl.phase == 2'd0 && dut.ctrl.cycle != 4'd13) misplaced_changes++;

  always @(posedge valid) valid_count++;

  task automatic frames(input integer count);
    cycles(14 * count);
  endtask

  initial begin
    start();
    analog.cp1 = 1.0;
    analog.offset = 3.3e-3;
    calibrate(length);
    good_cc = cc;
    good_trim = trim;
    tcode = 4'd13;

    begin_case("skewed_change_00_to_11");
    check(calok && good_cc != 13, "reference calibration");
    // 01 from cycle 10 for 24 cycles: seen at two frame boundaries, gone before the next guard
    wait_valid(20, seen);
    cycles(12);
    #(0.3 * PERIOD) tm = 2'b01;
    cycles(24);
    tm = 2'b11;
    frames(4);
    check(cc == good_cc && dut.aon.stored_cc == good_cc && calok,
          $sformatf("cc %0d after a short pass through 01 (was %0d)", cc, good_cc));
    end_case();

    begin_case("comparator_only");
    analog.vin = 0.7;
    convert(0.7, code);
    check(code == 1, $sformatf("vin 0.7 V above threshold gave %0d", code));
    convert(0.5, code);
    check(code == 0, $sformatf("vin 0.5 V below threshold gave %0d", code));
    convert(0.61, code);
    check(code == 1, $sformatf("vin 0.61 V gave %0d", code));
    convert(0.59, code);
    check(code == 0, $sformatf("vin 0.59 V gave %0d", code));
    end_case();

    begin_case("readback");
    tm = 2'b10;
    frames(3);
    valid_count = 0;
    frames(5);
    check(valid_count == 5, $sformatf("%0d valid pulses in 5 frames", valid_count));
    wait_valid(20, seen);
    check(dout == {good_trim[5:0], good_cc[3:0]},
          $sformatf("readback %b, expected trim %0d and cc %0d", dout, good_trim, good_cc));
    end_case();

    begin_case("forced_code");
    tm = 2'b00;
    frames(2);
    wait_valid(20, seen);
    cycles(5);
    tm = 2'b01;
    tcode = 4'd13;
    frames(1);
    check(cc == good_cc && calok, "forced code loaded after one frame");
    frames(2);
    check(cc == 13 && dut.aon.stored_cc == 13 && !calok, $sformatf("forced code: cc %0d, calok %b", cc, calok));
    // a mid-frame change of tcode reaches cc only in the guard cycle
    after_edge(0.5);
    tcode = 4'd2;
    frames(2);
    check(cc == 2, $sformatf("forced code follows tcode: cc %0d", cc));
    tm = 2'b10;
    frames(2);
    wait_valid(20, seen);
    check(dout[3:0] == 4'd2, $sformatf("readback of forced code %0d", dout[3:0]));
    tm = 2'b00;
    frames(2);
    check(cc == 2 && !calok, "forced code kept in normal mode");
    end_case();

    begin_case("cc_changes_only_in_guard");
    check(misplaced_changes == 0, $sformatf("%0d cc changes outside the guard cycle", misplaced_changes));
    end_case();

    begin_case("test_mode_change_aborts_search");
    calibrate(length);
    good_cc = cc;
    good_trim = trim;
    check(calok, "reference calibration");
    analog.cp1 = 0.3;
    // once in the cc search, once in the rounding sets
    for (int i = 0; i < 2; i++) begin
      pulse_cal();
      wait (busy);
      #((i == 0 ? 20.0 : 42.0) * REPEATS * PERIOD);
      check(dut.ctrl.rounding == (i == 1), $sformatf("rounding %b at the abort", dut.ctrl.rounding));
      tm = 2'b10;
      cycles(6);
      check(!busy && calok && cc == good_cc && trim == good_trim,
            $sformatf("after abort: busy %b, calok %b, cc %0d, trim %0d", busy, calok, cc, trim));
      tm = 2'b00;
      frames(3);
      check(!busy && cc == good_cc, "no search after the abort");
    end
    end_case();

    begin_case("cal_ignored_outside_normal_mode");
    tm = 2'b11;
    frames(1);
    pulse_cal();
    frames(3);
    check(!busy, "calibration started in comparator-only mode");
    tm = 2'b00;
    frames(3);
    check(!busy, "request outside normal mode kept");
    end_case();

    finish_bench();
  end

endmodule
