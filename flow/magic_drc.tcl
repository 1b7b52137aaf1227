# The kit's full DRC (Magic, sky130A tech, style drc(full)) of the flow's GDS; prints
# "drc_errors = N" and writes each error's rule and box to $env(FLOW_REPORTS)/drc.rpt.
gds read $::env(FLOW_GDS)
load ctrl_top
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set total [drc list count total]
set f [open $::env(FLOW_REPORTS)/drc.rpt w]
foreach {why boxes} [drc listall why] {
  puts $f "$why: [llength $boxes]"
  foreach b [lrange $boxes 0 9] { puts $f "  $b" }
}
close $f
puts "drc_errors = $total"
quit -noprompt
