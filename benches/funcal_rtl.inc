* funcal with its controller and always-on logic as rtl through d_cosim, isolation included, for the
* transistor benches that never switch the controller off or read no figure of its isolation
* the controller is built with one repeat a decision, because a transient has no noise and every repeat decides alike
.option klu
.model funcal_digital_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/funcal_digital"]
.model funcal_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model funcal_to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)

* fine time steps while the comparator decides
* the latch regenerates within 2 ns of its clock; at a 1 ns maximum step its decision on a sub-mv input came
* from the integration error. a 40 ps pulse at each rising comparator clock runs down a chain of 80 ps delays,
* and each bridge ramp of 40 ps puts breakpoints on a 40 ps grid for 2.8 ns there alone
.model fine_late d_inverter(rise_delay=40p fall_delay=40p input_load=0)
.model fine_edge d_and(rise_delay=1p fall_delay=1p input_load=0)
.model fine_stage d_buffer(rise_delay=80p fall_delay=80p input_load=0)
.model fine_ramp dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=40p t_fall=40p)

.subckt funcal_rtl vin vref vcm clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok vdd vss
abin [clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3 cmp]
+ [clk_d rst_n_d pd_d cal_d tm0_d tm1_d tcode0_d tcode1_d tcode2_d tcode3_d cmp_d] funcal_to_logic
* d_cosim lists each vector from its top bit down
actrl [cmp_d tcode3_d tcode2_d tcode1_d tcode0_d tm1_d tm0_d cal_d pd_d rst_n_d clk_d]
+ [sleep_d pda_d clk_cmp_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cc3_d cc2_d cc1_d
+ cc0_d dl5_d dl4_d dl3_d dl2_d dl1_d dl0_d dm4_d dm3_d dm2_d dm1_d
+ dm0_d rstx_d rstp_d smp_d calok_d busy_d valid_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] funcal_digital_rtl
about [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d valid_d busy_d calok_d
+ smp_d rstp_d rstx_d dm0_d dm1_d dm2_d dm3_d dm4_d dl0_d dl1_d dl2_d dl3_d dl4_d dl5_d cc0_d cc1_d cc2_d cc3_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d clk_cmp_d pda_d sleep_d]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid busy calok
+ smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5 cc0 cc1 cc2 cc3
+ trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda sleep] funcal_to_analog
afinelate clk_cmp_d fine_n fine_late
afineedge [clk_cmp_d fine_n] fine0 fine_edge
afine1 fine0 fine1 fine_stage
afine2 fine1 fine2 fine_stage
afine3 fine2 fine3 fine_stage
afine4 fine3 fine4 fine_stage
afine5 fine4 fine5 fine_stage
afine6 fine5 fine6 fine_stage
afine7 fine6 fine7 fine_stage
afine8 fine7 fine8 fine_stage
afine9 fine8 fine9 fine_stage
afine10 fine9 fine10 fine_stage
afine11 fine10 fine11 fine_stage
afine12 fine11 fine12 fine_stage
afine13 fine12 fine13 fine_stage
afine14 fine13 fine14 fine_stage
afine15 fine14 fine15 fine_stage
afine16 fine15 fine16 fine_stage
afine17 fine16 fine17 fine_stage
afine18 fine17 fine18 fine_stage
afine19 fine18 fine19 fine_stage
afine20 fine19 fine20 fine_stage
afine21 fine20 fine21 fine_stage
afine22 fine21 fine22 fine_stage
afine23 fine22 fine23 fine_stage
afine24 fine23 fine24 fine_stage
afine25 fine24 fine25 fine_stage
afine26 fine25 fine26 fine_stage
afine27 fine26 fine27 fine_stage
afine28 fine27 fine28 fine_stage
afine29 fine28 fine29 fine_stage
afine30 fine29 fine30 fine_stage
afine31 fine30 fine31 fine_stage
afine32 fine31 fine32 fine_stage
afine33 fine32 fine33 fine_stage
afine34 fine33 fine34 fine_stage
afineramp [fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34]
+ [ramp0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 ramp8 ramp9 ramp10 ramp11 ramp12 ramp13 ramp14 ramp15 ramp16 ramp17 ramp18 ramp19 ramp20 ramp21 ramp22 ramp23 ramp24 ramp25 ramp26 ramp27 ramp28 ramp29 ramp30 ramp31 ramp32 ramp33 ramp34] fine_ramp
xanalog vin vref vcm cmp smp rstp rstx dm0 dm1 dm2 dm3 dm4 dl0 dl1 dl2 dl3 dl4 dl5
+ cc0 cc1 cc2 cc3 trim0 trim1 trim2 trim3 trim4 trim5 clk_cmp pda vdd vss funcal_analog
.ends
