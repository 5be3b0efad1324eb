* the ports of the blocks that tests/cases/analog_drivers.spice instantiates
.subckt funcal_dac P X VSS SMP SMPB RSTX MP0 MN0 LP0 LN0 CC0 BM0 BL0
.ends
.subckt funcal_sample VIN VS SMP VDD VSS
.ends
