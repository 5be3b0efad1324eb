`timescale 1ns / 1ps

module tb_convert;

  parameter int REPEATS = 15;

  `include "harness.svh"

  integer code;
  integer codes[0:9] = '{0, 1, 37, 219, 341, 511, 512, 682, 987, 1023};
  realtime valid_time[0:2];

  initial begin
    // cc = 8 is exact for this parasitic
    analog.cp1 = 0.875;
    start();

    begin_case("ideal_codes");
    for (int i = 0; i < 10; i++) begin
      convert((codes[i] + 0.5) * analog.vref / 1024.0, code);
      check(code == codes[i], $sformatf("input at code %0d gave %0d", codes[i], code));
    end
    convert(0.0, code);
    check(code == 0, $sformatf("0 V gave %0d", code));
    convert(analog.vref, code);
    check(code == 1023, $sformatf("vref gave %0d", code));
    end_case();

    begin_case("frame_timing");
    analog.vin = 0.5;
    @(posedge valid);
    valid_time[0] = $realtime;
    #20 check(valid && !rstp && !rstx, "cycle 12 rising: valid, resets low");
    @(negedge clk) #5 check(rstp && !rstx, "rstp rises at the falling edge of cycle 12, x floats");
    @(posedge clk) #5 check(!valid && dm == 0 && dl == 0 && !smp && !rstx, "guard: plates low, x floats");
    @(negedge clk) #5 check(rstp && rstx, "rstx rises at the falling edge of the guard cycle");
    @(posedge clk) #5 check(smp && rstp && rstx && dm == 0 && dl == 0, "cycle 0: sampling, resets high");
    @(posedge clk) #5 check(smp && rstp && rstx, "cycle 1: sampling, resets high");
    @(negedge clk) #5 check(!rstp && !rstx && smp, "resets fall at the falling edge of cycle 1");
    #(PERIOD / 2.0 - 20) check(clk_cmp, "comparator clock high while clk is low");
    @(posedge clk) #5 check(!smp && dm == 5'b10000 && dl == 0 && !clk_cmp, "cycle 2: bit 9 tried");
    @(posedge valid);
    valid_time[1] = $realtime;
    @(posedge valid);
    valid_time[2] = $realtime;
    check(absolute(valid_time[1] - valid_time[0] - 14 * PERIOD) < 1.0, "valid period is 14 cycles");
    check(absolute(valid_time[2] - valid_time[1] - 14 * PERIOD) < 1.0, "valid period is 14 cycles");
    check(!busy && !calok && cc == 8 && trim == 32 && !pda, "idle outputs after reset");
    end_case();

    begin_case("x_reset_after_plates_return");
    clear_x_order();
    for (int i = 6; i < 10; i++) convert((codes[i] + 0.5) * analog.vref / 1024.0, code);
    check_x_order(6);
    end_case();

    finish_bench();
  end

endmodule
