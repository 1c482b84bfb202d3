# Count of make count
# Usage: tclsh scripts/show_count.tcl LOG
source [file join [file dirname [info script]] measure.tcl]
if {[catch {
    set d [::pd::sim_figures [lindex $argv 0]]
    puts [format "count = %d (default code 01101, 30%% RH, whole circuit on transistors, tt)" \
              [::pd::need $d count]]
    puts [format "interval = %.3f counts of 13.56 MHz; at half parasitics the shift is %+.3f counts" \
              [::pd::need $d interval_counts] [::pd::need $d shift_signed]]
} msg]} {
    puts stderr "show_count: $msg"
    exit 1
}
