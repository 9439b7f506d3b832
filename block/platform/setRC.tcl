# Wire RC: the same metal stack as the kit's sky130hd platform, so its tables apply.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
