`timescale 1ns / 1ps

module tb_search_faults;

  parameter int REPEATS = 15;

  `include "harness.svh"

  integer length;
  integer good_cc;
  integer good_trim;
  bit seen;

  task automatic good_calibration;
    analog.stuck = -1;
    analog.cp1 = 0.3;
    analog.offset = 3.3e-3;
    calibrate(length);
    good_cc = cc;
    good_trim = trim;
    check(calok && good_cc != 8 && good_trim != 32, "reference calibration");
  endtask

  initial begin
    start();

    begin_case("reset_during_search");
    good_calibration();
    pulse_cal();
    wait (busy);
    #(10.0 * REPEATS * PERIOD);
    check(busy, "search still running");
    after_edge(0.6);
    rst_n = 1'b0;
    #50 check(cc == 8 && trim == 32 && !calok && !busy && dout == 0 && !valid,
              $sformatf("in reset: cc %0d, trim %0d, calok %b, busy %b", cc, trim, calok, busy));
    check(rstp && rstx && dm == 0 && dl == 0, "in reset: resets high, plates low");
    cycles(2);
    after_edge(0.4);
    rst_n = 1'b1;
    wait_valid(20, seen);
    check(seen, "no conversion after reset release");
    cycles(3 * 14);
    check(cc == 8 && trim == 32 && !calok && !busy, "after reset: default codes, no search");
    end_case();

    begin_case("comparator_stuck_low");
    good_calibration();
    analog.stuck = 0;
    calibrate(length);
    check(!calok && cc == good_cc && trim == good_trim,
          $sformatf("stuck low: calok %b, cc %0d (was %0d), trim %0d (was %0d)", calok, cc, good_cc, trim, good_trim));
    end_case();

    begin_case("comparator_stuck_high");
    good_calibration();
    analog.stuck = 1;
    calibrate(length);
    check(!calok && cc == good_cc && trim == good_trim,
          $sformatf("stuck high: calok %b, cc %0d (was %0d), trim %0d (was %0d)", calok, cc, good_cc, trim, good_trim));
    end_case();

    begin_case("cc_search_without_edge");
    good_calibration();
    // far beyond the cc range: trim finds its edge, both cc searches pin at one end
    analog.stuck = -1;
    analog.cp1 = 6.0;
    calibrate(length);
    check(!calok && cc == good_cc && trim == good_trim,
          $sformatf("cp1 out of range: calok %b, cc %0d, trim %0d", calok, cc, trim));
    // both searches pinned at the top code skip the rounding sets
    good_calibration();
    analog.bridge = 1.2;
    calibrate(length);
    check(!calok && cc == good_cc && trim == good_trim,
          $sformatf("edge above the top code: calok %b, cc %0d, trim %0d", calok, cc, trim));
    check(length >= 36 * REPEATS && length <= 36 * REPEATS + 8,
          $sformatf("edge above the top code: busy for %0d cycles, expected 36 R to 36 R + 8", length));
    analog.bridge = 1.125;
    end_case();

    analog.stuck = -1;
    finish_bench();
  end

endmodule
