# ----------------------------------------------------------------------------
# benches.test    bench decks, harness and reference current
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root    [file dirname [file dirname [file normalize [info script]]]]
set design  [file join $root designs gilbert_mult]
set benches [lsort [glob -directory [file join $design benches] *.sp]]
source [file join $design ports.tcl]

proc slurp {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

# ----------------------------------------------------------------------------
# Every deck keeps only its sources and control block
# ----------------------------------------------------------------------------

test decks-count-1 {the bench decks and nothing else} -body {
    lmap path $benches {file tail $path}
} -result {ac.sp dc.sp noise.sp predict.sp tran.sp}

test decks-include-1 {every deck includes the bias file and the harness, in that order} -body {
    set out {}
    foreach path $benches {
        set text [slurp $path]
        set bias    [string first {.include $ROOT/designs/gilbert_mult/bias.spice} $text]
        set harness [string first {.include $ROOT/designs/gilbert_mult/harness.spice} $text]
        lappend out [file tail $path] [expr {$bias > 0 && $harness > $bias}]
    }
    set out
} -result {ac.sp 1 dc.sp 1 noise.sp 1 predict.sp 1 tran.sp 1}

# the cell, supplies, reference, loads and input resistors belong to the
# harness; a deck that types one of them again has its own copy
test decks-own-1 {no deck instantiates the cell or types a supply, load or current source} -body {
    set out {}
    foreach path $benches {
        set own {}
        set text [slurp $path]
        set netlist [string range $text 0 [string first .control $text]]
        foreach line [split $netlist \n] {
            if {[regexp -nocase {^\s*(x|i|r|c|vdd\s|vss\s|vl)} $line]} {lappend own $line}
        }
        lappend out [file tail $path] $own
    }
    set out
} -result {ac.sp {} dc.sp {} noise.sp {} predict.sp {} tran.sp {}}

test harness-ports-1 {the harness instance follows the port list} -body {
    set text [slurp [file join $design harness.spice]]
    regexp -line {^xdut\s+(.*)\s+gilbert_mult\s*$} $text -> nets
    expr {[join $nets] eq [join [dict keys $ports]]}
} -result 1

test harness-iref-1 {the harness takes the reference current from the bias file} -body {
    regexp -line {^iref\s+vdd\s+ibias\s+\{iref\}\s*$} [slurp [file join $design harness.spice]]
} -result 1

# ----------------------------------------------------------------------------
# A changed reference current reaches every bench deck
# ----------------------------------------------------------------------------

# The writer runs on a sizes file with a 12 uA reference.  Each deck is
# then simulated with its own sources on a stand-in cell that ties ibias
# to vss through 10 kOhm, and stops after an operating point:
# V(ibias) = 12 uA x 10 kOhm = 0.12 V.
set stand_in {
.subckt gilbert_mult vdd vss xp xn yp yn outp outn ibias
rbias ibias vss 10k
.ends gilbert_mult
.param vdd=1.8
}

proc ibias_volts {deck folder} {
    set text [string map [list {$ROOT} $folder] [slurp $deck]]
    set text [string map [list ".control\n" ".control\nop\nprint v(ibias)\nquit\n"] $text]
    set text [string map [list "\n.end\n" "\n$::stand_in\n.end\n"] $text]
    set path [file join $folder [file tail $deck]]
    set chan [open $path w]
    puts $chan $text
    close $chan
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    if {$code || ![regexp {v\(ibias\)\s*=\s*(\S+)} $log -> volts]} {
        error "[file tail $deck]: no operating point\n$log"
    }
    return $volts
}

test iref-reach-1 {a 12 uA reference in the sizes file biases ibias in every deck} -body {
    set folder [makeDirectory iref_run]
    set target [file join $folder designs gilbert_mult]
    file mkdir $target
    exec [info nameofexecutable] [file join $design netlist.tcl] $target \
        [file join $root tests cases sizes_iref_12u.tcl]
    set out [list [regexp -line {^\.param .* iref=1\.2e-05$} [slurp [file join $target bias.spice]]]]
    foreach deck $benches {
        lappend out [file tail $deck] [format %.4f [ibias_volts $deck $folder]]
    }
    removeDirectory iref_run
    set out
} -result {1 ac.sp 0.1200 dc.sp 0.1200 noise.sp 0.1200 predict.sp 0.1200 tran.sp 0.1200}

test iref-reach-2 {the committed 10 uA reference gives 0.1 V on the same stand-in} -body {
    set folder [makeDirectory iref_run]
    set target [file join $folder designs gilbert_mult]
    file mkdir $target
    file copy [file join $design bias.spice] [file join $design harness.spice] $target
    set volts [ibias_volts [file join $design benches dc.sp] $folder]
    removeDirectory iref_run
    format %.4f $volts
} -result 0.1000

cleanupTests
