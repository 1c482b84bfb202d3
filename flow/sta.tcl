# pd_logic: routed timing at one corner
# Loads one Liberty corner alone, as sign-off does, with the extracted parasitics and the 5% derate of
# the constraints; antenna check on the routed block at the end.
foreach name {PD_ODB PD_LIB PD_SDC PD_SPEF PD_CORNER} {
  if {![info exists ::env($name)]} { puts stderr "sta: $name is not set"; exit 1 }
}
puts "sta: corner $::env(PD_CORNER), $::env(PD_LIB)"
read_db $::env(PD_ODB)
read_liberty $::env(PD_LIB)
read_sdc $::env(PD_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(PD_SPEF)

# Report the worst paths, then the figures
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
puts [format "sta_figure: setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "sta_figure: hold_slack_ns = %.4f" [sta::worst_slack -min]]

# Check the routed block's antennas
check_antennas -verbose
puts "sta: done"
exit 0
