# pd_logic: timing repair after the clock tree
# SDC_FILE is unset by this step, so the constraints come in under the project's own name.
set ::clock_tree_built 1
puts "post_cts: reading $::env(PD_LOGIC_SDC)"
read_sdc $::env(PD_LOGIC_SDC)
puts "post_cts: repairing timing at both corners"
repair_timing_helper
detailed_placement
