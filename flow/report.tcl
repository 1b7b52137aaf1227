# The routed logic's figures, read from the flow's results (flow/run.sh runs it in openroad):
# timing at the slow and fast Liberty with the flow's extracted parasitics (OpenRCX), antenna
# check, cell count and area, and the powered netlist for LVS. Writes name = number lines to
# $env(FLOW_FIGURES); fails where a figure can't be read.
set res $::env(FLOW_RESULTS)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $res/6_final.odb
read_sdc $res/6_final.sdc
foreach c {slow fast} { read_spef -corner $c $res/6_final.spef }
set_propagated_clock [all_clocks]

set out [open $::env(FLOW_FIGURES) w]
proc figure {name value} {
  puts $::out "$name = $value"
  puts "$name = $value"
}

# the worst slack over both corners, and each corner's
set setup {}
set hold {}
foreach c {slow fast} {
  set s [sta::worst_slack -max -corner $c]
  set h [sta::worst_slack -min -corner $c]
  figure setup_slack_${c}_ns [format %.4f $s]
  figure hold_slack_${c}_ns [format %.4f $h]
  lappend setup $s
  lappend hold $h
}
figure setup_slack_ns [format %.4f [tcl::mathfunc::min {*}$setup]]
figure hold_slack_ns [format %.4f [tcl::mathfunc::min {*}$hold]]
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 3 > $::env(FLOW_REPORTS)/setup_slow.rpt
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 3 > $::env(FLOW_REPORTS)/hold_fast.rpt
report_checks -path_delay min -scenes slow -format full_clock_expanded -digits 3 > $::env(FLOW_REPORTS)/hold_slow.rpt
report_checks -path_delay max -scenes fast -format full_clock_expanded -digits 3 > $::env(FLOW_REPORTS)/setup_fast.rpt
# slew, capacitance and fanout violators of the Liberty and the SDC, for the reader (empty when none)
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(FLOW_REPORTS)/electrical.rpt

# antenna: the router's own check on the final routing (its ANT-0001 and ANT-0002 lines count
# the violating pins and nets; flow/figures.py reads them from this run's log)
check_antennas -report_file $::env(FLOW_REPORTS)/antenna.rpt

# cells (functional, as in the netlist) and areas
set block [ord::get_db_block]
set ncell 0
set nall 0
set area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  incr nall
  if {[string match "*__fill_*" [$m getName]] || [string match "*__tapvpwrvgnd_*" [$m getName]] \
      || [string match "*__decap_*" [$m getName]]} continue
  incr ncell
  set area [expr {$area + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
}
set die [$block getDieArea]
set core [$block getCoreArea]
set die_um2 [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]
set core_um2 [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
figure cells $ncell
figure instances $nall
figure cell_area_um2 [format %.1f $area]
figure die_width_um [format %.2f [ord::dbu_to_microns [$die dx]]]
figure die_height_um [format %.2f [ord::dbu_to_microns [$die dy]]]
figure die_area_um2 [format %.1f $die_um2]
figure utilization_pct [format %.1f [expr {100.0 * $area / $core_um2}]]
close $out

# the netlist with its supplies, for netgen (fill and tap cells have no devices to compare)
set physical {}
foreach l [[ord::get_db] getLibs] {
  foreach m [$l getMasters] {
    if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$m getName]]} { lappend physical [$m getName] }
  }
}
write_verilog -include_pwr_gnd -remove_cells $physical $::env(FLOW_REPORTS)/ctrl_top_pwr.v
