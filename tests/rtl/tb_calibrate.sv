`timescale 1ns / 1ps

module tb_calibrate;

  parameter int REPEATS = 15;

  `include "harness.svh"

  real parasitics[0:5] = '{1.0, 1.0, 1.0, 1.0, 0.3, 2.2};
  real offsets[0:5] = '{0.0, -6.2e-3, 3.3e-3, 11.7e-3, -2.0e-3, 7.4e-3};
  real edges[0:1] = '{7.8, 7.2};
  integer length;
  integer code;
  integer expected;
  integer busy_x_resets = 0;

  always @(posedge rstx) if (busy) busy_x_resets++;

  initial begin
    // majority voting is exercised with noise only when there are repeats
    analog.noise = REPEATS > 1 ? 0.1e-3 : 0.0;
    start();
    clear_x_order();

    for (int i = 0; i < 6; i++) begin
      begin_case($sformatf("calibration_cp1_%0.1f_offset_%0.1fmV", parasitics[i], offsets[i] * 1e3));
      analog.cp1 = parasitics[i];
      analog.offset = offsets[i];
      calibrate(length);
      check(calok, "calok did not rise");
      check(absolute(cc - ideal_cc(parasitics[i])) <= 1.0,
            $sformatf("cc %0d, ideal %0.2f", cc, ideal_cc(parasitics[i])));
      check(absolute(trim - ideal_trim(offsets[i])) <= 1.0,
            $sformatf("trim %0d, ideal %0.2f", trim, ideal_trim(offsets[i])));
      check(length >= 48 * REPEATS && length <= 48 * REPEATS + 8,
            $sformatf("busy for %0d cycles, expected 48 R to 48 R + 8", length));
      $display("cp1 %0.2f C, offset %0.2f mV: cc %0d (ideal %0.2f), trim %0d (ideal %0.2f), busy %0d cycles",
               parasitics[i], offsets[i] * 1e3, cc, ideal_cc(parasitics[i]), trim,
               ideal_trim(offsets[i]), length);
      end_case();
    end

    // x is reset after every trim decision but the last, once in each comparison of polarity a,
    // never in polarity b, and once in the guard cycle that ends the calibration with busy still high
    begin_case("x_reset_after_plates_return");
    check_x_order(6 * 12 * REPEATS);
    check(busy_x_resets == 6 * 12 * REPEATS,
          $sformatf("%0d x resets while busy, %0d expected", busy_x_resets, 6 * 12 * REPEATS));
    end_case();

    begin_case("conversion_after_calibration");
    expected = 603;
    convert((expected + 0.5) * analog.vref / 1024.0, code);
    check(code >= expected - 1 && code <= expected + 1, $sformatf("code %0d, expected %0d", code, expected));
    end_case();

    // the noise decides the rounding; with one repeat and no noise the count ties and the mean stays
    begin_case("cc_rounds_to_nearest");
    for (int i = 0; i < 2; i++) begin
      analog.cp1 = 31.0 * analog.bridge - 32.0 - edges[i] / 4.0;
      analog.offset = 3.3e-3;
      calibrate(length);
      expected = REPEATS > 1 ? $rtoi(edges[i] + 0.5) : 7;
      check(calok && cc == expected, $sformatf("edge at %0.2f: cc %0d, calok %b, expected %0d", edges[i], cc,
                                               calok, expected));
      $display("edge at %0.2f: cc %0d, trim %0d, busy %0d cycles", edges[i], cc, trim, length);
    end
    end_case();

    finish_bench();
  end

endmodule
