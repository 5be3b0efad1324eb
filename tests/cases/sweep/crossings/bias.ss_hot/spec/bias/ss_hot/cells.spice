* The cells of bench bias
* funcal_bias
.subckt funcal_bias PD VBP VBN VDD VSS
.ends
* funcal_comp
.subckt funcal_comp INP INN CLK PD T0 T1 T2 T3 T4 T5 VBP VBN OUT VDD VSS
.ends
