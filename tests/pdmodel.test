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

test point-1 {the tt point: currents, offset, lag, TC groups and temperature terms} -body {
    set p [::pdmodel::point_params [case_raw] p0]
    list [format %.3f [expr {1e9 * [dict get $p ich_base]}]] [format %.4f [expr {1e9 * [dict get $p i_d4]}]] \
        [format %.2f [expr {1e3 * [dict get $p offset]}]] [format %.0f [expr {1e9 * [dict get $p lag]}]] \
        [lmap g {0 1 2} { format %.3f [expr {100 * [dict get $p w_tc$g]}] }] \
        [format %.2f [expr {100 * [dict get $p s_ctat]}]] [format %.0f [expr {1e6 * [dict get $p core_tc1]}]] \
        [format %.0f [expr {1e6 * [dict get $p ctat_tc1]}]] [expr {[dict get $p vref_tc2] < 0}]
} -result {72.466 31.3011 -1.12 310 {0.583 1.165 2.328} 19.19 -487 -3211 1}

test point-2 {swapped groups 3 and 4 stay swapped in the weights} -body {
    set p [::pdmodel::point_params [case_raw] p1]
    expr {[dict get $p i_d3] > [dict get $p i_d4]}
} -result 1

test point-3 {a missing value fails} -body {
    ::pdmodel::point_params [::pdmodel::read_raw "blocks_raw: vdd p0 = 1.8" "blocks_raw:"] p0
} -returnCodes error -match glob -result {*missing value*}

test point-4 {a point run without the temperature terms or the TC groups has zero terms and weights} -body {
    set text [regsub -all -line {^blocks_raw: (vref|ich|ich_tc000)_at p0 .*$} [::pdmodel::read_text $::case] ""]
    set text [regsub -all -line {^blocks_raw: ich_tc(000|101|110) p0 .*$} $text ""]
    set text [string map {"tc_runs p0 = 1" "tc_runs p0 = 0" "tc_groups p0 = 1" "tc_groups p0 = 0"} $text]
    set p [::pdmodel::point_params [::pdmodel::read_raw $text "blocks_raw:"] p0]
    list [dict get $p tc_runs] [dict get $p vref_tc1] [dict get $p core_tc2] [dict get $p ctat_tc1] \
        [dict get $p s_ctat] [dict get $p tc_groups] [dict get $p w_tc2]
} -result {0 0.0 0.0 0.0 0.0 0 0.0}

test point-5 {a point that says it ran the temperature terms or the groups but lacks them fails} -body {
    set a [regsub -all -line {^blocks_raw: vref_at p0 35 .*$} [::pdmodel::read_text $::case] ""]
    set b [regsub -all -line {^blocks_raw: ich_tc000_at p0 70 .*$} [::pdmodel::read_text $::case] ""]
    set c [regsub -all -line {^blocks_raw: ich_tc110 p0 .*$} [::pdmodel::read_text $::case] ""]
    lmap text [list $a $b $c] {
        catch {::pdmodel::point_params [::pdmodel::read_raw $text "blocks_raw:"] p0} msg
        set msg
    }
} -result {{missing value: vref_at p0 35} {missing value: ich_tc000_at p0 70} {missing value: ich_tc110 p0}}

# A point whose core units fall by 500 ppm/C and whose CTAT copy, 2.4 nA a unit, by 3000 ppm/C, both
# straight: 33 units subtracted at TC code 100, 29 at 000, and 50 of the bank's 215 units at the output.
proc straight_parts {} {
    set raw [case_raw]
    foreach t {0 35 70} {
        set core [expr {420e-9 * (1 - 500e-6 * ($t - 27))}]
        set unit [expr {2.4e-9 * (1 - 3000e-6 * ($t - 27))}]
        dict set raw "ich_at p0 $t" [expr {50.0 / 215 * ($core - 33 * $unit)}]
        dict set raw "ich_tc000_at p0 $t" [expr {50.0 / 215 * ($core - 29 * $unit)}]
    }
    return $raw
}

test split-1 {known parts come back: the copy's share at code 100, the core's and the copy's slopes} -body {
    set p [::pdmodel::point_params [straight_parts] p0]
    list [format %.3f [expr {100 * [dict get $p s_ctat]}]] [format %.2f [expr {1e6 * [dict get $p core_tc1]}]] \
        [format %.2f [expr {1e6 * [dict get $p ctat_tc1]}]] [format %.2f [expr {1e6 * [dict get $p ich_tc1]}]] \
        [expr {abs([dict get $p core_tc2]) + abs([dict get $p ctat_tc2]) < 1e-12}]
} -result {23.239 -500.00 -3000.00 80.99 1}

test split-2 {codes 000 and 100 swapped at a temperature fail} -body {
    set raw [straight_parts]
    set i [dict get $raw "ich_at p0 35"]
    dict set raw "ich_at p0 35" [dict get $raw "ich_tc000_at p0 35"]
    dict set raw "ich_tc000_at p0 35" $i
    ::pdmodel::point_params $raw p0
} -returnCodes error -match glob -result {point p0: at 35 C the current is * at TC code 100 and * at 000}

test split-3 {a false state at a temperature point fails} -body {
    set raw [case_raw]
    dict set raw "vref_at p0 70" 1.7082
    ::pdmodel::point_params $raw p0
} -returnCodes error -result {point p0: V_REF 1.7082 V at 70 C}

test groups-1 {a TC group that raises the current where it should lower it fails} -body {
    set raw [case_raw]
    dict set raw "ich_tc101 p0" 9.9e-8
    ::pdmodel::point_params $raw p0
} -returnCodes error -match glob -result {point p0: TC group 0 changes the current by *%}

test groups-2 {a garbled flag fails} -body {
    set raw [case_raw]
    dict set raw "tc_groups p0" 2
    ::pdmodel::point_params $raw p0
} -returnCodes error -result {tc_groups p0 is 2, not 0 or 1}

test groups-3 {a model without the TC groups is not run at another TC code, nor at a garbled one} -body {
    set conv [dict create crh 21.8e-12 cp1 17.09e-12 cp2 17.09e-12 code 01101 vdd 1.8 tc 111]
    list [catch {::pdmodel::convert [dict create tc_groups 0] $conv} m1] $m1 \
        [catch {::pdmodel::convert [dict create tc_groups 1] [dict replace $conv tc 1x0]} m2] $m2
} -result {1 {model: parameters without the TC groups hold at TC code 100, not at 111} 1 {model: TC code '1x0' is not three bits}}

test deck-1 {a model without temperature terms is not run at another temperature} -body {
    set text [string map {"tc_runs p0 = 1" "tc_runs p0 = 0"} [::pdmodel::read_text $::case]]
    set p [::pdmodel::point_params [::pdmodel::read_raw $text "blocks_raw:"] p0]
    set m [::pdmodel::model_params [list $p] 1.8 27]
    ::pdmodel::model_deck [file join [::tcltest::temporaryDirectory]] $m 70
} -returnCodes error -match glob -result {*hold at 27 C, not at 70 C*}

test extras-1 {block runs take only the temperature points and the TC groups as extras} -body {
    ::pdmodel::block_runs [::tcltest::temporaryDirectory] {{1.8 27}} {temperature tc_group} header netlist
} -returnCodes error -result {block runs: 'tc_group' is not temperature or tc_groups}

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

test lines-1 {the model lines carry the measured weights and the two parts' terms} -body {
    set m [::pdmodel::model_params [list [::pdmodel::point_params [case_raw] p0]] 1.8 27]
    set ref [lindex [::pdmodel::model_lines $m] 0]
    set ichg [lindex [::pdmodel::model_lines $m] 1]
    list [regexp {i_d3=1.56506e-08 i_d4=3.13011e-08} $ichg] [regexp {s_ctat=0.19194587 w_tc0=0.0058285273 w_tc1=0.011648883 w_tc2=0.023281422} $ichg] \
        [regexp {core_tc1=-0.0004870947 core_tc2=-1.3616792e-06 ctat_tc1=-0.0032106895} $ref]
} -result {1 1 1}

cleanupTests
