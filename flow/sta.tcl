# Times the routed sequencer at one corner: openroad -exit flow/sta.tcl, with
#   FLOW_ODB    the routed database (6_final.odb)
#   FLOW_LIB    the corner's Liberty
#   FLOW_SDC    the committed constraints (flow/seq.sdc)
#   FLOW_RCX    OpenRCX rules of the platform
#   FLOW_CORNER slow or fast
#   FLOW_RC     factor on the extracted R and C (the kit's worst/best RC, about 11% from nominal)
# Prints setup_slack_<corner>_ns and hold_slack_<corner>_ns; with FLOW_ANTENNA=1 also
# antenna_violations. Stops with an error when a figure cannot be read.
set corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
# The derate of the specification, set here again whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
set f $::env(FLOW_RC)
adjust_rc -res_factor $f -cc_factor $f -gndc_factor $f
set spef $::env(FLOW_REPORTS)/seq_${corner}.spef
write_spef $spef
read_spef $spef
# Every net that drives a load must carry its parasitics, or the slacks are too kind. The
# tree builder's dummy loads (clkload*) drive no net and are left out.
report_parasitic_annotation -report_unannotated > $::env(FLOW_REPORTS)/sta_${corner}_annotation.rpt
set fh [open $::env(FLOW_REPORTS)/sta_${corner}_annotation.rpt]
set ann [split [read $fh] "\n"]
close $fh
if { ![regexp {^Found \d+ unannotated} [lindex $ann 0]] } {
  error "sta.tcl: report_parasitic_annotation unread at $corner"
}
foreach line $ann {
  if { ![regexp {^ (\S+)$} $line -> pin] } { continue }
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if { $net eq "" } { continue }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set outs  [get_ports -quiet -of_objects $net -filter "direction == output"]
  if { [llength $loads] + [llength $outs] > 0 } {
    error "sta.tcl: net [get_full_name $net] has no parasitics at $corner"
  }
}

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach {kind v} [list setup $setup hold $hold] {
  if { ![string is double -strict $v] || abs($v) > 1e20 } {
    error "sta.tcl: no $kind slack at $corner ($v)"
  }
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  > $::env(FLOW_REPORTS)/sta_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  > $::env(FLOW_REPORTS)/sta_${corner}_hold.rpt
check_setup -verbose > $::env(FLOW_REPORTS)/sta_${corner}_check_setup.rpt
report_check_types -violators > $::env(FLOW_REPORTS)/sta_${corner}_violators.rpt

if { [info exists ::env(FLOW_ANTENNA)] && $::env(FLOW_ANTENNA) } {
  set ant [check_antennas]
  if { ![string is integer -strict $ant] } {
    error "sta.tcl: check_antennas returned '$ant'"
  }
  puts "antenna_violations = $ant"
}
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
