# Logic flow and its figures
# Usage: tclsh scripts/flow_run.tcl   (from the project's root)
# Runs the stock flow on the logic from the RTL into build/flow/, times the routed block at the slow and
# fast Liberty corners one at a time with the 5% derate of the constraints, and prints the worst setup
# and hold slack, the routing DRC plus antenna violations, the flow's minutes, and the gate-level bench's
# figures on the synthesised and on the final netlist. Any failed step exits non-zero.
source [file join [file dirname [info script]] flow_measure.tcl]

set root [pwd]
set work [file join $root build flow]
set base [file join $work results sky130hd pd_logic base]
set reports [file join $work reports sky130hd pd_logic base]
set libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib]

# Run a command, its output into a log; a failure prints the log's tail and exits
proc step {name log args} {
    puts "flow_run: $name"
    flush stdout
    if {[catch {exec {*}$args > $log 2>@1} msg]} {
        puts stderr "flow_run: $name failed ($msg); last lines of $log:"
        catch {puts stderr [exec tail -n 30 $log]}
        exit 1
    }
}

# Clear the last run, so that no old report can stand in for a new one
foreach dir {results logs reports objects} {
    file delete -force [file join $work $dir sky130hd pd_logic]
}
file delete -force [file join $work sta]
file mkdir [file join $work sta]

# Run the stock flow from the RTL
set t0 [clock seconds]
step "stock flow (synthesis to final)" [file join $work flow.log] \
    make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    PROJECT=$root NUM_CORES=2 finish
set minutes [expr {([clock seconds] - $t0) / 60.0}]
puts [format "flow_run: flow took %.1f min" $minutes]

# Time each corner alone, with the extracted parasitics
set logs {}
dict for {corner lib} $corners {
    set log [file join $work sta $corner.log]
    set env(PD_ODB) [file join $base 6_final.odb]
    set env(PD_SPEF) [file join $base 6_final.spef]
    set env(PD_SDC) [file join $root flow pd_logic.sdc]
    set env(PD_LIB) [file join $libs $lib]
    set env(PD_CORNER) $corner
    step "timing at the $corner corner" $log openroad -no_init -exit [file join $root flow sta.tcl]
    lappend logs $log
}

# Read the figures
if {[catch {::flow::figures $logs [file join $reports 5_route_drc.rpt] [lindex $logs 0]} figures]} {
    puts stderr "flow_run: $figures"
    exit 1
}
::flow::print_figures $figures
puts [format "flow_minutes = %.1f" $minutes]

# Run the logic bench on the synthesised and on the final netlist, each in a folder of its own
foreach {netlist prefix} {1_2_yosys.v gates_ 6_final.v final_gates_} {
    set path [file join $base $netlist]
    set build [file join $root build logic [file rootname $netlist]]
    puts "flow_run: gate-level bench on $path"
    flush stdout
    if {[catch {exec make -s logic-gates GATES_NETLIST=$path LOGIC_BUILD=$build 2>@1} out]} {
        puts $out
        puts stderr "flow_run: gate-level bench on $netlist failed"
        exit 1
    }
    set found 0
    foreach line [split $out \n] {
        if {[regexp {^gates_(failures|unknown_outputs) = ([0-9]+)$} $line -> name value]} {
            puts "$prefix$name = $value"
            incr found
        }
    }
    if {$found != 2} {
        puts stderr "flow_run: the gate-level bench on $netlist printed no figures"
        exit 1
    }
}
