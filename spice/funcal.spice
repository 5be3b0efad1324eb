* funcal macro: analog core, always-on logic and power switch on vdd, the controller on the switched vddc
.subckt funcal vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd vss
xctrl clk ctrl_reset_n ctrl_reset_late_n sleep_request cal_request tm_sync0 tm_sync1 tcode0 tcode1 tcode2 tcode3 cmp
+ stored_cc0 stored_cc1 stored_cc2 stored_cc3 stored_trim0 stored_trim1 stored_trim2 stored_trim3 stored_trim4 stored_trim5
+ ctrl_dout0 ctrl_dout1 ctrl_dout2 ctrl_dout3 ctrl_dout4 ctrl_dout5 ctrl_dout6 ctrl_dout7 ctrl_dout8 ctrl_dout9 ctrl_valid ctrl_busy ctrl_smp ctrl_rstp ctrl_rstx ctrl_dm0 ctrl_dm1 ctrl_dm2 ctrl_dm3 ctrl_dm4 ctrl_dl0 ctrl_dl1 ctrl_dl2 ctrl_dl3 ctrl_dl4 ctrl_dl5 ctrl_cc0 ctrl_cc1 ctrl_cc2 ctrl_cc3 ctrl_trim0 ctrl_trim1 ctrl_trim2 ctrl_trim3 ctrl_trim4 ctrl_trim5 ctrl_clk_cmp ctrl_store ctrl_calok ctrl_parked
+ vddc vss funcal_ctrl_gates
xaon clk rst_n pd cal tm0 tm1
+ ctrl_dout0 ctrl_dout1 ctrl_dout2 ctrl_dout3 ctrl_dout4 ctrl_dout5 ctrl_dout6 ctrl_dout7 ctrl_dout8 ctrl_dout9 ctrl_valid ctrl_busy ctrl_smp ctrl_rstp ctrl_rstx ctrl_dm0 ctrl_dm1 ctrl_dm2 ctrl_dm3 ctrl_dm4 ctrl_dl0 ctrl_dl1 ctrl_dl2 ctrl_dl3 ctrl_dl4 ctrl_dl5 ctrl_cc0 ctrl_cc1 ctrl_cc2 ctrl_cc3 ctrl_trim0 ctrl_trim1 ctrl_trim2 ctrl_trim3 ctrl_trim4 ctrl_trim5 ctrl_clk_cmp ctrl_store ctrl_calok ctrl_parked
+ ctrl_reset_n ctrl_reset_late_n sleep_request cal_request tm_sync0 tm_sync1 stored_cc0 stored_cc1 stored_cc2 stored_cc3 stored_trim0 stored_trim1 stored_trim2 stored_trim3 stored_trim4 stored_trim5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok
+ smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5 cc0 cc1 cc2 cc3 trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda sleep vdd vss funcal_aon_gates
xswitch sleep vddc vdd vss funcal_switch
xanalog vin vref vcm cmp smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5
+ cc0 cc1 cc2 cc3 trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda vdd vss funcal_analog
.ends
