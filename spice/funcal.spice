* funcal macro: analog core and the synthesised controller
.subckt funcal vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd vss
xctrl clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3 cmp
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok
+ smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5 cc0 cc1 cc2 cc3
+ trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda vdd vss funcal_ctrl_gates
xanalog vin vref vcm cmp smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5
+ cc0 cc1 cc2 cc3 trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda vdd vss funcal_analog
.ends
