funcal one transistor-level conversion
.param vdd=1.8 vref=1.2 vcm=0.6 tcode=8 vin=0.4
.param tclk={1/2.8e6}
.include pins.inc
.include ../spice/funcal_analog.spice
.include funcal_rtl.inc
xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl

vinput vin_s 0 {vin}
vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})
vpd pd_s 0 0
vcal cal_s 0 0
vtm0 tm0_s 0 {vdd}
vtm1 tm1_s 0 0
vtc0 tc0_s 0 {vdd*(tcode-2*floor(tcode/2))}
vtc1 tc1_s 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vtc2 tc2_s 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
vtc3 tc3_s 0 {vdd*floor(tcode/8)}

.control
set wr_singlescale
set wr_vecnames
tran 2n 22u
wrdata conv.txt v(vin_s) v(xdut.rstp) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
