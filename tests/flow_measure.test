# Flow report tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_measure.tcl]
set cases [file join $here cases]
set slow [file join $cases flow_sta_slow.log]
set fast [file join $cases flow_sta_fast.log]
set drc [file join $cases flow_route_drc.rpt]
set clean [file join $cases flow_route_drc_clean.rpt]
set antennas [file join $cases flow_antennas.log]

proc case_text {path} {
    set fh [open $path r]; set t [read $fh]; close $fh; return $t
}

test sta-1 {a known corner log gives its setup and hold slack} -body {
    ::flow::read_sta $slow
} -result {setup 51.0642 hold 0.2160}

test sta-2 {a missing timing log fails} -body {
    ::flow::read_sta [file join $cases flow_no_such.log]
} -returnCodes error -match glob -result {missing report:*}

test sta-3 {a garbled slack line fails} -setup {
    set f [makeFile [string map {"hold_slack_ns = 0.2160" "hold_slack_ns = 0.2l60"} [case_text $slow]] garbled.log]
} -body {
    ::flow::read_sta $f
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {unparsed line*}

test sta-4 {a log without its hold slack fails} -setup {
    set f [makeFile [regsub -line {^sta_figure: hold.*$} [case_text $slow] {}] nohold.log]
} -body {
    ::flow::read_sta $f
} -cleanup {
    removeFile nohold.log
} -returnCodes error -match glob -result {no hold slack*}

test sta-5 {a run that stopped before its end fails} -setup {
    set f [makeFile [regsub -line {^sta: done$} [case_text $slow] {}] cut.log]
} -body {
    ::flow::read_sta $f
} -cleanup {
    removeFile cut.log
} -returnCodes error -match glob -result {timing run did not finish*}

test sta-6 {a negative slack reads as negative} -setup {
    set f [makeFile [string map {"setup_slack_ns = 51.0642" "setup_slack_ns = -0.0350"} [case_text $slow]] neg.log]
} -body {
    dict get [::flow::read_sta $f] setup
} -cleanup {
    removeFile neg.log
} -result -0.0350

test worst-1 {worst slack over the corners, slow log first: setup from slow, hold from fast} -body {
    ::flow::figures [list $slow $fast] $clean $antennas
} -result {setup_slack_ns 51.0642 hold_slack_ns 0.1024 violations 7}

test worst-2 {the same worst with the corners in the other order} -body {
    ::flow::figures [list $fast $slow] $clean $antennas
} -result {setup_slack_ns 51.0642 hold_slack_ns 0.1024 violations 7}

test worst-3 {no timing log fails} -body {
    ::flow::figures {} $clean $antennas
} -returnCodes error -result {no timing log}

test worst-4 {a missing DRC report fails, never a zero} -body {
    ::flow::figures [list $slow $fast] [file join $cases flow_no_such.rpt] $antennas
} -returnCodes error -match glob -result {missing report:*}

test worst-5 {routing DRC and antenna violations add up} -body {
    dict get [::flow::figures [list $slow $fast] $drc $antennas] violations
} -result 9

test drc-1 {a report of two violations counts two} -body {
    ::flow::count_drc $drc
} -result 2

test drc-2 {an empty report is a clean route} -body {
    ::flow::count_drc $clean
} -result 0

test drc-3 {a garbled report fails} -setup {
    set f [makeFile "[case_text $drc]Segmentation fault\n" garbled.rpt]
} -body {
    ::flow::count_drc $f
} -cleanup {
    removeFile garbled.rpt
} -returnCodes error -match glob -result {unparsed line*}

test antenna-1 {net and pin violations add up} -body {
    ::flow::count_antennas $antennas
} -result 7

test antenna-2 {a clean routed block's log of the flow counts none} -body {
    ::flow::count_antennas $slow
} -result 0

test antenna-3 {a log without the antenna check fails} -setup {
    set f [makeFile "\[INFO ANT-0002\] Found 0 net violations.\n" halfant.log]
} -body {
    ::flow::count_antennas $f
} -cleanup {
    removeFile halfant.log
} -returnCodes error -match glob -result {antenna check:*}

cleanupTests
