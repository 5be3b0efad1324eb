funcal code registers: forced code, power-down, wake-up and readback, for codes 13 and 2
.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/2.8e6}
.include pins.inc
.include fine_steps.inc
.include ../spice/funcal_analog.spice
.include funcal_rtl.inc
xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl

* the six levels at each code: 20 to 56 us at code 13, 94 to 130 us at code 2
vinput vin_s 0 pwl(0 {37.5*vref/1024} 26u {37.5*vref/1024} 26.1u {219.5*vref/1024}
+ 32u {219.5*vref/1024} 32.1u {401.5*vref/1024} 38u {401.5*vref/1024} 38.1u {603.5*vref/1024}
+ 44u {603.5*vref/1024} 44.1u {805.5*vref/1024} 50u {805.5*vref/1024} 50.1u {987.5*vref/1024}
+ 73u {987.5*vref/1024} 73.1u {37.5*vref/1024} 100u {37.5*vref/1024} 100.1u {219.5*vref/1024}
+ 106u {219.5*vref/1024} 106.1u {401.5*vref/1024} 112u {401.5*vref/1024} 112.1u {603.5*vref/1024}
+ 118u {603.5*vref/1024} 118.1u {805.5*vref/1024} 124u {805.5*vref/1024} 124.1u {987.5*vref/1024})

* forced code, normal from the end of the levels, readback set while powered down
vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})
vpd pd_s 0 pwl(0 0 57u 0 57.002u {vdd} 60u {vdd} 60.002u 0 131u 0 131.002u {vdd} 134u {vdd} 134.002u 0)
vcal cal_s 0 0
vtm0 tm0_s 0 pwl(0 {vdd} 56u {vdd} 56.002u 0 73u 0 73.002u {vdd} 130u {vdd} 130.002u 0)
vtm1 tm1_s 0 pwl(0 0 58u 0 58.002u {vdd} 73u {vdd} 73.002u 0 132u 0 132.002u {vdd})
vtc0 tc0_s 0 pwl(0 {vdd} 73u {vdd} 73.002u 0)
vtc1 tc1_s 0 pwl(0 0 73u 0 73.002u {vdd})
vtc2 tc2_s 0 pwl(0 {vdd} 73u {vdd} 73.002u 0)
vtc3 tc3_s 0 pwl(0 {vdd} 73u {vdd} 73.002u 0)

.control
set wr_singlescale
set wr_vecnames
save v(vin_s) v(xdut.rstp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 149u
wrdata memory.txt v(vin_s) v(xdut.rstp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
