yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set top [expr {[info exists ::env(FUNCAL_TOP)] ? $::env(FUNCAL_TOP) : "funcal_ctrl"}]
file mkdir $root/build/synth

yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/$top.sv --top $top -D SYNTHESIS
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

# isolation cells of the low-power family stay out of ordinary logic
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean

# the controller's gated clock fans out to over a hundred flops and no clock tree is built here, so
# every clock net gets the kit's strongest clock buffer; the always-on logic's few registers take
# their clocks from the gate cells, whose leakage in sleep a large buffer would outweigh
if {$top eq "funcal_ctrl"} {
  yosys setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/CLK =sky130_fd_sc_hd__df*/CLK_N
  yosys clkbufmap -buf sky130_fd_sc_hd__clkbuf_16 X:A
}

yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge

# an output that is another net or a port gets a kit buffer, so the spice netlist needs no aliases
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge

yosys check -assert
yosys tee -o $root/build/synth/${top}_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $root/build/synth/${top}_gates.v
