# slewlab_block timing: the same constraints on the slewlab platform and on sky130hd.
# The clock is on the `clk` port (a virtual clock if the block has none: then the
# input-to-output paths are timed through the input and output delays).
set period 3.0
set io_pct 0.2
if {[llength [get_ports -quiet clk]]} {
  create_clock -name clk -period $period [get_ports clk]
} else {
  create_clock -name clk -period $period
}
# err_en opens the error latch (slewlab_dlat_1 GATE): a strobe high in the last third of
# the clock period, declared as a clock so that the latch is timed: its D (the flag, from
# a flip-flop) against the strobe (setup), and the
# closing edge at the clock's rising edge (hold: the next flag must not race through), its
# Q to err_q and err_qh (the DICE latch's), outputs of the strobe's domain. As a plain input the latch would be an
# unclocked register and its paths unconstrained. The strobe opens late enough that the
# latch does not borrow time at the flow's corner (repair, common.mk, took a borrowing
# latch's zero slack below its margin for a path to fix and lengthened it).
set strobe [get_ports -quiet err_en]
if {[llength $strobe]} {
  create_clock -name err_en -period $period -waveform [list [expr {$period * 2 / 3.0}] $period] $strobe
}
set_input_delay [expr {$period * $io_pct}] -clock clk [all_inputs -no_clocks]
set outs {}
foreach p [all_outputs] {
  if {[llength $strobe] && [get_full_name $p] in {err_q err_qh}} {
    set_output_delay [expr {$period * $io_pct}] -clock err_en $p
  } else {
    lappend outs $p
  }
}
set_output_delay [expr {$period * $io_pct}] -clock clk $outs
