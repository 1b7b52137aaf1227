# Magic's extraction of the flow's GDS for LVS (the cells' devices, no parasitics), written
# to $env(FLOW_REPORTS)/ctrl_top.spice.
gds read $::env(FLOW_GDS)
load ctrl_top
select top cell
extract path $::env(FLOW_REPORTS)
# devices and connectivity only: coupling capacitance takes minutes and LVS needs none
extract no all
extract all
ext2spice lvs
ext2spice -p $::env(FLOW_REPORTS) -o $::env(FLOW_REPORTS)/ctrl_top.spice
puts "extracted: $::env(FLOW_REPORTS)/ctrl_top.spice"
quit -noprompt
