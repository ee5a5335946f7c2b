# ----------------------------------------------------------------------------
# devices.tcl    characterised devices, sweep grid and finger geometry
# ----------------------------------------------------------------------------

#   ::ranfet::devices::lengths pfet_01v8_lvt      ;# 0.35 0.5 ... 4
#   ::ranfet::devices::nodes vgs                  ;# 0.0 0.025 ... 2.0
#   ::ranfet::devices::finger 1.0                 ;# w 1.0 ad 0.145 as 0.145 pd 1.29 ps 1.29

package provide ranfet::devices 1.0

namespace eval ::ranfet::devices {

    # kit and model library, relative to PDK_ROOT
    variable kit     sky130
    variable library sky130A/libs.tech/combined/sky130.lib.spice

    # device, polarity and lengths (um)
    variable devices {
        nfet_01v8     {polarity n lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4}}
        pfet_01v8     {polarity p lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4}}
        pfet_01v8_lvt {polarity p lengths {0.35 0.5 0.75 1 1.5 2 3 4}}
    }

    # voltage axes: first node, step, node count (V)
    variable axes {
        vsb {0.0  0.2   6}
        vds {0.05 0.05  40}
        vgs {0.0  0.025 81}
    }

    # Curves for the slope factor, the specific current and both
    # thresholds, at VSB = 0: VGS first node, step and node count (V).
    # They start below the table's VGS axis because the gm/ID of
    # pfet_01v8_lvt still rises at VSG = 0.
    variable curve {-0.8 0.005 561}

    # VDS of the maximum-gm threshold (V)
    variable vds_linear 0.05

    # Flicker corners: gm/ID targets (S/A), and the noise band in points
    # a decade, first and last frequency (Hz).  The band reaches 1 THz
    # because nfet_01v8 at L = 0.15 um is still 0.1 decade/decade from
    # flat at 10 GHz.
    variable flicker_gm_id {5 10 15 20}
    variable flicker_band  {5 1 1e12}

    # reference finger width (um)
    variable finger_width 1.0

    # Depth of a source or drain region between two gates (um), as the
    # layout script draws it: the gate pitch is L plus this depth.
    variable diffusion_depth 0.29

    # Quantities of a table point, in stored order.  Sign convention:
    # for a PMOS, vgs, vds and vsb are VSG, VSD and VBS, and every value
    # is the one BSIM4 reports in its type-normalised form, which is
    # positive for both polarities in normal operation.  gmbs is kept
    # with its sign (it changes sign in a PMOS at high VSB), and the
    # capacitances are positive to ground.  Cgg, Cgs, Cgd, Css and Cdd
    # include the overlaps, and Css and Cdd the junctions.
    variable quantities {id gm gds gmbs cgg cgs cgd css cdd cbs cbd vth vdsat}
}

# ----------------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------------

proc ::ranfet::devices::names {} {
    variable devices
    return [dict keys $devices]
}

proc ::ranfet::devices::check {device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "device '$device' is not characterised; the devices are [join [dict keys $devices] {, }]"
    }
}

proc ::ranfet::devices::polarity {device} {
    variable devices
    check $device
    return [dict get $devices $device polarity]
}

# Names of the gate, drain and bulk voltage axes: VSG, VSD and VBS for a
# PMOS
proc ::ranfet::devices::axis_names {device} {
    if {[polarity $device] eq "p"} {
        return {vsg vsd vbs}
    }
    return {vgs vds vsb}
}

proc ::ranfet::devices::lengths {device} {
    variable devices
    check $device
    return [dict get $devices $device lengths]
}

# Returns when l (um) is a table length of the device, within a part in
# 1e9; otherwise fails, naming the table lengths on either side of it
proc ::ranfet::devices::table_length {device l} {
    set below {}
    set above {}
    foreach length [lengths $device] {
        if {abs($length - $l) <= 1e-9 * $length} {
            return
        }
        if {$length < $l} {
            set below $length
        } elseif {$above eq {}} {
            set above $length
        }
    }
    set nearest [lmap length [list $below $above] {expr {$length eq {} ? [continue] : $length}}]
    if {[llength $nearest] == 2} {
        set which "the nearest are [join $nearest { and }] um"
    } else {
        set which "the nearest is $nearest um"
    }
    error "$l um is not a table length of $device; $which"
}

# Values of a first node, step and count, rounded to the step's last
# digit
proc ::ranfet::devices::series {first step count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {round(($first + $i * $step) * 1e6) / 1e6}]
    }
    return $values
}

# Node values of a voltage axis
proc ::ranfet::devices::nodes {axis} {
    variable axes
    return [series {*}[dict get $axes $axis]]
}

proc ::ranfet::devices::axis {axis} {
    variable axes
    return [dict get $axes $axis]
}

# VGS nodes of the extraction curves
proc ::ranfet::devices::curve_nodes {} {
    variable curve
    return [series {*}$curve]
}

# VDS of the specific current and the figures at a corner: half the
# corner's supply
proc ::ranfet::devices::vds_half {corner} {
    return [expr {[dict get $corner vdd] / 2.0}]
}

# ----------------------------------------------------------------------------
# Finger geometry
# ----------------------------------------------------------------------------

# Area (um2) and perimeter (um) of one side of a finger of width w.  An
# end side owns its whole region; an inner side shares it with the
# neighbouring finger.
proc ::ranfet::devices::side {w end} {
    variable diffusion_depth
    if {$end} {
        return [list [expr {$diffusion_depth * $w}] [expr {2.0 * ($w + $diffusion_depth)}]]
    }
    return [list [expr {$diffusion_depth * $w / 2.0}] [expr {$w + $diffusion_depth}]]
}

# An inner finger: both sides shared
proc ::ranfet::devices::finger {{w {}}} {
    variable finger_width
    if {$w eq {}} {set w $finger_width}
    lassign [side $w 0] area perimeter
    return [dict create w $w ad $area as $area pd $perimeter ps $perimeter]
}
