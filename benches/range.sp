funcal inputs 50 mv outside the range, each followed by one inside it
.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/2.8e6}
.include pins.inc
.include fine_steps.inc
.include ../spice/funcal_analog.spice
.include funcal_rtl.inc
xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl

* -50 mv, code 603, vref + 50 mv, code 219; 6 us a level, so one sampling instant always lands inside
vinput vin_s 0 pwl(0 -0.05 8u -0.05 8.1u {603.5*vref/1024} 14u {603.5*vref/1024} 14.1u {vref+0.05}
+ 20u {vref+0.05} 20.1u {219.5*vref/1024})

* normal mode at the reset code
vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})
vpd pd_s 0 0
vcal cal_s 0 0
vtm0 tm0_s 0 0
vtm1 tm1_s 0 0
vtc0 tc0_s 0 0
vtc1 tc1_s 0 0
vtc2 tc2_s 0 0
vtc3 tc3_s 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vin_s) v(xdut.rstp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 27.5u
wrdata range.txt v(vin_s) v(xdut.rstp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
