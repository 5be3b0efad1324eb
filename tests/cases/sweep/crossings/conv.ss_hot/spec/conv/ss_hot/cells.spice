* The cells of bench conv
* funcal_dac, extracted by Magic
.subckt funcal_dac P X VS VREF VCM VDD VSS
.ends
* funcal_comp
.subckt funcal_comp INP INN CLK PD T0 T1 T2 T3 T4 T5 VBP VBN OUT VDD VSS
.ends
