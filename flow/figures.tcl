set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set work $::env(FLOW_WORK)

proc read_figure { file name } {
  set channel [open $file]
  set text [read $channel]
  close $channel
  if { ![regexp -line "^$name = (-?\[0-9.eE+-\]+)\$" $text -> value] || ![string is double -strict $value] } {
    error "no $name in $file"
  }
  return $value
}

# worst slack of the two corners
set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [read_figure $work/timing_$corner.log setup_slack_ns]
  set corner_hold [read_figure $work/timing_$corner.log hold_slack_ns]
  puts "$corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  lappend setup $corner_setup
  lappend hold $corner_hold
}
set power [read_figure $work/timing_typ.log logic_power_mw]

# loop_tran adds the committed estimate to the power of the transistor deck
set committed [read_figure $::env(FLOW_POWER_FILE) logic_power_mw]
if { abs($committed - $power) > 0.05 * $power } {
  error "the committed logic power of $committed mW differs from this run's $power mW; run make flow-power"
}

# detailed-route violations, one entry each in the router's report
set drc_file $reports/5_route_drc.rpt
if { ![file exists $drc_file] } {
  error "no detailed-route report"
}
set channel [open $drc_file]
set route_violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

read_db $results/6_final.odb
check_antennas -report_file $reports/antenna_final.rpt
set antenna_violations [ant::antenna_violation_count]

# standard cells without fill
set block [ord::get_db_block]
set area 0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] ne "CORE" || [$master isFiller] } {
    continue
  }
  incr area [expr {[$master getWidth] * [$master getHeight]}]
  incr cells
}
set dbu [$block getDbUnitsPerMicron]

puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "cell_area_um2 = [format %.1f [expr {double($area) / ($dbu * $dbu)}]]"
puts "cell_count = $cells"
puts "logic_power_mw = $power"
