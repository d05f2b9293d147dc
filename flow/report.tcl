# worst setup and hold slack at the slow and fast corners with 5 % derate, and the
# routed layout's violations, printed as figures
set base $::env(FLOW_RESULTS)
set platform $::env(FLOW_PLATFORM)

read_db $base/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $base/6_final.sdc
read_spef $base/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set worst {}
foreach corner {slow fast} {
  foreach delay {max min} {
    # the scene's slack comes back in seconds
    set slack [expr {1e9 * [sta::worst_slack_scene [sta::find_scene $corner] $delay]}]
    puts "slack_${corner}_${delay}_ns = [format %.3f $slack]"
    lappend worst $slack
  }
}
puts "slack_ns = [format %.3f [tcl::mathfunc::min {*}$worst]]"

set antenna [check_antennas]
set drc_file $::env(FLOW_REPORTS)/5_route_drc.rpt
if {![file exists $drc_file]} {
  error "no detailed-route report at $drc_file"
}
set handle [open $drc_file]
set routing [regexp -all -line {^\s*violation type} [read $handle]]
close $handle
puts "antenna_violations = $antenna"
puts "routing_violations = $routing"
puts "violations = [expr {$antenna + $routing}]"
