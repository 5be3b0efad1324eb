funcal whole-circuit conversions: inputs beyond the range, two levels at a forced code, and forced codes kept through power-down
.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/2.8e6}
.param vin_a={341.5*vref/1024} vin_b={682.5*vref/1024}
.param t_force_a={77*tclk} t_sleep_a={87*tclk} t_wake_a={94.05*tclk} t_force_b={103*tclk}
+ t_sleep_b={139*tclk} t_wake_b={146.05*tclk}
.include pins.inc
.include ../spice/funcal_analog.spice
.include funcal_rtl.inc
xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl

* one level a frame, each set in the middle of the frame before: -50 mv, code 603, vref + 50 mv and
* code 219 in frames 1 to 4, then vin_a and vin_b in frames 5 and 6
vinput vin_s 0 pwl(0 -0.05 {12*tclk} -0.05 {12*tclk+100n} {603.5*vref/1024} {26*tclk} {603.5*vref/1024}
+ {26*tclk+100n} {vref+0.05} {40*tclk} {vref+0.05} {40*tclk+100n} {219.5*vref/1024}
+ {54*tclk} {219.5*vref/1024} {54*tclk+100n} {vin_a} {68*tclk} {vin_a} {68*tclk+100n} {vin_b})

* code 8 is forced from reset and taken in the guard cycle of frame 3, so frames 4 to 6 convert with it.
* code 13 is set after frame 6 samples and is taken in its guard cycle; readback is set with power-down,
* because the mode registers stop with the clock, so the first frame after wake-up reads back. code 2 is
* set during that frame and taken two frame boundaries later, then kept through a second power-down
vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})
vpd pd_s 0 pwl(0 0 {t_sleep_a} 0 {t_sleep_a+2n} {vdd} {t_wake_a} {vdd} {t_wake_a+2n} 0
+ {t_sleep_b} 0 {t_sleep_b+2n} {vdd} {t_wake_b} {vdd} {t_wake_b+2n} 0)
vcal cal_s 0 0
vtm0 tm0_s 0 pwl(0 {vdd} {t_sleep_a} {vdd} {t_sleep_a+2n} 0 {t_force_b} 0 {t_force_b+2n} {vdd}
+ {t_sleep_b} {vdd} {t_sleep_b+2n} 0)
vtm1 tm1_s 0 pwl(0 0 {t_sleep_a} 0 {t_sleep_a+2n} {vdd} {t_force_b} {vdd} {t_force_b+2n} 0
+ {t_sleep_b} 0 {t_sleep_b+2n} {vdd})
vtc0 tc0_s 0 pwl(0 0 {t_force_a} 0 {t_force_a+2n} {vdd} {t_force_b} {vdd} {t_force_b+2n} 0)
vtc1 tc1_s 0 pwl(0 0 {t_force_b} 0 {t_force_b+2n} {vdd})
vtc2 tc2_s 0 pwl(0 0 {t_force_a} 0 {t_force_a+2n} {vdd} {t_force_b} {vdd} {t_force_b+2n} 0)
vtc3 tc3_s 0 pwl(0 {vdd} {t_force_b} {vdd} {t_force_b+2n} 0)

.control
set wr_singlescale
set wr_vecnames
save v(vin_s) v(xdut.rstp) v(xdut.xanalog.x) v(xdut.xanalog.p) v(pd) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 2n 58.4u
wrdata conv.txt v(vin_s) v(xdut.rstp) v(xdut.xanalog.x) v(xdut.xanalog.p) v(pd) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
