# Model noise source tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts noise_model.tcl]
source [file join $here .. scripts noise_check.tcl]

set pi 3.14159265358979323846
set k 0.444
set t 200e-6
set tau 211e-6
set n 2716.0
set ts 0.2e-6
set work [makeDirectory noise_model_work]

# Writes an ngspice binary raw file: COLUMNS is a list of {name values}, complex values as {re im}
proc write_raw {path columns {complex 0}} {
    set points [llength [lindex $columns 0 1]]
    set head "Title: test\nDate: none\nPlotname: test\nFlags: [expr {$complex ? "complex" : "real"}]\n"
    append head "No. Variables: [llength $columns]\nNo. Points: $points\nVariables:\n"
    set j 0
    foreach c $columns { append head "\t$j\t[lindex $c 0]\tvoltage\n"; incr j }
    append head "Binary:\n"
    set fh [open $path wb]
    puts -nonewline $fh $head
    for {set p 0} {$p < $points} {incr p} {
        foreach c $columns {
            set v [lindex $c 1 $p]
            puts -nonewline $fh [binary format [expr {$complex ? "q2" : "q"}] $v]
        }
    }
    close $fh
}

# A grid of POINTS a decade from 1 Hz to TOP
proc grid {top {points 25}} {
    ::pd::noisemodel::log_grid 1.0 $top $points
}

# The integral of |c|^2 from A to B
proc white_c {a b} {
    global k tau pi
    set w [expr {2 * $pi * $tau}]
    expr {((1 + $k * $k) * ($b - $a) - 2 * $k * (sin($w * $b) - sin($w * $a)) / $w) / (1 - $k) ** 2}
}

# Sizes of a source with every level 1e-12 a hertz
proc flat_size {} {
    ::pd::noisemodel::sizes [lrepeat 6 1e-12] $::ts
}

# fit

test nnls-1 {an exact non-negative solution comes back} -body {
    set a {{1 0} {0 1} {1 1}}
    lmap v [::pd::noisemodel::nnls $a {2 3 5}] { format %.6f $v }
} -result {2.000000 3.000000}

test nnls-2 {a part that least squares makes negative is held at 0} -body {
    # unconstrained: x = (3, -1); with x2 at 0, x1 is the mean of 3.5 and 2
    set a {{1 0} {0 1} {1 1}}
    lmap v [::pd::noisemodel::nnls $a {3.5 -0.5 2}] { format %.6f $v }
} -result {2.750000 0.000000}

test fit-1 {known levels of the white part and two decades come back} -body {
    set amps {2e-14 0 3e-10 0 5e-12 0}
    set f [grid 1e5]
    set s [lmap x $f { ::pd::noisemodel::density $amps $x }]
    set r [::pd::noisemodel::fit $f $s $s]
    list [lmap a [dict get $r amps] b $amps { expr {abs($a - $b) <= 1e-6 * max($b, 1e-12)} }] \
        [expr {[dict get $r err_max] < 1e-6}]
} -result {{1 1 1 1 1 1} 1}

test fit-2 {a negative density fails} -body {
    set f [grid 1e5]
    set s [lmap x $f { expr {$x > 100 ? -1e-14 : 1e-14} }]
    ::pd::noisemodel::fit $f $s [lrepeat [llength $f] 1e-14]
} -returnCodes error -match glob -result {fit: a negative density*}

test fit-3 {a grid with too few points in the band fails} -body {
    ::pd::noisemodel::fit {1 10 100} {1 1 1} {1 1 1}
} -returnCodes error -match glob -result {fit: 3 points*}

# sizes

test sizes-1 {white density 2 sw^2 ts, and a decade's spread b p pi/2} -body {
    set sz [::pd::noisemodel::sizes {8e-14 0 0 0 0 1e-9} $ts]
    list [format %.5g [dict get $sz sw]] [format %.5g [lindex [dict get $sz drives] 4]] \
        [format %.4g [expr {[lindex [dict get $sz presets] 4] ** 2}]] [format %.4g [expr {1e-9 * 1e4 * $pi / 2}]] \
        [lrange [dict get $sz presets] 0 3]
} -result {0.00044721 0.05 1.571e-05 1.571e-05 {0.0 0.0 0.0 0.0}}

test sizes-2 {a negative level fails} -body {
    ::pd::noisemodel::sizes {1e-14 0 -1e-12 0 0 0} $ts
} -returnCodes error -result {a negative decade level -1e-12}

test params-1 {every source's parameters and the shared path are written} -body {
    set sz [dict create thr [flat_size] vr [flat_size] ich [flat_size] sh [flat_size]]
    set text [::pd::noisemodel::params_text $sz 0.9 1e-7 0.85 26500 $ts here]
    list [regexp -all {\.param (thr|vr|ich|sh)_w=\S+ \1_d0=\S+ \1_d1=\S+ \1_d2=\S+ \1_d3=\S+ \1_d4=\S+} $text] \
        [regexp {nz_vref=0\.9 nz_ich_ua=0\.1 nz_h0=0\.85 nz_fp=26500} $text]
} -result {4 1}

# the reference's split into a shared part and own parts

# A spectrum dict whose reference parts are VR and ICH (own) and SH (shared), flat over FREQS
proc split_spec {freqs vr ich sh h0 fp} {
    set u {}; set w {}; set re {}; set im {}
    foreach f $freqs {
        lassign [::pd::noisemodel::gain $h0 $fp $f] gr gi
        lappend u [expr {$vr + ($gr * $gr + $gi * $gi) * $sh}]
        lappend w [expr {$ich + $sh}]
        lappend re [expr {$gr * $sh}]
        lappend im [expr {$gi * $sh}]
    }
    dict create freqs $freqs ref_u $u ref_w $w ref_re $re ref_im $im
}

test decompose-1 {known own and shared parts come back, nothing clamped} -body {
    set f [grid 1e5 5]
    set d [::pd::noisemodel::decompose [split_spec $f 2e-14 3e-12 5e-13 0.85 26500] 0.85 26500]
    list [format %.4g [lindex [dict get $d vr] end]] [format %.4g [lindex [dict get $d ich] 3]] \
        [format %.4g [lindex [dict get $d sh] 7]] [dict get $d lost]
} -result {2e-14 3e-12 5e-13 0.0}

test decompose-2 {a shared part larger than the charge current's spectrum is clamped and reported} -body {
    set f [grid 1e5 5]
    set spec [split_spec $f 2e-14 0 5e-13 0.85 26500]
    dict set spec ref_w [lmap v [dict get $spec ref_w] { expr {0.5 * $v} }]
    set d [::pd::noisemodel::decompose $spec 0.85 26500]
    list [lindex [dict get $d ich] 0] [format %.3f [dict get $d lost]]
} -result {0.0 1.000}

test gain-1 {the shared path is h0 at DC and 45 degrees late at its pole} -body {
    lassign [::pd::noisemodel::gain 0.85 26500 1e-3] r0 i0
    lassign [::pd::noisemodel::gain 0.85 26500 26500] r1 i1
    list [format %.5f $r0] [format %.4f $r1] [format %.4f $i1]
} -result {0.85000 0.4250 -0.4250}

test shared-1 {h0 and the pole come back from a common transfer} -body {
    set f [grid 1e6]
    set nw {}; set nu {}
    foreach x $f {
        lassign [::pd::noisemodel::gain 0.85 26500 $x] gr gi
        # W = 2 - j: U = G W
        lappend nw [list 2.0 -1.0]
        lappend nu [list [expr {2 * $gr + $gi}] [expr {2 * $gi - $gr}]]
    }
    set dir [file join $work shared1]
    file mkdir $dir
    write_raw [file join $dir noise_common.raw] [list [list frequency [lmap x $f { list $x 0.0 }]] \
        [list v(nu) $nu] [list v(nw) $nw]] 1
    lassign [::pd::noisemodel::shared_gain $dir 1000] h0 fp
    list [format %.4f $h0] [expr {abs($fp / 26500 - 1) < 0.01}]
} -result {0.8500 1}

test shared-2 {V_REF ahead of the charge current fails} -body {
    set f [grid 1e6]
    set nw [lmap x $f { list 1.0 0.0 }]
    set nu [lmap x $f { list 0.8 [expr {1e-5 * $x}] }]
    set dir [file join $work shared2]
    file mkdir $dir
    write_raw [file join $dir noise_common.raw] [list [list frequency [lmap x $f { list $x 0.0 }]] \
        [list v(nu) $nu] [list v(nw) $nw]] 1
    ::pd::noisemodel::shared_gain $dir 1000
} -returnCodes error -match glob -result {V_REF's delay behind the charge current is -*}

# the bench's spectra by group

# Writes the four runs of a bench with a comparator device (U only), a core device (U, W and a cross
# spectrum) and the source resistor into DIR; MISSING names a run left out.
proc four_runs {dir {missing ""}} {
    file mkdir $dir
    set f [grid 1e8 5]
    set x [lmap v $f { expr {$v / 1000.0} }]
    set dev(cmp) onoise.m.xcmp.x3.msky130_fd_pr__nfet_01v8
    set dev(core) onoise.m.xbgr.xcore.x12.msky130_fd_pr__pfet_01v8
    set dev(src) onoise_rsrc
    # powers: comparator U 4e-14; core U 9e-14, W 4e-14, cross 3e-14 + 1e-14 j; source U 1e-16
    foreach r {u w s q} {
        set cols [list [list frequency $f]]
        set total [lrepeat [llength $f] 0.0]
        foreach d {cmp core src} {
            set p {}
            foreach xi $x {
                switch $d {
                    cmp { set pu 4e-14; set pw 0.0; set cr 0.0; set ci 0.0 }
                    core { set pu 9e-14; set pw 4e-14; set cr 3e-14; set ci 1e-14 }
                    src { set pu 1e-16; set pw 0.0; set cr 0.0; set ci 0.0 }
                }
                switch $r {
                    u { set v $pu }
                    w { set v $pw }
                    s { set v [expr {$pu + $pw + 2 * $cr}] }
                    q { set v [expr {$pu + $xi * $xi * $pw + 2 * $xi * $ci}] }
                }
                lappend p $v
            }
            lappend cols [list $dev($d) [lmap v $p { expr {sqrt($v)} }]]
            set total [lmap a $total b $p { expr {$a + $b} }]
        }
        lappend cols [list onoise_spectrum [lmap v $total { expr {sqrt($v)} }]]
        if {$r ne $missing} { write_raw [file join $dir noise_$r.raw] $cols }
    }
}

test groups-1 {the comparator, the reference and its cross spectrum by group; the source left out} -body {
    set dir [file join $work groups1]
    four_runs $dir
    set s [::pd::noisemodel::group_spectra $dir 1000]
    lmap q {cmp_u cmp_w ref_u ref_w ref_re ref_im} { format %.3g [lindex [dict get $s $q] 10] }
} -result {4e-14 0 9e-14 4e-14 3e-14 1e-14}

test groups-2 {a missing spectrum fails} -body {
    set dir [file join $work groups2]
    four_runs $dir q
    ::pd::noisemodel::group_spectra $dir 1000
} -returnCodes error -match glob -result {no raw file *noise_q.raw}

# the count's variance from the sources

test variance-1 {white threshold noise alone gives N^2 S times the integral of |c|^2} -body {
    set f [grid 1e5 50]
    set fits [dict create thr {1e-14 0 0 0 0 0} vr [lrepeat 6 0] ich [lrepeat 6 0] sh [lrepeat 6 0]]
    set v [::pd::noisemodel::count_variance $f {*}[::pd::noisemodel::source_spectra $f $fits 0.85 26500 "" 0] \
        $n $k $t $tau]
    format %.4f [expr {$v / ($n * $n * 1e-14 * [white_c 1.0 1e5])}]
} -result {1.0000}

test variance-2 {a shared part cancels at low frequency, and an own part of the same level does not} -body {
    set f [grid 100 50]
    set zero [lrepeat 6 0]
    set own [::pd::noisemodel::count_variance $f {*}[::pd::noisemodel::source_spectra $f \
        [dict create thr $zero vr $zero ich {1e-10 0 0 0 0 0} sh $zero] 1.0 1e9 "" 0] $n $k $t $tau]
    set shared [::pd::noisemodel::count_variance $f {*}[::pd::noisemodel::source_spectra $f \
        [dict create thr $zero vr $zero ich $zero sh {1e-10 0 0 0 0 0}] 1.0 1e9 "" 0] $n $k $t $tau]
    expr {$shared < 0.05 * $own}
} -result 1

test variance-3 {the model comparator's pole takes white threshold noise off above it} -body {
    set f [::pd::noisemodel::log_grid 1e-3 1e8 20]
    set fits [dict create thr {1e-14 0 0 0 0 0} vr [lrepeat 6 0] ich [lrepeat 6 0] sh [lrepeat 6 0]]
    set v [::pd::noisemodel::count_variance $f {*}[::pd::noisemodel::source_spectra $f $fits 0.85 26500 3.6e5 1e-9] \
        $n $k $t $tau]
    # |c|^2 averages (1 + k^2) / (1 - k)^2 well above 1/tau, and the pole's noise bandwidth is pi/2 fc
    format %.3f [expr {$v / ($n * $n * 1e-14 * (1 + $k * $k) / (1 - $k) ** 2 * $pi / 2 * 3.6e5)}]
} -result 1.000

test variance-4 {the held steps alone keep 1/(2 ts) of white threshold noise} -body {
    set f [::pd::noisemodel::log_grid 1e-3 1e8 100]
    set fits [dict create thr {1e-14 0 0 0 0 0} vr [lrepeat 6 0] ich [lrepeat 6 0] sh [lrepeat 6 0]]
    set v [::pd::noisemodel::count_variance $f {*}[::pd::noisemodel::source_spectra $f $fits 0.85 26500 1e12 1e-6] \
        $n $k $t $tau]
    format %.2f [expr {$v / ($n * $n * 1e-14 * (1 + $k * $k) / (1 - $k) ** 2 / 2e-6)}]
} -result 1.00

test dirichlet-1 {the kernel of a mean of four: 1 at DC and at the conversion rate, 0 at a quarter of it} -body {
    set tc 545e-6
    lmap f [list 0.0 [expr {1 / $tc}] [expr {0.25 / $tc}] [expr {0.125 / $tc}]] {
        format %.4f [::pd::noisemodel::dirichlet $f 4 $tc]
    }
} -result {1.0000 1.0000 0.0000 0.4268}

test means-model-1 {white threshold noise: a mean of 4 has a quarter of the variance, a mean of 1 all} -body {
    set fits [dict create thr {1e-14 0 0 0 0 0} vr [lrepeat 6 0] ich [lrepeat 6 0] sh [lrepeat 6 0]]
    set one [::pd::noisemodel::mean_variance $fits 0.85 26500 3.6e5 $ts $n $k $t $tau 1 545e-6]
    set f [::pd::noisemodel::log_grid 1e-3 1e8 20]
    set all [::pd::noisemodel::count_variance $f {*}[::pd::noisemodel::source_spectra $f $fits 0.85 26500 3.6e5 $ts] \
        $n $k $t $tau]
    set four [::pd::noisemodel::mean_variance $fits 0.85 26500 3.6e5 $ts $n $k $t $tau 4 545e-6]
    list [format %.2f [expr {$one / $all}]] [format %.2f [expr {$four / $one}]]
} -result {1.00 0.25}

test means-model-2 {a charge current that drifts at 1 Hz does not average out over 16 conversions} -body {
    set fits [dict create thr [lrepeat 6 0] vr [lrepeat 6 0] ich {0 1e-9 0 0 0 0} sh [lrepeat 6 0]]
    set one [::pd::noisemodel::mean_variance $fits 0.85 26500 3.6e5 $ts $n $k $t $tau 1 545e-6]
    set sixteen [::pd::noisemodel::mean_variance $fits 0.85 26500 3.6e5 $ts $n $k $t $tau 16 545e-6]
    # white noise would keep 1/16; the pole's tail above 1 Hz averages out a little
    expr {$sixteen / $one > 0.95}
} -result 1

test means-model-3 {conversions closer than one conversion's time fail} -body {
    set fits [dict create thr {1e-14 0 0 0 0 0} vr [lrepeat 6 0] ich [lrepeat 6 0] sh [lrepeat 6 0]]
    ::pd::noisemodel::mean_variance $fits 0.85 26500 3.6e5 $ts $n $k $t $tau 4 100e-6
} -returnCodes error -match glob -result {conversions 100e-6 s apart*}

# seeds and presets

test setup-1 {a group's first conversion presets the decades, the next ones run on} -body {
    set sz [dict create thr [flat_size] vr [flat_size] ich [flat_size] sh [flat_size]]
    set first [::pd::noisemodel::setup $sz 101 1 1]
    set next [::pd::noisemodel::setup $sz 102 1 0]
    list [lindex $first 0] [llength [lsearch -all $first "alter vp_*"]] [lsearch -inline $first "*vnz_pre*"] $next
} -result {{setseed 101} 20 {alter @vnz_pre[pulse] = [ 0 1 $&t_pre 2n 2n 0.5u 1 ]} {{setseed 102} {alter vnz_on dc = 1}}}

test setup-2 {a seed repeats its presets, and another seed draws others} -body {
    set sz [dict create thr [flat_size] vr [flat_size] ich [flat_size] sh [flat_size]]
    set a [::pd::noisemodel::setup $sz 7 1 1]
    set b [::pd::noisemodel::setup $sz 8 1 1]
    list [expr {$a eq [::pd::noisemodel::setup $sz 7 1 1]}] [expr {$a eq $b}]
} -result {1 0}

test setup-3 {the sources off, and a garbled seed} -body {
    set sz [dict create thr [flat_size] vr [flat_size] ich [flat_size] sh [flat_size]]
    list [lindex [::pd::noisemodel::setup $sz 3 0 0] 1] [catch {::pd::noisemodel::setup $sz 3x 1 1} msg] $msg
} -result {{alter vnz_on dc = 0} 1 {seed '3x' is not a positive integer}}

test gauss-1 {the seeded draws have unit spread} -body {
    expr {srand(11)}
    lassign [::pd::noisemodel::stats [lmap i [lrepeat 4000 0] { ::pd::noisemodel::gauss }]] mean sd
    list [expr {abs($mean) < 0.05}] [expr {abs($sd - 1) < 0.05}]
} -result {1 1}

# the sources as measured in the run

test sources-1 {sources at their sizes pass; their rms comes back} -body {
    set sz [dict create thr [flat_size] vr [flat_size] ich [flat_size] sh [flat_size]]
    set want [::pd::noisemodel::source_rms [flat_size]]
    set runs [lrepeat 4 [dict create thr $want vr [expr {1.05 * $want}] ich $want sh [expr {0.95 * $want}]]]
    set got [::pd::noisemodel::check_sources $sz $runs 1.15]
    format %.3f [expr {[dict get $got vr] / $want}]
} -result 1.050

test sources-2 {a dead source fails} -body {
    set sz [dict create thr [flat_size] vr [flat_size] ich [flat_size] sh [flat_size]]
    set want [::pd::noisemodel::source_rms [flat_size]]
    set runs [lrepeat 4 [dict create thr $want vr $want ich 0.0 sh $want]]
    ::pd::noisemodel::check_sources $sz $runs 1.15
} -returnCodes error -match glob -result {source ich: rms 0 against *}

test sources-3 {a source twice its size fails, and one not measured} -body {
    set sz [dict create thr [flat_size] vr [flat_size] ich [flat_size] sh [flat_size]]
    set want [::pd::noisemodel::source_rms [flat_size]]
    set twice [catch {::pd::noisemodel::check_sources $sz \
        [list [dict create thr [expr {2 * $want}] vr $want ich $want sh $want]] 1.15} msg]
    set unmeasured [catch {::pd::noisemodel::check_sources $sz [list [dict create thr $want vr -1 ich $want sh $want]] 1.15} msg2]
    list $twice [string match "source thr: rms*" $msg] $unmeasured $msg2
} -result {1 1 1 {source vr: rms '-1' not measured}}

# statistics

test stats-1 {mean and sample standard deviation} -body {
    lmap v [::pd::noisemodel::stats {2 4 4 4 5 5 7 9}] { format %.5f $v }
} -result {5.00000 2.13809}

test means-1 {means stay within their group of conversions run back to back} -body {
    # across the groups the means of two would be 1, 3, 5 (sd 2)
    lmap v [::pd::noisemodel::group_sd {{1 1 1} {5 5 5}} 2] { format %.4f $v }
} -result {2.8284 2.0000}

test means-2 {means of unequal groups, in both orders} -body {
    list [format %.5f [lindex [::pd::noisemodel::group_sd {{0 0 0 4} {4 4 4 0}} 2] 0]] \
        [format %.5f [lindex [::pd::noisemodel::group_sd {{4 4 4 0} {0 0 0 4}} 2] 0]]
} -result {1.63299 1.63299}

test means-3 {fewer than two groups fail} -body {
    ::pd::noisemodel::group_sd {{1 2 3}} 2
} -returnCodes error -result {the conversions make 1 groups of 2}

# the counts file

test counts-1 {the counts come back by group} -body {
    set path [file join $work counts1.txt]
    ::pd::noisemodel::write_counts $path "a run\nof four" {{1 1 101 2717 2716.9} {2 1 102 2716 2716.1} {3 2 103 2718 2717.5} {4 2 104 2717 2716.8}}
    set rows [::pd::noisemodel::read_counts $path]
    list [llength $rows] [::pd::noisemodel::segments $rows 3]
} -result {4 {{2717 2716} {2718 2717}}}

test counts-2 {a repeated seed fails} -body {
    set path [file join $work counts2.txt]
    ::pd::noisemodel::write_counts $path "a run" {{1 1 101 2717 2716.9} {2 1 101 2716 2716.1}}
    ::pd::noisemodel::read_counts $path
} -returnCodes error -match glob -result {*line 4 repeats seed 101}

test counts-3 {a row without its count fails} -body {
    set path [file join $work counts3.txt]
    ::pd::noisemodel::write_counts $path "a run" {{1 1 101 2717 2716.9} {2 1 102 2716.1}}
    ::pd::noisemodel::read_counts $path
} -returnCodes error -match glob -result {*line 4 does not parse: 2 1 102 2716.1}

test counts-4 {a file with no conversions fails} -body {
    set path [file join $work counts4.txt]
    ::pd::noisemodel::write_counts $path "a run" {}
    ::pd::noisemodel::read_counts $path
} -returnCodes error -match glob -result {*holds no conversions}

# options

test options-1 {whole groups of at least 16, at least 32 conversions, a few sources-off runs} -body {
    list [catch {::check::check_options 200 50 8}] [catch {::check::check_options 200 30 8} msg] $msg \
        [catch {::check::check_options 16 16 8}] [catch {::check::check_options 200 50 0}] \
        [catch {::check::check_options 200 8 8}]
} -result {0 1 {--group 30: at least 16, and a whole number of groups in 200} 1 1 1}

cleanupTests
