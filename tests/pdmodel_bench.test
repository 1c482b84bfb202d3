# Model bench tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_bench.tcl]
set case [file join $here cases model_transistor_raw.log]
puts "pdmodel_bench.test: transistor figures and waveforms"

proc temp_file {name text} {
    return [makeFile $text $name]
}

test transistor-1 {count from the bits, bit 11 the most significant; interval and energy} -body {
    set f [::bench::transistor_figures $case]
    list [dict get $f count] [format %.1f [::pdmodel::interval_counts [dict get $f interval]]] \
        [format %.1f [expr {1e9 * [dict get $f e_conv]}]]
} -result {2721 2721.0 4.2}

test transistor-2 {a bit at mid-supply fails} -body {
    set text [string map {"bit 3 = 0" "bit 3 = 0.9"} [::pdmodel::read_text $case]]
    ::bench::transistor_figures [temp_file garbled.log $text]
} -returnCodes error -match glob -result {*bit 3*}

test transistor-3 {a comparator rise before MEAS starts fails} -body {
    set text [string map {"t_cmp_rise = 4.006651e-4" "t_cmp_rise = 1.9e-4"} [::pdmodel::read_text $case]]
    ::bench::transistor_figures [temp_file early.log $text]
} -returnCodes error -match glob -result {*interval*}

test transistor-4 {a missing energy fails} -body {
    set text [string map {"model_raw: e_conv = 4.2e-9" ""} [::pdmodel::read_text $case]]
    ::bench::transistor_figures [temp_file noenergy.log $text]
} -returnCodes error -match glob -result {*missing value: e_conv*}

test wave-1 {decimation keeps one row a step from the start} -body {
    set rows {}
    for {set k 0} {$k <= 2000} {incr k} {
        lappend rows [join [list [expr {$k * 1e-9}] 1 2 3 4 5 6 7] " "]
    }
    set raw [temp_file raw.txt "time v(x)\n[join $rows \n]\n"]
    set out [makeFile "" wave.txt]
    set n [::bench::decimate $raw $out 0 10e-9]
    list $n [lindex [split [::pdmodel::read_text $out] \n] 2]
} -result {201 {1e-08 1 2 3 4 5 6 7}}

test wave-2 {too short a run fails} -body {
    set raw [temp_file short.txt "time v(x)\n0 1 2 3 4 5 6 7\n"]
    ::bench::decimate $raw [makeFile "" wave2.txt] 0 10e-9
} -returnCodes error -match glob -result {*only 1 rows*}

foreach name {garbled.log early.log noenergy.log raw.txt wave.txt short.txt wave2.txt} { removeFile $name }
cleanupTests
