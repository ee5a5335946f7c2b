# ----------------------------------------------------------------------------
# poles.tcl    -3 dB frequency of a chain of real poles
# ----------------------------------------------------------------------------

#   ::ranfet::poles::bandwidth {860e6 1.745e9}      ;# 7.2307e8
#   ::ranfet::poles::pole 1e3 100e-15               ;# 1.5915e9, 1 kOhm with 100 fF
#   ::ranfet::poles::gain {860e6 1.745e9} 723e6     ;# 0.7071

package provide ranfet::poles 1.0

namespace eval ::ranfet::poles {

    # bisection steps, from the lowest pole down to 1e-12 of it
    variable bisections 60
}

# Pole of a resistance (Ohm) with a capacitance (F) to ground, in Hz
proc ::ranfet::poles::pole {resistance capacitance} {
    foreach {name value} [list resistance $resistance capacitance $capacitance] {
        if {![string is double -strict $value] || $value <= 0 || $value == Inf} {
            error "poles: the $name must be a finite number above zero, not '$value'"
        }
    }
    return [expr {1.0 / (2.0 * acos(-1.0) * $resistance * $capacitance)}]
}

# Magnitude of the chain's response at f against its low-frequency value
proc ::ranfet::poles::gain {poles f} {
    set product 1.0
    foreach p $poles {
        set product [expr {$product * (1.0 + ($f / $p) ** 2)}]
    }
    return [expr {1.0 / sqrt($product)}]
}

# Frequency (Hz) where the product of the poles' responses falls to
# 1/sqrt(2).  It lies at or below the lowest pole, where the gain is
# already 1/sqrt(2) or less, so it is bisected between zero and there.
proc ::ranfet::poles::bandwidth {poles} {
    variable bisections
    if {[llength $poles] == 0} {
        error "poles: no pole given"
    }
    foreach p $poles {
        if {![string is double -strict $p] || $p <= 0 || $p == Inf} {
            error "poles: a pole must be a finite frequency above zero, not '$p'"
        }
    }
    set edge [expr {1.0 / sqrt(2.0)}]
    set low 0.0
    set high [tcl::mathfunc::min {*}$poles]
    for {set i 0} {$i < $bisections} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gain $poles $middle] > $edge} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
