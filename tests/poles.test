# ----------------------------------------------------------------------------
# poles.test    -3 dB frequency of a chain of real poles
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::poles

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

# ----------------------------------------------------------------------------
# Combined poles
# ----------------------------------------------------------------------------

# (1 + (f/p1)^2) (1 + (f/p2)^2) = 2 solved as a quadratic in f^2 gives the edge
test poles-pair-1 {poles of 860 MHz and 1.745 GHz give 723 MHz} -body {
    expr {[::ranfet::poles::bandwidth {860e6 1.745e9}] / 1e6}
} -match near -result {{723.07 0.05}}

test poles-pair-2 {poles of 796 MHz and 1.989 GHz give 702 MHz} -body {
    expr {[::ranfet::poles::bandwidth {796e6 1.989e9}] / 1e6}
} -match near -result {{702.25 0.05}}

test poles-order-1 {the order of the poles does not matter} -body {
    list [expr {[::ranfet::poles::bandwidth {1.745e9 860e6}] / 1e6}] \
         [expr {[::ranfet::poles::bandwidth {860e6 1.745e9}] / 1e6}]
} -match near -result {{723.07 0.05} {723.07 0.05}}

test poles-single-1 {one pole is its own -3 dB frequency} -body {
    ::ranfet::poles::bandwidth {300e6}
} -match near -result {{300e6 1}}

# two equal poles: f = p sqrt(sqrt(2) - 1)
test poles-equal-1 {two equal poles of 1 GHz give 643.6 MHz} -body {
    expr {[::ranfet::poles::bandwidth {1e9 1e9}] / 1e6}
} -match near -result {{643.594 0.01}}

test poles-three-1 {a third pole lowers the edge below that of the first two} -body {
    expr {[::ranfet::poles::bandwidth {860e6 1.745e9 3e9}] < [::ranfet::poles::bandwidth {860e6 1.745e9}]}
} -result 1

test poles-gain-1 {the gain at the solved frequency is 1/sqrt(2)} -body {
    ::ranfet::poles::gain {860e6 1.745e9} [::ranfet::poles::bandwidth {860e6 1.745e9}]
} -match near -result {{0.7071067812 1e-9}}

test poles-pole-1 {1 kOhm with 100 fF is 1.5915 GHz} -body {
    expr {[::ranfet::poles::pole 1e3 100e-15] / 1e9}
} -match near -result {{1.59155 1e-5}}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test poles-bad-1 {no pole fails} -body {
    ::ranfet::poles::bandwidth {}
} -returnCodes error -result {poles: no pole given}

test poles-bad-2 {a pole that is text fails, naming it} -body {
    ::ranfet::poles::bandwidth {860e6 fast}
} -returnCodes error -result {poles: a pole must be a finite frequency above zero, not 'fast'}

test poles-bad-3 {a pole at zero fails} -body {
    ::ranfet::poles::bandwidth {0 1e9}
} -returnCodes error -result {poles: a pole must be a finite frequency above zero, not '0'}

test poles-bad-4 {a negative capacitance fails} -body {
    ::ranfet::poles::pole 1e3 -1e-15
} -returnCodes error -result {poles: the capacitance must be a finite number above zero, not '-1e-15'}

cleanupTests
