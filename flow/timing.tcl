set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# slack at each corner, with its worst paths kept beside the flow's reports
foreach corner {slow fast} {
  puts "figure setup_slack_${corner}_ns = [format %.4f [worst_slack -max -corner $corner]]"
  puts "figure hold_slack_${corner}_ns = [format %.4f [worst_slack -min -corner $corner]]"
  report_checks -path_delay max -corner $corner -group_path_count 5 \
    -format full_clock_expanded -fields {slew cap fanout} > $reports/flow_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -group_path_count 5 \
    -format full_clock_expanded -fields {slew cap fanout} > $reports/flow_hold_$corner.rpt
}

# electrical limits over both corners
# the report goes first: the fanout count alone crashed openroad (signal 11 in
# CheckFanouts) with two corners defined
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/flow_limits.rpt
puts "figure slew_violations = [sta::max_slew_violation_count]"
puts "figure cap_violations = [sta::max_capacitance_violation_count]"
puts "figure fanout_violations = [sta::max_fanout_violation_count]"

puts "figure antenna_violations = [check_antennas -report_file $reports/flow_antennas.rpt]"

# cells less fill and taps
set cells 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "figure cells = $cells"
puts "figure area_um2 = [format %.1f $area]"
