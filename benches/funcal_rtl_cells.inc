* funcal with its controller and always-on logic as rtl through d_cosim, and the isolation cells as kit
* transistors between them, for the transistor benches
* the controller is built with one repeat a decision, because a transient has no noise and every repeat decides alike
.option klu
.model funcal_split_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/funcal_split"]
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
abin [clk rst_n pd cal tm0 tm1 tcode0 tcode1 tcode2 tcode3 cmp busy held_cc0 held_cc1 held_cc2 held_cc3
+ held_trim0 held_trim1 held_trim2 held_trim3 held_trim4 held_trim5 held_store held_calok held_parked] [
+ clk_d rst_n_d pd_d cal_d tm0_d tm1_d tcode0_d tcode1_d tcode2_d tcode3_d cmp_d busy_d held_cc0_d held_cc1_d
+ held_cc2_d held_cc3_d held_trim0_d held_trim1_d held_trim2_d held_trim3_d held_trim4_d held_trim5_d
+ held_store_d held_calok_d held_parked_d] funcal_to_logic
* d_cosim lists each vector from its top bit down
adigital [held_parked_d held_calok_d held_store_d held_trim5_d held_trim4_d held_trim3_d held_trim2_d
+ held_trim1_d held_trim0_d held_cc3_d held_cc2_d held_cc1_d held_cc0_d busy_d cmp_d tcode3_d tcode2_d
+ tcode1_d tcode0_d tm1_d tm0_d cal_d pd_d rst_n_d clk_d] [sleep_d pda_d trim5_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d cc3_d cc2_d cc1_d cc0_d calok_d dout_open_d isolate_d ctrl_parked_d ctrl_calok_d
+ ctrl_store_d ctrl_clk_cmp_d ctrl_trim5_d ctrl_trim4_d ctrl_trim3_d ctrl_trim2_d ctrl_trim1_d ctrl_trim0_d
+ ctrl_cc3_d ctrl_cc2_d ctrl_cc1_d ctrl_cc0_d ctrl_dl5_d ctrl_dl4_d ctrl_dl3_d ctrl_dl2_d ctrl_dl1_d
+ ctrl_dl0_d ctrl_dm4_d ctrl_dm3_d ctrl_dm2_d ctrl_dm1_d ctrl_dm0_d ctrl_rstx_d ctrl_rstp_d ctrl_smp_d
+ ctrl_busy_d ctrl_valid_d ctrl_dout9_d ctrl_dout8_d ctrl_dout7_d ctrl_dout6_d ctrl_dout5_d ctrl_dout4_d
+ ctrl_dout3_d ctrl_dout2_d ctrl_dout1_d ctrl_dout0_d] funcal_split_rtl
about [ctrl_dout0_d ctrl_dout1_d ctrl_dout2_d ctrl_dout3_d ctrl_dout4_d ctrl_dout5_d ctrl_dout6_d
+ ctrl_dout7_d ctrl_dout8_d ctrl_dout9_d ctrl_valid_d ctrl_busy_d ctrl_smp_d ctrl_rstp_d ctrl_rstx_d
+ ctrl_dm0_d ctrl_dm1_d ctrl_dm2_d ctrl_dm3_d ctrl_dm4_d ctrl_dl0_d ctrl_dl1_d ctrl_dl2_d ctrl_dl3_d
+ ctrl_dl4_d ctrl_dl5_d ctrl_cc0_d ctrl_cc1_d ctrl_cc2_d ctrl_cc3_d ctrl_trim0_d ctrl_trim1_d ctrl_trim2_d
+ ctrl_trim3_d ctrl_trim4_d ctrl_trim5_d ctrl_clk_cmp_d ctrl_store_d ctrl_calok_d ctrl_parked_d isolate_d
+ dout_open_d calok_d cc0_d cc1_d cc2_d cc3_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d pda_d sleep_d]
+ [ctrl_dout0 ctrl_dout1 ctrl_dout2 ctrl_dout3 ctrl_dout4 ctrl_dout5 ctrl_dout6 ctrl_dout7 ctrl_dout8
+ ctrl_dout9 ctrl_valid ctrl_busy ctrl_smp ctrl_rstp ctrl_rstx ctrl_dm0 ctrl_dm1 ctrl_dm2 ctrl_dm3 ctrl_dm4
+ ctrl_dl0 ctrl_dl1 ctrl_dl2 ctrl_dl3 ctrl_dl4 ctrl_dl5 ctrl_cc0 ctrl_cc1 ctrl_cc2 ctrl_cc3 ctrl_trim0
+ ctrl_trim1 ctrl_trim2 ctrl_trim3 ctrl_trim4 ctrl_trim5 ctrl_clk_cmp ctrl_store ctrl_calok ctrl_parked
+ isolate dout_open calok cc0 cc1 cc2 cc3 trim0 trim1 trim2 trim3 trim4 trim5 pda sleep] funcal_to_analog

* isolation: low clamps, high clamps and the held result, as the always-on netlist has them, on a supply
* of their own so that the power bench can count them with the always-on gates
viso vdd vdd_iso 0
xiso_valid ctrl_valid isolate vss vss vdd_iso vdd_iso valid sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_busy ctrl_busy isolate vss vss vdd_iso vdd_iso busy sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_smp ctrl_smp isolate vss vss vdd_iso vdd_iso smp sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dm0 ctrl_dm0 isolate vss vss vdd_iso vdd_iso dm0 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dm1 ctrl_dm1 isolate vss vss vdd_iso vdd_iso dm1 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dm2 ctrl_dm2 isolate vss vss vdd_iso vdd_iso dm2 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dm3 ctrl_dm3 isolate vss vss vdd_iso vdd_iso dm3 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dm4 ctrl_dm4 isolate vss vss vdd_iso vdd_iso dm4 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dl0 ctrl_dl0 isolate vss vss vdd_iso vdd_iso dl0 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dl1 ctrl_dl1 isolate vss vss vdd_iso vdd_iso dl1 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dl2 ctrl_dl2 isolate vss vss vdd_iso vdd_iso dl2 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dl3 ctrl_dl3 isolate vss vss vdd_iso vdd_iso dl3 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dl4 ctrl_dl4 isolate vss vss vdd_iso vdd_iso dl4 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_dl5 ctrl_dl5 isolate vss vss vdd_iso vdd_iso dl5 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_cc0 ctrl_cc0 isolate vss vss vdd_iso vdd_iso held_cc0 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_cc1 ctrl_cc1 isolate vss vss vdd_iso vdd_iso held_cc1 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_cc2 ctrl_cc2 isolate vss vss vdd_iso vdd_iso held_cc2 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_cc3 ctrl_cc3 isolate vss vss vdd_iso vdd_iso held_cc3 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_trim0 ctrl_trim0 isolate vss vss vdd_iso vdd_iso held_trim0 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_trim1 ctrl_trim1 isolate vss vss vdd_iso vdd_iso held_trim1 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_trim2 ctrl_trim2 isolate vss vss vdd_iso vdd_iso held_trim2 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_trim3 ctrl_trim3 isolate vss vss vdd_iso vdd_iso held_trim3 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_trim4 ctrl_trim4 isolate vss vss vdd_iso vdd_iso held_trim4 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_trim5 ctrl_trim5 isolate vss vss vdd_iso vdd_iso held_trim5 sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_clk_cmp ctrl_clk_cmp isolate vss vss vdd_iso vdd_iso clk_cmp sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_store ctrl_store isolate vss vss vdd_iso vdd_iso held_store sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_held_calok ctrl_calok isolate vss vss vdd_iso vdd_iso held_calok sky130_fd_sc_hd__lpflow_isobufsrc_1
xiso_rstp ctrl_rstp isolate vss vss vdd_iso vdd_iso rstp sky130_fd_sc_hd__lpflow_inputiso1p_1
xiso_rstx ctrl_rstx isolate vss vss vdd_iso vdd_iso rstx sky130_fd_sc_hd__lpflow_inputiso1p_1
xiso_held_parked ctrl_parked isolate vss vss vdd_iso vdd_iso held_parked sky130_fd_sc_hd__lpflow_inputiso1p_1
xhold_dout0 ctrl_dout0 dout_open vss vss vdd_iso vdd_iso dout0 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout1 ctrl_dout1 dout_open vss vss vdd_iso vdd_iso dout1 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout2 ctrl_dout2 dout_open vss vss vdd_iso vdd_iso dout2 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout3 ctrl_dout3 dout_open vss vss vdd_iso vdd_iso dout3 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout4 ctrl_dout4 dout_open vss vss vdd_iso vdd_iso dout4 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout5 ctrl_dout5 dout_open vss vss vdd_iso vdd_iso dout5 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout6 ctrl_dout6 dout_open vss vss vdd_iso vdd_iso dout6 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout7 ctrl_dout7 dout_open vss vss vdd_iso vdd_iso dout7 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout8 ctrl_dout8 dout_open vss vss vdd_iso vdd_iso dout8 sky130_fd_sc_hd__lpflow_inputisolatch_1
xhold_dout9 ctrl_dout9 dout_open vss vss vdd_iso vdd_iso dout9 sky130_fd_sc_hd__lpflow_inputisolatch_1

afinelate ctrl_clk_cmp_d fine_n fine_late
afineedge [ctrl_clk_cmp_d fine_n] fine0 fine_edge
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
