# Behavioural model library tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pdmodel.tcl]
set case [file join $here cases model_blocks_raw.log]
puts "pdmodel.test: block-run parameters, fit, model lines"

proc case_raw {} {
    ::pdmodel::read_raw [::pdmodel::read_text $::case] "blocks_raw:"
}

test fit-1 {a quadratic through exact points comes back} -body {
    set xs {-27 8 43}
    set ys [lmap x $xs { expr {0.9 + 2e-5 * $x - 3e-7 * $x * $x} }]
    lmap v [::pdmodel::fit_quadratic $xs $ys] { format %.3g $v }
} -result {0.9 2e-05 -3e-07}

test fit-2 {a quadratic needs three points} -body {
    ::pdmodel::fit_quadratic {0 1} {1 2}
} -returnCodes error -match glob -result {*at least three*}

test raw-1 {a garbled line fails} -body {
    ::pdmodel::read_raw "blocks_raw: vref p0 = 0.9V" "blocks_raw:"
} -returnCodes error -match glob -result {*unparsed*}

test raw-2 {a value left at -99 fails} -body {
    ::pdmodel::read_raw "blocks_raw: lag p0 = -99" "blocks_raw:"
} -returnCodes error -match glob -result {*not measured*}

test point-1 {the tt point: currents, offset, lag and temperature terms} -body {
    set p [::pdmodel::point_params [case_raw] p0]
    list [format %.3f [expr {1e9 * [dict get $p ich_base]}]] [format %.4f [expr {1e9 * [dict get $p i_d4]}]] \
        [format %.2f [expr {1e3 * [dict get $p offset]}]] [format %.0f [expr {1e9 * [dict get $p lag]}]] \
        [expr {[dict get $p ich_tc1] < 0}] [expr {[dict get $p vref_tc2] < 0}]
} -result {72.531 31.3294 -1.15 316 1 1}

test point-2 {swapped groups 3 and 4 stay swapped in the weights} -body {
    set p [::pdmodel::point_params [case_raw] p1]
    expr {[dict get $p i_d3] > [dict get $p i_d4]}
} -result 1

test point-3 {a missing value fails} -body {
    ::pdmodel::point_params [::pdmodel::read_raw "blocks_raw: vdd p0 = 1.8" "blocks_raw:"] p0
} -returnCodes error -match glob -result {*missing value*}

test point-4 {a point run without the temperature terms has zero terms} -body {
    set text [regsub -all -line {^blocks_raw: (vref|ich)_at p0 .*$} [::pdmodel::read_text $::case] ""]
    set text [string map {"tc_runs p0 = 1" "tc_runs p0 = 0"} $text]
    set p [::pdmodel::point_params [::pdmodel::read_raw $text "blocks_raw:"] p0]
    list [dict get $p tc_runs] [dict get $p vref_tc1] [dict get $p ich_tc2]
} -result {0 0.0 0.0}

test point-5 {a point that says it ran the temperature terms but lacks them fails} -body {
    set text [regsub -all -line {^blocks_raw: vref_at p0 35 .*$} [::pdmodel::read_text $::case] ""]
    ::pdmodel::point_params [::pdmodel::read_raw $text "blocks_raw:"] p0
} -returnCodes error -match glob -result {*missing value: vref_at p0 35*}

test deck-1 {a model without temperature terms is not run at another temperature} -body {
    set text [string map {"tc_runs p0 = 1" "tc_runs p0 = 0"} [::pdmodel::read_text $::case]]
    set p [::pdmodel::point_params [::pdmodel::read_raw $text "blocks_raw:"] p0]
    set m [::pdmodel::model_params [list $p] 1.8 27]
    ::pdmodel::model_deck [file join [::tcltest::temporaryDirectory]] $m 70
} -returnCodes error -match glob -result {*hold at 27 C, not at 70 C*}

test cpu-1 {a CPU list with ranges and single CPUs} -body {
    ::pdmodel::cpu_list "0-3,6,8-9"
} -result {0 1 2 3 6 8 9}

test cpu-2 {a garbled CPU list fails} -body {
    ::pdmodel::cpu_list "0-3,x"
} -returnCodes error -match glob -result {*cpu list*}

test cpu-3 {an idle machine: the session stays on the CPU it runs on} -body {
    ::pdmodel::pick_cpu {0 1 2 3} {} 2
} -result 2

test cpu-4 {a CPU held by another session is passed over, from the current one on} -body {
    list [::pdmodel::pick_cpu {0 1 2 3} {2 1} 2] [::pdmodel::pick_cpu {0 1 2 3} {2 1 3 1} 2] \
        [::pdmodel::pick_cpu {0 1 2 3} {0 1 1 1 2 1 3 1} 2]
} -result {3 0 2}

test cpu-5 {a current CPU outside the allowed ones starts from the first} -body {
    ::pdmodel::pick_cpu {4 5} {4 2} 0
} -result 5

test params-1 {supply terms from the other point, in both orders} -body {
    set raw [case_raw]
    set a [::pdmodel::point_params $raw p0]
    set b [::pdmodel::point_params $raw p1]
    set m1 [::pdmodel::model_params [list $a $b] 1.8 27]
    set m2 [::pdmodel::model_params [list $b $a] 1.8 27]
    list [format %.4f [dict get $m1 vref_kvdd]] [format %.4f [dict get $m2 vref_kvdd]] [dict get $m1 vdd]
} -result {0.0555 0.0555 1.8}

test params-2 {no point at the asked supply fails} -body {
    ::pdmodel::model_params [list [::pdmodel::point_params [case_raw] p0]] 1.62 27
} -returnCodes error -match glob -result {*no block-run point*}

test lines-1 {the model lines carry the measured weights} -body {
    set m [::pdmodel::model_params [list [::pdmodel::point_params [case_raw] p0]] 1.8 27]
    set l [lindex [::pdmodel::model_lines $m] 1]
    regexp {i_d3=1.56647e-08 i_d4=3.13294e-08} $l
} -result 1

cleanupTests
