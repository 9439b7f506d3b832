# After ORFS: the routed netlist with power pins, for LVS (6_final.v has none).
read_db $::env(ODB)
write_verilog -include_pwr_gnd $::env(PWR_V)
