# The same RTL on the kit's own platform, for the comparison report. The RTL's
# keep_* instances name slewlab cells: they are mapped to kit cells of the same
# function by block/designs/sky130hd_cells.v.
export PLATFORM = sky130hd
include $(SLEWLAB_ROOT)/block/designs/common.mk
export VERILOG_FILES += $(SLEWLAB_ROOT)/block/designs/sky130hd_cells.v
