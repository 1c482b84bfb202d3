# Count noise on the model
# Usage: tclsh scripts/noise_check.tcl [--conversions N] [--group G] [--off M]
# Runs in signoff's run folder (SIGNOFF_DIR) on its header and netlist: the noise bench's spectra and the
# estimate from them, the model's noise sources sized from the same spectra (noise_params.spice, written
# here), block runs, then M conversions with the sources off (the model's own spread) and N (200) at 30% RH
# with the default code, back to back in groups of G. Each conversion seeds the sources' draws; each group
# draws the flicker decades' states afresh at its start. Writes noise_counts.txt and noise_fit.txt.
source [file join [file dirname [info script]] pdmodel.tcl]
source [file join [file dirname [info script]] noise_model.tcl]

namespace eval ::check {
    variable c_rh 21.80e-12
    variable c_p 17.09e-12
    variable code 01101
    variable conversions 200
    variable group 50
    variable off 8
    # the first seed; conversion i takes seed0 + i, the sources-off runs the seeds below seed0
    variable seed0 101
    # the sources' rms over the run against their sizes, as a ratio either way
    variable source_tol 1.15
}

# Writes the noise bench as a deck of its own into DIR: signoff's header and netlist, the kit's cells,
# the levels above the blocks, then benches/noise.sp less its includes of the blocks' files.
proc ::check::noise_deck {dir} {
    set root $::pdmodel::root
    set text [::pd::read_text [file join $root benches noise.sp]]
    set lines [split $text \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+cells/} $line]} { continue }
        lappend body $line
    }
    set deck [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include $root/cells/pd_bgr.spice" {*}$body]
    set path [file join $dir noise_run.sp]
    ::pdmodel::write_text $path [join $deck \n]\n
    return $path
}

# The noise bench's run: its raw values, checked, and the estimate (noise.tcl's analyse).
proc ::check::spectra {dir} {
    set deck [noise_deck $dir]
    set log [file join $dir noise_run.log]
    ::pdmodel::spiceinit $dir
    ::pdmodel::say "noise bench: $deck"
    set t0 [clock seconds]
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck'" > $log 2>@1}]} {
        error "noise bench failed (see $log)"
    }
    set text [::pd::read_text $log]
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $text line]} { error "noise bench: $line (see $log)" }
    ::pdmodel::say "noise bench took [expr {[clock seconds] - $t0}] s"
    set raw [::pd::parse_raw $text noise_raw: . " in $log"]
    set netlist [::pd::read_text $::env(SIGNOFF_NETLIST)]\n[::pd::read_text $deck]
    list $raw [::pd::noise::analyse $dir $raw $netlist]
}

# Sums of the groups' spectra on the grid points up to HI
proc ::check::band_variance {spec hi n k t tau} {
    set freqs {}
    foreach f [dict get $spec freqs] { if {$f <= $hi * (1 + 1e-9)} { lappend freqs $f } }
    set last [expr {[llength $freqs] - 1}]
    foreach q {u w re im} {
        set s($q) [lmap a [lrange [dict get $spec cmp_$q] 0 $last] b [lrange [dict get $spec ref_$q] 0 $last] {
            expr {$a + $b}
        }]
    }
    ::pd::noisemodel::count_variance $freqs $s(u) $s(w) $s(re) $s(im) $n $k $t $tau
}

# The options' values: at least 32 conversions, whole groups of at least 16, and a few sources-off runs
# whose seeds stay below the first seed.
proc ::check::check_options {conversions group off} {
    variable seed0
    if {![string is integer -strict $conversions] || $conversions < 32} { error "--conversions $conversions: at least 32" }
    if {![string is integer -strict $group] || $group < 16 || $conversions % $group != 0} {
        error "--group $group: at least 16, and a whole number of groups in $conversions"
    }
    if {![string is integer -strict $off] || $off < 2 || $off >= $seed0} { error "--off $off: 2 to [expr {$seed0 - 1}]" }
}

proc ::check::main {argv} {
    variable conversions
    variable group
    variable off
    variable seed0
    variable source_tol
    variable c_rh
    variable c_p
    variable code
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    foreach {opt value} $argv {
        switch -- $opt {
            --conversions { set conversions $value }
            --group { set group $value }
            --off { set off $value }
            default { error "unknown option $opt" }
        }
    }
    check_options $conversions $group $off

    # spectra and the estimate
    lassign [spectra $dir] raw result
    set est [dict get $result figures]
    set n [::pd::need_in $raw count_n 100 8191]
    set k [dict get $est k_share]
    set t [expr {[dict get $est t_meas_us] * 1e-6}]
    set tau [expr {[dict get $est tau_us] * 1e-6}]
    set fq [::pd::need_in $raw fq 1 1e6]
    set estimate [dict get $est count_noise_rms]

    # the sources' sizes
    set spec [::pd::noisemodel::group_spectra $dir $fq]
    set grouped [band_variance $spec 1e300 $n $k $t $tau]
    if {abs($grouped - $estimate ** 2) > 1e-3 * $estimate ** 2} {
        error "the groups' spectra give [format %.4g [expr {sqrt($grouped)}]] counts rms against the estimate's [format %.4g $estimate]"
    }
    lassign [::pd::noisemodel::shared_gain $dir $fq] h0 fp
    set dec [::pd::noisemodel::decompose $spec $h0 $fp]
    set freqs [dict get $spec freqs]
    set fits [dict create]
    set sizes [dict create]
    set table [list "noise_fit: levels of the model's noise sources, relative densities a hertz" \
        "source white B_1Hz B_10Hz B_100Hz B_1kHz B_10kHz err_rms err_max at_Hz"]
    foreach src {thr vr ich sh} s [list [dict get $spec cmp_u] [dict get $dec vr] [dict get $dec ich] [dict get $dec sh]] \
            p [list [dict get $spec cmp_u] [dict get $spec ref_u] [dict get $spec ref_w] [dict get $spec ref_w]] {
        set r [::pd::noisemodel::fit $freqs $s $p]
        dict set fits $src [dict get $r amps]
        dict set sizes $src [::pd::noisemodel::sizes [dict get $r amps] $::pd::noisemodel::ts]
        lappend table "$src [join [lmap a [dict get $r amps] { format %.4g $a }] " "] [format "%.4f %.4f %.4g" \
            [dict get $r err_rms] [dict get $r err_max] [dict get $r at]]"
        ::pdmodel::say [format "source %s: fit within %.1f%% rms, %.1f%% at worst (%.3g Hz), of its spectrum's whole" \
            $src [expr {100 * [dict get $r err_rms]}] [expr {100 * [dict get $r err_max]}] [dict get $r at]]
    }
    lappend table "shared gain to V_REF h0 = [format %.5f $h0], pole fp = [format %.1f $fp] Hz" \
        "largest density clamped in the split: [format %.3f [dict get $dec lost]] of its spectrum"
    ::pdmodel::write_text [file join $dir noise_fit.txt] [join $table \n]\n
    set vref [::pd::need_in $raw vref 0.5 1.3]
    set ich [::pd::need_in $raw ich 1e-8 1e-6]
    ::pdmodel::write_text [file join $dir noise_params.spice] \
        [::pd::noisemodel::params_text $sizes $vref $ich $h0 $fp $::pd::noisemodel::ts $dir]\n

    # block runs, and the model comparator's pole
    set points [::pdmodel::block_runs $dir [list [list $vdd $temp]] {}]
    set m [::pdmodel::model_params $points $vdd $temp]
    set fc [expr {log(2) / (2 * $::pd::noisemodel::pi * [dict get $m lag])}]

    # what the sources should give: in the fit's band against the estimate there, and through the model's
    # comparator and held steps from 1 mHz
    lassign $::pd::noisemodel::band lo hi
    set band_freqs {}
    foreach f $freqs { if {$f <= $hi * (1 + 1e-9)} { lappend band_freqs $f } }
    set est_band [band_variance $spec $hi $n $k $t $tau]
    set fit_band [::pd::noisemodel::count_variance $band_freqs \
        {*}[::pd::noisemodel::source_spectra $band_freqs $fits $h0 $fp "" 0] $n $k $t $tau]
    set grid [::pd::noisemodel::log_grid {*}$::pd::noisemodel::grid_ends $::pd::noisemodel::grid_points]
    set predicted [::pd::noisemodel::count_variance $grid \
        {*}[::pd::noisemodel::source_spectra $grid $fits $h0 $fp $fc $::pd::noisemodel::ts] $n $k $t $tau]

    # conversions: a session a group, the sources-off runs first in the first one
    # A session keeps its whole transient, so that later conversions slow down; a group of 50 stays
    # near 2.5 s a conversion.
    set extra [list ".include [file join $dir noise_params.spice]" \
        ".include [file join $::pdmodel::root benches lib model_noise.spice]"]
    set rows {}
    set off_intervals {}
    set rms {}
    set periods {}
    set t0 [clock seconds]
    for {set g 0} {$g < $conversions / $group} {incr g} {
        set s [::pdmodel::session_open $dir $m $temp $extra]
        try {
            ::pdmodel::send $s "save v(nthr) v(nvr) v(nich) v(nsh)"
            set runs {}
            if {$g == 0} { for {set i 0} {$i < $off} {incr i} { lappend runs [list 0 [expr {$i + 1}]] } }
            for {set j [expr {$g * $group}]} {$j < ($g + 1) * $group} {incr j} { lappend runs [list 1 $j] }
            foreach run $runs {
                lassign $run on j
                set seed [expr {$on ? $seed0 + $j : $j}]
                set preset [expr {$on && $j % $group == 0}]
                set conv [dict create crh $c_rh cp1 $c_p cp2 $c_p code $code vdd $vdd \
                    setup [::pd::noisemodel::setup $sizes $seed $on $preset] measure [::pd::noisemodel::measure]]
                lassign [::pdmodel::convert $s $conv] s r
                set ic [::pd::interval_counts [dict get $r interval]]
                set t_start [::pd::need [dict get $r raw] t_start]
                if {$on && !$preset} { lappend periods [expr {$t_start - $last_start}] }
                set last_start $t_start
                if {$on} {
                    lappend rows [list [expr {$j + 1}] [expr {$g + 1}] $seed [dict get $r count] [format %.5f $ic]]
                    set one [dict create]
                    foreach src $::pd::noisemodel::sources {
                        dict set one $src [::pd::need [dict get $r raw] "rms $src"]
                    }
                    lappend rms $one
                } else {
                    lappend off_intervals $ic
                }
                if {!$on || $preset || ($j + 1) % 25 == 0} {
                    ::pdmodel::say [format "conversion %s (group %d, seed %d): COUNT %d, interval %.4f counts, %.1f s" \
                        [expr {$on ? $j + 1 : "off"}] [expr {$g + 1}] $seed [dict get $r count] $ic [dict get $r seconds]]
                }
            }
        } finally {
            ::pdmodel::session_close $s
        }
    }
    set conv_s [expr {[clock seconds] - $t0}]
    set measured [::pd::noisemodel::check_sources $sizes $rms $source_tol]
    dict for {src v} $measured {
        ::pdmodel::say [format "source %s: rms %.4g over the run, %.4g from its sizes" $src $v \
            [::pd::noisemodel::source_rms [dict get $sizes $src]]]
    }
    set header [join [list "noise_counts: model conversions at 30% RH, code $code, $vdd V, $temp C, sources sized from" \
        "the noise bench's spectra in this folder (noise_params.spice), in groups of $group back to back;" \
        "seed N seeds the conversion's draws, and a group's first seed its decades' states"] \n]
    set path [file join $dir noise_counts.txt]
    ::pd::noisemodel::write_counts $path $header $rows
    set back [::pd::noisemodel::read_counts $path]
    if {[llength $back] != $conversions} { error "$path holds [llength $back] conversions, not $conversions" }
    set counts [lmap r $back { lindex $r 3 }]
    set intervals [lmap r $back { lindex $r 4 }]
    lassign [::pd::noisemodel::stats $intervals] mean_i sd_i
    lassign [::pd::noisemodel::stats $counts] mean_c sd_c
    lassign [::pd::noisemodel::stats $off_intervals] mean_off sd_off
    lassign [::pd::noisemodel::group_sd [::pd::noisemodel::segments $back 4] 4] sd4 n4
    lassign [::pd::noisemodel::group_sd [::pd::noisemodel::segments $back 4] 16] sd16 n16
    lassign [::pd::noisemodel::stats $periods] tc
    set pred4 [::pd::noisemodel::mean_variance $fits $h0 $fp $fc $::pd::noisemodel::ts $n $k $t $tau 4 $tc]
    set pred16 [::pd::noisemodel::mean_variance $fits $h0 $fp $fc $::pd::noisemodel::ts $n $k $t $tau 16 $tc]
    lassign [::pd::noisemodel::group_sd [::pd::noisemodel::segments $back 3] 4] sdc4
    lassign [::pd::noisemodel::group_sd [::pd::noisemodel::segments $back 3] 16] sdc16

    # figures
    puts "conversions = $conversions"
    puts [format "noise_std_interval = %.4f" $sd_i]
    puts [format "noise_std_count = %.4f" $sd_c]
    puts [format "noise_estimate = %.4f" $estimate]
    puts [format "noise_ratio = %.4f" [expr {$sd_i / $estimate}]]
    puts [format "noise_predicted = %.4f" [expr {sqrt($predicted)}]]
    puts [format "noise_estimate_band = %.4f" [expr {sqrt($est_band)}]]
    puts [format "noise_fit_band = %.4f" [expr {sqrt($fit_band)}]]
    puts [format "noise_std_mean4 = %.4f" $sd4]
    puts [format "noise_means4 = %d" $n4]
    puts [format "noise_mean4_gain = %.3f" [expr {$sd_i / $sd4}]]
    puts [format "noise_std_mean16 = %.4f" $sd16]
    puts [format "noise_means16 = %d" $n16]
    puts [format "noise_mean16_gain = %.3f" [expr {$sd_i / $sd16}]]
    puts [format "noise_predicted_mean4 = %.4f" [expr {sqrt($pred4)}]]
    puts [format "noise_predicted_mean16 = %.4f" [expr {sqrt($pred16)}]]
    puts [format "conversion_period_us = %.2f" [expr {$tc * 1e6}]]
    puts [format "noise_std_count_mean4 = %.4f" $sdc4]
    puts [format "noise_std_count_mean16 = %.4f" $sdc16]
    puts [format "noise_off_std = %.4f" $sd_off]
    puts [format "interval_mean = %.4f" $mean_i]
    puts [format "interval_off_mean = %.4f" $mean_off]
    puts [format "count_mean = %.3f" $mean_c]
    puts [format "shared_h0 = %.5f" $h0]
    puts [format "shared_fp_khz = %.3f" [expr {$fp / 1e3}]]
    puts [format "model_cmp_fc_khz = %.2f" [expr {$fc / 1e3}]]
    puts [format "split_lost = %.4f" [dict get $dec lost]]
    puts [format "conversions_s = %d" $conv_s]
}

# Run only when called as a script, so that the tests can source the procedures.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::check::main $argv} msg]} {
        puts stderr "noise_check: $msg"
        exit 1
    }
}
