# Production trim on the model
# Usage: tclsh scripts/trim_bench.tcl ?--tc CODE,CODE,...?
# Runs in signoff's run folder (SIGNOFF_DIR) on its header and netlist, one corner and mismatch sample.
# With --tc, each die is trimmed at each of the TC codes given (TC2 first) in turn: the TC code is set
# first, then the five-bit search runs.
source [file join [file dirname [info script]] pdmodel.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval ::trimbench {
    variable c0 21.54e-12
    variable alpha 0.0004
    variable rh_known 30
    variable c_p 17.09e-12
    variable factors {0.85 1.00 1.15}
    variable target 2660
    variable default_code 01101
    variable vdd_trim 1.8
    variable temp_trim 27
    variable tc_default 100
}

# TC codes from the command line: --tc CODE,CODE,... or nothing (the default code alone)
proc ::trimbench::tc_codes {argv} {
    variable tc_default
    if {[llength $argv] == 0} { return [list $tc_default] }
    if {[llength $argv] != 2 || [lindex $argv 0] ne "--tc"} { error "usage: trim_bench.tcl ?--tc CODE,CODE,...?" }
    set codes [split [lindex $argv 1] ,]
    foreach code $codes {
        if {![regexp {^[01]{3}$} $code]} { error "TC code '$code' is not three bits" }
    }
    if {[llength [lsort -unique $codes]] != [llength $codes]} { error "TC codes '[lindex $argv 1]' repeat" }
    return $codes
}

# Sensor capacitance at the known point for C0 scaled by FACTOR
proc ::trimbench::c_rh {factor} {
    variable c0
    variable alpha
    variable rh_known
    return [expr {$c0 * $factor * (1 + $alpha * $rh_known)}]
}

# Figure suffix of a C0 factor: 0.85 gives c0_085
proc ::trimbench::tag {factor} {
    return [format c0_%03d [expr {round(100 * $factor)}]]
}

# One conversion in the open session (the caller's variable SESSION); returns the count
proc ::trimbench::count {session_var log_var factor vdd tc pins} {
    upvar #0 $session_var s $log_var log
    variable c_p
    set conv [dict create crh [c_rh $factor] cp1 $c_p cp2 $c_p code $pins vdd $vdd tc $tc]
    lassign [::pdmodel::convert $s $conv] s result
    set n [dict get $result count]
    lappend log [dict get $result seconds]
    ::pdmodel::say [format "C0 x %.2f, TC %s, code %s, %.3g V: COUNT %d (%.1f s)" $factor $tc $pins $vdd $n \
        [dict get $result seconds]]
    return $n
}

# The trim of the three sensors at TC code TC with parameters M at the trim supply: a dict by factor of
# the default count and the search's result
proc ::trimbench::trim_all {dir m tc} {
    variable factors
    variable target
    variable default_code
    variable vdd_trim
    set ::trimbench::session [::pdmodel::session_open $dir $m]
    set out [dict create]
    try {
        foreach f $factors {
            # known point with the default code, then the search
            set n_default [count ::trimbench::session ::trimbench::seconds $f $vdd_trim $tc $default_code]
            set r [::trim::search [list ::trimbench::count ::trimbench::session ::trimbench::seconds $f $vdd_trim $tc] \
                $target [dict create $default_code $n_default]]
            if {[dict get $r status] ne "ok"} { ::pdmodel::say "C0 x $f, TC $tc: [dict get $r message]" }
            ::pdmodel::say "C0 x $f, TC $tc: trimmed to code [dict get $r code], COUNT [dict get $r count] at $vdd_trim V"
            dict set out $f [dict create default $n_default search $r]
        }
    } finally {
        ::pdmodel::session_close $::trimbench::session
    }
    return $out
}

# The counts of the held codes at TC code TC with parameters M at supply VDD: a dict by factor
proc ::trimbench::hold_all {dir m vdd tc trims} {
    variable factors
    set ::trimbench::session [::pdmodel::session_open $dir $m]
    set out [dict create]
    try {
        foreach f $factors {
            set pins [dict get $trims $f search code]
            dict set out $f [count ::trimbench::session ::trimbench::seconds $f $vdd $tc $pins]
        }
    } finally {
        ::pdmodel::session_close $::trimbench::session
    }
    return $out
}

proc ::trimbench::main {argv} {
    variable factors
    variable target
    variable vdd_trim
    variable temp_trim
    variable tc_default
    set codes [tc_codes $argv]
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set sample [expr {[string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 0}]
    set t_start [clock milliseconds]

    # block runs at the trim supply and the corner's, both at the trim temperature, where the model
    # runs: no temperature terms, and the TC groups only for another TC code
    set default_only [expr {$codes eq [list $tc_default]}]
    set extras [if {$default_only} { list } else { list tc_groups }]
    set at [list [list $vdd_trim $temp_trim]]
    set same_supply [expr {abs($vdd - $vdd_trim) < 1e-6}]
    if {!$same_supply} { lappend at [list $vdd $temp_trim] }
    set t0 [clock milliseconds]
    set points [::trim::block_points $dir $at $extras]
    set block_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set m_trim [::pdmodel::model_params $points $vdd_trim $temp_trim]
    set m_corner [::pdmodel::model_params $points $vdd $temp_trim]

    # TC code first, then the trim at the known point; then hold each code at the corner's supply
    set t0 [clock milliseconds]
    set ::trimbench::seconds {}
    set results [dict create]
    foreach tc $codes {
        set trims [trim_all $dir $m_trim $tc]
        if {$same_supply} {
            # same parameters and supply as the search, so its counts stand
            ::pdmodel::say "corner supply is the trim supply: the trimmed counts stand"
            set held [dict create]
            foreach f $factors { dict set held $f [dict get $trims $f search count] }
        } else {
            set held [hold_all $dir $m_corner $vdd $tc $trims]
        }
        dict set results $tc [list $trims $held]
    }
    set model_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    # figures and the data file; another TC code's figures carry it in their names
    set errors {}
    set rows [list "# run: trim bench, corner $::env(SIGNOFF_CORNER), $vdd V, trim at $vdd_trim V and $temp_trim C, model" \
        "# corner: $::env(SIGNOFF_CORNER)" "sample c0_factor code count error_pct"]
    set tc_rows [list [lindex $rows 0] [lindex $rows 1] "tc sample c0_factor code count error_pct"]
    foreach tc $codes {
        lassign [dict get $results $tc] trims held
        set prefix [if {$default_only} { string cat } else { string cat tc$tc _ }]
        foreach f $factors {
            set pins [dict get $trims $f search code]
            set n [dict get $held $f]
            set e [::trim::error_pct $n $target]
            lappend errors $e
            set tag $prefix[tag $f]
            puts "count_default_$tag = [dict get $trims $f default]"
            puts "code_$tag = [::trim::code_number $pins]"
            puts "count_$tag = $n"
            puts [format "err_pct_$tag = %.4f" $e]
            puts "search_ok_$tag = [expr {[dict get $trims $f search status] eq "ok"}]"
            lappend rows [format "%d %.2f %d %d %.4f" $sample $f [::trim::code_number $pins] $n $e]
            lappend tc_rows [format "%d %d %.2f %d %d %.4f" [scan $tc %b] $sample $f [::trim::code_number $pins] $n $e]
        }
    }
    # the trim sweep's table reads the default TC code's runs alone
    # and the TC codes' table reads the others
    if {$default_only} {
        ::pdmodel::write_text [file join $dir trim_error.txt] [join $rows \n]\n
    } else {
        ::pdmodel::write_text [file join $dir trim_tc.txt] [join $tc_rows \n]\n
    }
    puts [format "err_pct = %.4f" [::trim::worst $errors]]

    # run time
    set conversions [llength $::trimbench::seconds]
    set conv_s 0.0
    foreach s $::trimbench::seconds { set conv_s [expr {$conv_s + $s}] }
    puts [format "block_s = %.1f" $block_s]
    puts [format "model_s = %.1f" $model_s]
    puts "conversions = $conversions"
    puts [format "conversion_s = %.2f" [expr {$conv_s / $conversions}]]
    puts [format "run_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "trim_bench.tcl"} {
    if {[catch {::trimbench::main $argv} msg]} {
        puts stderr "trim_bench: $msg"
        exit 1
    }
}
