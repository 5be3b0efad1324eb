`timescale 1ns / 1ps

module tb_power_down;

  parameter int REPEATS = 15;

  `include "harness.svh"

  integer length;
  integer gated_edges;
  integer compare_edges;
  integer good_cc;
  integer good_trim;
  bit seen;
  realtime release_time;
  realtime first_valid;
  // points of a search at R = 15 (about 257 us), scaled to the bench's R so that each falls in the same step
  real delays_us[0:5] = '{3.0, 20.0, 60.0, 150.0, 190.0, 230.0};
  real delay_us;
  real alignments[0:2] = '{0.02, 0.5, 0.98};

  // the controller's edges count only while its rail is up, the always-on logic's always
  always @(posedge dut.ctrl.gclk) if (!rail_off) gated_edges++;
  always @(posedge dut.aon.logic_part.gclk) gated_edges++;
  always @(posedge dut.aon.logic_part.gclk_fall) gated_edges++;
  always @(posedge clk_cmp) compare_edges++;

  // power-down from a rising edge plus a fraction of a period, held for the given time
  task automatic power_down(input real fraction, input real hold_us);
    after_edge(fraction);
    pd = 1'b1;
    cycles(10);
    gated_edges = 0;
    compare_edges = 0;
    check(pda && !clk_cmp && rstp && rstx && !smp && dm == 0 && dl == 0 && !busy,
          "power-down state: pda, resets high, plates low, comparator clock stopped");
    check(sleep && rail_off, "header open and controller rail off");
    #(hold_us * 1000.0 - 10 * PERIOD);
    check(gated_edges == 0, $sformatf("%0d register clock edges in power-down", gated_edges));
    check(compare_edges == 0, $sformatf("%0d comparator clock edges in power-down", compare_edges));
  endtask

  task automatic power_up(input real fraction);
    after_edge(fraction);
    pd = 1'b0;
    release_time = $realtime;
    wait_valid(40, seen);
    first_valid = $realtime - 1;
    check(seen, "no valid after release");
  endtask

  initial begin
    start();
    clear_x_order();
    analog.cp1 = 1.0;
    analog.offset = 3.3e-3;
    calibrate(length);
    good_cc = cc;
    good_trim = trim;

    begin_case("power_down_20us_into_search");
    analog.cp1 = 0.3;
    analog.offset = -4.0e-3;
    pulse_cal();
    wait (busy);
    #20000;
    check(busy, "search still running before power-down");
    power_down(0.3, 20.0);
    check(!busy && calok && cc == good_cc && trim == good_trim, "codes kept, calok unchanged, busy low");
    power_up(0.02);
    check(!busy && calok && cc == good_cc && trim == good_trim, "after wake: codes kept");
    cycles(4 * 14);
    check(!busy, "wake-up started a calibration");
    end_case();

    begin_case("power_down_at_any_point_of_search");
    // the last delay falls in the rounding sets after both searches
    for (int i = 0; i < 6; i++) begin
      pulse_cal();
      wait (busy);
      delay_us = delays_us[i] * REPEATS / 15.0;
      #(delay_us * 1000.0);
      check(busy, $sformatf("search still running %0.1f us in", delay_us));
      power_down(0.7, 5.0);
      check(!busy && calok && cc == good_cc && trim == good_trim,
            $sformatf("power-down %0.1f us into search: codes kept", delay_us));
      power_up(0.5);
      cycles(2 * 14);
      check(!busy && calok && cc == good_cc && trim == good_trim,
            $sformatf("power-down %0.1f us into search: no recalibration", delay_us));
    end
    end_case();

    begin_case("first_valid_after_release");
    for (int i = 0; i < 3; i++) begin
      power_down(0.4, 8.0);
      power_up(alignments[i]);
      $display("release %0.2f period after an edge: first valid %0.3f us later", alignments[i],
               (first_valid - release_time) / 1000.0);
      // the synchroniser ends at the second falling edge and the controller starts two rising edges
      // later, so valid comes 14.5 to 15 periods after the release
      check(first_valid - release_time > 14 * PERIOD && first_valid - release_time <= 15 * PERIOD + 10,
            $sformatf("first valid %0.3f us after release", (first_valid - release_time) / 1000.0));
      if (alignments[i] == 0.5)
        check(first_valid - release_time >= 5100 && first_valid - release_time <= 5400,
              "mid-period release outside 5.1 to 5.4 us");
    end
    end_case();

    begin_case("first_conversion_after_wake");
    analog.cp1 = 1.0;
    analog.offset = 3.3e-3;
    analog.vin = (603 + 0.5) * analog.vref / 1024.0;
    power_down(0.4, 20.0);
    power_up(0.02);
    check(dout >= 601 && dout <= 605, $sformatf("first code after wake %0d, near 603", dout));
    end_case();

    begin_case("cal_during_power_down");
    analog.cp1 = 0.3;
    analog.offset = -4.0e-3;
    power_down(0.5, 4.0);
    pulse_cal();
    cycles(20);
    check(!busy, "calibration started in power-down");
    power_up(0.3);
    check(!busy, "calibration started before the first frame boundary");
    length = 0;
    while (!busy && length < 40) begin
      cycles(1);
      length++;
    end
    check(busy, "held request did not start");
    while (busy) cycles(1);
    cycles(2);
    check(calok && absolute(cc - ideal_cc(analog.cp1)) <= 1.0 && absolute(trim - ideal_trim(analog.offset)) <= 1.0,
          $sformatf("held calibration gave cc %0d, trim %0d", cc, trim));
    end_case();

    // covers entry in every phase that the cases above reach
    begin_case("x_reset_after_plates_return_at_entry");
    check_x_order(10);
    end_case();

    finish_bench();
  end

endmodule
