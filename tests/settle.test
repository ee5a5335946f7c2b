# ----------------------------------------------------------------------------
# settle.test    settling time and the transient bench reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ranfet settle.tcl]

# step from -a to +a at t0, first order with time constant tau, sampled
# every dt up to 50 ns
proc step_trace {a tau {t0 1e-9} {dt 1e-12}} {
    set times {}; set values {}
    set n [expr {round(50e-9 / $dt)}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        set v [expr {$t < $t0 ? -$a : $a - 2.0 * $a * exp(-($t - $t0) / $tau)}]
        lappend times $t; lappend values $v
    }
    return [list $times $values]
}

# -match near: expected is a list of {value tolerance} pairs, one for each
# number of the result; a failure prints each number that is off
proc match_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        puts "near: [llength $expected] numbers expected, [llength $actual] found"
        return 0
    }
    set ok 1
    foreach pair $expected value $actual {
        lassign $pair want tol
        if {![string is double -strict $value] || abs($value - $want) > $tol} {
            puts "near: expected $want within $tol, actual $value"
            set ok 0
        }
    }
    return $ok
}
customMatch near match_near

# |v - a| = 2a exp(-(t - t0)/tau) falls to 1 % of the 2a step at
# t - t0 = tau ln(100); from the input midpoint at t0 + 10 ps this is
# 0.5 ns * 4.6051702 - 10 ps = 2.2925851 ns
test settle-exp-1 {first-order step: tau ln(100) less the 10 ps to the midpoint} -body {
    lassign [step_trace 0.05 0.5e-9] t v
    ::ranfet::settle::time $t $v 1e-9 1.01e-9 50e-9 0.01
} -match near -result {{2.2925851e-9 2e-12}}

test settle-exp-2 {a falling step gives the same time} -body {
    lassign [step_trace -0.05 0.5e-9] t v
    ::ranfet::settle::time $t $v 1e-9 1.01e-9 50e-9 0.01
} -match near -result {{2.2925851e-9 2e-12}}

# tau = 10.011 ns / ln(100) = 2.1739100 ns gives 10.001 ns
test settle-limit-1 {a step planted to settle in 10.001 ns reads past the 10 ns row} -body {
    lassign [step_trace 0.05 2.1739100e-9] t v
    set s [::ranfet::settle::time $t $v 1e-9 1.01e-9 50e-9 0.01]
    list [expr {$s > 10e-9}] $s
} -match near -result {{1 0} {10.001e-9 3e-12}}

test settle-late-1 {a late excursion out of the band sets the time, not the first entry} -body {
    lassign [step_trace 0.05 0.5e-9] t v
    # one sample at 8 ns lies 2 mV out, against a 1 mV band
    set i [expr {round(8e-9 / 1e-12)}]
    lset v $i [expr {[lindex $v $i] + 0.002}]
    # exit between 8 ns and 8.001 ns, at half the sample step: 8.0005 -
    # 1.01 = 6.9905 ns
    ::ranfet::settle::time $t $v 1e-9 1.01e-9 50e-9 0.01
} -match near -result {{6.9905e-9 2e-13}}

# the last sample out of the band is the one before the end: at 49 ns the
# output is 20 mV from its final 1 V, against a 10 mV band, so the exit
# lies half way to 50 ns, at 49.5 ns, and 49.5 - 1.01 = 48.49 ns
test settle-penult-1 {the last exit between the last two samples is interpolated} -body {
    ::ranfet::settle::time {0 0.5e-9 2e-9 49e-9 50e-9} {0 0 1 1.02 1.0} \
        1e-9 1.01e-9 50e-9 0.01
} -match near -result {{48.49e-9 1e-15}}

# Initial 0 V (the sample at 0.5 ns), final 1 V, band 0.25 V.  The
# sample at 49 ns lies 0.25 V off, on the band edge, and counts as
# inside; the last sample outside is 2 V at 2 ns (1 V off), and the
# next, at 3 ns, is 0 V off.  The exit is 2 ns + 1 ns x (1 - 0.25)/1 =
# 2.75 ns, and 2.75 - 1.01 = 1.74 ns.  Counting the edge as outside
# would give 49 - 1.01 = 47.99 ns.
test settle-edge-1 {a sample exactly on the band edge counts as inside the band} -body {
    ::ranfet::settle::time {0 0.5e-9 2e-9 3e-9 49e-9 50e-9} {0 0 2 1.0 1.25 1.0} \
        1e-9 1.01e-9 50e-9 0.25
} -match near -result {{1.74e-9 1e-15}}

# The same trace with the sample at 49 ns 1 nV past the band edge: it is
# the last one outside, and the exit lies 1e-9 / 0.25 of the step after
# it, 4 as, so 49 - 1.01 = 47.99 ns.
test settle-edge-2 {a sample just past the band edge counts as outside the band} -body {
    ::ranfet::settle::time {0 0.5e-9 2e-9 3e-9 49e-9 50e-9} {0 0 2 1.0 1.250000001 1.0} \
        1e-9 1.01e-9 50e-9 0.25
} -match near -result {{47.99e-9 1e-15}}

test settle-flat-1 {an output that does not step fails} -body {
    ::ranfet::settle::time {0 1e-9 2e-9 50e-9} {0.1 0.1 0.1 0.1} 1e-9 1.01e-9 50e-9 0.01
} -returnCodes error -match glob -result {*does not step*}

test settle-short-1 {a trace that stops before 50 ns fails} -body {
    ::ranfet::settle::time {0 1e-9 2e-9 40e-9} {0 0 1 1} 1e-9 1.01e-9 50e-9 0.01
} -returnCodes error -match glob -result {*not at 50e-9 s*}

test settle-order-1 {time that does not rise fails} -body {
    ::ranfet::settle::time {0 2e-9 1e-9 50e-9} {0 0 1 1} 1e-9 1.01e-9 50e-9 0.01
} -returnCodes error -match glob -result {*does not rise*}

# ----------------------------------------------------------------------------
# tran_post on written run folders
# ----------------------------------------------------------------------------

set cases [file join $root tests cases]
set post  [file join $root designs gilbert_mult benches tran_post.tcl]

proc run_post {name} {
    set code [catch {exec [info nameofexecutable] $::post [file join $::cases $name] 2>@1} output]
    return [list $code $output]
}

# X: tau 0.5 ns gives 2.2926 ns; Y: tau 1 ns gives 4.6052 - 0.01 = 4.5952 ns
test post-good-1 {both settling times of a written run folder} -body {
    lassign [run_post tran_good] code output
    list $code [regexp {settle_x_ns = 2\.29[23]} $output] [regexp {settle_y_ns = 4\.59[45]} $output]
} -result {0 1 1}

test post-missing-1 {a run folder without the Y trace fails} -body {
    lassign [run_post tran_noy] code output
    list $code [string match {*missing*} $output]
} -result {1 1}

test post-garbled-1 {a garbled trace fails} -body {
    lassign [run_post tran_garbled] code output
    list $code [string match {*not a finite number*} $output]
} -result {1 1}

test post-cut-1 {a trace cut inside its last number, without a final newline, fails} -body {
    lassign [run_post tran_cut] code output
    list $code [string match {*settle_y.txt: the last line is incomplete*} $output]
} -result {1 1}

cleanupTests
