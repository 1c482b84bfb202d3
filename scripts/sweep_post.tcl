# Split sweep figures
# Reads the raw values that benches/split_sweep.sp printed into its run log ($SIGNOFF_DIR/run.log, or the
# file given) and prints each case's interval and its shift against the nominal conversion.
source [file join [file dirname [info script]] measure.tcl]
if {[catch {
    set log [::pd::run_log $argv]
    set runs [::pd::conv_runs [::pd::read_raw $log] {1 2 3 4 5}]
    set nominal [dict get $runs 1 interval_counts]
    set fig [dict create interval_counts $nominal count [dict get $runs 1 count]]
    foreach k {2 3 4 5} name {c2half c1quarter c2quarter c1x1p5} {
        dict set fig shift_${name}_counts [expr {[dict get $runs $k interval_counts] - $nominal}]
    }
    ::pd::print_figures $fig
} msg]} {
    puts stderr "sweep_post: $msg"
    exit 1
}
