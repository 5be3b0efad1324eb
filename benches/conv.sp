funcal whole-circuit conversions, forced calibration code
.param vdd=1.8 vref=1.2 vcm=0.6 tcode=8
.param tclk={1/2.8e6}
.param vin_a={341.5*1.2/1024} vin_b={682.5*1.2/1024} t_switch=21u
.include pins.inc
.include fine_steps.inc
.include ../spice/funcal_analog.spice
.include funcal_rtl.inc
xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl

vinput vin_s 0 pwl(0 {vin_a} {t_switch} {vin_a} {t_switch+100n} {vin_b})

* reset, then tm = 01 so that tcode is loaded in a guard cycle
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
tran 1n 32u
wrdata conv.txt v(vin_s) v(xdut.rstp) v(xdut.xanalog.x) v(xdut.xanalog.p) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
