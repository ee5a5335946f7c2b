#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fake_ngspice.tcl    stand-in for ngspice in the runner tests
# ----------------------------------------------------------------------------

# Answers -v like ngspice and, for -b corner.sp, writes every wrdata
# file of the deck with values that encode their place:
#   value = 1000 * step + 100 * row + column   (row and column from 0)
# The scale column is VGS and the next one VDS, as ngspice writes them.
# RANFET_FAKE picks a fault: short:<device>, nan:<device>, swap:<device>,
# exit, error, stop:<step>.

if {[lindex $argv 0] eq "-v"} {
    puts "******\n** ngspice-45 : stand-in for tests\n******"
    exit 0
}
set fault [expr {[info exists env(RANFET_FAKE)] ? $env(RANFET_FAKE) : ""}]

set chan [open [lindex $argv end] r]
set deck [read $chan]
close $chan

# sweep of the deck: dc vgs first last step vds first last step
regexp -line {^dc vgs (\S+) (\S+) (\S+) vds (\S+) (\S+) (\S+)$} $deck -> g0 g1 gs d0 d1 ds
set vgs {}
for {set i 0} {$g0 + $i * $gs <= $g1 + 1e-9} {incr i} {lappend vgs [expr {$g0 + $i * $gs}]}
set vds {}
for {set i 0} {$d0 + $i * $ds <= $d1 + 1e-9} {incr i} {lappend vds [expr {$d0 + $i * $ds}]}

set step 0
foreach line [split $deck \n] {
    if {[regexp {^\* VSB step (\d+)} $line -> step]} continue
    if {[regexp {^wrdata (\S+) (.*)$} $line -> file columns]} {
        set device [regsub {_\d+\.txt$} $file {}]
        set out [open $file w]
        puts $out " v-sweep [join $columns]"
        set rows {}
        set row 0
        foreach d $vds {
            foreach g $vgs {
                set values [list $g $d]
                for {set c 1} {$c < [llength $columns]} {incr c} {
                    lappend values [expr {1000 * $step + 100 * $row + $c}]
                }
                if {$fault eq "nan:$device" && $row == 1} {lset values 2 nan}
                lappend rows " [join $values { }]"
                incr row
            }
        }
        if {$fault eq "short:$device"} {set rows [lrange $rows 0 end-1]}
        if {$fault eq "swap:$device"} {
            set rows [lreplace $rows 0 1 [lindex $rows 1] [lindex $rows 0]]
        }
        puts $out [join $rows \n]
        close $out
    }
    if {[regexp {^echo (ranfet: step (\d+) written)} $line -> text written]} {
        if {$fault eq "stop:$written"} exit
        puts $text
        flush stdout
    }
}
if {$fault eq "error"} {puts "Error: stand-in failure"}
puts "ranfet: sweep done"
if {$fault eq "exit"} {exit 1}
