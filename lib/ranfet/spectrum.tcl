# ----------------------------------------------------------------------------
# spectrum.tcl    integration of ngspice noise spectra
# ----------------------------------------------------------------------------

package provide ranfet::spectrum 1.0

namespace eval ::ranfet::spectrum {}

# ngspice writes onoise_spectrum as an amplitude in V/sqrt(Hz).  The
# power density is its square; the rms value over [f1, f2] is the square
# root of the integral of that density, by trapezoids on the points given.
proc ::ranfet::spectrum::rms {freqs amplitudes f1 f2} {
    if {[llength $freqs] != [llength $amplitudes] || [llength $freqs] < 2} {
        error "spectrum needs equal lists of two or more points"
    }
    set previous -1.0
    foreach f $freqs a $amplitudes {
        if {$f <= $previous} {
            error "spectrum frequencies do not rise at $f Hz"
        }
        if {$a < 0.0} {
            error "spectrum amplitude $a at $f Hz is negative"
        }
        set previous $f
    }
    if {$f1 < [lindex $freqs 0] * (1 - 1e-9) || $f2 > [lindex $freqs end] * (1 + 1e-9)} {
        error "spectrum from [lindex $freqs 0] to [lindex $freqs end] Hz does not cover $f1 to $f2 Hz"
    }
    # density linear between points; segments clipped to the band
    set sum 0.0
    foreach fa [lrange $freqs 0 end-1] fb [lrange $freqs 1 end] \
            aa [lrange $amplitudes 0 end-1] ab [lrange $amplitudes 1 end] {
        set lo [expr {max($fa, $f1)}]
        set hi [expr {min($fb, $f2)}]
        if {$hi <= $lo} continue
        set da [expr {$aa * $aa}]
        set db [expr {$ab * $ab}]
        set slope [expr {($db - $da) / ($fb - $fa)}]
        set dlo [expr {$da + $slope * ($lo - $fa)}]
        set dhi [expr {$da + $slope * ($hi - $fa)}]
        set sum [expr {$sum + 0.5 * ($dlo + $dhi) * ($hi - $lo)}]
    }
    return [expr {sqrt($sum)}]
}
