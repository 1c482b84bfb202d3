# Post-processing of the conv bench (whole circuit): reads the raw values that benches/conv.sp printed
# into its run log and prints the figures. Any missing or unparsed value makes it exit 1.
# Usage: tclsh scripts/conv_post.tcl [LOG]   (default: $SIGNOFF_DIR/run.log)
source [file join [file dirname [info script]] measure.tcl]
if {[llength $argv] > 0} {
    set log [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set log [file join $::env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "conv_post: no log given and SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {::pd::print_figures [::pd::conv_figures [::pd::read_raw $log]]} msg]} {
    puts stderr "conv_post: $msg"
    exit 1
}
