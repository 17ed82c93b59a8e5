# Timing at one corner

foreach name {CORNER_NAME CORNER_LIB FINAL_ODB RCX_RULES RC_SCALE CONTROLLER_SDC CORNER_LOG} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "corner timing: $name is not set"
  }
}
set corner $::env(CORNER_NAME)
puts "== timing at $corner"

# Load the routed block and this corner's Liberty alone
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)

# Extract with the flow's rules, wire RC scaled for the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_SCALE) -cc_factor $::env(RC_SCALE) -gndc_factor $::env(RC_SCALE)
set spef [file join [file dirname $::env(CORNER_LOG)] $corner.spef]
write_spef $spef
read_spef $spef

# Constrain against the built tree
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
check_setup -verbose

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Report slack in ns whatever the session's time unit
# worst_slack_cmd gives seconds, and a value near 1e30 where no path is constrained.
foreach {side label} {max setup min hold} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-3} { error "no constrained $label path at $corner" }
  puts [format "%s_slack_ns = %.4f" $label [expr {$slack * 1e9}]]
}

# Count slew, capacitance and fanout violations against Liberty and the SDC
# The counters crashed openroad here when no limit report had run before them in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "electrical_violations = $electrical"

# Count logic cells, leaving out fill and taps
set count 0
set area 0.0
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP CORE_ANTENNACELL}} continue
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
puts [format "area_um2 = %.2f" $area]
puts "cells = $count"
