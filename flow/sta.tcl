# routed sar_logic at one Liberty corner; paths from the environment
set corner $::env(STA_CORNER)
set out $::env(STA_OUT)

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics of the routed nets
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

puts "== paths"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_checks -path_delay max -to [get_pins -hierarchical track_bottom*/D] -format full_clock_expanded
puts "== end paths"

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end electrical"

# A latch that borrows ends with a slack of exactly zero; its margin is what is left
# of the borrow limit, read from its own report above.
set setup_slack 1e30
foreach path_end [find_timing_paths -path_delay max -sort_by_slack -group_path_count 10000 -endpoint_path_count 1] {
  if { ![$path_end is_latch_check] || [$path_end slack] != 0.0 } {
    set setup_slack [expr {min($setup_slack, [$path_end slack])}]
  }
}
if { $setup_slack == 1e30 } {
  error "no setup checks"
}
puts "setup_slack = [format %.4f [expr {$setup_slack * 1e9}]]"
puts "hold_slack = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"

if { [info exists ::env(STA_VCD)] } {
  puts "== power"
  # activity of the registers and ports from an RTL run; the timer spreads it through the gates
  read_vcd -scope activity_tb/dut $::env(STA_VCD)
  report_activity_annotation
  report_power
  puts "== end power"
  report_design_area
  set block [ord::get_db_block]
  set die [$block getDieArea]
  set microns [$block getDbUnitsPerMicron]
  puts "die_area = [expr {double([$die dx]) * [$die dy] / $microns / $microns}]"
}
