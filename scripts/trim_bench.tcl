# Production trim on the model
# Usage: tclsh scripts/trim_bench.tcl
# Runs in signoff's run folder (SIGNOFF_DIR) on its header and netlist, one corner and mismatch sample.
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
proc ::trimbench::count {session_var log_var factor vdd pins} {
    upvar #0 $session_var s $log_var log
    variable c_p
    set conv [dict create crh [c_rh $factor] cp1 $c_p cp2 $c_p code $pins vdd $vdd]
    lassign [::pdmodel::convert $s $conv] s result
    set n [dict get $result count]
    lappend log [dict get $result seconds]
    ::pdmodel::say [format "C0 x %.2f, code %s, %.3g V: COUNT %d (%.1f s)" $factor $pins $vdd $n \
        [dict get $result seconds]]
    return $n
}

# The trim of the three sensors with parameters M at the trim supply: a dict by factor of the default
# count and the search's result
proc ::trimbench::trim_all {dir m} {
    variable factors
    variable target
    variable default_code
    variable vdd_trim
    set ::trimbench::session [::pdmodel::session_open $dir $m]
    set ::trimbench::seconds {}
    set out [dict create]
    try {
        foreach f $factors {
            # known point with the default code, then the search
            set n_default [count ::trimbench::session ::trimbench::seconds $f $vdd_trim $default_code]
            set r [::trim::search [list ::trimbench::count ::trimbench::session ::trimbench::seconds $f $vdd_trim] \
                $target [dict create $default_code $n_default]]
            if {[dict get $r status] ne "ok"} { ::pdmodel::say "C0 x $f: [dict get $r message]" }
            ::pdmodel::say "C0 x $f: trimmed to code [dict get $r code], COUNT [dict get $r count] at $vdd_trim V"
            dict set out $f [dict create default $n_default search $r]
        }
    } finally {
        ::pdmodel::session_close $::trimbench::session
    }
    return $out
}

# The counts of the held codes with parameters M at supply VDD: a dict by factor
proc ::trimbench::hold_all {dir m vdd trims} {
    variable factors
    set ::trimbench::session [::pdmodel::session_open $dir $m]
    set out [dict create]
    try {
        foreach f $factors {
            set pins [dict get $trims $f search code]
            dict set out $f [count ::trimbench::session ::trimbench::seconds $f $vdd $pins]
        }
    } finally {
        ::pdmodel::session_close $::trimbench::session
    }
    return $out
}

proc ::trimbench::main {} {
    variable factors
    variable target
    variable vdd_trim
    variable temp_trim
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set sample [expr {[string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 0}]
    set t_start [clock milliseconds]

    # block runs at the trim supply and the corner's, both at the trim temperature, where the model
    # runs: no temperature terms
    set at [list [list $vdd_trim $temp_trim]]
    set same_supply [expr {abs($vdd - $vdd_trim) < 1e-6}]
    if {!$same_supply} { lappend at [list $vdd $temp_trim] }
    set t0 [clock milliseconds]
    set points [::trim::block_points $dir $at 0]
    set block_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set m_trim [::pdmodel::model_params $points $vdd_trim $temp_trim]
    set m_corner [::pdmodel::model_params $points $vdd $temp_trim]

    # trim at the known point, then hold each code at the corner's supply
    set t0 [clock milliseconds]
    set trims [trim_all $dir $m_trim]
    if {$same_supply} {
        # same parameters and supply as the search, so its counts stand
        ::pdmodel::say "corner supply is the trim supply: the trimmed counts stand"
        set held [dict create]
        foreach f $factors { dict set held $f [dict get $trims $f search count] }
    } else {
        set held [hold_all $dir $m_corner $vdd $trims]
    }
    set model_s [expr {([clock milliseconds] - $t0) / 1000.0}]

    # figures and the data file
    set errors {}
    set rows [list "# run: trim bench, corner $::env(SIGNOFF_CORNER), $vdd V, trim at $vdd_trim V and $temp_trim C, model" \
        "# corner: $::env(SIGNOFF_CORNER)" "sample c0_factor code count error_pct"]
    foreach f $factors {
        set pins [dict get $trims $f search code]
        set n [dict get $held $f]
        set e [::trim::error_pct $n $target]
        lappend errors $e
        set tag [tag $f]
        puts "count_default_$tag = [dict get $trims $f default]"
        puts "code_$tag = [::trim::code_number $pins]"
        puts "count_$tag = $n"
        puts [format "err_pct_$tag = %.4f" $e]
        puts "search_ok_$tag = [expr {[dict get $trims $f search status] eq "ok"}]"
        lappend rows [format "%d %.2f %d %d %.4f" $sample $f [::trim::code_number $pins] $n $e]
    }
    ::pdmodel::write_text [file join $dir trim_error.txt] [join $rows \n]\n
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

if {[catch {::trimbench::main} msg]} {
    puts stderr "trim_bench: $msg"
    exit 1
}
