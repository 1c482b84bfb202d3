# The project's Tcl test suite: every *.test file in this folder. Exits 1 when a test fails.
package require tcltest 2.5
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
exit [runAllTests]
