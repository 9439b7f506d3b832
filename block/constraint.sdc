# slewlab_block timing: the same constraints on the slewlab platform and on sky130hd.
# Today the block is combinational: a virtual clock times the input-to-output paths
# (setup and hold through the input and output delays). Once the block has registers
# the clock is on its `clk` port.
set period 3.0
set io_pct 0.2
if {[llength [get_ports -quiet clk]]} {
  create_clock -name clk -period $period [get_ports clk]
} else {
  create_clock -name clk -period $period
}
set_input_delay [expr {$period * $io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_pct}] -clock clk [all_outputs]
