# ----------------------------------------------------------------------------
# size.tcl    whole-finger device sizes from the tables
# ----------------------------------------------------------------------------

#   set sized [::ranfet::size::size nfet_01v8 tt 12 1 100e-6 0.4 0.0]
#   dict get $sized fingers         ;# whole fingers of Wf
#   dict get $sized vgs             ;# V, solved so that the device carries ID
#   dict get $sized gm_id           ;# S/A after rounding to whole fingers
#   set point [::ranfet::size::operate nfet_01v8 tt 1 41 100e-6 0.4 0.0]
#   dict get $point gm              ;# S, all 41 fingers
#   ::ranfet::size::check_length nfet_01v8 0.6   ;# error: between 0.5 and 0.75 um

package provide ranfet::size 1.0
package require ranfet::devices
package require ranfet::table
package require ranfet::lookup
package require ranfet::fit

namespace eval ::ranfet::size {

    # width of a VGS bracket that ends the solve (V)
    variable resolution 1e-9

    # most fingers of one device that can be drawn
    variable finger_limit 10000

    # quantities of one finger that scale with the finger count, after ID
    variable scaled {gm gds gmbs cgg cgs cgd css cdd cbs cbd}

    # quantities of one finger that hold for the whole device
    variable kept {vth vdsat}
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc ::ranfet::size::check_current {id} {
    if {![::ranfet::fit::is_number $id] || $id <= 0} {
        error "size: ID must be a finite number of amperes above zero, not '$id'"
    }
}

proc ::ranfet::size::check_fingers {fingers} {
    variable finger_limit
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "size: the finger count must be a whole number of 1 or more, not '$fingers'"
    }
    if {$fingers > $finger_limit} {
        error "size: a device of $fingers fingers cannot be drawn; the limit is $finger_limit fingers"
    }
}

# Whole fingers of Wf in a width w (um), within 1e-9 of a finger
proc ::ranfet::size::finger_count {w} {
    variable finger_limit
    set wf $::ranfet::devices::finger_width
    if {![::ranfet::fit::is_number $w]} {
        error "W '$w' is not a number of um"
    }
    set count [expr {round($w / $wf)}]
    if {abs($w / $wf - $count) > 1e-9 || $count < 1} {
        error "W $w um is not a whole number (1 or more) of fingers of Wf = [format %g $wf] um"
    }
    if {$count > $finger_limit} {
        error "W $w um is $count fingers of Wf = [format %g $wf] um, which cannot be drawn; the limit is $finger_limit fingers"
    }
    return $count
}

# An L between two table lengths is refused, naming both.  An L that
# is not a number or lies outside the table lengths is left to the
# lookup, which gives the measured range.
proc ::ranfet::size::check_length {device l} {
    if {![::ranfet::fit::is_number $l]} return
    set lengths [::ranfet::devices::lengths $device]
    if {$l < [lindex $lengths 0] * (1 - 1e-9) || $l > [lindex $lengths end] * (1 + 1e-9)} return
    if {[catch {::ranfet::devices::table_length $device $l} reason]} {
        error "L $reason, and a device is sized at a table length only"
    }
}

# Nearest whole finger count to a current over the current of one
# finger, at least one
proc ::ranfet::size::whole_fingers {id id_finger} {
    return [expr {max(1, round(double($id) / $id_finger))}]
}

# ----------------------------------------------------------------------------
# VGS for a current
# ----------------------------------------------------------------------------

# VGS at which the point of one finger carries the current target.
# current: a command prefix that takes VGS and returns a point with its
# id; nodes: the VGS nodes; first and last: the points at the first and
# the last node, between whose currents target lies.  The nodes are
# bisected to the cell that holds target, and in the cell VGS is first
# placed where ln(ID) reaches target on the line through the cell's
# ends (the lookup interpolates ln(ID) linearly in a cell, so that one
# step usually lands within the resolution), then bisected.  Returns
# VGS and its point.
proc ::ranfet::size::solve {current nodes target first last} {
    variable resolution

    # cell of the nodes
    set low  0
    set high [expr {[llength $nodes] - 1}]
    set at_a $first
    set at_b $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set point [{*}$current [lindex $nodes $middle]]
        if {[dict get $point id] <= $target} {
            set low $middle
            set at_a $point
        } else {
            set high $middle
            set at_b $point
        }
    }
    set a [lindex $nodes $low]
    set b [lindex $nodes $high]
    set id_a [dict get $at_a id]
    set id_b [dict get $at_b id]
    if {$id_a == $target} {
        return [list $a $at_a]
    }

    # the step on the line of ln(ID), a probe half the resolution past
    # it towards the target, then bisection
    if {$id_a > 0 && $id_b > $id_a} {
        set probes [list [expr {$a + ($b - $a) * log($target / $id_a) / log($id_b / $id_a)}]]
    } else {
        set probes [list [expr {$a + ($b - $a) * ($target - $id_a) / ($id_b - $id_a)}]]
    }
    set probed 0
    while {$b - $a > $resolution} {
        set probes [lassign $probes v]
        if {$v eq {} || !($v > $a && $v < $b)} {
            set v [expr {($a + $b) / 2.0}]
        }
        set point [{*}$current $v]
        set id [dict get $point id]
        if {$id == $target} {
            return [list $v $point]
        }
        if {$id < $target} {
            lassign [list $v $point $id] a at_a id_a
        } else {
            lassign [list $v $point $id] b at_b id_b
        }
        if {!$probed} {
            set probed 1
            lappend probes [expr {$v + ($id < $target ? 0.5 : -0.5) * $resolution}]
        }
    }

    # the end of the bracket nearer the target
    if {$target - $id_a <= $id_b - $target} {
        return [list $a $at_a]
    }
    return [list $b $at_b]
}

# ----------------------------------------------------------------------------
# Whole device
# ----------------------------------------------------------------------------

# A point of one finger scaled to fingers, with its figures
proc ::ranfet::size::whole {device corner l fingers vgs point} {
    variable scaled
    variable kept
    set wf $::ranfet::devices::finger_width
    set extraction [::ranfet::lookup::extraction $device $corner $l]
    set figures [::ranfet::lookup::form $point [dict get $extraction is] $l $wf]
    set result [dict create device $device corner $corner l $l wf $wf \
        fingers $fingers w [expr {$fingers * $wf}] vgs $vgs]
    dict set result id [expr {$fingers * [dict get $point id]}]
    dict set result gm_id_asked {}
    dict set result fingers_nearest {}
    dict set result gm_id [dict get $figures gm_id]
    foreach quantity $scaled {
        dict set result $quantity [expr {$fingers * [dict get $point $quantity]}]
    }
    foreach quantity $kept {
        dict set result $quantity [dict get $point $quantity]
    }
    dict set result id_w   [dict get $figures id_w]
    dict set result cgg_id [dict get $figures cgg_id]
    dict set result ft   [dict get $figures ft]
    dict set result gain [dict get $figures gm_gds]
    dict set result ic   [dict get $figures ic]
    dict set result nodes [dict get $point nodes]
    return $result
}

# VGS nodes of a device's table at a corner
proc ::ranfet::size::vgs_nodes {device corner} {
    set header [::ranfet::table::header_of [::ranfet::lookup::table $corner $device]]
    return [::ranfet::devices::series {*}[dict get $header axes vgs]]
}

# A device of whole fingers of Wf at L (um) carrying id (A) at vds and
# vsb (V; VSD and VBS for a PMOS): VGS is solved for the current, and
# the figures are those of the whole device.
proc ::ranfet::size::operate {device corner l fingers id vds vsb {kit sky130}} {
    ::ranfet::lookup::check $kit $device
    check_fingers $fingers
    check_current $id
    try {
        check_length $device $l
    } on error message {
        error "size: $message"
    }

    # the first node's lookup checks L and the bias
    set nodes [vgs_nodes $device $corner]
    set current [list apply {{device corner l vds vsb kit vgs} {
        ::ranfet::lookup::point $device $corner $l $vgs $vds $vsb $kit
    }} $device $corner $l $vds $vsb $kit]
    set first [{*}$current [lindex $nodes 0]]
    set last  [{*}$current [lindex $nodes end]]

    # currents the table gives at this width
    set target [expr {double($id) / $fingers}]
    if {$target < [dict get $first id] || $target > [dict get $last id]} {
        lassign [lmap name [::ranfet::devices::axis_names $device] {string toupper $name}] gate drain bulk
        error [format "size: ID %g A is out of reach of %s of %s at %s, L %g um, %s %g V, %s %g V; the table gives %.6g to %.6g A at W = %g um (%s %g to %g V)" \
            $id [expr {$fingers == 1 ? "1 finger" : "$fingers fingers"}] $device $corner $l $drain $vds $bulk $vsb \
            [expr {$fingers * [dict get $first id]}] [expr {$fingers * [dict get $last id]}] \
            [expr {$fingers * $::ranfet::devices::finger_width}] $gate [lindex $nodes 0] [lindex $nodes end]]
    }
    lassign [solve $current $nodes $target $first $last] vgs point
    return [whole $device $corner $l $fingers $vgs $point]
}

# A device sized for drain current id (A) at gm/ID (S/A), L (um), vds
# and vsb (V): the current of one finger at the gm/ID sets the nearest
# whole finger count, and VGS is then solved for id on those fingers.
# Where the nearest count would need a finger current past the table's
# first or last VGS node, the nearest count inside them is taken; the
# result keeps the nearest count under fingers_nearest.
proc ::ranfet::size::size {device corner gm_id l id vds vsb {kit sky130}} {
    variable finger_limit
    ::ranfet::lookup::check $kit $device
    check_current $id
    try {
        check_length $device $l
    } on error message {
        error "size: $message"
    }

    # L and the bias checked by one lookup, then gm/ID
    set nodes [vgs_nodes $device $corner]
    set first [::ranfet::lookup::point $device $corner $l [lindex $nodes 0] $vds $vsb $kit]
    set last  [::ranfet::lookup::point $device $corner $l [lindex $nodes end] $vds $vsb $kit]
    set at [::ranfet::lookup::at_gm_id $device $corner $l $gm_id $vds $vsb $kit]
    set nearest [whole_fingers $id [dict get $at id]]
    if {$nearest > $finger_limit} {
        error [format "size: ID %g A at gm/ID %g S/A takes %.6g fingers of W = %g um, which cannot be drawn; the limit is %d fingers" \
            $id $gm_id $nearest $::ranfet::devices::finger_width $finger_limit]
    }

    # the nearest count whose finger current the table reaches
    set fingers $nearest
    if {double($id) / $fingers > [dict get $last id]} {
        set fingers [expr {int(ceil(double($id) / [dict get $last id]))}]
        while {double($id) / $fingers > [dict get $last id]} {
            incr fingers
        }
    } elseif {double($id) / $fingers < [dict get $first id] && $fingers > 1} {
        set fingers [expr {max(1, int(floor(double($id) / [dict get $first id])))}]
    }
    set result [operate $device $corner $l $fingers $id $vds $vsb $kit]
    dict set result gm_id_asked $gm_id
    dict set result fingers_nearest $nearest
    return $result
}
