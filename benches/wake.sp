funcal wake-up from power-down
.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/2.8e6}
.param t_pd={17*tclk} t_release={t_pd+56.5*tclk+5n}
.include pins.inc
.include ../spice/funcal_analog.spice
.include funcal_rtl_cells.inc
xdut vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd 0 funcal_rtl

* mid-range input, code 603, converted in the first frame before power-down
vinput vin_s 0 {603.5*1.2/1024}
vrst rst_s 0 pwl(0 0 1u 0 1.002u {vdd})
* release just after a rising clock edge, the worst alignment
vpd pd_s 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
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
save v(vin_s) v(xdut.rstp) v(pd) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 2n 34u
wrdata wake.txt v(vin_s) v(xdut.rstp) v(pd) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
