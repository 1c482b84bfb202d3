# Behavioural model runs
package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval ::pdmodel {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable blocks [list pd_ref_model pd_ichg_model pd_cmp_model pd_sw_model]
    # largest time step of a model conversion: the logic sees the comparator's rise within it; no
    # longer than the delay of d_cosim in pd_logic_cosim
    variable step 30n
    # CTAT copy units subtracted from the charge source's bank at TC code 100, and in its TC2 group
    variable ctat_units 33
    variable ctat_units_tc2 4
    namespace import ::pd::read_text ::pd::need ::pd::interval_counts
    namespace export *
}

# Prints a progress line.
proc ::pdmodel::say {text} {
    puts "pdmodel: $text"
    flush stdout
}

proc ::pdmodel::write_text {path text} {
    set fh [open $path w]
    try { puts -nonewline $fh $text } finally { close $fh }
}

# Reads 'PREFIX word [word ...] = value' lines into a dict keyed by the words joined by spaces. A line
# with the prefix that does not parse is an error, and so is a value of -99 or 99, which the decks set
# before they measure.
proc ::pdmodel::read_raw {text prefix} {
    set out [::pd::parse_raw $text $prefix " "]
    dict for {key value} $out {
        if {$value == -99 || $value == 99} { error "not measured: $prefix $key = $value" }
    }
    return $out
}

# Writes the session settings that signoff gives its own runs into DIR/.spiceinit, which ngspice reads
# from the folder it starts in.
proc ::pdmodel::spiceinit {dir} {
    write_text [file join $dir .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    } \n]\n
}

# Least-squares quadratic y = a + b x + c x^2 through the points; returns {a b c}.
proc ::pdmodel::fit_quadratic {xs ys} {
    if {[llength $xs] != [llength $ys]} { error "fit: [llength $xs] x against [llength $ys] y" }
    if {[llength $xs] < 3} { error "fit: a quadratic needs at least three points" }
    # normal equations
    foreach k {0 1 2 3 4} { set s($k) 0.0 }
    foreach k {0 1 2} { set t($k) 0.0 }
    foreach x $xs y $ys {
        foreach k {0 1 2 3 4} { set s($k) [expr {$s($k) + $x ** $k}] }
        foreach k {0 1 2} { set t($k) [expr {$t($k) + $y * $x ** $k}] }
    }
    set m [list [list $s(0) $s(1) $s(2) $t(0)] [list $s(1) $s(2) $s(3) $t(1)] [list $s(2) $s(3) $s(4) $t(2)]]
    # Gaussian elimination with partial pivoting
    for {set i 0} {$i < 3} {incr i} {
        set p $i
        for {set r [expr {$i + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $m $r $i]) > abs([lindex $m $p $i])} { set p $r }
        }
        if {abs([lindex $m $p $i]) < 1e-300} { error "fit: the points do not fix a quadratic" }
        set row [lindex $m $p]; lset m $p [lindex $m $i]; lset m $i $row
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $i} { continue }
            set f [expr {[lindex $m $r $i] / [lindex $m $i $i]}]
            for {set c $i} {$c < 4} {incr c} {
                lset m $r $c [expr {[lindex $m $r $c] - $f * [lindex $m $i $c]}]
            }
        }
    }
    set out {}
    for {set i 0} {$i < 3} {incr i} { lappend out [expr {[lindex $m $i 3] / [lindex $m $i $i]}] }
    return $out
}

# Parameters of one block-run point from its raw values (TAG names the point): a dict of vdd, temp,
# vref, ich_base, i_d0 to i_d4 (A), rout (Ohm), offset (V), lag (s), then
#   tc_groups, w_tc0 to w_tc2: what each TC group adds to the CTAT share of the bank current, from code
#     01101 at TC codes 000, 101 and 110 against 100 (zero where the groups were not run)
#   tc_runs and the terms of quadratics about the point's temperature, through 0, 35 and 70 C: vref_tc1,
#     vref_tc2 of V_REF; ich_tc1, ich_tc2 of the charge current at TC code 100; ctat_tc1, ctat_tc2 of the
#     CTAT copy, from the 4-unit TC group's share (code 000 less code 100); s_ctat, the copy's share of
#     the bank current at code 100; core_tc1, core_tc2 of the core mirror units, what remains of the
#     charge current with the copy taken out (all zero where the temperature points were not run)
proc ::pdmodel::point_params {raw tag} {
    variable ctat_units
    variable ctat_units_tc2
    set p [dict create]
    foreach name {vdd temp vref ich_base i_d0 i_d1 i_d2 i_d3 i_d4 rout offset lag} {
        dict set p $name [need $raw "$name $tag"]
    }
    # check the signs and sizes that a working block gives
    if {[dict get $p vref] < 0.5 || [dict get $p vref] > 1.3} { error "point $tag: V_REF [dict get $p vref] V" }
    if {[dict get $p ich_base] <= 0} { error "point $tag: base current [dict get $p ich_base] A" }
    foreach b {0 1 2 3 4} {
        if {[dict get $p i_d$b] <= 0} { error "point $tag: trim group $b adds [dict get $p i_d$b] A" }
    }
    if {[dict get $p rout] <= 0} { error "point $tag: output resistance [dict get $p rout] Ohm" }
    if {[dict get $p lag] <= 0 || [dict get $p lag] > 5e-6} { error "point $tag: lag [dict get $p lag] s" }
    if {abs([dict get $p offset]) > 0.05} { error "point $tag: offset [dict get $p offset] V" }

    # TC group weights against code 01101 at TC code 100
    set i_ref [expr {[dict get $p ich_base] + [dict get $p i_d0] + [dict get $p i_d2] + [dict get $p i_d3]}]
    dict set p tc_groups [flag $raw "tc_groups $tag"]
    if {[dict get $p tc_groups]} {
        dict set p w_tc2 [expr {[need $raw "ich_tc000 $tag"] / $i_ref - 1}]
        dict set p w_tc0 [expr {1 - [need $raw "ich_tc101 $tag"] / $i_ref}]
        dict set p w_tc1 [expr {1 - [need $raw "ich_tc110 $tag"] / $i_ref}]
        foreach g {0 1 2} {
            set w [dict get $p w_tc$g]
            if {$w <= 0 || $w > 0.2} { error "point $tag: TC group $g changes the current by [format %.4g [expr {-100 * $w}]]%" }
        }
    } else {
        foreach g {0 1 2} { dict set p w_tc$g 0.0 }
    }

    # temperature terms about the point's temperature
    set t0 [dict get $p temp]
    dict set p tc_runs [flag $raw "tc_runs $tag"]
    if {![dict get $p tc_runs]} {
        foreach name {vref_tc1 vref_tc2 ich_tc1 ich_tc2 ctat_tc1 ctat_tc2 s_ctat core_tc1 core_tc2} {
            dict set p $name 0.0
        }
        return $p
    }
    set xs {}
    foreach what {vref ich ctat} { set ys($what) {} }
    foreach t {0 35 70} {
        lappend xs [expr {$t - $t0}]
        set v [need $raw "vref_at $tag $t"]
        if {$v < 0.5 || $v > 1.3} { error "point $tag: V_REF $v V at $t C" }
        lappend ys(vref) $v
        set i100 [need $raw "ich_at $tag $t"]
        set i000 [need $raw "ich_tc000_at $tag $t"]
        if {$i100 <= 0 || $i000 <= $i100} {
            error "point $tag: at $t C the current is $i100 A at TC code 100 and $i000 A at 000"
        }
        lappend ys(ich) $i100
        lappend ys(ctat) [expr {$i000 - $i100}]
    }
    foreach what {vref ich ctat} {
        lassign [fit_quadratic $xs $ys($what)] a($what) b c
        if {$a($what) <= 0} { error "point $tag: $what fit gives $a($what) at $t0 C" }
        dict set p ${what}_tc1 [expr {$b / $a($what)}]
        dict set p ${what}_tc2 [expr {$c / $a($what)}]
    }

    # the copy's share at code 100 from the 4-unit group's, then the core units with the copy taken out
    set s [expr {double($ctat_units) / $ctat_units_tc2 * $a(ctat) / $a(ich)}]
    if {$s <= 0 || $s >= 1} { error "point $tag: CTAT share [format %.4g $s] at TC code 100" }
    dict set p s_ctat $s
    foreach k {1 2} {
        dict set p core_tc$k [expr {([dict get $p ich_tc$k] + $s * [dict get $p ctat_tc$k]) / (1 + $s)}]
    }
    return $p
}

# A 0 or 1 from the raw values as an integer; anything else is an error.
proc ::pdmodel::flag {raw name} {
    set v [need $raw $name]
    if {$v != 0 && $v != 1} { error "$name is $v, not 0 or 1" }
    return [expr {int($v)}]
}

# Writes the block-run deck for POINTS (a list of {vdd temp}) into DIR and returns its path. EXTRAS
# lists what is measured beside what every run uses: temperature (the temperature points) and tc_groups
# (what each TC group changes).
proc ::pdmodel::blocks_deck {dir points header netlist extras} {
    variable root
    set pdk $::env(PDK_ROOT)
    set ctl [read_text [file join $root benches lib blocks.ctl]]
    # keep the control file's commands only
    set body {}
    set inside 0
    foreach line [split $ctl \n] {
        if {[string match ".control*" $line]} { set inside 1; continue }
        if {[string match ".endc*" $line]} { set inside 0; continue }
        if {$inside} { lappend body $line }
    }
    set deck [list "blocks: block runs for the behavioural model" \
        ".include $header" ".include $netlist" \
        ".include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include $root/cells/pd_bgr.spice" ".include $root/benches/lib/blocks.sp" ".control" \
        "set num_threads=1"]
    set tc [expr {"temperature" in $extras}]
    set tcg [expr {"tc_groups" in $extras}]
    set k 0
    foreach point $points {
        lassign $point vdd temp
        lappend deck "set s_tag = p$k" "set s_vdd = $vdd" "set s_temp = $temp" "set s_tc = $tc" \
            "set s_tcg = $tcg" {*}$body
        incr k
    }
    lappend deck ".endc" ".end"
    set path [file join $dir blocks_run.sp]
    write_text $path [join $deck \n]\n
    return $path
}

# Block runs: one ngspice session on the corner's netlist for every point of POINTS, a list of
# {vdd temp}. EXTRAS as for blocks_deck; HEADER and NETLIST default to signoff's for the run. Returns a
# list of parameter dicts (point_params), in the order of POINTS. The log is DIR/blocks_run.log.
proc ::pdmodel::block_runs {dir points {extras {temperature tc_groups}} {header ""} {netlist ""}} {
    if {$header eq ""} { set header $::env(SIGNOFF_HEADER) }
    if {$netlist eq ""} { set netlist $::env(SIGNOFF_NETLIST) }
    if {[llength $points] == 0} { error "block runs: no points" }
    foreach e $extras {
        if {$e ni {temperature tc_groups}} { error "block runs: '$e' is not temperature or tc_groups" }
    }
    set deck [blocks_deck $dir $points $header $netlist $extras]
    set log [file join $dir blocks_run.log]
    say "block runs at [llength $points] points: $points[expr {[llength $extras] ? ", with [join $extras { and }]" : ""}]"
    set t0 [clock milliseconds]
    spiceinit $dir
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck'" > $log 2>@1} msg]} {
        # ngspice returns non-zero after an error; the log tells
        set text [read_text $log]
        if {[regexp -line {^.*[Ee]rror.*$} $text line]} { error "block runs failed: $line (see $log)" }
    }
    set text [read_text $log]
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $text line]} { error "block runs failed: $line (see $log)" }
    set raw [read_raw $text "blocks_raw:"]
    set out {}
    for {set k 0} {$k < [llength $points]} {incr k} {
        set p [point_params $raw p$k]
        say [format "point p%d (%.3g V, %g C): V_REF %.5f V, I_base %.3f nA, offset %.2f mV, lag %.0f ns" \
            $k [dict get $p vdd] [dict get $p temp] [dict get $p vref] [expr {1e9 * [dict get $p ich_base]}] \
            [expr {1e3 * [dict get $p offset]}] [expr {1e9 * [dict get $p lag]}]]
        if {[dict get $p tc_groups]} {
            say [format "point p%d: TC groups 0, 1, 2 take %.3f, %.3f, %.3f%% of the current" $k \
                {*}[lmap g {0 1 2} { expr {100 * [dict get $p w_tc$g]} }]]
        }
        if {[dict get $p tc_runs]} {
            say [format "point p%d: charge current %+.0f ppm/C, CTAT share %.2f%%: core units %+.0f ppm/C, CTAT copy %+.0f ppm/C" \
                $k [expr {1e6 * [dict get $p ich_tc1]}] [expr {100 * [dict get $p s_ctat]}] \
                [expr {1e6 * [dict get $p core_tc1]}] [expr {1e6 * [dict get $p ctat_tc1]}]]
        }
        lappend out $p
    }
    say [format "block runs took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $out
}

# The model's parameters for supply VDD and temperature TEMP from block-run points: those of the point
# measured there, with the supply terms from a second point at the same temperature if one was run
# (zero otherwise, so the model then holds only at VDD).
proc ::pdmodel::model_params {points vdd temp} {
    set at {}
    set other {}
    foreach p $points {
        if {abs([dict get $p temp] - $temp) > 1e-6} { continue }
        if {abs([dict get $p vdd] - $vdd) < 1e-6} { set at $p } elseif {$other eq ""} { set other $p }
    }
    if {$at eq ""} { error "no block-run point at $vdd V and $temp C" }
    set m $at
    foreach name {vref_kvdd ich_kvdd} { dict set m $name 0.0 }
    if {$other ne ""} {
        set dv [expr {[dict get $other vdd] - $vdd}]
        dict set m vref_kvdd [expr {([dict get $other vref] / [dict get $at vref] - 1) / $dv}]
        set i_at [expr {[dict get $at ich_base] + [dict get $at i_d0] + [dict get $at i_d2] + [dict get $at i_d3]}]
        set i_other [expr {[dict get $other ich_base] + [dict get $other i_d0] + [dict get $other i_d2] + [dict get $other i_d3]}]
        dict set m ich_kvdd [expr {($i_other / $i_at - 1) / $dv}]
    }
    return $m
}

# The .model lines of the four blocks for parameter dict M.
proc ::pdmodel::model_lines {m} {
    set f {format %.8g}
    set lines {}
    lappend lines ".model pd_ref_va pd_ref_model t0=[{*}$f [dict get $m temp]] vdd0=[{*}$f [dict get $m vdd]]\
vref0=[{*}$f [dict get $m vref]] vref_tc1=[{*}$f [dict get $m vref_tc1]] vref_tc2=[{*}$f [dict get $m vref_tc2]]\
vref_kvdd=[{*}$f [dict get $m vref_kvdd]] core_tc1=[{*}$f [dict get $m core_tc1]] core_tc2=[{*}$f [dict get $m core_tc2]]\
ctat_tc1=[{*}$f [dict get $m ctat_tc1]] ctat_tc2=[{*}$f [dict get $m ctat_tc2]] ich_kvdd=[{*}$f [dict get $m ich_kvdd]]"
    lappend lines ".model pd_ichg_va pd_ichg_model i_base=[{*}$f [dict get $m ich_base]]\
i_d0=[{*}$f [dict get $m i_d0]] i_d1=[{*}$f [dict get $m i_d1]] i_d2=[{*}$f [dict get $m i_d2]]\
i_d3=[{*}$f [dict get $m i_d3]] i_d4=[{*}$f [dict get $m i_d4]] s_ctat=[{*}$f [dict get $m s_ctat]]\
w_tc0=[{*}$f [dict get $m w_tc0]] w_tc1=[{*}$f [dict get $m w_tc1]] w_tc2=[{*}$f [dict get $m w_tc2]]\
rout=[{*}$f [dict get $m rout]] v_hold=0.6"
    lappend lines ".model pd_cmp_va pd_cmp_model offset=[{*}$f [dict get $m offset]] lag=[{*}$f [dict get $m lag]]"
    lappend lines ".model pd_sw_va pd_sw_model"
    return $lines
}

# Writes the logic's wrapper into DIR with the project's root written in for $ROOT, as signoff does for
# decks.
proc ::pdmodel::cosim_copy {dir} {
    variable root
    set cosim [string map [list {$ROOT} $root] [read_text [file join $root benches lib pd_logic_cosim.spice]]]
    write_text [file join $dir pd_logic_cosim.spice] $cosim
}

# Writes the model's deck into DIR for parameters M at temperature TEMP and returns its path. EXTRA lines
# follow the model's circuit (the noise sources of the noise check).
proc ::pdmodel::model_deck {dir m temp {extra {}}} {
    variable root
    variable blocks
    if {[dict exists $m tc_runs] && ![dict get $m tc_runs] && abs($temp - [dict get $m temp]) > 1e-6} {
        error "model: parameters without temperature terms hold at [dict get $m temp] C, not at $temp C"
    }
    cosim_copy $dir
    set deck [list "model: conversions on the behavioural model" ".param vdd=[dict get $m vdd]" ".temp $temp" \
        ".options xtrtol=7" ".include [file join $dir pd_logic_cosim.spice]" \
        ".include $root/benches/lib/model_circuit.spice" {*}$extra {*}[model_lines $m] ".control"]
    foreach b $blocks {
        set osdi [file join $root build model $b.osdi]
        if {![file exists $osdi]} { error "model: $osdi is missing (make model)" }
        lappend deck "pre_osdi $osdi"
    }
    lappend deck ".endc" ".end"
    set path [file join $dir model_run.sp]
    write_text $path [join $deck \n]\n
    return $path
}

# CPU numbers of a list such as "0-3,6"
proc ::pdmodel::cpu_list {text} {
    set out {}
    foreach part [split [string trim $text] ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> a b] && $a <= $b} {
            for {set c $a} {$c <= $b} {incr c} { lappend out $c }
        } elseif {[regexp {^\d+$} $part]} {
            lappend out $part
        } else {
            error "cpu list: '$text'"
        }
    }
    return $out
}

# The CPU for a model session. d_cosim runs Icarus in a thread of its own and hands over to it at every
# carrier edge; on two cores, with idle cores waking for each hand-over, a conversion took 2.2 to 3.1 s,
# on one core 0.8 to 0.9 s. Of the CPUs that this process may use (ALLOWED), the one that the fewest
# other pinned sessions hold (USED, a dict of CPU to count), first from CURRENT on, the CPU this process
# runs on, so that runs that start together pick different ones.
proc ::pdmodel::pick_cpu {allowed used current} {
    if {[llength $allowed] == 0} { error "pick_cpu: no CPU allowed" }
    set k [lsearch -exact $allowed $current]
    if {$k < 0} { set k 0 }
    set order [concat [lrange $allowed $k end] [lrange $allowed 0 [expr {$k - 1}]]]
    set best ""
    foreach c $order {
        set n [expr {[dict exists $used $c] ? [dict get $used $c] : 0}]
        if {$best eq "" || $n < $best_n} {
            set best $c
            set best_n $n
        }
    }
    return $best
}

# The CPU for this process's next session from /proc: its allowed CPUs, those of running ngspice
# processes pinned to one CPU, and the CPU it runs on. Empty where /proc does not tell.
proc ::pdmodel::session_cpu {} {
    if {[catch {
        if {![regexp -line {^Cpus_allowed_list:\s*(\S+)} [read_text /proc/[pid]/status] -> list]} {
            error "no Cpus_allowed_list"
        }
        set allowed [cpu_list $list]
        set stat [read_text /proc/[pid]/stat]
        set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
        set current [lindex $fields 36]
    }]} { return "" }
    set used [dict create]
    foreach dir [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {
            if {[string trim [read_text $dir/comm]] eq "ngspice"
                    && [regexp -line {^Cpus_allowed_list:\s*(\S+)} [read_text $dir/status] -> list]} {
                set cpus [cpu_list $list]
                if {[llength $cpus] == 1} { dict incr used [lindex $cpus 0] }
            }
        }]} { continue }
    }
    return [pick_cpu $allowed $used $current]
}

# The command prefix that pins an ngspice session with d_cosim to one CPU (session_cpu), or nothing
# where /proc gives none.
proc ::pdmodel::pin_prefix {} {
    set cpu [session_cpu]
    if {$cpu eq ""} {
        say "ngspice session on any CPU: /proc gave no CPU to pin it to"
        return ""
    }
    return "taskset -c $cpu "
}

# Writes a whole-circuit deck on transistors into DIR as NAME.sp and returns its path: signoff's header
# and netlist, the kit's cells, the levels above the blocks, the logic's wrapper, the circuit around the
# sensor, then LINES and the text of the file BODY (relative to the project's root). The project's root is
# written in for $ROOT in the wrapper and the body, as signoff does for decks.
proc ::pdmodel::transistor_deck {dir name title body {lines {}}} {
    variable root
    set pdk $::env(PDK_ROOT)
    cosim_copy $dir
    set text [string map [list {$ROOT} $root] [read_text [file join $root $body]]]
    set deck [list $title \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include $root/cells/pd_bgr.spice" ".include $root/cells/pd_afe.spice" \
        ".include [file join $dir pd_logic_cosim.spice]" \
        ".include $root/benches/lib/conv_setup.spice" {*}$lines $text ".end"]
    set path [file join $dir $name.sp]
    write_text $path [join $deck \n]\n
    return $path
}

# A model session: ngspice through a pipe, so that the caller can choose each conversion from the
# counts before it (a binary search of the code) in Tcl, where the search is tested. Returns a handle
# for convert and session_close. EXTRA as for model_deck.
proc ::pdmodel::session_open {dir m {temp ""} {extra {}}} {
    if {$temp eq ""} { set temp [dict get $m temp] }
    set deck [model_deck $dir $m $temp $extra]
    set log [open [file join $dir model_run.log] w]
    spiceinit $dir
    set pipe [open |[list sh -c "cd '$dir' && exec [pin_prefix]stdbuf -oL ngspice -p" 2>@1] r+]
    fconfigure $pipe -buffering line
    set s [dict create pipe $pipe log $log vdd [dict get $m vdd] t_now 0 n 0 started 0 \
        tc_groups [dict get $m tc_groups]]
    send $s "source $deck"
    send $s "set num_threads=1"
    send $s "save v(x) v(cmp) v(done) v(s1) v(s4) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)"
    return $s
}

# Sends COMMANDS (a list, or one line) and returns ngspice's output up to a marker.
proc ::pdmodel::send {s commands} {
    set pipe [dict get $s pipe]
    set log [dict get $s log]
    foreach c [split $commands \n] { puts $pipe $c; puts $log "> $c" }
    puts $pipe "echo PDMODEL_MARK"
    flush $pipe
    set out {}
    while {1} {
        if {[gets $pipe line] < 0} { error "model: ngspice ended (see model_run.log)" }
        puts $log $line
        if {[string match "*PDMODEL_MARK*" $line] && ![string match "*echo PDMODEL_MARK*" $line]} { break }
        if {[regexp {^\s*[Ee]rror|^\s*Fatal|[Ee]rror:} $line]} { error "model: ngspice: $line" }
        # stop before numparam's y/n prompt, which would wait for an answer
        if {[regexp {Undefined parameter|Expression err|Numparam expansion errors} $line]} { error "model: ngspice: $line" }
        append out $line \n
    }
    flush $log
    return $out
}

# One conversion: CONV is a dict of crh, cp1, cp2 (F), code (five bits, D4 first), vdd (V) and, if
# given, tc (three bits, TC2 first; 100 otherwise), setup (ngspice commands, run last before START,
# within the microsecond before it) and measure (ngspice commands run after DONE, which may use t_st and
# t_dn and echo 'pdmodel_raw: NAME = VALUE'). The sensor, the trim and TC pins and the supplies change
# while DONE holds X and Y at 0 V, then START pulses.
# Returns the session's new handle and a dict of count (COUNT pins), interval (s, S1 closing in MEAS to
# the comparator's rise), seconds (the conversion's run time) and raw (every value echoed).
proc ::pdmodel::convert {s conv} {
    variable step
    set t0 [clock milliseconds]
    foreach key {crh cp1 cp2 code vdd} { need $conv $key }
    set code [dict get $conv code]
    if {![regexp {^[01]{5}$} $code]} { error "model: code '$code' is not five bits" }
    set tc 100
    if {[dict exists $conv tc]} { set tc [dict get $conv tc] }
    if {![regexp {^[01]{3}$} $tc]} { error "model: TC code '$tc' is not three bits" }
    if {$tc ne "100" && ![dict get $s tc_groups]} {
        error "model: parameters without the TC groups hold at TC code 100, not at $tc"
    }
    set vdd [dict get $conv vdd]
    if {$vdd < 1.0 || $vdd > 2.5} { error "model: supply $vdd V" }
    set cmds {}
    # the first conversion starts after READY
    if {![dict get $s started]} {
        lappend cmds "stop when time > 154u" "tran $step 1 0 $step uic" "delete all"
        dict set s started 1
    }
    lappend cmds "alter vdda dc = $vdd" "alter vddd dc = $vdd"
    foreach bit [split $code ""] k {4 3 2 1 0} {
        lappend cmds "alter vd$k dc = [expr {$bit ? $vdd : 0}]"
    }
    foreach bit [split $tc ""] k {2 1 0} {
        lappend cmds "alter vtc$k dc = [expr {$bit ? $vdd : 0}]"
    }
    lappend cmds "alter crh = [dict get $conv crh]" "alter cp1 = [dict get $conv cp1]" "alter cp2 = [dict get $conv cp2]"
    if {[dict exists $conv setup]} { lappend cmds {*}[dict get $conv setup] }
    lappend cmds "let t_st = time\[length(time)-1\] + 1u" \
        "alter @vstart\[pulse\] = \[ 0 $vdd \$&t_st 2n 2n 1u 1 \]" \
        "let t_low = t_st + 3u" "stop when time > t_low" "resume" "delete all" \
        "stop when v(done) > [expr {$vdd / 2}]" "resume" "delete all" \
        "let t_end = time\[length(time)-1\] + 200n" "stop when time > t_end" "resume" "delete all"
    # measure
    set vh [expr {$vdd / 2}]
    lappend cmds "let t_el = -99" "meas tran t_el when v(s4)=$vh rise=1 td=\$&t_st" \
        "let t_ms = -99" "meas tran t_ms when v(s1)=$vh rise=1 td=\$&t_el" \
        "let t_cr = -99" "meas tran t_cr when v(cmp)=$vh rise=1 td=\$&t_ms" \
        "let t_dn = -99" "meas tran t_dn when v(done)=$vh rise=1 td=\$&t_st" \
        "echo \"pdmodel_raw: t_start = \$&t_st\"" "echo \"pdmodel_raw: t_meas_start = \$&t_ms\"" \
        "echo \"pdmodel_raw: t_cmp_rise = \$&t_cr\"" "echo \"pdmodel_raw: t_done = \$&t_dn\""
    foreach b {11 10 9 8 7 6 5 4 3 2 1 0} {
        lappend cmds "let cb = v(c$b)\[length(time)-1\]" "echo \"pdmodel_raw: bit $b = \$&cb\""
    }
    if {[dict exists $conv measure]} { lappend cmds {*}[dict get $conv measure] }
    set raw [read_raw [send $s [join $cmds \n]] "pdmodel_raw:"]
    set count 0
    foreach b {11 10 9 8 7 6 5 4 3 2 1 0} {
        set v [need $raw "bit $b"]
        if {$v > 0.8 * $vdd} { set bit 1 } elseif {$v < 0.2 * $vdd} { set bit 0 } else {
            error "model: COUNT bit $b at $v V"
        }
        set count [expr {2 * $count + $bit}]
    }
    set interval [expr {[need $raw t_cmp_rise] - [need $raw t_meas_start]}]
    if {$interval <= 0} { error "model: interval $interval s" }
    if {[need $raw t_done] <= [need $raw t_start]} { error "model: DONE did not follow START" }
    dict incr s n
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list $s [dict create count $count interval $interval seconds $seconds raw $raw]]
}

proc ::pdmodel::session_close {s} {
    set pipe [dict get $s pipe]
    catch { puts $pipe "quit"; flush $pipe }
    catch { close $pipe }
    close [dict get $s log]
}

# One session of model conversions: CONVS is a list of conversion dicts (convert). Returns a list of
# result dicts in the same order.
proc ::pdmodel::conversions {dir m convs {temp ""}} {
    set s [session_open $dir $m $temp]
    set out {}
    try {
        foreach conv $convs {
            lassign [convert $s $conv] s result
            say [format "model conversion %d (code %s, %.3g V, C_RH %.4g pF): COUNT %d, interval %.4f counts, %.1f s" \
                [dict get $s n] [dict get $conv code] [dict get $conv vdd] [expr {1e12 * [dict get $conv crh]}] \
                [dict get $result count] [interval_counts [dict get $result interval]] [dict get $result seconds]]
            lappend out $result
        }
    } finally {
        session_close $s
    }
    return $out
}
