# Model sweep table tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sweeps.tcl]
set cases [file join $here cases]

# Points the tables' output at a scratch folder
proc scratch {} {
    set dir [makeDirectory sweeps_out]
    file delete -force {*}[glob -nocomplain -directory $dir *]
    set ::sweeps::root $dir
    return $dir
}

proc text_of {path} {
    set fh [open $path r]; set t [read $fh]; close $fh; return $t
}

test line-1 {deviation from the line through the end points} -body {
    lmap d [::sweeps::line_deviation {0 50 100} {2600 2654 2700}] { format %.2f $d }
} -result {0.00 4.00 0.00}

test line-2 {a falling line and a bow below it} -body {
    lmap d [::sweeps::line_deviation {0 25 50 100} {2700 2670 2645 2600}] { format %.2f $d }
} -result {0.00 -5.00 -5.00 0.00}

test line-3 {too few points, or unequal lists, fail} -body {
    list [catch {::sweeps::line_deviation {0 100} {1 2}}] [catch {::sweeps::line_deviation {0 50 100} {1 2}}]
} -result {1 1}

test stats-1 {worst, mean and sample sigma} -body {
    set s [::sweeps::stats {0.5 -1.2 0.9}]
    list [dict get $s worst] [format %.4f [dict get $s mean]] [format %.4f [dict get $s sigma]] [dict get $s n]
} -result {-1.2 0.0667 1.1150 3}

test stats-2 {the worst in both orders} -body {
    list [dict get [::sweeps::stats {1.4 -0.3}] worst] [dict get [::sweeps::stats {-0.3 1.4}] worst]
} -result {1.4 1.4}

test stats-3 {a garbled value fails, and so does an empty list} -body {
    list [catch {::sweeps::stats {0.5 x}} msg] $msg [catch {::sweeps::stats {}}]
} -result {1 {stats: 'x' is not a number} 1}

test stats-4 {one value has no sigma} -body {
    dict get [::sweeps::stats {0.7}] sigma
} -result {}

test read-1 {a row cut short fails} -body {
    ::sweeps::read_table [file join $cases trim_garbled trim_error.txt] "sample c0_factor code count error_pct"
} -returnCodes error -match glob -result {*line 5: 4 fields, 5 expected}

test read-2 {a wrong header fails} -body {
    ::sweeps::read_table [file join $cases trim_runs tt_1 trim_error.txt] "sample c0_factor error_pct"
} -returnCodes error -match glob -result {*header*}

test read-3 {a missing file fails} -body {
    ::sweeps::read_table [file join $cases trim_runs nothing.txt] "a b"
} -returnCodes error -match glob -result {missing data file *}

test trim-1 {trim table: worst, mean and sigma a corner over samples and C0} -setup { set out [scratch] } -body {
    ::sweeps::table_trim [file join $cases trim_runs] "make trim-sweep"
    set md [text_of [file join $out doc trim.md]]
    list [regexp {\| tt \| 2 \| all \| -1.203 \| -0.031 \| 0.714 \|} $md] \
        [regexp {\| ff_hot \| 1 \| 0.85 \| -2.256 \|} $md] [regexp {\| ss_cold \| 1 \| all \| \+1.504 \| \+0.188 \| 1.174 \|} $md] [regexp {\| ss_cold \| 1 \| 1.00 \| -0.752 \| -0.752 \| n/a \|} $md] \
        [regexp -nocase {made by `make trim-sweep` at commit} $md]
} -result {1 1 1 1 1}

test trim-2 {trim plot file: a header and one row a sample and C0} -setup { set out [scratch] } -body {
    ::sweeps::table_trim [file join $cases trim_runs] "make trim-sweep"
    set lines [split [string trim [text_of [file join $out build plots trim_error.txt]]] \n]
    list [lindex $lines 1] [llength $lines] [lindex $lines 2]
} -result {{sample c0_factor code count error_pct} 14 {1 0.85 6 2663 0.1128}}

test trim-3 {a garbled bench file stops the table} -setup { set out [scratch] } -body {
    ::sweeps::table_trim [file join $cases trim_garbled] "make trim-sweep"
} -returnCodes error -match glob -result {*5 expected}

test trim-4 {the die without mismatch is tabled apart and left out of the samples' figures} -setup { set out [scratch] } -body {
    ::sweeps::table_trim [file join $cases trim_runs] "make trim-sweep"
    set md [text_of [file join $out doc trim.md]]
    set all [split [string trim [text_of [file join $out build trim_sweep.txt]]] \n]
    list [regexp {\| tt \| 0.85 \| 00110 \| 2685 \| \+0.940 \|} $md] [regexp {\| tt \| 2 \| all \| -1.203 \| -0.031 \| 0.714 \|} $md] \
        [llength [lsearch -all -glob $all "0 0 *"]]
} -result {1 1 3}

test trim-5 {a run that holds two samples fails} -setup { set out [scratch] } -body {
    ::sweeps::table_trim [file join $cases trim_mixed] "make trim-sweep"
} -returnCodes error -match glob -result {*samples 1 2 in one run}

test transfer-1 {transfer files: deviation from the end-point line, both codes} -setup { set out [scratch] } -body {
    ::sweeps::table_transfer [file join $cases trim_transfer] "make transfer"
    set trimmed [split [string trim [text_of [file join $out build plots transfer.txt]]] \n]
    set default [split [string trim [text_of [file join $out build plots transfer_default.txt]]] \n]
    list [lindex $trimmed 3] [lindex $trimmed 9] [lindex $default 9] [lindex $default end]
} -result {{rh count deviation} {50 2624 1.50} {50 2654 1.50} {100 2705 0.00}}

test transfer-2 {transfer table names the trimmed code and the span} -setup { set out [scratch] } -body {
    ::sweeps::table_transfer [file join $cases trim_transfer] "make transfer"
    set md [text_of [file join $out doc transfer.md]]
    list [regexp {Count, 01110} $md] [regexp {105 counts with code 01101 and 105 counts with code 01110} $md]
} -result {1 1}

test temperature-1 {temperature table: drift of the count and the interval at TC code 100, each corner} -setup { set out [scratch] } -body {
    ::sweeps::table_temperature [file join $cases trim_temp] "make temperature"
    set md [text_of [file join $out doc temperature.md]]
    list [regexp {\| tt \| 01101 \| 0.000 \| 0.030 \|} $md] [regexp {\| ss_cold \| 01100 \| 0.302 \| 0.302 \|} $md] \
        [regexp {\| ff_hot \| 01100 \| 0.602 \| 0.602 \|} $md] [regexp {\| 27 \| 2660 \| 0.000 \| 2650 \|} $md] \
        [regexp {\| 0 \| 2660 \| 0.000 \| 2653 \| 0.113 \| 2654 \| -0.226 \|} $md] \
        [regexp -nocase {made by `make temperature` at commit} $md]
} -result {1 1 1 1 1 1}

test temperature-2 {drift against the TC code: every code at every corner, and the least} -setup { set out [scratch] } -body {
    ::sweeps::table_temperature [file join $cases trim_temp] "make temperature"
    set md [text_of [file join $out doc temperature.md]]
    list [regexp {\| 000 \| 1.203 / 1.203 \| 0.906 / 0.906 \| 1.805 / 1.805 \|} $md] \
        [regexp {\| 111 \| 0.902 / 0.902 \| 1.208 / 1.208 \| 0.301 / 0.301 \|} $md] \
        [regexp {\| least drift \| 100 \| 011 \| 110 \|} $md] [llength [regexp -all -inline -line {^\| [01]{3} \|} $md]]
} -result {1 1 1 8}

test temperature-3 {plot file: the interval's error against 27 C at TC code 100, every corner} -setup { set out [scratch] } -body {
    ::sweeps::table_temperature [file join $cases trim_temp] "make temperature"
    set lines [split [string trim [text_of [file join $out build plots count_temp.txt]]] \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines end] [llength $lines]
} -result {{temp_c tt ss_cold ff_hot} {0 0.0000 0.1132 -0.2256} {70 0.0301 -0.1887 0.3760} 6}

test temperature-4 {every TC code's data at every corner, numbered from the corners' order} -setup { set out [scratch] } -body {
    ::sweeps::table_temperature [file join $cases trim_temp] "make temperature"
    set lines [split [string trim [text_of [file join $out build count_temp_tc.txt]]] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines end] [llength $lines]
} -result {{corner tc temp_c count interval} {0 0 0 2648 2647.5000} {2 7 70 2655 2654.5000} 74}

test temperature-5 {a missing corner stops the table} -setup { set out [scratch] } -body {
    ::sweeps::table_temperature [file join $cases trim_temp tt] "make temperature"
} -returnCodes error -match glob -result {no temperature sweep at ss_cold*}

test temperature-6 {a TC code out of range, a repeated point or a missing 27 C fails} -body {
    set rows {{0 0 2660 2660} {0 27 2660 2660} {0 70 2660 2660}}
    list [catch {::sweeps::tc_sweep [list {*}$rows {8 27 2660 2660}] case} m1] $m1 \
        [catch {::sweeps::tc_sweep [list {*}$rows {0 27 2661 2661}] case} m2] $m2 \
        [catch {::sweeps::tc_sweep {{0 0 2660 2660} {0 70 2660 2660}} case} m3] $m3
} -result {1 {case: TC code 8} 1 {case: TC code 000 at 27 C twice} 1 {case: TC code 000 has no count at 27 C}}

test temperature-7 {a TC code with other temperatures than the rest fails} -body {
    ::sweeps::tc_sweep {{0 0 2660 2660} {0 27 2660 2660} {1 10 2660 2660} {1 27 2660 2660}} case
} -returnCodes error -match glob -result {case: TC code 001 has temperatures 10 27, not 0 27}

test temperature-8 {a corner without TC code 100 stops the table} -setup {
    set out [scratch]
    set runs [makeDirectory temp_runs]
    foreach corner {tt ss_cold ff_hot} {
        file mkdir [file join $runs $corner]
        set text [text_of [file join $cases trim_temp $corner count_temp.txt]]
        if {$corner eq "ff_hot"} { set text [regsub -all -line {^4 .*\n} $text ""] }
        set fh [open [file join $runs $corner count_temp.txt] w]; puts -nonewline $fh $text; close $fh
    }
} -body {
    ::sweeps::table_temperature $runs "make temperature"
} -returnCodes error -match glob -result {*TC codes at ff_hot differ*}

test trim_tc-1 {the TC table rows, with the ends of the code range marked} -setup {
    set dir [scratch]
} -body {
    ::sweeps::table_trim_tc [file join $cases trim_tc_runs] "make trim-tc"
    set md [text_of [file join $dir doc trim_tc.md]]
    list [regexp -line {^\| tt \| 111 \| 1.15 \| 11111 \(end\) \| 2690 \| \+1.128 \|$} $md] \
        [regexp -line {^\| tt \| 100 \| 0.85 \| 00100 \| 2668 \| \+0.301 \|$} $md] \
        [regexp -line {^\| ss_cold \| 100 \| 1.00 \| 10100 \| 2650 \| -0.376 \|$} $md] \
        [regexp -line {^\| ff_hot \| 000 \| 0.85 \| 00000 \(end\) \| 2698 \| \+1.429 \|$} $md]
} -result {1 1 1 1}

test trim_tc-2 {a corner without its runs fails} -setup {
    set dir [scratch]
    set runs [makeDirectory trim_tc_two]
    file delete -force {*}[glob -nocomplain -directory $runs *]
    file copy [file join $cases trim_tc_runs tt] [file join $cases trim_tc_runs ss_cold] $runs
} -body {
    ::sweeps::table_trim_tc $runs "make trim-tc"
} -returnCodes error -result "no TC trim at ff_hot under [file join [temporaryDirectory] trim_tc_two]"

cleanupTests
