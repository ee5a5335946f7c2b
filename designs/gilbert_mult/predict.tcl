# ----------------------------------------------------------------------------
# predict.tcl    gilbert_mult figures predicted from the device tables
# ----------------------------------------------------------------------------

#   tclsh designs/gilbert_mult/predict.tcl ?--sizes FILE? ?--tables DIR? ?--output FILE?
#   set point [::gilbert::predict::operating $sizes tt 0.0 0.15]
#   set figures [::gilbert::predict::corner $sizes tt]     ;# gm_x gm_y idd bw_x bw_y ...
#
# The operating point is solved from the tables alone: the reference
# diode, the tail at its drain voltage, the Y pair's split and each X
# pair's split, with the outputs across the bench loads.  The small-signal
# figures come from a nodal solve of the stored gm, gmbs and gds at that
# point, and each bandwidth from the poles of the nodes on its path.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require ranfet::devices
package require ranfet::lookup
package require ranfet::corners
package require ranfet::poles
package require ranfet::fit
package require ranfet::size
package require ranfet::sizes
package require ranfet::export
package require ranfet::options

source [file join $here rows.tcl]
source [file join $here ports.tcl]

namespace eval ::gilbert::predict {
    variable design [file normalize [file join [file dirname [info script]]]]

    # metal of the stubs, tracks and spines, and their drawn widths (um)
    variable metals {stubs metal1 tracks metal2 spine metal3}

    # bias of the figures: X for gm_x and bw_x with Y held, and the
    # reverse (V)
    variable held 0.15

    # root solves: bisection to this width (V), and the outer sweeps
    # of the operating point until no node moves by more than tolerance
    variable width     1e-7
    variable tolerance 1e-6
    variable sweeps    30

    # devices of the cell: name, sizes group, drain, gate, source
    variable devices {
        tail  tail  tail  bias  0
        ya    ypair s1    yp    tail
        yb    ypair s2    yn    tail
        q1a   quad  outp  xp    s1
        q1b   quad  outn  xn    s1
        q2a   quad  outn  xp    s2
        q2b   quad  outp  xn    s2
    }

    # nodes of the small-signal solve
    variable nodes {tail s1 s2 outp outn}
}

# ----------------------------------------------------------------------------
# Bench elements
# ----------------------------------------------------------------------------

# Loads and input resistance from the bench harness: rlp (output load),
# clp (output capacitance) and rxp (input resistance), which the
# harness gives each side alike
proc ::gilbert::predict::harness {path} {
    if {![file readable $path]} {
        error "predict: the bench harness $path is missing or unreadable"
    }
    set chan [open $path]
    set text [read $chan]
    close $chan
    set result {}
    foreach {element key} {rlp load rln load_n clp cap cln cap_n rxp input rxn input_n ryp input_y ryn input_yn} {
        if {![regexp -line -nocase "^$element\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*$" $text -> value]} {
            error "predict: $path has no element $element"
        }
        if {[catch {::ranfet::fit::spice_value $value} number]} {
            error "predict: $path gives $element the value $number"
        }
        dict set result $key $number
    }
    foreach {a b} {load load_n cap cap_n input input_n input input_y input input_yn} {
        if {[dict get $result $a] != [dict get $result $b]} {
            error "predict: $path gives the two sides different elements ($a [dict get $result $a], [dict get $result $b])"
        }
    }
    return [dict create load [dict get $result load] cap [dict get $result cap] \
        input [dict get $result input]]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Table name of a sizes group's device
proc ::gilbert::predict::table_device {sizes group} {
    set device [regsub "^$::ranfet::sizes::prefix" [dict get $sizes $group device] {}]
    ::ranfet::devices::check $device
    set wf $::ranfet::devices::finger_width
    if {abs([dict get $sizes $group w] - $wf) > 1e-9} {
        error "predict: $group fingers are [dict get $sizes $group w] um wide; the tables hold fingers of $wf um"
    }
    if {[catch {::ranfet::devices::table_length $device [dict get $sizes $group l]} reason]} {
        error "predict: $group l $reason"
    }
    return $device
}

# Quantities of a whole device of a group (every finger alike) at its
# terminal voltages, as the sizer forms them.  A gate below its source
# is taken at VGS = 0, where the current is already negligible against
# the pair's.
proc ::gilbert::predict::device {sizes corner group vgs vds vsb} {
    set table [table_device $sizes $group]
    set l [dict get $sizes $group l]
    set at [expr {max(0.0, $vgs)}]
    set point [::ranfet::lookup::point $table $corner $l $at $vds $vsb]
    dict merge [::ranfet::size::whole $table $corner $l [dict get $sizes $group fingers] $at $point] \
        [dict create vgs $vgs vds $vds vsb $vsb]
}

# Root of a falling or rising function between low and high, by
# bisection; both ends must bracket it
proc ::gilbert::predict::root {what function low high} {
    variable width
    set f_low  [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low == 0} {return $low}
    if {$f_high == 0} {return $high}
    if {($f_low > 0) == ($f_high > 0)} {
        error [format "predict: %s has no solution between %.4f and %.4f V (%.4g and %.4g at the ends)" \
            $what $low $high $f_low $f_high]
    }
    while {$high - $low > $width} {
        set middle [expr {($low + $high) / 2.0}]
        set f [{*}$function $middle]
        if {($f > 0) == ($f_low > 0)} {
            set low $middle
            set f_low $f
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

# Node voltages and device quantities at X and Y (V) at a corner
proc ::gilbert::predict::operating {sizes corner x y} {
    variable sweeps
    variable tolerance
    variable design
    set bench [harness [file join $design harness.spice]]
    set vdd [supply $corner]
    set load [dict get $bench load]
    set least [lindex [::ranfet::devices::axis vds] 0]
    set iref [dict get $sizes iref]

    set pins [dict create \
        xp [expr {[dict get $sizes vcmx] + $x / 2.0}] \
        xn [expr {[dict get $sizes vcmx] - $x / 2.0}] \
        yp [expr {[dict get $sizes vcmy] + $y / 2.0}] \
        yn [expr {[dict get $sizes vcmy] - $y / 2.0}]]

    # reference diode: VGS = VDS carries iref
    set reference [dict replace $sizes tail [dict get $sizes mirror]]
    set bias [root "the reference diode's gate" [list apply {{sizes corner iref v} {
        expr {[dict get [::gilbert::predict::device $sizes $corner tail $v $v 0.0] id] - $iref}
    }} $reference $corner $iref] $least 1.5]

    # start: outputs at the supply less half the tail in each load
    set tail_id [expr {$iref * [dict get $sizes ratio]}]
    set v [dict create tail 0.3 s1 [expr {[dict get $pins xp] - 0.8}] \
        s2 [expr {[dict get $pins xp] - 0.8}] \
        outp [expr {$vdd - $load * $tail_id / 2.0}] outn [expr {$vdd - $load * $tail_id / 2.0}]]

    # a limit of 0 runs no sweep
    set moved Inf
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set old $v

        # tail node: the Y pair carries what the tail sinks
        set high [expr {min([dict get $v s1], [dict get $v s2]) - $least}]
        set vt [root "the tail node at $corner, X [expr {$x * 1e3}] mV, Y [expr {$y * 1e3}] mV" [list apply {{sizes corner bias pins v vt} {
            set tail [::gilbert::predict::device $sizes $corner tail $bias $vt 0.0]
            set a [::gilbert::predict::device $sizes $corner ypair \
                [expr {[dict get $pins yp] - $vt}] [expr {[dict get $v s1] - $vt}] $vt]
            set b [::gilbert::predict::device $sizes $corner ypair \
                [expr {[dict get $pins yn] - $vt}] [expr {[dict get $v s2] - $vt}] $vt]
            expr {[dict get $a id] + [dict get $b id] - [dict get $tail id]}
        }} $sizes $corner $bias $pins $v] $least $high]
        dict set v tail $vt
        set ya [device $sizes $corner ypair [expr {[dict get $pins yp] - $vt}] [expr {[dict get $v s1] - $vt}] $vt]
        set yb [device $sizes $corner ypair [expr {[dict get $pins yn] - $vt}] [expr {[dict get $v s2] - $vt}] $vt]

        # quad sources: each X pair carries its Y device's current
        foreach {node current} [list s1 [dict get $ya id] s2 [dict get $yb id]] {
            if {$node eq "s1"} {
                set drains {outp outn}
            } else {
                set drains {outn outp}
            }
            set high [expr {min([dict get $v outp], [dict get $v outn]) - $least}]
            set high [expr {min($high, [lindex [::ranfet::devices::axis vsb] 1] * ([lindex [::ranfet::devices::axis vsb] 2] - 1))}]
            dict set v $node [root "quad source $node at $corner, X [expr {$x * 1e3}] mV, Y [expr {$y * 1e3}] mV" [list apply {{sizes corner pins v drains current s} {
                set a [::gilbert::predict::device $sizes $corner quad \
                    [expr {[dict get $pins xp] - $s}] [expr {[dict get $v [lindex $drains 0]] - $s}] $s]
                set b [::gilbert::predict::device $sizes $corner quad \
                    [expr {[dict get $pins xn] - $s}] [expr {[dict get $v [lindex $drains 1]] - $s}] $s]
                expr {[dict get $a id] + [dict get $b id] - $current}
            }} $sizes $corner $pins $v $drains $current] [expr {$vt + $least}] $high]
        }

        # outputs across the loads
        set quad [quad_devices $sizes $corner $pins $v]
        dict set v outp [expr {$vdd - $load * ([dict get $quad q1a id] + [dict get $quad q2b id])}]
        dict set v outn [expr {$vdd - $load * ([dict get $quad q1b id] + [dict get $quad q2a id])}]

        set moved 0.0
        foreach node [dict keys $v] {
            set moved [expr {max($moved, abs([dict get $v $node] - [dict get $old $node]))}]
        }
        if {$moved < $tolerance} break
    }
    if {$moved >= $tolerance} {
        if {$moved == Inf} {
            set last "no sweep was run"
        } else {
            set last [format "the last sweep moved a node by %.3g V" $moved]
        }
        error [format "predict: the operating point at %s, X %g mV, Y %g mV did not settle to %g V within the sweep limit of %s; %s" \
            $corner [expr {$x * 1e3}] [expr {$y * 1e3}] $tolerance $sweeps $last]
    }

    # every device at the final voltages
    set devices [dict create \
        tail [device $sizes $corner tail $bias [dict get $v tail] 0.0] \
        ya [device $sizes $corner ypair [expr {[dict get $pins yp] - [dict get $v tail]}] \
            [expr {[dict get $v s1] - [dict get $v tail]}] [dict get $v tail]] \
        yb [device $sizes $corner ypair [expr {[dict get $pins yn] - [dict get $v tail]}] \
            [expr {[dict get $v s2] - [dict get $v tail]}] [dict get $v tail]] \
        reference [device $reference $corner tail $bias $bias 0.0]]
    set devices [dict merge $devices [quad_devices $sizes $corner $pins $v]]
    return [dict create corner $corner x $x y $y vdd $vdd bias $bias pins $pins \
        nodes $v devices $devices bench $bench]
}

# The four quad devices at node voltages v
proc ::gilbert::predict::quad_devices {sizes corner pins v} {
    variable devices
    set result {}
    foreach {name group drain gate source} $devices {
        if {$group ne "quad"} continue
        set s [dict get $v $source]
        dict set result $name [device $sizes $corner quad [expr {[dict get $pins $gate] - $s}] \
            [expr {[dict get $v $drain] - $s}] $s]
    }
    return $result
}

# Supply of a corner from the locked limits
proc ::gilbert::predict::supply {corner} {
    variable design
    variable corners
    if {![info exists corners]} {
        set corners [::ranfet::corners::read [file join [file dirname [file dirname $design]] signoff gilbert_mult.limits.toml]]
    }
    foreach entry $corners {
        if {[dict get $entry name] eq $corner} {
            return [dict get $entry vdd]
        }
    }
    error "predict: corner '$corner' is not in the limits file"
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Parasitic coefficients of metal 1 to 3 from the kit's Magic extraction
# rules, nominal style (the first of each): area (aF/um2) and perimeter
# (aF/um) to substrate, and the sidewall coupling (aF/um) with its
# offset (um), which Magic divides by the spacing plus the offset
proc ::gilbert::predict::coefficients {path} {
    if {![file readable $path]} {
        error "predict: the kit's Magic technology file $path is missing or unreadable"
    }
    set chan [open $path]
    set text [read $chan]
    close $chan
    set result {}
    foreach layer {metal1 metal2 metal3} {
        set short all[string map {metal m} $layer]
        foreach {key pattern} [list \
                area      "defaultareacap\\s+$short\\s+$layer\\s+(\\S+)" \
                perimeter "defaultperimeter\\s+$short\\s+$layer\\s+(\\S+)" \
                sidewall  "defaultsidewall\\s+$short\\s+$layer\\s+(\\S+)\\s+(\\S+)"] {
            if {![regexp -line "^\\s*$pattern\\s*\$" $text -> value offset]
                    || ![string is double -strict $value]} {
                error "predict: $path gives no $key capacitance of $layer"
            }
            dict set result $layer $key [expr {$value * 1e-18}]
            if {$key eq "sidewall"} {
                dict set result $layer offset $offset
            }
        }
    }
    return $result
}

# Length of the overlap of two spans
proc ::gilbert::predict::overlap {a1 a2 b1 b2} {
    set low  [expr {max(min($a1, $a2), min($b1, $b2))}]
    set high [expr {min(max($a1, $a2), max($b1, $b2))}]
    expr {max(0.0, $high - $low)}
}

# Wiring of every net of the drawn plan (F): its capacitance to the
# substrate, and its coupling to each net whose track runs beside it on
# a band or whose spine runs beside its spine.  Stubs count to the
# substrate only.
proc ::gilbert::predict::wiring {sizes} {
    variable metals
    variable kit_coefficients
    global ports
    if {![info exists kit_coefficients]} {
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set kit_coefficients [coefficients [file join $pdk sky130A libs.tech magic sky130A.tech]]
    }
    set k $kit_coefficients
    set geometry [gilbert_geometry]
    set plan [gilbert_plan [gilbert_rows $sizes]]
    set wires [gilbert_wires $plan $ports]
    set widths [dict create metal1 [dict get $geometry stub_width] \
        metal2 [dict get $geometry track_width] metal3 [dict get $geometry spine_width]]

    # to the substrate
    set result {}
    dict for {net wire} $wires {
        set total 0.0
        foreach {part layer} $metals {
            set pieces [dict get $wire $part]
            if {$part eq "spine"} {set pieces [list $pieces]}
            foreach piece $pieces {
                lassign $piece at from to
                set length [expr {abs($to - $from)}]
                set w [dict get $widths $layer]
                set total [expr {$total + $length * ($w * [dict get $k $layer area]
                    + 2.0 * [dict get $k $layer perimeter])}]
            }
        }
        dict set result $net ground $total
        dict set result $net coupling {}
    }

    # tracks side by side on a band
    set pitch [dict get $geometry track_pitch]
    set space [expr {$pitch - [dict get $geometry track_width]}]
    set per_um [expr {[dict get $k metal2 sidewall] / ($space + [dict get $k metal2 offset])}]
    foreach band [dict get $plan bands] {
        set nets [lsort -real -stride 2 -index 1 $band]
        foreach {a ya} [lrange $nets 0 end-2] {b yb} [lrange $nets 2 end] {
            if {abs(abs($ya - $yb) - $pitch) > 1e-6} continue
            set ta [lsearch -inline -real -index 0 [dict get $wires $a tracks] [format %.4f $ya]]
            set tb [lsearch -inline -real -index 0 [dict get $wires $b tracks] [format %.4f $yb]]
            set c [expr {$per_um * [overlap [lindex $ta 1] [lindex $ta 2] [lindex $tb 1] [lindex $tb 2]]}]
            dict set result $a coupling $b [expr {[dict exists $result $a coupling $b] ? [dict get $result $a coupling $b] + $c : $c}]
            dict set result $b coupling $a [expr {[dict exists $result $b coupling $a] ? [dict get $result $b coupling $a] + $c : $c}]
        }
    }

    # spines side by side; the shields are vss and run the full height
    set space [expr {[dict get $geometry spine_pitch] - [dict get $geometry spine_width]}]
    set per_um [expr {[dict get $k metal3 sidewall] / ($space + [dict get $k metal3 offset])}]
    set spans {}
    set lowest Inf
    dict for {net wire} $wires {
        set lowest [expr {min($lowest, [lindex [dict get $wire spine] 1])}]
    }
    foreach net [gilbert_spines] {
        if {[llength $spans] && $net eq "vss"} {
            lappend spans [list vss $lowest [dict get $geometry top]]
        } elseif {[dict exists $wires $net]} {
            lappend spans [concat $net [lrange [dict get $wires $net spine] 1 2]]
        } else {
            # vdd reaches no device: its spine runs from the n ring to the pin
            lappend spans [list $net [lindex [dict get $plan ring_n] 3] [dict get $plan edge]]
        }
    }
    foreach sa [lrange $spans 0 end-1] sb [lrange $spans 1 end] {
        lassign $sa a a1 a2
        lassign $sb b b1 b2
        set c [expr {$per_um * [overlap $a1 $a2 $b1 $b2]}]
        foreach {one other} [list $a $b $b $a] {
            if {![dict exists $result $one]} {
                dict set result $one [dict create ground 0.0 coupling {}]
            }
            dict set result $one coupling $other [expr {[dict exists $result $one coupling $other]
                ? [dict get $result $one coupling $other] + $c : $c}]
        }
    }
    return $result
}

# Wiring capacitance at a node of the path: its capacitance to the
# substrate, and each coupling weighted by one less the other net's
# swing over the node's
proc ::gilbert::predict::wire_capacitance {wiring solution node} {
    set swing [dict get $solution $node]
    set total [dict get $wiring $node ground]
    dict for {other c} [dict get $wiring $node coupling] {
        set v [expr {[dict exists $solution $other] ? [dict get $solution $other] : 0.0}]
        set total [expr {$total + $c * (1.0 - $v / $swing)}]
    }
    return $total
}

# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

# Solution of a dense linear system by Gaussian elimination with partial
# pivoting; matrix is a list of rows
proc ::gilbert::predict::solve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        set best $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $best $i])} {set best $r}
        }
        if {[lindex $matrix $best $i] == 0} {
            error "predict: the small-signal system is singular"
        }
        if {$best != $i} {
            set row [lindex $matrix $i]
            lset matrix $i [lindex $matrix $best]
            lset matrix $best $row
            set value [lindex $rhs $i]
            lset rhs $i [lindex $rhs $best]
            lset rhs $best $value
        }
        set pivot [lindex $matrix $i $i]
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $matrix $r $i] / $pivot}]
            if {$factor == 0} continue
            for {set c $i} {$c < $n} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $i $c]}]
            }
            lset rhs $r [expr {[lindex $rhs $r] - $factor * [lindex $rhs $i]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set c [expr {$i + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $matrix $i $c] * [lindex $x $c]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}

# Node voltages for input pin voltages (a dict of xp xn yp yn), every
# other gate at ground.  Each device's drain current is
# gm vgs + gmbs vbs + gds vds with the body at ground.
proc ::gilbert::predict::small_signal {point drive} {
    variable devices
    variable nodes
    set n [llength $nodes]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    set rhs [lrepeat $n 0.0]
    set index {}
    set i 0
    foreach node $nodes {dict set index $node $i; incr i}

    foreach {name group drain gate source} $devices {
        set d [dict get $point devices $name]
        set gm [dict get $d gm]
        set gmbs [dict get $d gmbs]
        set gds [dict get $d gds]

        # current into the drain: coefficients on drain, gate and source
        set terms [list $drain $gds $gate $gm $source [expr {-($gm + $gmbs + $gds)}]]

        # it leaves the drain node and enters the source node
        foreach {node sign} [list $drain 1.0 $source -1.0] {
            if {![dict exists $index $node]} continue
            set row [dict get $index $node]
            foreach {terminal coefficient} $terms {
                if {[dict exists $index $terminal]} {
                    set col [dict get $index $terminal]
                    lset matrix $row $col [expr {[lindex $matrix $row $col] + $sign * $coefficient}]
                } elseif {[dict exists $drive $terminal]} {
                    lset rhs $row [expr {[lindex $rhs $row] - $sign * $coefficient * [dict get $drive $terminal]}]
                }
            }
        }
    }

    # loads to the supply
    set g [expr {1.0 / [dict get $point bench load]}]
    foreach node {outp outn} {
        set row [dict get $index $node]
        lset matrix $row $row [expr {[lindex $matrix $row $row] + $g}]
    }
    set values [solve $matrix $rhs]
    set result $drive
    foreach node $nodes value $values {
        dict set result $node $value
    }
    return $result
}

# Differential output current I(outp) - I(outn), the currents sunk at
# the outputs, of a small-signal solution
proc ::gilbert::predict::output_current {point solution} {
    set load [dict get $point bench load]
    expr {-([dict get $solution outp] - [dict get $solution outn]) / $load}
}

# Capacitance seen at a node of the path (F) for a drive: each device
# capacitance between the node and a terminal is weighted by one less
# the terminal's swing over the node's.  Cgb and the junctions see a
# quiet body.
proc ::gilbert::predict::node_capacitance {point solution node} {
    variable devices
    set swing [dict get $solution $node]
    set total 0.0
    foreach {name group drain gate source} $devices {
        set d [dict get $point devices $name]
        set other {}
        if {$gate eq $node} {
            set cgs [dict get $d cgs]
            set cgd [dict get $d cgd]
            set total [expr {$total + [dict get $d cgg] - $cgs - $cgd}]
            lappend other $source $cgs $drain $cgd
        }
        if {$source eq $node} {
            set total [expr {$total + [dict get $d css] - [dict get $d cgs]}]
            lappend other $gate [dict get $d cgs]
        }
        if {$drain eq $node} {
            set total [expr {$total + [dict get $d cdd] - [dict get $d cgd]}]
            lappend other $gate [dict get $d cgd]
        }
        foreach {terminal c} $other {
            set v [expr {[dict exists $solution $terminal] ? [dict get $solution $terminal] : 0.0}]
            set total [expr {$total + $c * (1.0 - $v / $swing)}]
        }
    }
    return $total
}

# Conductance to ground at a quad source node: gm + gmbs + gds of each
# device whose source it is
proc ::gilbert::predict::source_conductance {point node} {
    variable devices
    set total 0.0
    foreach {name group drain gate source} $devices {
        if {$source eq $node && $group eq "quad"} {
            set d [dict get $point devices $name]
            set total [expr {$total + [dict get $d gm] + [dict get $d gmbs] + [dict get $d gds]}]
        }
    }
    return $total
}

# ----------------------------------------------------------------------------
# Figures of a corner
# ----------------------------------------------------------------------------

# Transconductances, supply current and bandwidths at one corner, with
# the parts they came from
proc ::gilbert::predict::corner {sizes corner} {
    variable held
    set result {}
    set wiring [wiring $sizes]

    # from X, Y held
    set point [operating $sizes $corner 0.0 $held]
    set solution [small_signal $point {xp 0.5 xn -0.5 yp 0.0 yn 0.0}]
    set gm_x [output_current $point $solution]
    set input [dict get $point bench input]
    set c_in  [path_capacitance $point $solution $wiring {xp xn}]
    set c_out [expr {[path_capacitance $point $solution $wiring {outp outn}] + [dict get $point bench cap]}]
    set poles_x [list [::ranfet::poles::pole $input $c_in] [::ranfet::poles::pole [dict get $point bench load] $c_out]]
    set idd [expr {[dict get $sizes iref] + [dict get $point devices tail id]}]
    set ya [dict get $point devices ya id]
    set yb [dict get $point devices yb id]
    dict set result x_point [report_point $point]
    dict set result split [expr {$ya / ($ya + $yb)}]

    # from Y, X held
    set point_y [operating $sizes $corner $held 0.0]
    set solution_y [small_signal $point_y {xp 0.0 xn 0.0 yp 0.5 yn -0.5}]
    set gm_y [output_current $point_y $solution_y]
    set c_in_y [path_capacitance $point_y $solution_y $wiring {yp yn}]
    set c_s [path_capacitance $point_y $solution_y $wiring {s1 s2}]
    set g_s [expr {([source_conductance $point_y s1] + [source_conductance $point_y s2]) / 2.0}]
    set c_out_y [expr {[path_capacitance $point_y $solution_y $wiring {outp outn}] + [dict get $point_y bench cap]}]
    set poles_y [list [::ranfet::poles::pole $input $c_in_y] [::ranfet::poles::pole [expr {1.0 / $g_s}] $c_s] \
        [::ranfet::poles::pole [dict get $point_y bench load] $c_out_y]]
    dict set result y_point [report_point $point_y]

    return [dict merge [dict create \
        gm_x $gm_x gm_y $gm_y idd $idd \
        bw_x [::ranfet::poles::bandwidth $poles_x] bw_y [::ranfet::poles::bandwidth $poles_y] \
        poles_x $poles_x poles_y $poles_y \
        c_in_x $c_in c_out_x $c_out c_in_y $c_in_y c_source_y $c_s g_source_y $g_s c_out_y $c_out_y \
        wire_in_x [mean_wire $solution $wiring {xp xn}] wire_out_x [mean_wire $solution $wiring {outp outn}] \
        wire_in_y [mean_wire $solution_y $wiring {yp yn}] wire_source_y [mean_wire $solution_y $wiring {s1 s2}]] $result]
}

# Mean capacitance of the two nodes of a differential path, devices and
# wiring
proc ::gilbert::predict::path_capacitance {point solution wiring nodes} {
    set total 0.0
    foreach node $nodes {
        set total [expr {$total + [node_capacitance $point $solution $node]
            + [wire_capacitance $wiring $solution $node]}]
    }
    expr {$total / [llength $nodes]}
}

# Mean wiring part of the same
proc ::gilbert::predict::mean_wire {solution wiring nodes} {
    set total 0.0
    foreach node $nodes {
        set total [expr {$total + [wire_capacitance $wiring $solution $node]}]
    }
    expr {$total / [llength $nodes]}
}

# Node voltages and each device's current, gm and VDS - VDSAT
proc ::gilbert::predict::report_point {point} {
    set result [dict create nodes [dict get $point nodes] bias [dict get $point bias]]
    dict for {name d} [dict get $point devices] {
        dict set result devices $name [dict create id [dict get $d id] gm [dict get $d gm] \
            gm_id [expr {[dict get $d gm] / [dict get $d id]}] \
            margin [expr {[dict get $d vds] - [dict get $d vdsat]}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# JSON
# ----------------------------------------------------------------------------

# A dict as JSON: nested dicts as objects, lists of numbers as arrays
proc ::gilbert::predict::json {value {indent ""}} {
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    if {[llength $value] > 1 && [llength $value] % 2 == 0 && ![string is double -strict [lindex $value 0]]} {
        set inner "$indent  "
        set parts {}
        dict for {key item} $value {
            lappend parts "$inner\"$key\": [json $item $inner]"
        }
        return "\{\n[join $parts ",\n"]\n$indent\}"
    }
    if {[llength $value] > 1} {
        return "\[[join [lmap item $value {json $item $indent}] {, }]\]"
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

# the tests and the design script source this file for the procedures
if {[info exists predict_library]} return

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

set root [file dirname [file dirname $here]]
set usage "usage: tclsh designs/gilbert_mult/predict.tcl ?--sizes FILE? ?--tables DIR? ?--output FILE?"
if {"--help" in $argv || "-h" in $argv} {
    puts $usage
    puts ""
    puts "Predicts gm_x, gm_y, the supply current and both bandwidths of gilbert_mult"
    puts "at every corner of signoff/gilbert_mult.limits.toml from the device tables,"
    puts "and writes them as JSON."
    puts ""
    puts "  --sizes FILE    sizes file (designs/gilbert_mult/sizes.tcl)"
    puts "  --tables DIR    device tables (build/tables)"
    puts "  --output FILE   JSON file (build/gilbert_mult/predict.json)"
    exit 0
}
if {[catch {::ranfet::options::parse $argv {sizes text tables text output text}} given]} {
    puts stderr "predict: $given"
    exit 2
}
set options [dict merge [dict create sizes [file join $here sizes.tcl] \
    tables [file join $root build tables] \
    output [file join $root build gilbert_mult predict.json]] $given]

if {[catch {
    set output [dict get $options output]
    ::ranfet::export::target $output predict
    set sizes_file [dict get $options sizes]
    if {[catch {gilbert_read_sizes $sizes_file [file join $root signoff gilbert_mult.limits.toml]} sizes]} {
        error "predict: $sizes"
    }
    ::ranfet::lookup::folder [dict get $options tables]
    set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
    set figures {}
    foreach entry $corners {
        set name [dict get $entry name]
        set started [clock milliseconds]
        dict set figures $name [::gilbert::predict::corner $sizes $name]
        puts [format "predict: %-8s gm_x %7.1f uS  gm_y %7.1f uS  idd %6.1f uA  bw_x %6.1f MHz  bw_y %6.1f MHz  (%.1f s)" \
            $name [expr {[dict get $figures $name gm_x] * 1e6}] [expr {[dict get $figures $name gm_y] * 1e6}] \
            [expr {[dict get $figures $name idd] * 1e6}] [expr {[dict get $figures $name bw_x] / 1e6}] \
            [expr {[dict get $figures $name bw_y] / 1e6}] [expr {([clock milliseconds] - $started) / 1e3}]]
    }
    file mkdir [file dirname $output]
    set text [::gilbert::predict::json [dict create \
        generator "designs/gilbert_mult/predict.tcl" \
        sizes [file tail $sizes_file] \
        corners $figures]]
    set temporary $output.[pid].part
    set chan [open $temporary w]
    puts $chan $text
    close $chan
    ::ranfet::export::target $output predict
    file rename -force $temporary $output
    puts "predict: wrote $output"
} message]} {
    catch {file delete $temporary}
    puts stderr $message
    exit 1
}
