# Split sweep table
# Writes the results of `make sweep-split` as a Markdown table: each corner's shift of the interval when
# the parasitics split unevenly, or the reason the corner gave no figures.
# Usage: tclsh scripts/sweep_table.tcl LOG [RUN] > doc/split_sweep.md   (RUN names the sources run, as
# "commit 3dbff20")
source [file join [file dirname [info script]] measure.tcl]
set cases {
    shift_c2half_counts     "C_p2 halved"
    shift_c1quarter_counts  "C_p1 at a quarter"
    shift_c2quarter_counts  "C_p2 at a quarter"
    shift_c1x1p5_counts     "C_p1 at 1.5 times"
}
if {[catch {
    set runs [::pd::sim_runs [lindex $argv 0] split_sweep]
    puts "# Split sweep"
    puts ""
    puts "The whole circuit on transistors converts 30% RH five times in one transient: nominal parasitics"
    puts "(17.09 pF from each sensor pin), then with the split below. Each figure is the change of the"
    puts "measured interval, times 13.56 MHz, against the nominal conversion of the same run. This file is"
    puts "written by scripts/sweep_table.tcl from the output of `make sweep-split`[expr {[llength $argv] > 1 ? " on [lindex $argv 1]" : ""}]."
    puts ""
    puts "| corner | nominal interval (counts) | [join [dict values $cases] { | }] |"
    puts "|---|---|[string repeat ---| [dict size $cases]]"
    dict for {corner d} $runs {
        if {[dict exists $d error]} {
            puts "| $corner | no figures: [dict get $d error] |[string repeat { |} [dict size $cases]]"
            continue
        }
        set row [list $corner [format %.2f [::pd::need $d interval_counts]]]
        foreach name [dict keys $cases] { lappend row [format %+.3f [::pd::need $d $name]] }
        puts "| [join $row { | }] |"
    }
} msg]} {
    puts stderr "sweep_table: $msg"
    exit 1
}
