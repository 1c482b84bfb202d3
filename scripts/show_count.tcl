# Prints the count and the interval from the output of `signoff sim ... conv` (make count).
# Usage: tclsh scripts/show_count.tcl LOG
source [file join [file dirname [info script]] measure.tcl]
proc ::pd::sim_figures {path} {
    # signoff sim prints one line a run: 'BENCH CORNER: name=value, name=value, ...'
    set fh [open $path r]; set text [read $fh]; close $fh
    foreach line [split $text \n] {
        if {[regexp {^conv \S+: (.*)$} $line -> body]} {
            set d [dict create]
            foreach item [split $body ,] {
                if {![regexp {^\s*([A-Za-z_]\w*)=(\S+)\s*$} $item -> k v]} {
                    error "unparsed item '$item' in: $line"
                }
                dict set d $k $v
            }
            return $d
        }
    }
    error "no conv line in $path"
}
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
