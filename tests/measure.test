# Tests of the measurement library (scripts/measure.tcl) and the conv post-processing.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set case [file join $here cases conv_run.log]

proc case_text {} {
    set fh [open $::case r]; set t [read $fh]; close $fh; return $t
}

test bits-1 {MSB-first bit voltages give the integer} -body {
    ::pd::bits_to_count {1.8 0 1.8 0 1.8 0 1.8 0 0 1.8 0 1.8} 1.8
} -result 2725

test bits-2 {a bit voltage at mid-supply is an error, not a 0 or 1} -body {
    ::pd::bits_to_count {1.8 0.9 0} 1.8
} -returnCodes error -match glob -result {*neither low nor high*}

test interval-1 {an interval is counted in periods of 13.56 MHz} -body {
    format %.4f [::pd::interval_counts 200.9e-6]
} -result 2724.2040

test interval-2 {a non-positive interval is an error} -body {
    ::pd::interval_counts 0
} -returnCodes error -match glob -result {*not positive*}

test tc-1 {box method: 4.7 mV over 70 C at 0.9 V is about 74.6 ppm/C} -body {
    format %.1f [::pd::box_tc_ppm {0.8976 0.9023 0.9000} 70]
} -result 74.6

test tc-2 {box method refuses a single value} -body {
    ::pd::box_tc_ppm {0.9} 70
} -returnCodes error -match glob -result {*at least two*}

test conv-1 {figures of the case log} -body {
    set f [::pd::conv_figures [::pd::read_raw $case]]
    list [dict get $f count] [format %.3f [dict get $f shift_signed]] \
        [format %.3f [dict get $f shift_counts]] [format %.2f [dict get $f idd_ua]] \
        [format %.1f [dict get $f vxy_uv]]
} -result {2725 0.678 0.678 9.50 12.0}

test conv-2 {the shift is a magnitude: a negative signed shift gives a positive shift_counts} -body {
    set raw [::pd::read_raw $case]
    dict set raw t_cmp_rise.half [expr {[dict get $raw t_meas_start.half] + 200.8e-6}]
    set f [::pd::conv_figures $raw]
    list [expr {[dict get $f shift_signed] < 0}] [expr {[dict get $f shift_counts] > 0}]
} -result {1 1}

test conv-3 {a missing value is an error, never a zero} -body {
    set raw [::pd::read_raw $case]
    dict unset raw t_cmp_rise.half
    ::pd::conv_figures $raw
} -returnCodes error -result {missing value: t_cmp_rise.half}

test conv-4 {an unparsed raw line is an error} -setup {
    set f [makeFile "[case_text]conv_raw: vxy nom = nan-ish\n" garbled.log]
} -body {
    ::pd::read_raw $f
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {unparsed line*}

test conv-5 {a timed-out conversion (ERR high) is an error} -body {
    set raw [::pd::read_raw $case]
    dict set raw err.nom 1.8
    ::pd::conv_figures $raw
} -returnCodes error -match glob -result {*ERR is set*}

test conv-6 {the post script prints the figures and exits 0 on the case log} -body {
    set out [exec [info nameofexecutable] [file join $here .. scripts conv_post.tcl] $case]
    regexp -line {^count = 2725$} $out
} -result 1

test conv-7 {the post script exits 1 when a value is missing} -setup {
    set t [case_text]
    regsub -line {^conv_raw: t_cmp_rise nom = .*$} $t {} t
    set f [makeFile $t missing.log]
} -body {
    catch {exec [info nameofexecutable] [file join $here .. scripts conv_post.tcl] $f} msg opts
    list [dict get $opts -errorcode] [string match *missing* $msg]
} -cleanup {
    removeFile missing.log
} -match glob -result {{CHILDSTATUS * 1} 1}

test sim-1 {the conv line of signoff sim gives its figures} -setup {
    set f [makeFile "conv tt: count=2725, interval_counts=2724.1, shift_signed=-0.3\nNot a sign-off.\n" sim.log]
} -body {
    set d [::pd::sim_figures $f]
    list [dict get $d count] [dict get $d shift_signed]
} -cleanup {
    removeFile sim.log
} -result {2725 -0.3}

test sim-2 {a conv line whose items are no figures is an error} -setup {
    set f [makeFile "conv tt: ngspice had not finished\n" sim.log]
} -body {
    ::pd::sim_figures $f
} -cleanup {
    removeFile sim.log
} -returnCodes error -match glob -result {unparsed item*}

test sim-3 {an output without a conv line is an error} -setup {
    set f [makeFile "bgr_tc tt: tc_ppm=16.1\n" sim.log]
} -body {
    ::pd::sim_figures $f
} -cleanup {
    removeFile sim.log
} -returnCodes error -match glob -result {no conv line*}

cleanupTests
