# ----------------------------------------------------------------------------
# devnoise.test    drain-current noise of one instance in the corner deck
# ----------------------------------------------------------------------------

# The spectrum sensed at one instance's own 1 ohm transresistance in the
# full corner deck must match the same device alone in a deck.  Sensing
# the shared drain master would sum the noise of every length.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::direct

set scratch [file join $root build runs devnoise]
set corner  {name tt process tt vdd 1.8 temp 27}
set bias    {vgs 0.6 vds 0.9 vsb 0}

# nfet_01v8 at L = 4 um
set full  [::ranfet::direct::noise $corner [::ranfet::devices::names] n4 $bias \
    [file join $scratch full]]
set alone [::ranfet::direct::noise $corner {nfet_01v8} n4 $bias \
    [file join $scratch alone] {4}]

test devnoise-points-1 {both spectra span 1 Hz to 10 GHz, 10 points a decade} -body {
    list [expr {[llength $full] / 2}] [expr {[llength $alone] / 2}] \
        [lindex $full 0] [format %.4g [lindex $full end-1]]
} -result {101 101 1.0 1e+10}

test devnoise-match-1 {the instance in the full deck matches the device alone within 1 %} -body {
    set worst 0.0
    foreach {f a} $full {g b} $alone {
        if {$f != $g} {error "frequencies differ: $f and $g"}
        set worst [expr {max($worst, abs($a / $b - 1.0))}]
    }
    expr {$worst <= 0.01 ? "within" : "off by [format %.2f [expr {100 * $worst}]] %"}
} -result within

# flicker noise falls with frequency: point 0 is 1 Hz, point 30 is 1 kHz
test devnoise-shape-1 {flicker noise at 1 Hz is above the density at 1 kHz} -body {
    expr {[lindex $alone 1] > 10 * [lindex $alone 61]}
} -result 1

file delete -force $scratch
cleanupTests
