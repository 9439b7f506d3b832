# Cells instantiated in the RTL so that the block uses every cell (instances keep_*):
# no resizing or removal by the flow's repairs.
set kept [get_cells -quiet keep_*]
if {[llength $kept] > 0} { set_dont_touch $kept }
