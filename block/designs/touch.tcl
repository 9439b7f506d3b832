# global_connect skips dont_touch instances: the PDN stage lifts dont_touch from the
# kept cells (dont_touch.tcl sets it again after), or their power pins stay
# unconnected in the netlist and LVS fails.
set kept [get_cells -quiet keep_*]
if {[llength $kept] > 0} { unset_dont_touch $kept }
