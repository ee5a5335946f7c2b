# ----------------------------------------------------------------------------
# settle.tcl    settling time of a step response
# ----------------------------------------------------------------------------

package provide ranfet::settle 1.0

namespace eval ::ranfet::settle {}

# Time from t_mid (the input's midpoint) to the last exit of the output
# from a band of +/- fraction of the step around its final value.  The
# final value is the last point, which must lie at t_final; the initial
# value is the last point before t_start.  The exit is interpolated
# between the samples on either side of the band edge.
proc ::ranfet::settle::time {times values t_start t_mid t_final fraction} {
    set n [llength $times]
    if {$n < 3 || [llength $values] != $n} {
        error "settling needs equal lists of three or more points"
    }
    set previous -inf
    foreach t $times {
        if {$t <= $previous} {
            error "settling: time does not rise at $t s"
        }
        set previous $t
    }
    if {abs([lindex $times end] - $t_final) > 1e-12} {
        error "settling: the trace ends at [lindex $times end] s, not at $t_final s"
    }
    set initial {}
    foreach t $times v $values {
        if {$t < $t_start} {set initial $v}
    }
    if {$initial eq {}} {
        error "settling: no point before the step at $t_start s"
    }
    set final [lindex $values end]
    set band [expr {$fraction * abs($final - $initial)}]
    if {$band <= 0.0} {
        error "settling: the output does not step"
    }

    # last sample outside the band
    set last -1
    for {set i 0} {$i < $n} {incr i} {
        if {abs([lindex $values $i] - $final) > $band} {set last $i}
    }
    if {$last < 0 || [lindex $times $last] < $t_start} {
        error "settling: the output never leaves the band after the step"
    }
    if {$last == $n - 1} {
        error "settling: the output is outside the band at the end"
    }
    set ta [lindex $times $last]
    set tb [lindex $times [expr {$last + 1}]]
    set ea [expr {abs([lindex $values $last] - $final)}]
    set eb [expr {abs([lindex $values [expr {$last + 1}]] - $final)}]
    set exit [expr {$ta + ($tb - $ta) * ($ea - $band) / ($ea - $eb)}]
    return [expr {$exit - $t_mid}]
}
