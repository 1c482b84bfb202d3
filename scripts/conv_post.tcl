# Conversion figures
# Usage: tclsh scripts/conv_post.tcl [LOG]   (default: $SIGNOFF_DIR/run.log)
source [file join [file dirname [info script]] measure.tcl]
if {[catch {::pd::print_figures [::pd::conv_figures [::pd::read_raw [::pd::run_log $argv]]]} msg]} {
    puts stderr "conv_post: $msg"
    exit 1
}
