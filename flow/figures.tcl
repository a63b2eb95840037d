# One corner of the routed controller: slow, fast or typ, from env(FLOW_CORNER)
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set liberty [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ  sg13g2_stdcell_typ_1p20V_25C.lib
} $corner]
set rc_scale [dict get {slow 1.11 fast 0.89 typ 1.0} $corner]

read_db $results/6_final.odb
read_liberty $platform/lib/$liberty
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SDC sets these too. They are set again here so that the figures never depend on it.
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# EXTRACTION
# The kit's extraction rules have one corner, so resistance and capacitance are scaled by
# 11 % up at slow and down at fast to stand in for the maximum and minimum RC corners.
if {$corner eq "typ"} {
  puts "antennas = [check_antennas]"
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# FIGURES
if {$corner eq "typ"} {
  set total_w [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "power_uw = %.2f" [expr {$total_w * 1e6}]]
} else {
  set setup [sta::worst_slack_cmd max]
  set hold [sta::worst_slack_cmd min]
  if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path at $corner"
  }
  puts [format "setup_slack_%s_ns = %.3f" $corner [expr {$setup * 1e9}]]
  puts [format "hold_slack_%s_ns = %.3f" $corner [expr {$hold * 1e9}]]
  report_checks -path_delay max -digits 3
  report_checks -path_delay min -digits 3
}
