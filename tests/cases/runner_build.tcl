# ----------------------------------------------------------------------------
# runner_build.tcl    one runner build on the small grid, in a process
# ----------------------------------------------------------------------------

# Usage: tclsh runner_build.tcl TABLES RUNS QUIET ?CORNER ...?
# Builds corner tt of runner_grid.tcl, and a copy of it under each
# further name, with the stand-in simulator, whose fault RANFET_FAKE
# picks.  Prints the build's lines and then "build: ok DICT" or
# "build: failed MESSAGE" (its lines joined by |).

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require ranfet::runner
source [file join $here runner_grid.tcl]

set names [lassign $argv tables runs quiet]
set corners [list $corner]
foreach name $names {
    lappend corners [dict replace $corner name $name]
}
if {[catch {::ranfet::runner::build $corners $devices -jobs 2 \
        -ngspice [file join $here fake_ngspice.tcl] -tables $tables -runs $runs \
        -quiet $quiet} result]} {
    puts "build: failed [join [split $result \n] |]"
    exit 1
}
puts "build: ok $result"
