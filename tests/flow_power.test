# Logic power and energy tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_power.tcl]
set cases [file join $here cases]
set report [file join $cases power_report.json]
set run [file join $cases power_run.log]
set energy [file join $cases energy_run.log]

# A dump of 1 us, written here: the project commits no waveforms
set vcd_text {$date
	a window written for the power tests
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module pd_logic_tb $end
$scope module dut $end
$var wire 1 ! CLK $end
$var wire 1 " START $end
$upscope $end
$upscope $end
$enddefinitions $end
#160000000
$dumpvars
0!
1"
$end
#160036873
1!
#160073746
0!
#160221238
0"
#160500000
1!
#161000000
0!
}
set vcd [makeFile $vcd_text power_window.vcd]

proc case_text {path} {
    set fh [open $path r]; set t [read $fh]; close $fh; return $t
}

# ---- power report ----
test report-1 {a known report gives its total, internal, switching and leakage power} -body {
    ::power::read_power $report
} -result {internal 1.200000e-05 switching 5.980000e-06 leakage 2.000000e-08 total 1.800000e-05}

test report-2 {a missing report fails} -body {
    ::power::read_power [file join $cases power_no_such.json]
} -returnCodes error -match glob -result {missing file:*}

test report-3 {a report cut short fails} -setup {
    set f [makeFile [string range [case_text $report] 0 400] cut.json]
} -body {
    ::power::read_power $f
} -cleanup {
    removeFile cut.json
} -returnCodes error -match glob -result {garbled power report:*}

test report-4 {a report without its total fails} -setup {
    set text [case_text $report]
    set f [makeFile [string replace $text [string first {"Total"} $text] end "\"Other\": {}\n\}"] nototal.json]
} -body {
    ::power::read_power $f
} -cleanup {
    removeFile nototal.json
} -returnCodes error -match glob -result {no Total group*}

test report-5 {a power that is not a number fails} -setup {
    set f [makeFile [string map {"\"leakage\": 2.000000e-08" "\"leakage\": \"nan\""} [case_text $report]] nan.json]
} -body {
    ::power::read_power $f
} -cleanup {
    removeFile nan.json
} -returnCodes error -match glob -result {bad leakage power of Total*}

test report-6 {groups that do not add up to the total fail} -setup {
    set f [makeFile [string map {"\"total\": 1.800000e-05" "\"total\": 3.600000e-05"} [case_text $report]] twice.json]
} -body {
    ::power::read_power $f
} -cleanup {
    removeFile twice.json
} -returnCodes error -match glob -result {the groups of * add up to 1.8e-05 W, not 3.6e-05 W}

# ---- activity annotation ----
test annotation-1 {a run that took every pin from the dump gives the pin count} -body {
    ::power::read_annotation $run
} -result 957

test annotation-2 {pins left without the dump's activity fail} -setup {
    set f [makeFile [string map {"unannotated     0" "unannotated    12"} [case_text $run]] left.log]
} -body {
    ::power::read_annotation $f
} -cleanup {
    removeFile left.log
} -returnCodes error -match glob -result {12 pins without activity*}

test annotation-3 {a dump that matched no pin fails} -setup {
    set f [makeFile [string map {"Annotated 957 pin" "Annotated 0 pin"} [case_text $run]] none.log]
} -body {
    ::power::read_annotation $f
} -cleanup {
    removeFile none.log
} -returnCodes error -match glob -result {no pin took its activity*}

test annotation-4 {a run that stopped before its end fails} -setup {
    set f [makeFile [regsub -line {^power: done$} [case_text $run] {}] cut.log]
} -body {
    ::power::read_annotation $f
} -cleanup {
    removeFile cut.log
} -returnCodes error -match glob -result {power run did not finish*}

test annotation-5 {a log without the annotation fails} -setup {
    set f [makeFile "power: done\n" bare.log]
} -body {
    ::power::read_annotation $f
} -cleanup {
    removeFile bare.log
} -returnCodes error -match glob -result {no single count of annotated pins*}

# ---- dump window ----
test window-1 {a known dump spans 1 us from its first time stamp to its last} -body {
    format %.6e [::power::vcd_window $vcd]
} -result 1.000000e-06

test window-2 {the time scale counts: 1 ns makes the same stamps a thousand times longer} -setup {
    set f [makeFile [string map {"\t1ps" "\t1ns"} $vcd_text] ns.vcd]
} -body {
    format %.6e [::power::vcd_window $f]
} -cleanup {
    removeFile ns.vcd
} -result 1.000000e-03

test window-3 {a time scale on the header's own line reads the same} -setup {
    set f [makeFile [string map {"$timescale\n\t1ps\n$end" "$timescale 10 ps $end"} $vcd_text] oneline.vcd]
} -body {
    format %.6e [::power::vcd_window $f]
} -cleanup {
    removeFile oneline.vcd
} -result 1.000000e-05

test window-4 {a missing dump fails} -body {
    ::power::vcd_window [file join $cases power_no_such.vcd]
} -returnCodes error -match glob -result {missing file:*}

test window-5 {a dump without time stamps fails} -setup {
    set text $vcd_text
    set f [makeFile [string range $text 0 [expr {[string first "#160000000" $text] - 1}]] nostamp.vcd]
} -body {
    ::power::vcd_window $f
} -cleanup {
    removeFile nostamp.vcd
} -returnCodes error -match glob -result {no window in*}

test window-6 {a garbled time stamp fails} -setup {
    set f [makeFile [string map {"#160500000" "#160500O00"} $vcd_text] garbled.vcd]
} -body {
    ::power::vcd_window $f
} -cleanup {
    removeFile garbled.vcd
} -returnCodes error -match glob -result {unparsed time stamp*}

test window-7 {a dump without its time scale fails} -setup {
    set f [makeFile [string map {"$timescale\n\t1ps\n$end\n" ""} $vcd_text] noscale.vcd]
} -body {
    ::power::vcd_window $f
} -cleanup {
    removeFile noscale.vcd
} -returnCodes error -match glob -result {no time scale in*}

# ---- whole-circuit conversion ----
test transient-1 {a known log gives START, DONE and each supply's energy} -body {
    ::power::read_transient $energy
} -result {t_start 160e-6 t_done 6.900000e-04 e_vdda 9.600000e-09 e_vddd 4.000000e-10}

test transient-2 {a measurement that failed keeps -99 and fails} -setup {
    set f [makeFile [string map {"energy_raw: e_vdda = 9.600000e-09" "energy_raw: e_vdda = -99"} [case_text $energy]] failed.log]
} -body {
    ::power::read_transient $f
} -cleanup {
    removeFile failed.log
} -returnCodes error -match glob -result {e_vdda not measured*}

test transient-3 {a log without the buffers' energy fails} -setup {
    set f [makeFile [regsub -line {^energy_raw: e_vddd.*$} [case_text $energy] {}] novddd.log]
} -body {
    ::power::read_transient $f
} -cleanup {
    removeFile novddd.log
} -returnCodes error -match glob -result {no e_vddd in*}

test transient-4 {a garbled value fails} -setup {
    set f [makeFile [string map {"e_vddd = 4.000000e-10" "e_vddd = 4.0OOe-10"} [case_text $energy]] garbled.log]
} -body {
    ::power::read_transient $f
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {unparsed line*}

test transient-5 {a DONE that never followed START fails} -setup {
    set f [makeFile [string map {"t_done = 6.900000e-04" "t_done = 1.000000e-04"} [case_text $energy]] early.log]
} -body {
    ::power::read_transient $f
} -cleanup {
    removeFile early.log
} -returnCodes error -match glob -result {DONE never followed START*}

test transient-6 {a missing log fails} -body {
    ::power::read_transient [file join $cases energy_no_such.log]
} -returnCodes error -match glob -result {missing file:*}

# ---- figures ----
test figures-1 {power times window gives the logic's energy; the total adds both supplies} -body {
    ::power::figures {power 1.8e-05 window 5.3e-04} {power 2.9e-06 window 3.0e-04} \
        [::power::read_transient $energy]
} -result {logic_conv_uw 18.000 logic_idle_uw 2.900 logic_window_us 530.00 e_logic_nj 9.540 conv_us 530.00 e_analog_nj 9.600 e_buffers_nj 0.400 e_total_nj 19.540}

test figures-5 {with a transient the logic's power is taken over the transistor conversion's time} -body {
    set f [::power::figures {power 1.8e-05 window 5.0e-04} {power 2.9e-06 window 3.0e-04} \
        [::power::read_transient $energy]]
    list [dict get $f logic_window_us] [dict get $f conv_us] [dict get $f e_logic_nj] [dict get $f e_total_nj]
} -result {500.00 530.00 9.540 19.540}

test figures-2 {without a transient only the logic's figures are given} -body {
    ::power::figures {power 1.8e-05 window 5.3e-04} {power 2.9e-06 window 3.0e-04}
} -result {logic_conv_uw 18.000 logic_idle_uw 2.900 logic_window_us 530.00 e_logic_nj 9.540}

test figures-3 {an empty conversion window fails, never a zero energy} -body {
    ::power::figures {power 1.8e-05 window 0} {power 2.9e-06 window 3.0e-04}
} -returnCodes error -result {empty conversion window}

test figures-4 {a window without its power fails} -body {
    ::power::figures {power 1.8e-05 window 5.3e-04} {window 3.0e-04}
} -returnCodes error -result {no power for the idle window}

removeFile power_window.vcd
cleanupTests
