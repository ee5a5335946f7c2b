# ----------------------------------------------------------------------------
# ports.test    one port order in schematic, layout, LEF and harness
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root   [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
set cases  [file join $root tests cases]
source [file join $design ports.tcl]

proc slurp {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

# Ports of a .mag in the order of their numbers.  The cell labels its
# pins only, so every label must be followed by its port line, and the
# numbers must run 1, 2, 3 ... with no gap.
proc mag_ports {path} {
    set numbered [dict create]
    set label {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^rlabel\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$} $line -> name]} {
            if {$label ne {}} {error "$path: label $label is no port"}
            set label $name
        } elseif {[regexp {^port\s+(\d+)\s} $line -> number]} {
            if {$label eq {}} {error "$path: port $number follows no label"}
            if {[dict exists $numbered $number]} {error "$path: port $number appears twice"}
            dict set numbered $number $label
            set label {}
        }
    }
    if {$label ne {}} {error "$path: label $label is no port"}
    set names {}
    for {set i 1} {$i <= [dict size $numbered]} {incr i} {
        if {![dict exists $numbered $i]} {error "$path: no port $i"}
        lappend names [dict get $numbered $i]
    }
    if {[llength $names] == 0} {error "$path: no port"}
    return $names
}

proc subckt_ports {path} {
    if {![regexp -line {^\.subckt\s+gilbert_mult\s+(.*?)\s*$} [slurp $path] -> nets]} {
        error "$path: no .subckt line of gilbert_mult"
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

test ports-subckt-1 {the .subckt line follows the port list} -body {
    expr {[subckt_ports [file join $design gilbert_mult.spice]] eq [dict keys $ports]}
} -result 1

test ports-mag-1 {the port numbers of the committed .mag follow the .subckt line} -body {
    set mag    [mag_ports [file join $design gilbert_mult.mag]]
    set subckt [subckt_ports [file join $design gilbert_mult.spice]]
    list [expr {$mag eq $subckt}] $mag
} -result {1 {vdd vss xp xn yp yn outp outn ibias}}

test ports-lef-1 {the pins of the committed LEF follow the .subckt line, with their directions} -body {
    set text [slurp [file join $design gilbert_mult.lef]]
    set pins [regexp -all -inline {PIN\s+(\S+)\s+DIRECTION\s+(\S+)\s*;} $text]
    set names {}
    set directions {}
    foreach {match name direction} $pins {
        lappend names $name
        lappend directions $name $direction
    }
    set expected {}
    dict for {name port} $ports {
        lappend expected $name [string toupper [dict get $port class]]
    }
    list [expr {$names eq [subckt_ports [file join $design gilbert_mult.spice]]}] \
         [expr {$directions eq $expected}]
} -result {1 1}

# ----------------------------------------------------------------------------
# The reader of .mag ports on broken input
# ----------------------------------------------------------------------------

test mag-gap-1 {a .mag whose port numbers skip one fails} -body {
    mag_ports [file join $cases ports_gap.mag]
} -returnCodes error -match glob -result {*ports_gap.mag: no port 3}

test mag-unnumbered-1 {a label without its port line fails} -body {
    mag_ports [file join $cases ports_unnumbered.mag]
} -returnCodes error -match glob -result {*ports_unnumbered.mag: label vss is no port}

test mag-missing-1 {a missing .mag fails} -body {
    mag_ports [file join $cases no_such_view.mag]
} -returnCodes error -match glob -result {*no_such_view.mag*}

test mag-swapped-1 {a .mag with two ports exchanged does not match} -body {
    set text [slurp [file join $design gilbert_mult.mag]]
    set text [string map {"0 xp\nport 3" "0 xp\nport 9" "0 ibias\nport 9" "0 ibias\nport 3"} $text]
    set path [makeFile $text swapped.mag]
    set mag [mag_ports $path]
    removeFile swapped.mag
    list [expr {$mag eq [dict keys $ports]}] [lindex $mag 2] [lindex $mag 8]
} -result {0 ibias xp}

cleanupTests
