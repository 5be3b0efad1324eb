* supplies, references, input source, pin drivers and pin loads around the macro
vsupply vdd 0 {vdd}
vpinsupply vpins 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 50
vcmsrc vcm_s 0 {vcm}
rcm vcm_s vcm 50
rsource vin_s vin 1k

* clock and pins through kit buffers
vclock clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
xbclk clk_s 0 0 vpins vpins clk sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vpins vpins rst_n sky130_fd_sc_hd__buf_1
xbpd pd_s 0 0 vpins vpins pd sky130_fd_sc_hd__buf_1
xbcal cal_s 0 0 vpins vpins cal sky130_fd_sc_hd__buf_1
xbtm0 tm0_s 0 0 vpins vpins tm0 sky130_fd_sc_hd__buf_1
xbtm1 tm1_s 0 0 vpins vpins tm1 sky130_fd_sc_hd__buf_1
xbtc0 tc0_s 0 0 vpins vpins tcode0 sky130_fd_sc_hd__buf_1
xbtc1 tc1_s 0 0 vpins vpins tcode1 sky130_fd_sc_hd__buf_1
xbtc2 tc2_s 0 0 vpins vpins tcode2 sky130_fd_sc_hd__buf_1
xbtc3 tc3_s 0 0 vpins vpins tcode3 sky130_fd_sc_hd__buf_1

* output pins into a tester's load
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f
cdout8 dout8 0 5f
cdout9 dout9 0 5f
cvalid valid 0 5f
cbusy busy 0 5f
ccalok calok 0 5f
