# Whole-circuit temperature bench tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts conv_temp.tcl]
set case [file join $here cases conv_run.log]
puts "conv_temp.test: drift and the runs' figures"

test drift-1 {spread over the reference interval, in percent} -body {
    format %.4f [::convtemp::drift_pct {0 2700.0 27 2720.0 70 2730.0} 27]
} -result 1.1029

test drift-2 {the spread does not depend on the order of the temperatures or on which end is larger} -body {
    list [format %.4f [::convtemp::drift_pct {70 2700.0 0 2730.0 27 2720.0} 27]] \
        [format %.4f [::convtemp::drift_pct {27 2720.0 70 2730.0 0 2700.0} 27]]
} -result {1.1029 1.1029}

test drift-3 {a missing reference temperature is an error} -body {
    ::convtemp::drift_pct {0 2700.0 70 2730.0} 27
} -returnCodes error -match glob -result {*no interval at the reference*}

test drift-4 {an interval that is no positive number is an error} -body {
    ::convtemp::drift_pct {0 2700.0 27 nan 70 2730.0} 27
} -returnCodes error -match glob -result {*interval 'nan'*}

test drift-5 {one temperature is not a drift} -body {
    ::convtemp::drift_pct {27 2720.0} 27
} -returnCodes error -match glob -result {*at least two*}

test figures-1 {a run's count and interval from its log} -setup {
    set f [makeFile "conv_raw: temp = 70\n[::pd::read_text $case]" temp70.log]
} -body {
    set r [::convtemp::figures $f 70]
    list [dict get $r count] [format %.4f [dict get $r interval_counts]]
} -cleanup {
    removeFile temp70.log
} -result {2725 2724.2040}

test figures-2 {a log of another temperature is an error} -setup {
    set f [makeFile "conv_raw: temp = 0\n[::pd::read_text $case]" temp0.log]
} -body {
    ::convtemp::figures $f 70
} -cleanup {
    removeFile temp0.log
} -returnCodes error -match glob -result {*run at 0 C, 70 C expected}

test figures-3 {a log that names no temperature is an error} -body {
    ::convtemp::figures $case 27
} -returnCodes error -result {missing value: temp}

test supply-1 {the larger change against the reference supply keeps its sign} -body {
    list [format %.4f [::convtemp::supply_pct {1.62 2717.0 1.8 2720.0 1.98 2721.0} 1.8]] \
        [format %.4f [::convtemp::supply_pct {1.62 2723.0 1.8 2720.0 1.98 2721.0} 1.8]]
} -result {-0.1103 0.1103}

test supply-2 {the result does not depend on the order of the supplies} -body {
    list [format %.4f [::convtemp::supply_pct {1.98 2721.0 1.8 2720.0 1.62 2717.0} 1.8]] \
        [format %.4f [::convtemp::supply_pct {1.8 2720.0 1.62 2719.0 1.98 2725.0} 1.8]]
} -result {-0.1103 0.1838}

test supply-3 {a missing reference supply is an error} -body {
    ::convtemp::supply_pct {1.62 2717.0 1.98 2721.0} 1.8
} -returnCodes error -match glob -result {*no interval at the reference 1.8}

test supply-4 {a garbled interval is an error} -body {
    ::convtemp::supply_pct {1.62 -3 1.8 2720.0 1.98 2721.0} 1.8
} -returnCodes error -match glob -result {*interval '-3'*}

test figures-4 {a log at another supply is an error} -setup {
    set f [makeFile "conv_raw: temp = 27\n[::pd::read_text $case]" temp27.log]
} -body {
    ::convtemp::figures $f 27 1.62
} -cleanup {
    removeFile temp27.log
} -returnCodes error -match glob -result {*V, 1.62 V expected}

test figures-5 {a log at the expected supply reads} -setup {
    set f [makeFile "conv_raw: temp = 27\n[::pd::read_text $case]" temp27.log]
} -body {
    dict get [::convtemp::figures $f 27 1.8] count
} -cleanup {
    removeFile temp27.log
} -result 2725

test names-1 {a point's files carry the supply where one is set} -body {
    list [::convtemp::point_name 0 ""] [::convtemp::point_name 70 1.62] [::convtemp::point_name 27 1.98]
} -result {conv_temp_0 conv_temp_70_1v62 conv_temp_27_1v98}

cleanupTests
