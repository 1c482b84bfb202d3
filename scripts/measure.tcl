# pitch-dew measurement library: turns the raw numbers that the benches print into the figures that the
# specification's rows name. Every proc raises an error on input it can't read: a missing or unparsed
# value is never taken as a pass or a zero.
package require Tcl 8.6

namespace eval ::pd {
    # The carrier (specification, section 2).
    variable f_carrier 13.56e6
    namespace export *
}

# The whole text of a file.
proc ::pd::read_text {path} {
    set fh [open $path r]
    try { return [read $fh] } finally { close $fh }
}

# Reads 'PREFIX word [word ...] = value' lines from a log; returns a dict whose keys are the words joined
# by dots (for example 'conv_raw: bit nom 3 = 1.8' gives bit.nom.3). Lines that carry the prefix but do
# not parse are an error.
proc ::pd::read_raw {path {prefix "conv_raw:"}} {
    set text [read_text $path]
    set out [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "${prefix}*" $line]} { continue }
        set body [string trim [string range $line [string length $prefix] end]]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_ ]*?)\s*=\s*(\S+)$} $body -> words value]
                || ![string is double -strict $value]} {
            error "unparsed line in $path: $line"
        }
        dict set out [join $words .] $value
    }
    return $out
}

# Returns the value of NAME in dict D, or an error naming what is missing.
proc ::pd::need {d name} {
    if {![dict exists $d $name]} { error "missing value: $name" }
    return [dict get $d $name]
}

# Converts bit voltages, most significant first, to an integer; a voltage between 20% and 80% of the
# supply is neither 0 nor 1 and is an error.
proc ::pd::bits_to_count {volts vdd} {
    set n 0
    foreach v $volts {
        if {$v > 0.8 * $vdd} {
            set b 1
        } elseif {$v < 0.2 * $vdd} {
            set b 0
        } else {
            error "bit voltage $v V is neither low nor high at a $vdd V supply"
        }
        set n [expr {2 * $n + $b}]
    }
    return $n
}

# Interval in seconds as counts of the carrier: no quantisation.
proc ::pd::interval_counts {seconds} {
    variable f_carrier
    if {$seconds <= 0} { error "interval $seconds s is not positive" }
    return [expr {$seconds * $f_carrier}]
}

# Box-method temperature coefficient in ppm/C: (max - min) / (mean * span).
proc ::pd::box_tc_ppm {values t_span} {
    if {[llength $values] < 2} { error "box method needs at least two values" }
    if {$t_span <= 0} { error "temperature span $t_span is not positive" }
    set lo [::tcl::mathfunc::min {*}$values]
    set hi [::tcl::mathfunc::max {*}$values]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / [llength $values]}]
    if {$mean <= 0} { error "mean $mean is not positive" }
    return [expr {($hi - $lo) / ($mean * $t_span) * 1e6}]
}

# The whole-circuit conversion's figures from the raw values of its two runs (nominal parasitics 'nom',
# half parasitics 'half'). Returns a dict of figures.
#   count            COUNT read from the logic's outputs after DONE, nominal parasitics
#   count_half       the same at half parasitics
#   interval_counts  MEAS interval (S1 closing to cmp rising) times 13.56 MHz, nominal
#   shift_signed     interval_counts(half) - interval_counts(nominal)
#   shift_counts     its magnitude (the parasitic_shift row; design review B5)
#   idd_ua           mean VDDA current during MEAS, nominal, in uA
#   vxy_uv           V_X - V_Y after PRE has ended (S1, S2 open), nominal, in uV; vxy_half_uv likewise
proc ::pd::conv_figures {raw} {
    set vdd [need $raw vdd]
    set fig [dict create]
    foreach run {nom half} {
        set bits {}
        for {set i 11} {$i >= 0} {incr i -1} { lappend bits [need $raw bit.$run.$i] }
        set done [need $raw done.$run]
        if {$done < 0.8 * $vdd} { error "$run run: DONE is not high when COUNT is read" }
        if {[need $raw err.$run] > 0.2 * $vdd} { error "$run run: ERR is set (timed-out conversion)" }
        set c($run) [bits_to_count $bits $vdd]
        set t0 [need $raw t_meas_start.$run]
        set t1 [need $raw t_cmp_rise.$run]
        set ic($run) [interval_counts [expr {$t1 - $t0}]]
    }
    dict set fig count $c(nom)
    dict set fig count_half $c(half)
    dict set fig interval_counts $ic(nom)
    dict set fig interval_half_counts $ic(half)
    set shift [expr {$ic(half) - $ic(nom)}]
    dict set fig shift_signed $shift
    dict set fig shift_counts [expr {abs($shift)}]
    set idd [need $raw idd_meas.nom]
    dict set fig idd_ua [expr {abs($idd) * 1e6}]
    dict set fig vxy_uv [expr {[need $raw vxy.nom] * 1e6}]
    dict set fig vxy_half_uv [expr {[need $raw vxy.half] * 1e6}]
    return $fig
}

# Prints a dict of figures as 'name = value' lines, as the sign-off reads them.
proc ::pd::print_figures {fig} {
    dict for {k v} $fig {
        if {[string is integer -strict $v]} {
            puts "$k = $v"
        } else {
            puts [format "%s = %.6g" $k $v]
        }
    }
}

# Reads the figures of the conv bench from the output of `signoff sim ... conv` (make count).
proc ::pd::sim_figures {path} {
    # signoff sim prints one line a run: 'BENCH CORNER: name=value, name=value, ...'
    foreach line [split [read_text $path] \n] {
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
