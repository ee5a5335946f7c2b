# ----------------------------------------------------------------------------
# coupling.tcl    input to output coupling of the extracted cell
# ----------------------------------------------------------------------------

# Run from the project root after signoff has extracted the cell:
#   tclsh designs/gilbert_mult/study/coupling.tcl ?netlist?
# The default netlist is the one signoff simulates.  With RC extraction a
# net is cut into pieces named NET__*, which are summed back into NET.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

# ----------------------------------------------------------------------------
# Reading the netlist
# ----------------------------------------------------------------------------

# SPICE values are read by the project's fit package
source [file join $root lib ranfet fit.tcl]
interp alias {} spice_value {} ::ranfet::fit::spice_value

# Coupling capacitance between each pair of nets, as a dict keyed by the
# two net names in sorted order.  Every capacitor line must parse, and
# the netlist must hold at least one coupling capacitor.
proc coupling_read {path} {
    if {![file readable $path]} {
        error "coupling: netlist $path is missing or unreadable"
    }
    set chan [open $path]
    set text [read $chan]
    close $chan
    set pairs [dict create]
    set nets [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        if {[llength $line] < 4} {
            error "coupling: $path line $number: capacitor with fewer than four fields"
        }
        lassign $line name node_a node_b value
        if {[catch {spice_value $value} farads]} {
            error "coupling: $path line $number: $farads"
        }
        set net_a [lindex [split [string map {__ \x01} $node_a] \x01] 0]
        set net_b [lindex [split [string map {__ \x01} $node_b] \x01] 0]
        dict set nets $net_a 1
        dict set nets $net_b 1
        if {$net_a eq $net_b} continue
        set key [lsort [list $net_a $net_b]]
        if {![dict exists $pairs $key]} {dict set pairs $key 0.0}
        dict set pairs $key [expr {[dict get $pairs $key] + $farads}]
    }
    if {[dict size $pairs] == 0} {
        error "coupling: $path holds no coupling capacitor"
    }
    return [dict create pairs $pairs nets [dict keys $nets]]
}

# coupling between two nets in F; both must be nets of the netlist
proc coupling_between {coupling net_a net_b} {
    foreach net [list $net_a $net_b] {
        if {$net ni [dict get $coupling nets]} {
            error "coupling: the netlist has no net $net"
        }
    }
    set key [lsort [list $net_a $net_b]]
    if {[dict exists $coupling pairs $key]} {
        return [dict get $coupling pairs $key]
    }
    return 0.0
}

# The X input reaches Vout through [C(xp,outp) + C(xn,outn)] less
# [C(xp,outn) + C(xn,outp)]; the quad itself couples each input to both
# outputs alike, so this difference is what the wiring adds.
proc coupling_x_imbalance {coupling} {
    expr {[coupling_between $coupling xp outp] + [coupling_between $coupling xn outn]
        - [coupling_between $coupling xp outn] - [coupling_between $coupling xn outp]}
}

# the tests source this file for the procedures alone
if {[info exists coupling_library]} return

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set usage "usage: tclsh designs/gilbert_mult/study/coupling.tcl ?netlist?"
if {"--help" in $argv || "-h" in $argv} {
    puts $usage
    exit 0
}
if {[llength $argv] > 1} {
    puts stderr $usage
    exit 2
}
set netlist [file join $root build signoff gilbert_mult netlists gilbert_mult.spice]
if {[llength $argv] == 1} {set netlist [lindex $argv 0]}
if {[catch {
    set coupling [coupling_read $netlist]
    set rows {}
    foreach {input others} {
        xp {outp outn s1 s2}
        xn {outp outn s1 s2}
        yp {s1 s2 ibias outp outn}
        yn {s1 s2 ibias outp outn}
    } {
        set cells {}
        foreach other $others {
            lappend cells [format "%s %.3f" $other [expr {[coupling_between $coupling $input $other] * 1e15}]]
        }
        lappend rows [format "  %-4s %s" $input [join $cells ",  "]]
    }
    set imbalance [coupling_x_imbalance $coupling]
} message]} {
    puts stderr $message
    exit 1
}
puts "coupling capacitance in fF ($netlist)"
puts [join $rows \n]
puts [format "  X imbalance C(xp,outp) + C(xn,outn) - C(xp,outn) - C(xn,outp) = %.3f fF" [expr {$imbalance * 1e15}]]
