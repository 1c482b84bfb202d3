# Trim search tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]

# straight stub: 3000 counts at 00000, 20 fewer a code
proc straight {pins} {
    incr ::calls
    return [expr {3000 - 20 * [::trim::code_number $pins]}]
}

# charge-source stub: 0.74 of nominal current at 00000, 2% a code, 2660 counts at 01101
proc source_steps {pins} {
    incr ::calls
    return [expr {round(2660 / (0.74 + 0.02 * [::trim::code_number $pins]))}]
}

# stub with one code missing or garbled
proc gap {bad pins} {
    if {$pins eq "10000"} { return $bad }
    return [straight $pins]
}

proc found {result} {
    list [dict get $result code] [dict get $result count] [dict get $result status]
}

test code-1 {code numbers as pins, D4 first, and back} -body {
    list [::trim::code_bits 13] [::trim::code_bits 16] [::trim::code_number 00011] [::trim::code_number 11000]
} -result {01101 10000 3 24}

test code-2 {a code outside five bits is an error} -body {
    list [catch {::trim::code_bits 32}] [catch {::trim::code_bits -1}] [catch {::trim::code_number 0110}] \
        [catch {::trim::code_number 01201}]
} -result {1 1 1 1}

test search-1 {the nominal source steps give the default code} -setup { set ::calls 0 } -body {
    set r [::trim::search source_steps 2660]
    list {*}[found $r] [expr {$::calls <= 7}]
} -result {01101 2660 ok 1}

test search-2 {an exact count in the middle of the range} -body {
    found [::trim::search straight 2660]
} -result {10001 2660 ok}

test search-3 {an exact count at code 00000} -body {
    found [::trim::search straight 3000]
} -result {00000 3000 ok}

test search-4 {an exact count at code 11111} -body {
    found [::trim::search straight 2380]
} -result {11111 2380 ok}

test search-5 {the nearer neighbour is the higher code} -body {
    found [::trim::search straight 2665]
} -result {10001 2660 ok}

test search-6 {the nearer neighbour is the lower code} -body {
    found [::trim::search straight 2675]
} -result {10000 2680 ok}

test search-7 {the search starts at the top bit and measures each code once} -setup { set ::calls 0 } -body {
    set r [::trim::search straight 2665]
    list [lrange [dict get $r measured] 0 1] $::calls [llength [dict get $r measured]]
} -result {{10000 2680} 5 10}

test search-8 {a known count is not measured again} -setup { set ::calls 0 } -body {
    set r [::trim::search source_steps 2660 {01101 2660}]
    list [dict get $r code] [expr {"01101" in [dict get $r measured]}] [expr {$::calls <= 6}]
} -result {01101 0 1}

test range-1 {a target below the count at 11111 ends there and says so} -setup { set ::calls 0 } -body {
    set r [::trim::search straight 2000]
    list {*}[found $r] [string match *below* [dict get $r message]] [expr {$::calls <= 7}]
} -result {11111 2380 below 1 1}

test range-2 {a target above the count at 00000 ends there and says so} -setup { set ::calls 0 } -body {
    set r [::trim::search straight 3500]
    list {*}[found $r] [string match *above* [dict get $r message]] [expr {$::calls <= 7}]
} -result {00000 3000 above 1 1}

test missing-1 {a missing count fails} -body {
    ::trim::search {gap ""} 2660
} -returnCodes error -result {trim: no count at code 10000 (got '')}

test missing-2 {a garbled count fails} -body {
    ::trim::search {gap 26x0} 2660
} -returnCodes error -result {trim: no count at code 10000 (got '26x0')}

test missing-3 {a garbled known count fails} -body {
    ::trim::search straight 2660 {01101 nan}
} -returnCodes error -match glob -result {trim: no count at code 01101*}

test error-1 {signed error in % from the target} -body {
    list [format %.4f [::trim::error_pct 2700 2660]] [format %.4f [::trim::error_pct 2620 2660]]
} -result {1.5038 -1.5038}

test error-2 {a missing count has no error} -body {
    ::trim::error_pct "" 2660
} -returnCodes error -match glob -result {*not a number*}

test worst-1 {the worst is the largest magnitude, with its sign, in both orders} -body {
    list [::trim::worst {0.5 -1.2 0.9}] [::trim::worst {-1.2 0.9 0.5}] [::trim::worst {1.3 -0.2}] \
        [::trim::worst {-0.2 1.3}]
} -result {-1.2 -1.2 1.3 1.3}

test worst-2 {no errors, or a garbled one, fails} -body {
    list [catch {::trim::worst {}}] [catch {::trim::worst {0.1 abc}}] [catch {::trim::worst {0.1 NaN}}]
} -result {1 1 1}

cleanupTests
