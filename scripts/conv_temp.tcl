# Whole-circuit count over temperature and supply
# Usage: tclsh scripts/conv_temp.tcl [--supply] [--temps]
# Runs in signoff's run folder (SIGNOFF_DIR) on its header and netlist: one conversion at 30% RH with the
# default codes at each point, each in an ngspice session of its own, at most three side by side.
#   (no option)        0, 27 and 70 C at the corner's supply: drift_pct
#   --supply           1.62, 1.8 and 1.98 V at the corner's temperature: supply_pct
#   --supply --temps   both ranges crossed, nine runs: drift_pct at each supply
source [file join [file dirname [info script]] pdmodel.tcl]

namespace eval ::convtemp {
    variable temps {0 27 70}
    variable reference 27
    variable supplies {1.62 1.8 1.98}
    variable supply_reference 1.8
    variable parallel 3
}

# Drift in % of the interval at the reference temperature: the spread (largest less smallest) of the
# intervals in INTERVALS (a dict of temperature to interval in counts) over the one at REFERENCE.
proc ::convtemp::drift_pct {intervals reference} {
    check_intervals $intervals $reference
    set all [lsort -real [dict values $intervals]]
    return [expr {100.0 * ([lindex $all end] - [lindex $all 0]) / [dict get $intervals $reference]}]
}

# Supply change in % of the interval at the reference supply: the largest magnitude of any other
# supply's interval less the reference's, over the reference's. Signed, so that the datasheet keeps the
# direction: the value of the larger magnitude is returned.
proc ::convtemp::supply_pct {intervals reference} {
    check_intervals $intervals $reference
    set n0 [dict get $intervals $reference]
    set worst 0.0
    dict for {v n} $intervals {
        set d [expr {100.0 * ($n - $n0) / $n0}]
        if {abs($d) > abs($worst)} { set worst $d }
    }
    return $worst
}

proc ::convtemp::check_intervals {intervals reference} {
    if {[dict size $intervals] < 2} { error "drift: [dict size $intervals] points, at least two needed" }
    if {![dict exists $intervals $reference]} { error "drift: no interval at the reference $reference" }
    dict for {t n} $intervals {
        if {![string is double -strict $n] || $n != $n || $n <= 0 || $n > 1e6} {
            error "drift: interval '$n' at $t"
        }
    }
}

# The conversion's count and interval from one session's log; the log must name TEMP, and VDD where
# given (within 5 mV, as the deck measures the supply).
proc ::convtemp::figures {log temp {vdd ""}} {
    set raw [::pd::read_raw $log]
    set t [::pd::need $raw temp]
    if {$t != $temp} { error "$log: run at $t C, $temp C expected" }
    if {$vdd ne ""} {
        set v [::pd::need $raw vdd]
        if {abs($v - $vdd) > 0.005} { error "$log: run at $v V, $vdd V expected" }
    }
    return [dict get [::pd::conv_runs $raw {1}] 1]
}

# Name of a point's files: conv_temp_27 or conv_temp_27_1v62
proc ::convtemp::point_name {temp vdd} {
    if {$vdd eq ""} { return conv_temp_$temp }
    return conv_temp_${temp}_[string map {. v} $vdd]
}

# Runs every point of POINTS (a list of {temp vdd}, vdd empty for the corner's), at most PARALLEL at
# once, and returns a dict of point to the run's figures.
proc ::convtemp::run_points {dir points} {
    variable parallel
    set running {}
    set results [dict create]
    set queue $points
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $parallel} {
            set queue [lassign $queue p]
            lassign $p t v
            set name [point_name $t $v]
            set lines [list .control "set s_temp = $t" .endc]
            set what "$t C"
            if {$v ne ""} {
                lappend lines ".param vdd = $v"
                append what ", $v V"
            }
            set deck [::pdmodel::transistor_deck $dir $name "conv_temp: whole circuit at $what" \
                benches/lib/conv_temp.spice $lines]
            file delete [file join $dir $name.rc]
            exec sh -c "cd '$dir' && [::pdmodel::pin_prefix]ngspice -b '$deck' > $name.log 2>&1; echo \$? > $name.rc" &
            ::pdmodel::say "conversion at $what started"
            lappend running $p
            after 500
        }
        after 5000
        set still {}
        foreach p $running {
            lassign $p t v
            set name [point_name $t $v]
            if {![file exists [file join $dir $name.rc]]} { lappend still $p; continue }
            after 200
            set log [file join $dir $name.log]
            set rc [string trim [::pdmodel::read_text [file join $dir $name.rc]]]
            if {$rc ne "0"} { error "conversion $name failed (exit $rc, see $log)" }
            if {[regexp -line {^.*(Error|error:|Fatal).*$} [::pdmodel::read_text $log] line]} {
                error "conversion $name: $line"
            }
            dict set results $p [figures $log $t $v]
        }
        set running $still
    }
    return $results
}

proc ::convtemp::main {argv} {
    variable temps
    variable reference
    variable supplies
    variable supply_reference
    set over_supply [expr {"--supply" in $argv}]
    set over_temp [expr {!$over_supply || "--temps" in $argv}]
    foreach a $argv {
        if {$a ni {--supply --temps}} { error "unknown option '$a'" }
    }
    set dir $::env(SIGNOFF_DIR)
    ::pdmodel::spiceinit $dir

    set ts [expr {$over_temp ? $temps : [list $::env(SIGNOFF_TEMP)]}]
    set vs [expr {$over_supply ? $supplies : [list ""]}]
    set points {}
    foreach v $vs { foreach t $ts { lappend points [list $t $v] } }
    set results [run_points $dir $points]

    foreach p $points {
        lassign $p t v
        set r [dict get $results $p]
        set tag [expr {$v eq "" ? "${t}c" : "${t}c_[string map {. v} $v]"}]
        puts "count_${tag} = [dict get $r count]"
        puts [format "interval_%s_counts = %.4f" $tag [dict get $r interval_counts]]
    }

    # drift at each supply, then the supply change at each temperature
    if {$over_temp} {
        foreach v $vs {
            set intervals [dict create]
            foreach t $ts { dict set intervals $t [dict get $results [list $t $v] interval_counts] }
            set suffix [expr {$v eq "" ? "" : "_[string map {. v} $v]"}]
            puts [format "drift_pct%s = %.4f" $suffix [drift_pct $intervals $reference]]
        }
    }
    if {$over_supply} {
        foreach t $ts {
            set intervals [dict create]
            foreach v $vs { dict set intervals $v [dict get $results [list $t $v] interval_counts] }
            set suffix [expr {$over_temp ? "_${t}c" : ""}]
            puts [format "supply_pct%s = %.4f" $suffix [supply_pct $intervals $supply_reference]]
        }
    }
}

# Run only when called as a script, so that the tests can source the procedures.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::convtemp::main $argv} msg]} {
        puts stderr "conv_temp: $msg"
        exit 1
    }
}
