* funcal with its controller as rtl through d_cosim, for the transistor benches
* the controller is built with one repeat a decision, because a transient has no noise and every repeat decides alike
.model funcal_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/funcal_ctrl"]
.model funcal_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model funcal_to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)

.subckt funcal_rtl vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd vss
abin [clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3 cmp]
+ [clk_d rst_n_d pd_d cal_d tm0_d tm1_d tcode0_d tcode1_d tcode2_d tcode3_d cmp_d] funcal_to_logic
* d_cosim lists each vector from its top bit down
actrl [cmp_d tcode3_d tcode2_d tcode1_d tcode0_d tm1_d tm0_d cal_d pd_d rst_n_d clk_d]
+ [pda_d clk_cmp_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cc3_d cc2_d cc1_d
+ cc0_d dl5_d dl4_d dl3_d dl2_d dl1_d dl0_d dm4_d dm3_d dm2_d dm1_d
+ dm0_d rstx_d rstp_d smp_d calok_d busy_d valid_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] funcal_ctrl_rtl
about [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d valid_d busy_d calok_d
+ smp_d rstp_d rstx_d dm0_d dm1_d dm2_d dm3_d dm4_d dl0_d dl1_d dl2_d dl3_d dl4_d dl5_d cc0_d cc1_d cc2_d cc3_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d clk_cmp_d pda_d]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok
+ smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5 cc0 cc1 cc2 cc3
+ trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda] funcal_to_analog
xanalog vin vref vcm cmp smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5
+ cc0 cc1 cc2 cc3 trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda vdd vss funcal_analog
.ends
