set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)
set libraries [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib \
  typ sg13g2_stdcell_typ_1p20V_25C.lib]

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# slack
set report $reports/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# Power at 125 MHz is taken with every net toggling on half the clock edges, above the activity
# of lock. OpenSTA's propagated activity grows through the adders past one toggle a cycle.
if { $corner eq "typ" } {
  create_clock -name fb -period 8.0 -waveform {0 4.0} [get_ports fb]
  set_power_activity -global -activity 0.5 -duty 0.5
  report_power > $reports/power_typ.rpt
  puts "logic_power_mw = [format %.3f [expr {1e3 * [lindex [sta::design_power [sta::cmd_scene]] 3]}]]"
}
