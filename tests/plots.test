# Plot script tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_test_[pid]]
file mkdir $scratch

proc case {name} { return [file join $::cases plot_$name.txt] }

# corner folders of one case file, with one corner left out when asked
proc corner_tree {file name {without ""}} {
    set root [file join $::scratch $name]
    file delete -force $root
    foreach corner $::plots::corners {
        if {$corner eq $without} continue
        file mkdir [file join $root $corner]
        file copy [case $name] [file join $root $corner $file]
    }
    return $root
}

puts "plots.test: readers"

test read-1 {a known table: header, rows and a column in order} -body {
    set t [::plots::read_table [case transfer] {rh count deviation}]
    list [dict get $t header] [llength [dict get $t rows]] [::plots::column $t 0] [::plots::column $t 2]
} -result {{rh count deviation} 6 {0.0 20.0 40.0 60.0 80.0 100.0} {0.0 0.2 0.25 0.3 0.15 0.0}}

test read-2 {the run named in the file is its source} -body {
    ::plots::source_of [::plots::read_table [case transfer] {rh count deviation}] x
} -result {test input, a straight line of 1.05 counts per %RH with a small bow}

test read-3 {without a run line the file is the source} -body {
    ::plots::source_of [::plots::read_table [case alternative] {temp_c count|error_pct}] [case alternative]
} -result [case alternative]

test read-4 {a missing file fails} -body {
    ::plots::read_table [file join $cases plot_none.txt] {rh count deviation}
} -returnCodes error -match glob -result {missing data file *plot_none.txt}

test read-5 {a garbled number fails} -body {
    ::plots::read_table [case garbled] {rh count deviation}
} -returnCodes error -match glob -result {*line 3: '2591,2' is not a number}

test read-6 {a short row fails} -body {
    ::plots::read_table [case short_row] {rh count deviation}
} -returnCodes error -match glob -result {*line 3: 2 fields, 3 expected}

test read-7 {swapped columns fail on the header} -body {
    ::plots::read_table [case swapped] {rh count deviation}
} -returnCodes error -match glob -result {*column 'count' where 'rh' is expected}

test read-8 {a nan fails} -body {
    ::plots::read_table [case nan] {rh count deviation}
} -returnCodes error -match glob -result {*'nan' is not a number}

test read-9 {a header without data fails} -body {
    ::plots::read_table [case header_only] {rh count deviation}
} -returnCodes error -match glob -result {*0 data rows, at least 2 needed}

test read-10 {the wrong number of columns fails} -body {
    ::plots::read_table [case transfer] {rh count}
} -returnCodes error -match glob -result {*header has 3 columns, 2 expected*}

test read-11 {either name of an alternative column is taken} -body {
    list [lindex [dict get [::plots::read_table [case alternative] {temp_c count|error_pct}] header] 1] \
        [catch {::plots::read_table [case alternative] {temp_c count}}]
} -result {error_pct 1}

test read-12 {column names in a comment line serve as the header} -body {
    dict get [::plots::read_table [case commented_header] {time x y vref cmp s1 s4 done}] header
} -result {time x y vref cmp s1 s4 done}

test block-1 {a data block holds the rows in order} -body {
    ::plots::datablock d [::plots::read_table [case alternative] {temp_c count|error_pct}]
} -result "\$d << EOD\n0 -1.8\n35 0\n70 1.8\nEOD\n"

puts "plots.test: pictures"

test png-1 {a known file plotted: 640 x 400 and tens of kB} -body {
    set out [::plots::make transfer [case transfer] $scratch]
    set kb [expr {[file size $out] / 1024}]
    list [::plots::png_size $out] [expr {$kb >= 5 && $kb <= 150}]
} -result {{640 400} 1}

test png-2 {every single-file plot is made from its case} -body {
    set sizes {}
    foreach name {trim_error count_temp conversion} {
        lappend sizes [::plots::png_size [::plots::make $name [case $name] $scratch]]
    }
    set sizes
} -result {{640 400} {640 400} {640 400}}

test png-3 {the corner plots read one file a corner} -body {
    list [::plots::png_size [::plots::make vref_temp [corner_tree vref_temp.txt vref_temp] $scratch]] \
        [::plots::png_size [::plots::make loop_gain [corner_tree loop_gain.txt loop_gain] $scratch]]
} -result {{640 400} {640 400}}

test png-4 {a corner's missing file fails} -body {
    ::plots::make vref_temp [corner_tree vref_temp.txt vref_temp ss_cold] $scratch
} -returnCodes error -match glob -result {missing data file *ss_cold*vref_temp.txt}

test png-5 {a garbled file fails and leaves no picture} -body {
    file delete -force [file join $scratch transfer.png]
    list [catch {::plots::make transfer [case garbled] $scratch}] [file exists [file join $scratch transfer.png]]
} -result {1 0}

test png-6 {an unknown plot fails} -body {
    ::plots::main [list -out $scratch noplot]
} -returnCodes error -result {no plot named noplot}

test gnuplot-1 {without gnuplot the script fails before any plot} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch empty_path]
    file mkdir $::env(PATH)
    file delete -force [file join $scratch count_temp.png]
} -body {
    list [catch {::plots::main [list -out $scratch count_temp=[case count_temp]]} message] $message \
        [file exists [file join $scratch count_temp.png]]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 {gnuplot not found on the PATH} 0}

test png-7 {the picture is bytes of a PNG, not a text} -body {
    ::plots::png_size [case transfer]
} -returnCodes error -match glob -result {*is not a PNG}

file delete -force $scratch
cleanupTests
