funcal test modes: six dc levels in one mode, then readback
.param vdd=1.8 vref=1.2 vcm=0.6 tmode=1 tcode=13
.param tclk={1/2.8e6}
.param tm0_level={vdd*(tmode-2*floor(tmode/2))} tm1_level={vdd*floor(tmode/2)}
.include pins.inc
.include ../spice/funcal_analog.spice
.include funcal_rtl.inc
xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl

* the dc bench's six levels, 6 us each from 20 us, after a forced code has been taken
vinput vin_s 0 pwl(0 {37.5*vref/1024} 26u {37.5*vref/1024} 26.1u {219.5*vref/1024}
+ 32u {219.5*vref/1024} 32.1u {401.5*vref/1024} 38u {401.5*vref/1024} 38.1u {603.5*vref/1024}
+ 44u {603.5*vref/1024} 44.1u {805.5*vref/1024} 50u {805.5*vref/1024} 50.1u {987.5*vref/1024})

* tm from reset, readback from 56 us
vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})
vpd pd_s 0 0
vcal cal_s 0 0
vtm0 tm0_s 0 pwl(0 {tm0_level} 56u {tm0_level} 56.002u 0)
vtm1 tm1_s 0 pwl(0 {tm1_level} 56u {tm1_level} 56.002u {vdd})
vtc0 tc0_s 0 {vdd*(tcode-2*floor(tcode/2))}
vtc1 tc1_s 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vtc2 tc2_s 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
vtc3 tc3_s 0 {vdd*floor(tcode/8)}

.control
set wr_singlescale
set wr_vecnames
save v(vin_s) v(xdut.rstp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 2n 68u
wrdata tm.txt v(vin_s) v(xdut.rstp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
