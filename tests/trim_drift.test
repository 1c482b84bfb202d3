# Temperature drift tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]
source [file join $here .. scripts model_temp.tcl]

test drift-1 {spread over the count at 27 C, in %} -body {
    format %.4f [::modeltemp::drift_pct {2650 2660 2670} 2660]
} -result 0.7519

test drift-2 {the same spread in either order of the sweep} -body {
    list [format %.4f [::modeltemp::drift_pct {2700 2640 2660} 2660]] \
        [format %.4f [::modeltemp::drift_pct {2660 2640 2700} 2660]]
} -result {2.2556 2.2556}

test drift-3 {the count at 27 C widens the spread when it lies outside the sweep} -body {
    format %.4f [::modeltemp::drift_pct {2660 2661} 2633]
} -result 1.0634

test drift-4 {a missing or garbled count fails} -body {
    list [catch {::modeltemp::drift_pct {2660 "" 2670} 2660}] [catch {::modeltemp::drift_pct {2660 2670} x}] \
        [catch {::modeltemp::drift_pct {2660} 2660}]
} -result {1 1 1}

cleanupTests
