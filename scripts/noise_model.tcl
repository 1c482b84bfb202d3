# Noise sources for the model
# Sizes the seeded sources of benches/lib/model_noise.spice from the noise bench's spectra, predicts the
# count's variance that they give, and takes the statistics of the model's counts.
package require Tcl 8.6
source [file join [file dirname [info script]] noise.tcl]

namespace eval ::pd::noisemodel {
    variable pi 3.14159265358979323846

    # poles of the flicker decades (Hz), as in model_noise.spice
    variable poles {1.0 10.0 100.0 1000.0 10000.0}

    # the band that the fit matches: 1 Hz, where the estimate starts, to a decade above the last pole;
    # above it the model's comparator sets the threshold's bandwidth
    variable band {1.0 1e5}

    # held time of every trrandom source, 2.7 carrier periods
    # The hold keeps 98% of the white density at the model comparator's 0.36 MHz pole but takes about
    # an eighth of the threshold's white variance under it; the prediction counts both.
    variable ts 0.2e-6

    # the four sources of model_noise.spice
    variable sources {thr vr ich sh}

    # points a decade of the prediction's grid, and its ends
    variable grid_points 20
    variable grid_ends {1e-3 1e8}
    namespace export *
}

# Solves M x = V by Gaussian elimination with partial pivoting; M a list of rows.
proc ::pd::noisemodel::solve {m v} {
    set n [llength $v]
    if {[llength $m] != $n} { error "solve: [llength $m] rows against $n values" }
    set a {}
    foreach row $m x $v {
        if {[llength $row] != $n} { error "solve: a row of [llength $row] against $n unknowns" }
        lappend a [concat $row [list $x]]
    }
    for {set i 0} {$i < $n} {incr i} {
        set p $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $i]) > abs([lindex $a $p $i])} { set p $r }
        }
        if {abs([lindex $a $p $i]) < 1e-300} { error "solve: singular matrix" }
        set row [lindex $a $p]; lset a $p [lindex $a $i]; lset a $i $row
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $i} { continue }
            set f [expr {[lindex $a $r $i] / [lindex $a $i $i]}]
            if {$f == 0} { continue }
            for {set c $i} {$c <= $n} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] - $f * [lindex $a $i $c]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {[lindex $a $i $n] / [lindex $a $i $i]}] }
    return $x
}

# Least squares on the columns in SET of A (a list of rows) against B; the others stay 0.
proc ::pd::noisemodel::subset_ls {a b set n} {
    set m {}
    set v {}
    foreach i $set {
        set row {}
        foreach j $set {
            set s 0.0
            foreach r $a { set s [expr {$s + [lindex $r $i] * [lindex $r $j]}] }
            lappend row $s
        }
        lappend m $row
        set s 0.0
        foreach r $a y $b { set s [expr {$s + [lindex $r $i] * $y}] }
        lappend v $s
    }
    set x [lrepeat $n 0.0]
    if {[llength $set]} {
        foreach i $set z [solve $m $v] { lset x $i $z }
    }
    return $x
}

# Non-negative least squares (Lawson and Hanson): X >= 0 that minimises |A X - B|. The columns are
# scaled to unit length first.
proc ::pd::noisemodel::nnls {a b} {
    set n [llength [lindex $a 0]]
    if {$n < 1 || [llength $a] != [llength $b]} { error "nnls: [llength $a] rows against [llength $b] values" }
    set norms {}
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        foreach r $a { set s [expr {$s + [lindex $r $j] ** 2}] }
        if {$s <= 0} { error "nnls: column $j is zero" }
        lappend norms [expr {sqrt($s)}]
    }
    set a [lmap r $a { lmap c $r q $norms { expr {$c / $q} } }]
    set bb 0.0
    foreach y $b { set bb [expr {$bb + $y * $y}] }
    set tol [expr {1e-12 * sqrt($bb)}]
    set x [lrepeat $n 0.0]
    set passive {}
    for {set outer 0} {$outer < 10 * $n} {incr outer} {
        # gradient
        set w {}
        for {set j 0} {$j < $n} {incr j} {
            set s 0.0
            foreach r $a y $b {
                set e $y
                foreach c $r xi $x { set e [expr {$e - $c * $xi}] }
                set s [expr {$s + [lindex $r $j] * $e}]
            }
            lappend w $s
        }
        set best -1
        for {set j 0} {$j < $n} {incr j} {
            if {$j in $passive} { continue }
            if {[lindex $w $j] > $tol && ($best < 0 || [lindex $w $j] > [lindex $w $best])} { set best $j }
        }
        if {$best < 0} { break }
        lappend passive $best
        while {1} {
            set z [subset_ls $a $b $passive $n]
            set bad [lmap i $passive { expr {[lindex $z $i] <= 0 ? $i : [continue]} }]
            if {![llength $bad]} { set x $z; break }
            set alpha 1.0
            foreach i $bad {
                set xi [lindex $x $i]
                set alpha [expr {min($alpha, $xi / ($xi - [lindex $z $i]))}]
            }
            for {set i 0} {$i < $n} {incr i} {
                lset x $i [expr {[lindex $x $i] + $alpha * ([lindex $z $i] - [lindex $x $i])}]
            }
            set keep {}
            foreach i $passive {
                if {[lindex $x $i] > 1e-15} { lappend keep $i } else { lset x $i 0.0 }
            }
            set passive $keep
        }
    }
    if {$outer >= 10 * $n} { error "nnls: no convergence" }
    lmap xi $x q $norms { expr {$xi / $q} }
}

# The basis at F: 1 for the white part, then 1 / (1 + (f / p)^2) for each pole p.
proc ::pd::noisemodel::basis {f} {
    variable poles
    concat 1.0 [lmap p $poles { expr {1.0 / (1.0 + ($f / $p) ** 2)} }]
}

# A fitted spectrum at F: AMPS is {white B0 .. B4}, densities a hertz.
proc ::pd::noisemodel::density {amps f} {
    set s 0.0
    foreach a $amps b [basis $f] { set s [expr {$s + $a * $b}] }
    return $s
}

# Fits the white level and the decades' levels, none negative, to spectrum S over the band, each point's
# error taken against PARENT (the spectrum that S is a part of, S itself for a whole one). Returns a dict:
# amps, err_rms and err_max (against the parent), at (the frequency of the largest error).
proc ::pd::noisemodel::fit {freqs s parent} {
    variable band
    lassign $band lo hi
    set a {}
    set b {}
    set pts {}
    foreach f $freqs v $s p $parent {
        if {$f < $lo * (1 - 1e-9) || $f > $hi * (1 + 1e-9)} { continue }
        if {![::pd::noise::finite $v] || ![::pd::noise::finite $p]} { error "fit: $v against $p at $f Hz" }
        if {$p <= 0} { error "fit: the parent spectrum is $p at $f Hz" }
        if {$v < 0} { error "fit: a negative density $v at $f Hz" }
        lappend a [lmap c [basis $f] { expr {$c / $p} }]
        lappend b [expr {$v / $p}]
        lappend pts [list $f $v $p]
    }
    if {[llength $pts] < 2 * [llength [basis 1.0]]} { error "fit: [llength $pts] points in the band $lo to $hi Hz" }
    set amps [nnls $a $b]
    set sum 0.0
    set worst 0.0
    set at [lindex $pts 0 0]
    foreach pt $pts {
        lassign $pt f v p
        set e [expr {abs([density $amps $f] - $v) / $p}]
        set sum [expr {$sum + $e * $e}]
        if {$e > $worst} { set worst $e; set at $f }
    }
    dict create amps $amps err_rms [expr {sqrt($sum / [llength $pts])}] err_max $worst at $at
}

# The spectra of the noise bench's run folder DIR summed by group: a dict of freqs and, each a list over
# them, cmp_u (the comparator and its buffer: threshold over V_REF), ref_u, ref_w, ref_re, ref_im (the
# core, amplifier and charge source: threshold, charge current over I_ch and their cross spectrum), and
# cmp_w, cmp_re, cmp_im, which the sources leave out. The bench's 1 kOhm is left out, as the estimate
# leaves it.
proc ::pd::noisemodel::group_spectra {dir fq} {
    foreach r {u w s q} {
        set data [::pd::noise::read_raw [file join $dir noise_$r.raw]]
        if {[dict get $data complex]} { error "noise_$r.raw is complex, not a noise spectrum" }
        if {$r eq "u"} {
            set names [dict get $data names]
            set freqs [::pd::noise::column $data frequency]
            set devices [::pd::noise::device_totals $names]
            if {![llength $devices]} { error "noise_u.raw names no device" }
        } elseif {[dict get $data names] ne $names} {
            error "noise_$r.raw names other devices than noise_u.raw"
        } elseif {[::pd::noise::column $data frequency] ne $freqs} {
            error "noise_$r.raw has another frequency grid"
        }
        foreach d $devices { set p($r,$d) [::pd::noise::squares [::pd::noise::column $data $d]] }
        set spectrum($r) [::pd::noise::squares [::pd::noise::column $data onoise_spectrum]]
    }
    set floor [lmap a $spectrum(u) b $spectrum(w) { expr {1e-12 * ($a + $b)} }]
    set x [lmap f $freqs { expr {$f / $fq} }]
    set zero [lrepeat [llength $freqs] 0.0]
    foreach g {cmp ref} { foreach q {u w re im} { set sum($g,$q) $zero } }
    foreach d $devices {
        set role [lindex [dict get $::pd::noise::blocks [lindex [::pd::noise::instance $d] 0]] 0]
        switch $role {
            comparator { set g cmp }
            core - amplifier - charge { set g ref }
            source { continue }
            default { error "device $d in no group: $role" }
        }
        lassign [::pd::noise::cross $x $p(u,$d) $p(w,$d) $p(s,$d) $p(q,$d) $floor] re im
        foreach q {u w re im} l [list $p(u,$d) $p(w,$d) $re $im] {
            set sum($g,$q) [lmap a $sum($g,$q) b $l { expr {$a + $b} }]
        }
    }
    dict create freqs $freqs cmp_u $sum(cmp,u) cmp_w $sum(cmp,w) cmp_re $sum(cmp,re) cmp_im $sum(cmp,im) \
        ref_u $sum(ref,u) ref_w $sum(ref,w) ref_re $sum(ref,re) ref_im $sum(ref,im)
}

# The gain from the shared part (charge current, relative) to V_REF (relative): H0 and its pole FP from
# the bench's common core fluctuation at 10 Hz, the magnitude and the delay. Returns {h0 fp}.
proc ::pd::noisemodel::shared_gain {dir fq} {
    variable pi
    set common [::pd::noise::read_raw [file join $dir noise_common.raw]]
    if {![dict get $common complex]} { error "noise_common.raw holds no complex transfer" }
    set cf [lmap v [::pd::noise::column $common frequency] { lindex $v 0 }]
    set f 10.0
    lassign [::pd::noise::at $cf [::pd::noise::column $common v(nu)] $f] ur ui
    lassign [::pd::noise::at $cf [::pd::noise::column $common v(nw)] $f] wr wi
    set ww [expr {$wr * $wr + $wi * $wi}]
    if {$ww <= 0} { error "no charge current response to the common fluctuation" }
    set hr [expr {($ur * $wr + $ui * $wi) / $ww}]
    set hi [expr {($ui * $wr - $ur * $wi) / $ww}]
    set h0 [expr {hypot($hr, $hi)}]
    set delay [expr {-atan2($hi, $hr) / (2 * $pi * $f)}]
    if {!($h0 > 0.1 && $h0 < 10)} { error "shared gain $h0 to V_REF" }
    if {!($delay > 0 && $delay < 1e-3)} { error "V_REF's delay behind the charge current is $delay s" }
    list $h0 [expr {1 / (2 * $pi * $delay)}]
}

# G = h0 / (1 + j f / fp) at F, as {re im}.
proc ::pd::noisemodel::gain {h0 fp f} {
    set x [expr {$f / $fp}]
    set d [expr {1 + $x * $x}]
    list [expr {$h0 / $d}] [expr {-$h0 * $x / $d}]
}

# Splits the reference's spectra into a shared part z (charge current units; V_REF takes G z) and the two
# own parts: S_z = Re(C G*) / |G|^2, S_u' = S_U - |G|^2 S_z, S_w' = S_W - S_z, none below zero. Returns a
# dict of sh, vr, ich (lists over FREQS) and lost: the largest density clamped within the fit's band,
# against S_U or S_W there.
proc ::pd::noisemodel::decompose {spec h0 fp} {
    variable band
    lassign $band lo hi
    set sh {}
    set vr {}
    set ich {}
    set lost 0.0
    foreach f [dict get $spec freqs] su [dict get $spec ref_u] sw [dict get $spec ref_w] \
            cr [dict get $spec ref_re] ci [dict get $spec ref_im] {
        lassign [gain $h0 $fp $f] gr gi
        set g2 [expr {$gr * $gr + $gi * $gi}]
        set z [expr {($cr * $gr + $ci * $gi) / $g2}]
        set u [expr {$su - $g2 * max($z, 0.0)}]
        set w [expr {$sw - max($z, 0.0)}]
        if {$f >= $lo * (1 - 1e-9) && $f <= $hi * (1 + 1e-9)} {
            foreach v [list [expr {$z * $g2 / $su}] [expr {$u / $su}] [expr {$w / $sw}]] {
                if {$v < 0} { set lost [expr {max($lost, -$v)}] }
            }
        }
        set z [expr {max($z, 0.0)}]
        set u [expr {max($u, 0.0)}]
        set w [expr {max($w, 0.0)}]
        lappend sh $z
        lappend vr $u
        lappend ich $w
    }
    dict create sh $sh vr $vr ich $ich lost $lost
}

# Each source's trrandom sizes from its fitted levels: the white part held for TS has a density
# 2 sw^2 ts; a decade's drive the same at its filter's DC. A decade's state is preset from the stationary
# spread of a first-order filter fed by held steps: s^2 (1 - a) / (1 + a), a = exp(-2 pi p ts).
# Returns a dict of sw, drives and presets (standard deviations).
proc ::pd::noisemodel::sizes {amps ts} {
    variable pi
    variable poles
    if {!($ts > 0)} { error "held time $ts s" }
    set amps [lassign $amps white]
    set drives {}
    set presets {}
    foreach b $amps p $poles {
        if {$b < 0} { error "a negative decade level $b" }
        set s [expr {sqrt($b / (2 * $ts))}]
        set a [expr {exp(-2 * $pi * $p * $ts)}]
        lappend drives $s
        lappend presets [expr {$s * sqrt((1 - $a) / (1 + $a))}]
    }
    if {$white < 0} { error "a negative white level $white" }
    dict create sw [expr {sqrt($white / (2 * $ts))}] drives $drives presets $presets
}

# The generated parameter file of model_noise.spice.
proc ::pd::noisemodel::params_text {src_sizes vref ich h0 fp ts origin} {
    variable sources
    set lines [list "* noise_params: sizes of the model's noise sources" \
        "* Generated by scripts/noise_model.tcl from the noise bench's spectra in $origin; not edited." \
        [format ".param nz_ts=%.6g nz_vref=%.8g nz_ich_ua=%.8g nz_h0=%.8g nz_fp=%.8g" \
            $ts $vref [expr {$ich * 1e6}] $h0 $fp]]
    foreach src $sources {
        set sz [dict get $src_sizes $src]
        set line [format ".param %s_w=%.6g" $src [dict get $sz sw]]
        foreach s [dict get $sz drives] k {0 1 2 3 4} { append line [format " %s_d%d=%.6g" $src $k $s] }
        lappend lines $line
    }
    join $lines \n
}

# A gaussian draw from Tcl's seeded generator (srand first)
proc ::pd::noisemodel::gauss {} {
    set u [expr {max(rand(), 1e-300)}]
    set v [expr {rand()}]
    expr {sqrt(-2 * log($u)) * cos(2 * 3.14159265358979323846 * $v)}
}

# The ngspice commands that set up one conversion with SEED: the sources' seed and the noise on or off.
# With PRESET, each decade's state is drawn from its stationary spread and set by the preset pulse within
# the microsecond before START; without it, the states run on from the conversion before.
proc ::pd::noisemodel::setup {src_sizes seed on preset} {
    variable sources
    if {![string is integer -strict $seed] || $seed < 1} { error "seed '$seed' is not a positive integer" }
    set cmds [list "setseed $seed" "alter vnz_on dc = [expr {$on ? 1 : 0}]"]
    if {!$preset} { return $cmds }
    expr {srand($seed)}
    foreach src $sources {
        foreach sd [dict get $src_sizes $src presets] k {0 1 2 3 4} {
            lappend cmds [format "alter vp_%s%d dc = %.6g" $src $k [expr {$sd * [gauss]}]]
        }
    }
    lappend cmds "let t_pre = time\[length(time)-1\] + 100n" \
        "alter @vnz_pre\[pulse\] = \[ 0 1 \$&t_pre 2n 2n 0.5u 1 \]"
    return $cmds
}

# The ngspice commands that measure each source's rms from START to DONE, echoed as 'rms SOURCE'.
proc ::pd::noisemodel::measure {} {
    variable sources
    set cmds {}
    foreach src $sources {
        lappend cmds "let nz_r = -1" "meas tran nz_r rms v(n$src) from=\$&t_st to=\$&t_dn" \
            "echo \"pdmodel_raw: rms $src = \$&nz_r\""
    }
    return $cmds
}

# A source's stationary rms: the held white part and each decade's spread.
proc ::pd::noisemodel::source_rms {size} {
    set v [expr {[dict get $size sw] ** 2}]
    foreach sd [dict get $size presets] { set v [expr {$v + $sd * $sd}] }
    expr {sqrt($v)}
}

# Checks the sources' mean squares over the conversions (RUNS: a list of dicts from source to its rms in
# one conversion) against their stationary rms; a source that is missing, dead or off its size by more
# than TOL (a ratio of rms values) fails. Returns a dict from source to its measured rms.
proc ::pd::noisemodel::check_sources {src_sizes runs tol} {
    variable sources
    if {![llength $runs]} { error "no conversion measured the sources" }
    set out [dict create]
    foreach src $sources {
        set want [source_rms [dict get $src_sizes $src]]
        set sum 0.0
        foreach r $runs {
            if {![dict exists $r $src]} { error "source $src: a conversion measured no rms" }
            set v [dict get $r $src]
            if {![string is double -strict $v] || $v < 0} { error "source $src: rms '$v' not measured" }
            set sum [expr {$sum + $v * $v}]
        }
        set got [expr {sqrt($sum / [llength $runs])}]
        if {!($want > 0)} { error "source $src is sized to nothing" }
        if {$got > $want * $tol || $got < $want / $tol} {
            error [format "source %s: rms %.4g against %.4g from its sizes" $src $got $want]
        }
        dict set out $src $got
    }
    return $out
}

# A log grid of POINTS a decade from LO to HI
proc ::pd::noisemodel::log_grid {lo hi points} {
    set out {}
    set n [expr {int(round(log10($hi / $lo) * $points))}]
    for {set i 0} {$i <= $n} {incr i} { lappend out [expr {$lo * 10 ** (double($i) / $points)}] }
    return $out
}

# The count's variance (counts^2) from spectra U, W and cross C = {re im} over FREQS through the count's
# transfer (noise.tcl), for a conversion of N counts, k, T and tau.
proc ::pd::noisemodel::count_variance {freqs pu pw re im n k t tau} {
    set wts [::pd::noise::weights $freqs $k $t $tau]
    ::pd::noise::variance $wts $n $pu $pw $re $im
}

# The spectra that the sources give the count on FREQS: FITS a dict from source to its fitted levels,
# G = h0 / (1 + j f / fp) the shared part's way to V_REF. With FC (Hz) the threshold passes a first-order
# pole there (the model's comparator) and every source its held steps' sinc^2 (TS); with FC empty, neither.
# Returns {pu pw re im}.
proc ::pd::noisemodel::source_spectra {freqs fits h0 fp fc ts} {
    variable pi
    set pu {}
    set pw {}
    set re {}
    set im {}
    foreach f $freqs {
        foreach src {thr vr ich sh} { set s($src) [density [dict get $fits $src] $f] }
        set hold 1.0
        set pr 1.0
        set pim 0.0
        if {$fc ne ""} {
            set x [expr {$pi * $f * $ts}]
            set hold [expr {$x < 1e-9 ? 1.0 : (sin($x) / $x) ** 2}]
            set y [expr {$f / $fc}]
            set pr [expr {1 / (1 + $y * $y)}]
            set pim [expr {-$y / (1 + $y * $y)}]
        }
        lassign [gain $h0 $fp $f] gr gi
        set p2 [expr {$pr * $pr + $pim * $pim}]
        set g2 [expr {$gr * $gr + $gi * $gi}]
        lappend pu [expr {$hold * $p2 * ($s(thr) + $s(vr) + $g2 * $s(sh))}]
        lappend pw [expr {$hold * ($s(ich) + $s(sh))}]
        # cross of U = P (G z) and W = z
        lappend re [expr {$hold * ($pr * $gr - $pim * $gi) * $s(sh)}]
        lappend im [expr {$hold * ($pr * $gi + $pim * $gr) * $s(sh)}]
    }
    list $pu $pw $re $im
}

# |D|^2 of the mean of M conversions TC apart at F: (sin(pi f M Tc) / (M sin(pi f Tc)))^2, 1 where the
# denominator vanishes.
proc ::pd::noisemodel::dirichlet {f m tc} {
    variable pi
    set d [expr {$m * sin($pi * $f * $tc)}]
    if {abs($d) < 1e-12} { return 1.0 }
    expr {(sin($pi * $f * $m * $tc) / $d) ** 2}
}

# The variance of the mean of M conversions run back to back, TC apart, from the sources (FITS, H0, FP, FC
# and TS as for source_spectra): each spectrum times |D|^2 on a grid that resolves the kernel's lobes from
# 1 mHz up to SPLIT, and above it the kernel's mean 1/M.
proc ::pd::noisemodel::mean_variance {fits h0 fp fc ts n k t tau m tc} {
    variable grid_points
    variable grid_ends
    if {![string is integer -strict $m] || $m < 1} { error "a mean of '$m' conversions" }
    if {!($tc > $tau)} { error "conversions $tc s apart, within one conversion's $tau s" }
    lassign $grid_ends lo hi
    set split [expr {max(2e4, 20.0 / $tc)}]
    set df [expr {1.0 / (8 * $m * $tc)}]
    set parts [list [log_grid $lo 1.0 $grid_points] 1]
    # the log grid's points where they are closer than the linear grid's
    set fine [log_grid 1.0 $split $grid_points]
    for {set i 1} {1.0 + $i * $df < $split} {incr i} { lappend fine [expr {1.0 + $i * $df}] }
    set fine [lsort -real -unique $fine]
    lappend parts $fine 1 [log_grid $split $hi $grid_points] 0
    set sum 0.0
    foreach {freqs exact} $parts {
        lassign [source_spectra $freqs $fits $h0 $fp $fc $ts] pu pw re im
        set d [lmap f $freqs { expr {$exact ? [dirichlet $f $m $tc] : 1.0 / $m} }]
        foreach q {pu pw re im} { set $q [lmap a [set $q] b $d { expr {$a * $b} }] }
        set sum [expr {$sum + [count_variance $freqs $pu $pw $re $im $n $k $t $tau]}]
    }
    return $sum
}

# Mean and sample standard deviation
proc ::pd::noisemodel::stats {values} {
    set n [llength $values]
    if {$n < 2} { error "statistics of $n values" }
    set sum 0.0
    foreach v $values {
        if {![string is double -strict $v]} { error "statistics: '$v' is not a number" }
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    list $mean [expr {sqrt($ss / ($n - 1))}]
}

# Standard deviation of the means of G consecutive values within each of SEGMENTS (lists of values run
# back to back), in non-overlapping groups; a segment's last short group is dropped. At least two groups.
proc ::pd::noisemodel::group_sd {segments g} {
    if {![string is integer -strict $g] || $g < 1} { error "group of '$g'" }
    set means {}
    foreach values $segments {
        for {set i 0} {$i + $g <= [llength $values]} {incr i $g} {
            set sum 0.0
            foreach v [lrange $values $i [expr {$i + $g - 1}]] {
                if {![string is double -strict $v]} { error "statistics: '$v' is not a number" }
                set sum [expr {$sum + $v}]
            }
            lappend means [expr {$sum / $g}]
        }
    }
    if {[llength $means] < 2} { error "the conversions make [llength $means] groups of $g" }
    list [lindex [stats $means] 1] [llength $means]
}

# Writes the counts: a header, then 'conversion group seed count interval_counts' rows.
proc ::pd::noisemodel::write_counts {path header rows} {
    set fh [open $path w]
    try {
        foreach line [split $header \n] { puts $fh "# $line" }
        puts $fh "# conversion group seed count interval_counts"
        foreach r $rows { puts $fh [join $r " "] }
    } finally {
        close $fh
    }
}

# Reads the counts back: a list of {conversion group seed count interval_counts}; a row that does not
# parse, a repeated seed or an empty file is an error.
proc ::pd::noisemodel::read_counts {path} {
    set rows {}
    set seeds [dict create]
    set k 0
    foreach line [split [::pd::read_text $path] \n] {
        incr k
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} { continue }
        set f [regexp -inline -all {\S+} $line]
        if {[llength $f] != 5} { error "$path line $k does not parse: $line" }
        foreach v [lrange $f 0 3] {
            if {![string is integer -strict $v]} { error "$path line $k does not parse: $line" }
        }
        if {![string is double -strict [lindex $f 4]]} { error "$path line $k does not parse: $line" }
        lassign $f conversion group seed count interval
        if {[dict exists $seeds $seed]} { error "$path line $k repeats seed $seed" }
        dict set seeds $seed 1
        if {$count < 0 || $count > 4095 || $interval <= 0 || $group < 1 || $conversion < 1} {
            error "$path line $k: $line"
        }
        lappend rows $f
    }
    if {![llength $rows]} { error "$path holds no conversions" }
    return $rows
}

# The values of column COLUMN of ROWS (read_counts), one list a group, in the groups' order.
proc ::pd::noisemodel::segments {rows column} {
    set out [dict create]
    foreach r $rows { dict lappend out [lindex $r 1] [lindex $r $column] }
    dict values $out
}
