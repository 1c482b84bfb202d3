# Flow report figures
package require Tcl 8.6

namespace eval ::flow {
    namespace export *
}

# The whole text of a file; a missing file is an error.
proc ::flow::read_text {path} {
    if {![file isfile $path]} { error "missing report: $path" }
    set fh [open $path r]
    try { return [read $fh] } finally { close $fh }
}

# Reads a one-corner timing log of flow/sta.tcl: its 'sta_figure: NAME = VALUE' lines for setup and hold
# slack, each exactly once, and its 'sta: done' line. Returns a dict {setup ns hold ns}.
proc ::flow::read_sta {path} {
    set text [read_text $path]
    set out [dict create]
    foreach line [split $text \n] {
        if {![string match "sta_figure:*" $line]} { continue }
        if {![regexp {^sta_figure: (setup|hold)_slack_ns = (-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)$} \
                  $line -> kind value]} {
            error "unparsed line in $path: $line"
        }
        if {[dict exists $out $kind]} { error "$kind slack given twice in $path" }
        dict set out $kind $value
    }
    foreach kind {setup hold} {
        if {![dict exists $out $kind]} { error "no $kind slack in $path" }
    }
    if {![regexp -line {^sta: done$} $text]} { error "timing run did not finish: $path" }
    return $out
}

# Counts the violations of a detailed-routing DRC report: one 'violation type:' line each. An empty
# report is a clean route; any line outside a violation's record is an error.
proc ::flow::count_drc {path} {
    set text [read_text $path]
    set n 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq ""} { continue }
        if {[string match "violation type:*" $t]} { incr n; continue }
        if {[regexp {^(srcs:|congestion information:|bbox = |comment:)} $t]} {
            if {$n == 0} { error "DRC record before any violation in $path: $line" }
            continue
        }
        error "unparsed line in $path: $line"
    }
    return $n
}

# Counts the antenna violations in an antenna check's log: the net and the pin counts, each present
# exactly once.
proc ::flow::count_antennas {path} {
    set text [read_text $path]
    set nets [regexp -all -line -inline {\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $text]
    set pins [regexp -all -line -inline {\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$} $text]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        error "antenna check: no single net and pin count in $path"
    }
    return [expr {[lindex $nets 1] + [lindex $pins 1]}]
}

# The sign-off figures: the worst setup and hold slack over the corners' timing logs, and the routing
# DRC plus antenna violations.
proc ::flow::figures {sta_logs drc_report antenna_log} {
    if {[llength $sta_logs] == 0} { error "no timing log" }
    set setup {}
    set hold {}
    foreach path $sta_logs {
        set s [read_sta $path]
        if {$setup eq "" || [dict get $s setup] < $setup} { set setup [dict get $s setup] }
        if {$hold eq "" || [dict get $s hold] < $hold} { set hold [dict get $s hold] }
    }
    set violations [expr {[count_drc $drc_report] + [count_antennas $antenna_log]}]
    return [dict create setup_slack_ns $setup hold_slack_ns $hold violations $violations]
}

# Prints figures as 'name = value' lines.
proc ::flow::print_figures {figures} {
    dict for {name value} $figures { puts "$name = $value" }
}
