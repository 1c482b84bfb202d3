# Trimmed count over temperature on the model
# Usage: tclsh scripts/model_temp.tcl
# Runs in signoff's run folder (SIGNOFF_DIR) on its header and netlist: the trim at 27 C and 1.8 V at
# nominal C0, then the count with that code held over 0 to 70 C at the corner's supply.
source [file join [file dirname [info script]] pdmodel.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval ::modeltemp {
    variable c_rh [expr {21.54e-12 * (1 + 0.0004 * 30)}]
    variable c_p 17.09e-12
    variable target 2660
    variable default_code 01101
    variable vdd_trim 1.8
    variable temp_trim 27
    variable temps {0 10 20 30 40 50 60 70}
}

# One conversion in the open session (the variable SESSION_VAR); returns the count
proc ::modeltemp::count {session_var vdd pins} {
    upvar #0 $session_var s
    variable c_rh
    variable c_p
    lassign [::pdmodel::convert $s [dict create crh $c_rh cp1 $c_p cp2 $c_p code $pins vdd $vdd]] s result
    lappend ::modeltemp::seconds [dict get $result seconds]
    ::pdmodel::say [format "code %s, %.3g V: COUNT %d (%.1f s)" $pins $vdd [dict get $result count] \
        [dict get $result seconds]]
    return [dict get $result count]
}

# Drift in % of the count at 27 C: the spread (largest less smallest) of COUNTS over the sweep and the
# 27 C point, over the count at 27 C
proc ::modeltemp::drift_pct {counts count_27} {
    if {[llength $counts] < 2} { error "drift: [llength $counts] counts, at least two needed" }
    if {![::trim::is_number $count_27] || $count_27 <= 0} { error "drift: count at 27 C '$count_27'" }
    foreach n $counts {
        if {![::trim::is_number $n]} { error "drift: count '$n' is not a number" }
    }
    set all [lsort -real [list {*}$counts $count_27]]
    return [expr {100.0 * ([lindex $all end] - [lindex $all 0]) / $count_27}]
}

proc ::modeltemp::main {} {
    variable target
    variable default_code
    variable vdd_trim
    variable temp_trim
    variable temps
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set t_start [clock milliseconds]
    set ::modeltemp::seconds {}

    # block runs at the trim point and over temperature at the corner's supply
    set at [list [list $vdd_trim $temp_trim]]
    if {abs($vdd - $vdd_trim) > 1e-6} { lappend at [list $vdd $temp_trim] }
    foreach t $temps { lappend at [list $vdd $t] }
    set t0 [clock milliseconds]
    set points [::trim::block_points $dir $at]
    set block_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    # trim at the known point
    set t0 [clock milliseconds]
    set ::modeltemp::session [::pdmodel::session_open $dir [::pdmodel::model_params $points $vdd_trim $temp_trim]]
    try {
        set n_default [count ::modeltemp::session $vdd_trim $default_code]
        set r [::trim::search [list ::modeltemp::count ::modeltemp::session $vdd_trim] $target \
            [dict create $default_code $n_default]]
    } finally {
        ::pdmodel::session_close $::modeltemp::session
    }
    if {[dict get $r status] ne "ok"} { ::pdmodel::say [dict get $r message] }
    set pins [dict get $r code]
    ::pdmodel::say "trimmed to code $pins, COUNT [dict get $r count] at $vdd_trim V and $temp_trim C"

    # held code over temperature, one session a temperature
    set counts [dict create]
    foreach t [lsort -real -unique [list $temp_trim {*}$temps]] {
        if {$t == $temp_trim && abs($vdd - $vdd_trim) < 1e-6} {
            dict set counts $t [dict get $r count]
            continue
        }
        set ::modeltemp::session [::pdmodel::session_open $dir [::pdmodel::model_params $points $vdd $t] $t]
        try {
            ::pdmodel::say "held code at $t C"
            dict set counts $t [count ::modeltemp::session $vdd $pins]
        } finally {
            ::pdmodel::session_close $::modeltemp::session
        }
    }
    set model_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    # figures and the data file
    set n27 [dict get $counts $temp_trim]
    set rows [list "# run: model_temp bench, corner $::env(SIGNOFF_CORNER), $vdd V, code $pins trimmed at $vdd_trim V and $temp_trim C, model" \
        "# corner: $::env(SIGNOFF_CORNER)" "temp_c count error_pct"]
    foreach t [dict keys $counts] {
        set n [dict get $counts $t]
        lappend rows [format "%g %d %.4f" $t $n [::trim::error_pct $n $n27]]
        puts "count_[format %g $t]c = $n"
    }
    ::pdmodel::write_text [file join $dir count_temp.txt] [join $rows \n]\n
    puts "code = [::trim::code_number $pins]"
    puts "count_default = $n_default"
    puts [format "trim_err_pct = %.4f" [::trim::error_pct [dict get $r count] $target]]
    puts [format "drift_pct = %.4f" [drift_pct [dict values $counts] $n27]]
    puts [format "block_s = %.1f" $block_s]
    puts [format "model_s = %.1f" $model_s]
    puts "conversions = [llength $::modeltemp::seconds]"
    puts [format "run_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "model_temp.tcl"} {
    if {[catch {::modeltemp::main} msg]} {
        puts stderr "model_temp: $msg"
        exit 1
    }
}
