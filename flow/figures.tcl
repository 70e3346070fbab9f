# Figures of the routed logic: router DRC and antenna violations, worst setup and hold slack of the
# slow and fast corners with the flow's extracted parasitics and the SDC's 5 % derate.
# Run by flow/run.sh with RESULTS, REPORTS, PLATFORM_DIR and CAL_SDC set.
set lib $::env(PLATFORM_DIR)/lib
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(CAL_SDC)
read_spef $::env(RESULTS)/6_final.spef

# Router: each violation in the detailed router's report begins with "violation type"
set drc 0
set f [open $::env(REPORTS)/5_route_drc.rpt]
foreach line [split [read $f] "\n"] {
  if {[string match "*violation type*" $line]} { incr drc }
}
close $f
set ant [check_antennas]
puts "router_violations = $drc"
puts "antenna_violations = $ant"
puts "violations = [expr {$drc + $ant}]"

set setup 1e9
set hold 1e9
foreach corner {slow fast} {
  set s [sta::worst_slack -max -corner $corner]
  set h [sta::worst_slack -min -corner $corner]
  puts "setup_slack_${corner}_ns = [format %.3f $s]"
  puts "hold_slack_${corner}_ns = [format %.3f $h]"
  set setup [expr {min($setup, $s)}]
  set hold [expr {min($hold, $h)}]
}
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -corner fast
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -corner slow
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
