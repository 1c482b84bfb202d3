# Model sweeps and their tables
# Usage: tclsh scripts/sweeps.tcl transfer
#        tclsh scripts/sweeps.tcl table transfer|temperature|trim|trim_tc RUN_FOLDER COMMAND
# 'transfer' is the model_transfer bench's command (in SIGNOFF_DIR). 'table' reads the data files that
# the benches left under RUN_FOLDER and writes the data files in build/ and the table in doc/, naming
# COMMAND as the run that made them.
source [file join [file dirname [info script]] pdmodel.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] model_temp.tcl]

namespace eval ::sweeps {
    variable c0 21.54e-12
    variable alpha 0.0004
    variable c_p 17.09e-12
    variable target 2660
    variable default_code 01101
    variable vdd 1.8
    variable temp 27
    variable corners {tt ss_cold ff_hot}
    variable tc_default 100
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Reads a whitespace table with one header line after '#' comments; COLUMNS are the names expected.
# Returns the rows as lists; a short, long or non-numeric row is an error, and so is an empty table.
proc ::sweeps::read_table {path columns} {
    if {![file exists $path]} { error "missing data file $path" }
    set header {}
    set rows {}
    set number 0
    foreach line [split [::pdmodel::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {$header eq ""} {
            set header $line
            if {$header ne $columns} { error "$path: header '$header', '$columns' expected" }
            continue
        }
        if {[llength $line] != [llength $columns]} {
            error "$path line $number: [llength $line] fields, [llength $columns] expected"
        }
        foreach field $line {
            if {![::trim::is_number $field]} { error "$path line $number: '$field' is not a number" }
        }
        lappend rows $line
    }
    if {$header eq ""} { error "$path: no header line" }
    if {[llength $rows] == 0} { error "$path: no data rows" }
    return $rows
}

# Deviation of each Y from the straight line through the first and last points, in the unit of Y
proc ::sweeps::line_deviation {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "line: [llength $xs] x against [llength $ys] y, at least three points needed"
    }
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    set y0 [lindex $ys 0]
    set y1 [lindex $ys end]
    if {$x1 == $x0} { error "line: the end points share x = $x0" }
    set slope [expr {double($y1 - $y0) / ($x1 - $x0)}]
    return [lmap x $xs y $ys { expr {$y - ($y0 + $slope * ($x - $x0))} }]
}

# Worst (signed, largest magnitude), mean and sample standard deviation of VALUES; one value has no
# standard deviation ("")
proc ::sweeps::stats {values} {
    set n [llength $values]
    if {$n < 1} { error "stats: no values" }
    set sum 0.0
    foreach v $values {
        if {![::trim::is_number $v]} { error "stats: '$v' is not a number" }
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values { set squares [expr {$squares + ($v - $mean) ** 2}] }
    set sigma [expr {$n > 1 ? sqrt($squares / ($n - 1)) : ""}]
    return [dict create worst [::trim::worst $values] mean $mean sigma $sigma n $n]
}

# The commit of the tree, marked where files differ from it
proc ::sweeps::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} { return "no commit" }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append head " with uncommitted changes"
    }
    return $head
}

# Data files from the benches' run folders under RUN_FOLDER: a dict by corner of lists of paths
proc ::sweeps::bench_files {run_folder name} {
    set out [dict create]
    foreach path [lsort [exec find $run_folder -name $name -type f]] {
        set corner ""
        foreach line [split [::pdmodel::read_text $path] \n] {
            if {[regexp {^#\s*corner:\s*(\S+)} $line -> corner]} { break }
        }
        if {$corner eq ""} { error "$path names no corner" }
        dict lappend out $corner $path
    }
    if {[dict size $out] == 0} { error "no $name under $run_folder" }
    return $out
}

# Count of one conversion in the open session ::sweeps::session
proc ::sweeps::count {crh pins} {
    variable c_p
    variable vdd
    lassign [::pdmodel::convert $::sweeps::session [dict create crh $crh cp1 $c_p cp2 $c_p code $pins vdd $vdd]] \
        ::sweeps::session result
    ::pdmodel::say [format "code %s, C_RH %.4f pF: COUNT %d, interval %.3f counts" $pins [expr {1e12 * $crh}] \
        [dict get $result count] [::pdmodel::interval_counts [dict get $result interval]]]
    return $result
}

# The model_transfer bench: trim at 30% RH, then 0 to 100% RH with the default and trimmed codes
proc ::sweeps::transfer_bench {} {
    variable c0
    variable alpha
    variable target
    variable default_code
    variable vdd
    variable temp
    set dir $::env(SIGNOFF_DIR)
    set t_start [clock milliseconds]
    set m [::pdmodel::model_params [::pdmodel::block_runs $dir [list [list $vdd $temp]] {}] $vdd $temp]
    set crh_known [expr {$c0 * (1 + $alpha * 30)}]
    set ::sweeps::session [::pdmodel::session_open $dir $m]
    set rows [list "# run: model_transfer bench, corner $::env(SIGNOFF_CORNER), $vdd V, $temp C, model" \
        "# corner: $::env(SIGNOFF_CORNER)"]
    try {
        set known [dict create $default_code [dict get [count $crh_known $default_code] count]]
        set r [::trim::search [list ::apply {{crh pins} { dict get [::sweeps::count $crh $pins] count }} $crh_known] \
            $target $known]
        if {[dict get $r status] ne "ok"} { ::pdmodel::say [dict get $r message] }
        set trimmed [dict get $r code]
        ::pdmodel::say "trimmed to code $trimmed"
        lappend rows "# trimmed code: $trimmed" "rh count_default interval_default count_trimmed interval_trimmed"
        for {set rh 0} {$rh <= 100} {incr rh 10} {
            set crh [expr {$c0 * (1 + $alpha * $rh)}]
            set row [list $rh]
            foreach pins [list $default_code $trimmed] {
                set result [count $crh $pins]
                lappend row [dict get $result count] [format %.4f [::pdmodel::interval_counts [dict get $result interval]]]
            }
            lappend rows [join $row " "]
        }
    } finally {
        ::pdmodel::session_close $::sweeps::session
    }
    ::pdmodel::write_text [file join $dir transfer.txt] [join $rows \n]\n
    puts "code = [::trim::code_number $trimmed]"
    puts [format "run_s = %.1f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
}

# Writes TEXT into PATH under the project's root and says so
proc ::sweeps::write {path text} {
    variable root
    file mkdir [file dirname [file join $root $path]]
    ::pdmodel::write_text [file join $root $path] $text
    puts "sweeps: wrote $path"
}

# The transfer's data files and table
proc ::sweeps::table_transfer {run_folder command} {
    set files [bench_files $run_folder transfer.txt]
    if {![dict exists $files tt]} { error "no transfer at tt under $run_folder" }
    set path [lindex [dict get $files tt] 0]
    set rows [read_table $path "rh count_default interval_default count_trimmed interval_trimmed"]
    set code ""
    regexp -line {^#\s*trimmed code:\s*([01]{5})} [::pdmodel::read_text $path] -> code
    if {$code eq ""} { error "$path names no trimmed code" }
    set rh [lmap row $rows { lindex $row 0 }]
    set run "# run: $command, model at tt, 1.8 V, 27 C"
    set line "# deviation: count less the straight line through the counts at 0 and 100% RH"
    set table {}
    foreach {name column label} [list default 1 "default code 01101" trimmed 3 "trimmed code $code"] {
        set counts [lmap row $rows { lindex $row $column }]
        set intervals [lmap row $rows { lindex $row [expr {$column + 1}] }]
        set deviation [line_deviation $rh $counts]
        dict set table $name counts $counts
        dict set table $name deviation $deviation
        dict set table $name interval_deviation [line_deviation $rh $intervals]
        set out [list $run "# code: $label" $line "rh count deviation"]
        foreach x $rh n $counts d $deviation { lappend out [format "%g %d %.2f" $x $n $d] }
        write [expr {$name eq "trimmed" ? "build/plots/transfer.txt" : "build/plots/transfer_$name.txt"}] [join $out \n]\n
    }

    # table
    set md [list "# Transfer on the model" "" \
        "The count over 0 to 100% RH at nominal C0 (21.54 pF) on the behavioural model at the typical corner, 1.8 V\
and 27 C, with the default code 01101 and with code $code, which the production trim chose at 30% RH.\
The deviation is the count less the straight line through the counts at 0% and 100% RH. The deviation of\
the interval (the measured interval times 13.56 MHz, free of the count's quantisation) is given beside it." "" \
        "| RH (%) | Count, 01101 | Deviation (counts) | Interval deviation (counts) | Count, $code | Deviation (counts) | Interval deviation (counts) |" \
        "|---|---|---|---|---|---|---|"]
    set i 0
    foreach x $rh {
        lappend md [format "| %g | %d | %.2f | %.3f | %d | %.2f | %.3f |" $x \
            [lindex [dict get $table default counts] $i] [lindex [dict get $table default deviation] $i] \
            [lindex [dict get $table default interval_deviation] $i] [lindex [dict get $table trimmed counts] $i] \
            [lindex [dict get $table trimmed deviation] $i] [lindex [dict get $table trimmed interval_deviation] $i]]
        incr i
    }
    foreach name {default trimmed} {
        set span($name) [expr {[lindex [dict get $table $name counts] end] - [lindex [dict get $table $name counts] 0]}]
    }
    lappend md "" "The span from 0 to 100% RH is $span(default) counts with code 01101 and $span(trimmed) counts with\
code $code." "" "Made by `$command` at commit [commit]; the data are in build/plots/transfer.txt and\
build/plots/transfer_default.txt."
    write doc/transfer.md [join $md \n]\n
}

# The temperature sweep's data files and table. Each corner's count_temp.txt holds every TC code; the
# five-bit code trimmed at TC code 100 is held throughout.
proc ::sweeps::table_temperature {run_folder command} {
    variable corners
    variable tc_default
    set files [bench_files $run_folder count_temp.txt]
    set data [dict create]
    foreach corner $corners {
        if {![dict exists $files $corner]} { error "no temperature sweep at $corner under $run_folder" }
        set path [lindex [dict get $files $corner] 0]
        set code ""
        regexp -line {code ([01]{5}) trimmed} [::pdmodel::read_text $path] -> code
        if {$code eq ""} { error "$path names no trimmed code" }
        dict set data $corner code $code
        dict set data $corner sweep [tc_sweep [read_table $path "tc temp_c count interval"] $path]
    }
    set codes [dict keys [dict get $data [lindex $corners 0] sweep]]
    set temps [dict keys [dict get $data [lindex $corners 0] sweep $tc_default count]]
    foreach corner $corners {
        if {[dict keys [dict get $data $corner sweep]] ne $codes} { error "TC codes at $corner differ from [lindex $corners 0]'s" }
        foreach tc $codes {
            if {[dict keys [dict get $data $corner sweep $tc count]] ne $temps} {
                error "temperatures of TC code $tc at $corner differ from those of [lindex $corners 0]"
            }
        }
    }

    # data files: the default TC code's error at every corner for the plot, and every TC code
    set run "# run: $command, model, five-bit code trimmed at 1.8 V and 27 C with TC code $tc_default, held"
    set plot [list $run "# error: the measured interval times 13.56 MHz against its value at 27 C at the same corner, TC code $tc_default, in %" \
        "temp_c [join $corners { }]"]
    foreach t $temps {
        set row [list $t]
        foreach corner $corners {
            set i [dict get $data $corner sweep $tc_default interval]
            lappend row [format %.4f [expr {100.0 * ([dict get $i $t] / [dict get $i 27] - 1)}]]
        }
        lappend plot [join $row " "]
    }
    write build/plots/count_temp.txt [join $plot \n]\n
    set all [list $run "corner tc temp_c count interval"]
    set index 0
    foreach corner $corners {
        foreach tc $codes {
            foreach t $temps {
                lappend all [format "%d %d %g %d %.4f" $index [tc_number $tc] $t \
                    [dict get $data $corner sweep $tc count $t] [dict get $data $corner sweep $tc interval $t]]
            }
        }
        incr index
    }
    write build/count_temp_tc.txt [join $all \n]\n

    # counts at the default TC code
    set md [list "# Trimmed count over temperature on the model" "" \
        "Each corner's die is trimmed at 1.8 V and 27 C at nominal C0 (21.54 pF, 30% RH) with the default TC\
code $tc_default, and the five-bit code is then held while the temperature runs from 0 to 70 C at the corner's\
supply. The drift is the largest count less the smallest over the sweep, over the count at 27 C. The\
specification's stretch row sets it within 1% at the typical corner, and the project's aim is 0.25% at\
every corner. One count is 0.038% of 2660, so the interval's drift (the measured interval times 13.56 MHz)\
is given beside the count's." "" \
        "| Temperature (C) | [join [lmap c $corners { string cat "Count, $c | Error, $c (%)" }] { | }] |" \
        "|---|[string repeat {---|---|} [llength $corners]]"]
    foreach t $temps {
        set cells [list $t]
        foreach corner $corners {
            set c [dict get $data $corner sweep $tc_default count]
            lappend cells [dict get $c $t] [format %.3f [expr {100.0 * ([dict get $c $t] - [dict get $c 27]) / [dict get $c 27]}]]
        }
        lappend md "| [join $cells { | }] |"
    }
    lappend md "" "| Corner | Code | Drift of the count (%) | Drift of the interval (%) |" "|---|---|---|---|"
    foreach corner $corners {
        lassign [dict get $data $corner sweep $tc_default drift] drift drift_interval
        lappend md [format "| %s | %s | %.3f | %.3f |" $corner [dict get $data $corner code] $drift $drift_interval]
    }

    # drift against the TC code
    lappend md "" "## Drift against the TC code" "" \
        "The same dies with the five-bit code held and the TC code set to each of its eight values. The TC code\
scales the charge current alike at every five-bit code, and the drift is taken against the count at 27 C\
at the same codes, so a die trimmed after its TC code is set drifts as the table gives. The drift of the\
count is followed by that of the interval." "" \
        "| TC code | [join [lmap c $corners { string cat "$c (%)" }] { | }] |" "|---|[string repeat {---|} [llength $corners]]"
    foreach tc $codes {
        set cells [list $tc]
        foreach corner $corners {
            lappend cells [format "%.3f / %.3f" {*}[dict get $data $corner sweep $tc drift]]
        }
        lappend md "| [join $cells { | }] |"
    }
    set cells [list "least drift"]
    foreach corner $corners {
        set drifts [dict create]
        foreach tc $codes { dict set drifts $tc [dict get $data $corner sweep $tc drift] }
        lappend cells [::modeltemp::best_tc $drifts]
    }
    lappend md "| [join $cells { | }] |"
    lappend md "" "Made by `$command` at commit [commit]; the data are in build/plots/count_temp.txt (the default\
TC code at every corner) and build/count_temp_tc.txt (every TC code)."
    write doc/temperature.md [join $md \n]\n
}

# A TC code of three bits as its number, TC2 first
proc ::sweeps::tc_number {tc} {
    if {![regexp {^[01]{3}$} $tc]} { error "TC code '$tc' is not three bits" }
    return [expr "0b$tc"]
}

# One corner's sweep from the rows of its count_temp.txt (PATH names it in errors): a dict by TC code
# (three bits) of count and interval (dicts by temperature) and drift, the count's and the interval's in
# %. Every TC code must hold the same temperatures, 27 C among them.
proc ::sweeps::tc_sweep {rows path} {
    set out [dict create]
    foreach row $rows {
        lassign $row number t count interval
        if {$number != int($number) || $number < 0 || $number > 7} { error "$path: TC code $number" }
        set tc [format %03b [expr {int($number)}]]
        set t [format %g $t]
        if {[dict exists $out $tc count $t]} { error "$path: TC code $tc at $t C twice" }
        dict set out $tc count $t [expr {int($count)}]
        dict set out $tc interval $t $interval
    }
    set out [dict create {*}[lsort -stride 2 -index 0 $out]]
    set temps ""
    dict for {tc sweep} $out {
        set these [lsort -real [dict keys [dict get $sweep count]]]
        if {$temps eq ""} { set temps $these }
        if {$these ne $temps} { error "$path: TC code $tc has temperatures $these, not $temps" }
        if {27 ni $these} { error "$path: TC code $tc has no count at 27 C" }
        set c [dict get $sweep count]
        set i [dict get $sweep interval]
        dict set out $tc count [dict create {*}[concat {*}[lmap t $these { list $t [dict get $c $t] }]]]
        dict set out $tc interval [dict create {*}[concat {*}[lmap t $these { list $t [dict get $i $t] }]]]
        dict set out $tc drift [list [::modeltemp::drift_pct [dict values $c] [dict get $c 27]] \
            [::modeltemp::drift_pct [dict values $i] [dict get $i 27]]]
    }
    return $out
}

# The trim sweep's data files and table
proc ::sweeps::table_trim {run_folder command} {
    variable corners
    set files [bench_files $run_folder trim_error.txt]
    set plot [list "# run: $command, model, every corner, mismatch samples" "sample c0_factor code count error_pct"]
    set all [list "# run: $command, model; sample 0 is the die without mismatch" "# corner: 0 tt, 1 ss_cold, 2 ff_hot" \
        "corner sample c0_factor code count error_pct"]
    set md [list "# Production trim on the model" "" \
        "Each die is trimmed at 1.8 V and 27 C at the known point of 30% RH: a count with the default code\
01101, then a binary search of the five-bit code towards 2660 counts that ends on the nearer of the two\
codes around it. The code is then held, and the count is taken at the corner's supply and 27 C. The table\
gives the count's error from 2660 over the fixed-seed mismatch samples and C0 of 0.85, 1.00 and 1.15 of\
21.54 pF. The specification's row is within 1.5%." "" \
        "| Corner | Samples | C0 factor | Worst (%) | Mean (%) | Sigma (%) |" "|---|---|---|---|---|---|"]
    set nominal [list "| Corner | C0 factor | Code | Count | Error (%) |" "|---|---|---|---|---|"]
    set index 0
    foreach corner $corners {
        if {![dict exists $files $corner]} { error "no trim at $corner under $run_folder" }
        set by_factor [dict create]
        set samples 0
        foreach path [dict get $files $corner] {
            set rows [read_table $path "sample c0_factor code count error_pct"]
            set numbers [lsort -unique [lmap row $rows { lindex $row 0 }]]
            if {[llength $numbers] != 1} { error "$path: samples $numbers in one run" }

            # sample 0: the die without mismatch, tabled apart
            if {$numbers == 0} {
                foreach row $rows {
                    lassign $row sample factor code count error
                    lappend all [format "%d %d %.2f %d %d %.4f" $index $sample $factor $code $count $error]
                    lappend nominal [format "| %s | %.2f | %05b | %d | %+.3f |" $corner $factor [expr {int($code)}] \
                        [expr {int($count)}] $error]
                }
                continue
            }
            incr samples
            foreach row $rows {
                lassign $row sample factor code count error
                lappend plot [format "%d %.2f %d %d %.4f" $sample $factor $code $count $error]
                lappend all [format "%d %d %.2f %d %d %.4f" $index $sample $factor $code $count $error]
                dict lappend by_factor [format %.2f $factor] $error
                dict lappend by_factor all $error
            }
        }
        if {$samples == 0} { error "no mismatch sample at $corner under $run_folder" }
        foreach factor [list {*}[lsort -real [lsearch -all -inline -not [dict keys $by_factor] all]] all] {
            set s [stats [dict get $by_factor $factor]]
            set sigma [expr {[dict get $s sigma] eq "" ? "n/a" : [format %.3f [dict get $s sigma]]}]
            lappend md [format "| %s | %d | %s | %+.3f | %+.3f | %s |" $corner $samples $factor \
                [dict get $s worst] [dict get $s mean] $sigma]
        }
        incr index
    }
    if {[llength $nominal] > 2} {
        lappend md "" "The same trim on the die without mismatch (the trim_nominal row's runs):" "" {*}$nominal
    }
    write build/plots/trim_error.txt [join $plot \n]\n
    write build/trim_sweep.txt [join $all \n]\n
    lappend md "" "Made by `$command` at commit [commit]; the data are in build/trim_sweep.txt and\
build/plots/trim_error.txt."
    write doc/trim.md [join $md \n]\n
}

# The trim's reach at each TC code: the code that the search ends on, the held count and its error at
# every corner and C0 factor, the die without mismatch; an end code marks a search that ran out of range.
proc ::sweeps::table_trim_tc {run_folder command} {
    variable corners
    set files [bench_files $run_folder trim_tc.txt]
    set md [list "# Trim reach at the TC codes" "" \
        "The production trim run with the TC code set first, on the model without mismatch: the five-bit\
code found at 1.8 V and 27 C and the count held at the corner's supply, for C0 of 0.85, 1.00 and 1.15 of\
21.54 pF. A trim step is one unit of the charge source, 1/(37 + code) of the current, so rounding alone\
leaves up to half a step (1.35% at codes 00000 and 00001, 0.74% at 11111). Code 00000 or 11111 marks a\
search that reached the end of the range." "" \
        "| Corner | TC code | C0 factor | Code | Count | Error (%) |" "|---|---|---|---|---|---|"]
    foreach corner $corners {
        if {![dict exists $files $corner]} { error "no TC trim at $corner under $run_folder" }
        foreach path [dict get $files $corner] {
            foreach row [read_table $path "tc sample c0_factor code count error_pct"] {
                lassign $row tc sample factor code count error
                set mark [expr {int($code) == 0 || int($code) == 31 ? " (end)" : ""}]
                lappend md [format "| %s | %03b | %.2f | %05b%s | %d | %+.3f |" $corner [expr {int($tc)}] $factor \
                    [expr {int($code)}] $mark [expr {int($count)}] $error]
            }
        }
    }
    lappend md "" "Made by `$command` at commit [commit]."
    write doc/trim_tc.md [join $md \n]\n
}

proc ::sweeps::main {argv} {
    switch -- [lindex $argv 0] {
        transfer { transfer_bench }
        table {
            lassign $argv - what run_folder command
            if {$what ni {transfer temperature trim trim_tc} || $run_folder eq "" || $command eq ""} {
                error "usage: sweeps.tcl table transfer|temperature|trim|trim_tc RUN_FOLDER COMMAND"
            }
            table_$what $run_folder $command
        }
        default { error "usage: sweeps.tcl transfer | table transfer|temperature|trim|trim_tc RUN_FOLDER COMMAND" }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "sweeps.tcl"} {
    if {[catch {::sweeps::main $argv} msg]} {
        puts stderr "sweeps: $msg"
        exit 1
    }
}
