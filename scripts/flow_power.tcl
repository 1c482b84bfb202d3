# Logic power and conversion energy
package require Tcl 8.6
package require json

namespace eval ::power {
    namespace export *
}

# The whole text of a file; a missing file is an error.
proc ::power::read_text {path} {
    if {![file isfile $path]} { error "missing file: $path" }
    set fh [open $path r]
    try { return [read $fh] } finally { close $fh }
}

# Reads a 'report_power -format json' report. Every group must give its internal, switching, leakage and
# total power as numbers of at least zero, and the groups must add up to the total. Returns the total's
# dict {internal W switching W leakage W total W}.
proc ::power::read_power {path} {
    set text [read_text $path]
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        error "garbled power report: $path"
    }
    set sum 0.0
    foreach group {Sequential Combinational Clock Macro Pad Total} {
        if {![dict exists $report $group]} { error "no $group group in $path" }
        foreach kind {internal switching leakage total} {
            if {[catch {dict get [dict get $report $group] $kind} value]} {
                error "no $kind power of $group in $path"
            }
            if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
                error "bad $kind power of $group in $path: $value"
            }
        }
        if {$group ne "Total"} { set sum [expr {$sum + [dict get $report $group total]}] }
    }
    set total [dict get $report Total]
    if {abs($sum - [dict get $total total]) > 0.001 * [dict get $total total] + 1e-12} {
        error [format "the groups of %s add up to %.6g W, not %.6g W" $path $sum [dict get $total total]]
    }
    return $total
}

# Reads the power analysis log of flow/power.tcl: every pin must take its activity from the dump, and the
# run must have reached its end. Returns the number of annotated pins.
proc ::power::read_annotation {path} {
    set text [read_text $path]
    set annotated [regexp -all -line -inline {^Annotated ([0-9]+) pin activities\.$} $text]
    set left [regexp -all -line -inline {^unannotated +([0-9]+)$} $text]
    if {[llength $annotated] != 2 || [llength $left] != 2} {
        error "no single count of annotated pins in $path"
    }
    if {[lindex $annotated 1] == 0} { error "no pin took its activity from the dump in $path" }
    if {[lindex $left 1] != 0} { error "[lindex $left 1] pins without activity from the dump in $path" }
    if {![regexp -line {^power: done$} $text]} { error "power run did not finish: $path" }
    return [lindex $annotated 1]
}

# The window of a VCD dump in s: from its first time stamp to its last, in its time scale.
proc ::power::vcd_window {path} {
    if {![file isfile $path]} { error "missing file: $path" }
    set units {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    set scale ""
    set first ""
    set last ""
    set in_timescale 0
    set words {}
    set fh [open $path r]
    try {
        while {[gets $fh line] >= 0} {
            if {[string index $line 0] eq "#"} {
                if {![regexp {^#([0-9]+)$} $line -> stamp]} { error "unparsed time stamp in $path: $line" }
                if {$first eq ""} { set first $stamp }
                if {$stamp < $last} { error "time runs back in $path: #$stamp after #$last" }
                set last $stamp
                continue
            }
            if {$first ne ""} { continue }

            # the header's time scale, on one line or over several
            if {[string match {*$timescale*} $line]} { set in_timescale 1 }
            if {$in_timescale} {
                lappend words {*}[string map {$timescale "" $end ""} $line]
                if {[string match {*$end*} $line]} {
                    set in_timescale 0
                    if {![regexp {^(1|10|100) ?(s|ms|us|ns|ps|fs)$} [join $words ""] -> number unit]} {
                        error "unknown time scale in $path: $words"
                    }
                    set scale [expr {$number * [dict get $units $unit]}]
                }
            }
        }
    } finally {
        close $fh
    }
    if {$scale eq ""} { error "no time scale in $path" }
    if {$first eq "" || $last <= $first} { error "no window in $path" }
    return [expr {($last - $first) * $scale}]
}

# Reads the whole-circuit conversion's log: its 'energy_raw: NAME = VALUE' lines for START's and DONE's
# times in s and the energy drawn from each supply in J between them. A value that the deck set before
# measuring (-99) or a missing one is an error.
proc ::power::read_transient {path} {
    set out [dict create]
    foreach line [split [read_text $path] \n] {
        if {![string match "energy_raw:*" $line]} { continue }
        if {![regexp {^energy_raw: ([a-z_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "unparsed line in $path: $line"
        }
        dict set out $name $value
    }
    foreach name {t_start t_done e_vdda e_vddd} {
        if {![dict exists $out $name]} { error "no $name in $path" }
        if {[dict get $out $name] == -99} { error "$name not measured in $path" }
    }
    if {[dict get $out t_done] <= [dict get $out t_start]} { error "DONE never followed START in $path" }
    foreach name {e_vdda e_vddd} {
        if {[dict get $out $name] <= 0} { error "$name of [dict get $out $name] J in $path" }
    }
    return $out
}

# The figures: the logic's power in the conversion and idle windows in uW, its energy in nJ, and, given the
# transient's dict, the conversion's energy from the analog supply and from the switch buffers' supply, and
# the total, in nJ. CONVERSION and IDLE are dicts {power W window s}. The logic's energy is its conversion
# power over the gate-level bench's window, or, given the transient, over the transistor conversion's
# START to DONE, which the total sums.
proc ::power::figures {conversion idle {transient {}}} {
    foreach {name d} [list conversion $conversion idle $idle] {
        foreach key {power window} {
            if {![dict exists $d $key]} { error "no $key for the $name window" }
        }
        if {[dict get $d window] <= 0} { error "empty $name window" }
    }
    set e_logic [expr {[dict get $conversion power] * [dict get $conversion window]}]
    set out [dict create \
        logic_conv_uw [format %.3f [expr {1e6 * [dict get $conversion power]}]] \
        logic_idle_uw [format %.3f [expr {1e6 * [dict get $idle power]}]] \
        logic_window_us [format %.2f [expr {1e6 * [dict get $conversion window]}]] \
        e_logic_nj [format %.3f [expr {1e9 * $e_logic}]]]
    if {$transient eq ""} { return $out }
    set e_analog [dict get $transient e_vdda]
    set e_buffers [dict get $transient e_vddd]
    set conv_s [expr {[dict get $transient t_done] - [dict get $transient t_start]}]
    if {$conv_s <= 0} { error "conversion of $conv_s s in the transient" }
    set e_logic [expr {[dict get $conversion power] * $conv_s}]
    dict set out e_logic_nj [format %.3f [expr {1e9 * $e_logic}]]
    dict set out conv_us [format %.2f [expr {1e6 * $conv_s}]]
    dict set out e_analog_nj [format %.3f [expr {1e9 * $e_analog}]]
    dict set out e_buffers_nj [format %.3f [expr {1e9 * $e_buffers}]]
    dict set out e_total_nj [format %.3f [expr {1e9 * ($e_analog + $e_buffers + $e_logic)}]]
    return $out
}
