# netgen LVS: Magic's extraction of the GDS against the flow's netlist with its supplies, the
# cells as the kit's SPICE (sky130A setup: fill, tap and decap cells carry no devices to
# compare). Writes $env(FLOW_REPORTS)/lvs.rpt and lvs.json.
set r $::env(FLOW_REPORTS)
set layout [readnet spice $r/ctrl_top.spice]
set source [readnet spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $r/ctrl_top_pwr.v $source
lvs "$layout ctrl_top" "$source ctrl_top" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl \
  $r/lvs.rpt -json
