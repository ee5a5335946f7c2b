# ----------------------------------------------------------------------------
# lookup.tcl    interpolated device figures from the tables
# ----------------------------------------------------------------------------

#   ::ranfet::lookup::folder build/tables
#   set point [::ranfet::lookup::point nfet_01v8 tt 0.5 0.7 0.9 0.0]
#   dict get $point gm              ;# S, one finger of Wf
#   dict get $point nodes vgs       ;# 0.7 (on a node) or the two nodes around it
#   dict get [::ranfet::lookup::figures nfet_01v8 tt 0.5 0.7 0.9 0.0] ft
#   dict get [::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 10 0.9 0.0] vgs
#   ::ranfet::lookup::bins_note nfet_01v8 tt 0.6   ;# the kit's model bins of 0.5 and 0.75 um

package provide ranfet::lookup 1.0
package require ranfet::devices
package require ranfet::table
package require ranfet::extract
package require ranfet::flicker
package require ranfet::deck
package require ranfet::fit

namespace eval ::ranfet::lookup {
    variable folder [file join [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]] build tables]

    # loaded table handles by corner and device, and the files beside
    # them by kind, corner and device
    variable handles
    array set handles {}
    variable besides
    array set besides {}

    # bisection steps of the gm/ID solve, from a 25 mV cell to 1e-9 V
    variable bisections 30

    # positions of the currents among the values of two lengths
    variable logarithmic {}

    # interpolated in their logarithm, and times L between lengths
    variable currents {id gm gds gmbs}

    # capacitances with a part that grows with the gate length
    variable capacitances {cgg cgs cgd css cdd}

    # the least length of pfet_01v8_lvt; the kit has no model bin below it
    variable lvt_least 0.35

    # Distance within which ngspice counts a size on a bin bound as
    # inside the bin (um).  Of two bins that hold a device it takes the
    # last one defined, so a table length on a bin edge falls in the bin
    # of the shorter lengths.  Both were seen with showmod on ngspice-45.
    variable bin_margin 1e-3

    # kit files read for the model bins, by path
    variable kit_files
    array set kit_files {}

    set width [llength $::ranfet::devices::quantities]
    foreach offset [list 0 $width] {
        foreach quantity $currents {
            lappend logarithmic [expr {$offset + [lsearch -exact $::ranfet::devices::quantities $quantity]}]
        }
    }
    unset width offset quantity
}

proc ::ranfet::lookup::folder {{path {}}} {
    variable folder
    variable handles
    variable besides
    if {$path ne ""} {
        foreach key [array names handles] {
            ::ranfet::table::unload $handles($key)
        }
        array unset handles
        array unset besides
        set folder [file normalize $path]
    }
    return $folder
}

# Table handle of a corner and device, loaded on first use
proc ::ranfet::lookup::table {corner device} {
    variable folder
    variable handles
    set key $corner/$device
    if {![info exists handles($key)]} {
        set path [::ranfet::table::path $folder $corner $device]
        if {![file exists $path]} {
            set built [lsort [lmap dir [glob -nocomplain -type d -directory $folder *] {file tail $dir}]]
            error "lookup: no table of $device at corner '$corner' in $folder (corners built: [expr {[llength $built] ? [join $built {, }] : {none}}])"
        }
        set handle [::ranfet::table::load $path]
        set header [::ranfet::table::header_of $handle]
        if {[catch {dict get $header corner name} name]} {
            set name "a corner without a name"
        }
        if {$name ne $corner || [dict get $header device] ne $device} {
            ::ranfet::table::unload $handle
            error "lookup: $path holds [dict get $header device] at $name, not $device at $corner"
        }
        set handles($key) $handle
    }
    return $handles($key)
}

# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

# Lower node index and fraction on a uniform axis; outside is an error
# that names the axis and its range.
proc ::ranfet::lookup::place {name value axis} {
    lassign $axis first step count
    set last [expr {$first + ($count - 1) * $step}]
    if {![string is double -strict $value] || $value < $first - 1e-9 || $value > $last + 1e-9} {
        error "lookup: $name $value is outside the measured range [format %g $first] to [format %g $last] V"
    }
    set position [expr {($value - $first) / $step}]
    set index [expr {max(0, min(int(floor($position + 1e-9)), $count - 2))}]
    set fraction [expr {max(0.0, min(1.0, $position - $index))}]
    return [list $index $fraction]
}

# Two-node stencil {index weight ...} on a uniform axis
proc ::ranfet::lookup::stencil_2 {name value axis} {
    lassign [place $name $value $axis] index t
    return [list $index [expr {1.0 - $t}] [expr {$index + 1}] $t]
}

# Four-node (cubic Lagrange) stencil on a uniform axis, shifted inwards
# at the ends
proc ::ranfet::lookup::stencil_4 {name value axis} {
    lassign $axis first step count
    lassign [place $name $value $axis] index t
    set low [expr {max(0, min($count - 4, $index - 1))}]
    set x [expr {($value - $first) / $step - $low}]
    set stencil {}
    foreach j {0 1 2 3} {
        set weight 1.0
        foreach k {0 1 2 3} {
            if {$k != $j} {
                set weight [expr {$weight * ($x - $k) / double($j - $k)}]
            }
        }
        lappend stencil [expr {$low + $j}] $weight
    }
    return $stencil
}

# Lower length index and fraction in log(L)
proc ::ranfet::lookup::place_length {device l lengths} {
    set least [lindex $lengths 0]
    set most  [lindex $lengths end]
    if {![string is double -strict $l] || $l < $least * (1 - 1e-9) || $l > $most * (1 + 1e-9)} {
        error "lookup: L $l um is outside the measured lengths of $device, [format %g $least] to [format %g $most] um"
    }
    set count [llength $lengths]
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$l < [lindex $lengths $i+1] * (1 - 1e-9)} break
    }
    set low  [lindex $lengths $i]
    set high [lindex $lengths $i+1]
    set fraction [expr {log(double($l) / $low) / log(double($high) / $low)}]
    return [list $i [expr {max(0.0, min(1.0, $fraction))}]]
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

proc ::ranfet::lookup::between_log {a b t} {
    if {$a > 0 && $b > 0} {
        return [expr {exp((1.0 - $t) * log($a) + $t * log($b))}]
    }
    return [expr {(1.0 - $t) * $a + $t * $b}]
}

proc ::ranfet::lookup::between {a b t} {
    return [expr {(1.0 - $t) * $a + $t * $b}]
}

# Weighted sum over the stencil nodes of two lengths side by side.
# values: the flat lists of the nodes, 2 x width values each, one after
# another; weights: one per node.  The currents are summed in their
# logarithm, unless a node of the stencil is at or below zero, where
# they are summed as they are.
proc ::ranfet::lookup::combine {values weights width} {
    variable logarithmic
    set span [expr {2 * $width}]
    set sums {}
    for {set k 0} {$k < $span} {incr k} {
        set sum 0.0
        set i $k
        if {$k in $logarithmic} {
            foreach weight $weights {
                set value [lindex $values $i]
                if {$value <= 0} {
                    set sum {}
                    break
                }
                set sum [expr {$sum + $weight * log($value)}]
                incr i $span
            }
            if {$sum ne {}} {
                lappend sums [expr {exp($sum)}]
                continue
            }
            set sum 0.0
            set i $k
        }
        foreach weight $weights {
            set sum [expr {$sum + $weight * [lindex $values $i]}]
            incr i $span
        }
        lappend sums $sum
    }
    return $sums
}

# Between two lengths: the currents and conductances times L in their
# logarithm (where both are positive) against log(L), the capacitances
# linearly in L, and the rest against log(L).  A capacitance is an
# overlap and junction part plus a part that grows with L, which linear
# interpolation in L follows exactly; per unit gate length it was off by
# up to 2 % between the long lengths.
proc ::ranfet::lookup::across_lengths {low high l_low l_high t} {
    variable currents
    variable capacitances
    set l [expr {exp((1.0 - $t) * log($l_low) + $t * log($l_high))}]
    set t_linear [expr {($l - $l_low) / double($l_high - $l_low)}]
    set result {}
    dict for {quantity a} $low {
        set b [dict get $high $quantity]
        if {$quantity in $currents} {
            set value [expr {[between_log [expr {$a * $l_low}] [expr {$b * $l_high}] $t] / $l}]
        } elseif {$quantity in $capacitances} {
            set value [between $a $b $t_linear]
        } else {
            set value [between $a $b $t]
        }
        dict set result $quantity $value
    }
    return $result
}

# ----------------------------------------------------------------------------
# Point
# ----------------------------------------------------------------------------

# The kit must be the tables' kit, and the device one they hold
proc ::ranfet::lookup::check {kit device} {
    if {$kit ne $::ranfet::devices::kit} {
        error "lookup: kit '$kit' has no tables; the kit is $::ranfet::devices::kit"
    }
    ::ranfet::devices::check $device
}

# Every stored quantity of one finger of Wf at (L, VGS, VDS, VSB), for a
# PMOS (VSG, VSD, VBS), with the table nodes it came from.
proc ::ranfet::lookup::point {device corner l vgs vds vsb {kit sky130}} {
    variable lvt_least
    check $kit $device
    if {$device eq "pfet_01v8_lvt" && [string is double -strict $l] && $l < $lvt_least * (1 - 1e-9)} {
        error "lookup: pfet_01v8_lvt has no model bin below L = $lvt_least um (asked $l um); its lengths are $lvt_least to 4 um"
    }
    set handle [table $corner $device]
    set header [::ranfet::table::header_of $handle]
    set axes [dict get $header axes]
    set lengths [dict get $axes l]
    set quantities [dict get $header quantities]

    # Four nodes in VDS and VSB: with two, the lookup missed the 2 %
    # second simulation near the saturation knee and at VSB = 0.1 V.
    lassign [place_length $device $l $lengths] i_l t_l
    lassign [lmap name [::ranfet::devices::axis_names $device] {string toupper $name}] gate drain bulk
    set vgs_stencil [stencil_2 $gate $vgs [dict get $axes vgs]]
    set vds_stencil [stencil_4 $drain $vds [dict get $axes vds]]
    set vsb_stencil [stencil_4 $bulk $vsb [dict get $axes vsb]]

    # both lengths of every stencil node
    set width [llength $quantities]
    set nodes {}
    set weights {}
    foreach {i_vsb w_vsb} $vsb_stencil {
        foreach {i_vds w_vds} $vds_stencil {
            foreach {i_vgs w_vgs} $vgs_stencil {
                lappend nodes $i_vsb $i_vds $i_vgs $i_l
                lappend weights [expr {$w_vsb * $w_vds * $w_vgs}]
            }
        }
    }
    set sums [combine [::ranfet::table::nodes $handle $nodes 2] $weights $width]
    set at_low {}
    set at_high {}
    foreach quantity $quantities low [lrange $sums 0 $width-1] high [lrange $sums $width end] {
        dict set at_low $quantity $low
        dict set at_high $quantity $high
    }
    set result [across_lengths $at_low $at_high [lindex $lengths $i_l] \
        [lindex $lengths $i_l+1] $t_l]

    # nodes that carry weight: one where the point sits on a node
    set nodes {}
    if {$t_l < 1e-9} {
        dict set nodes l [lindex $lengths $i_l]
    } elseif {$t_l > 1 - 1e-9} {
        dict set nodes l [lindex $lengths $i_l+1]
    } else {
        dict set nodes l [lrange $lengths $i_l $i_l+1]
    }
    foreach {axis stencil} [list vgs $vgs_stencil vds $vds_stencil vsb $vsb_stencil] {
        lassign [dict get $axes $axis] first step
        dict set nodes $axis {}
        foreach {index weight} $stencil {
            if {abs($weight) > 1e-9} {
                dict lappend nodes $axis [format %.4g [expr {$first + $index * $step}]]
            }
        }
    }
    dict set result nodes $nodes
    return $result
}

# ----------------------------------------------------------------------------
# Slope factor, specific current and thresholds
# ----------------------------------------------------------------------------

# File of figures beside the table of a corner and device, read on
# first use: kind is thresholds or flicker.  It must name the table's
# device and corner and hold exactly the table's lengths.
proc ::ranfet::lookup::beside {kind corner device} {
    variable folder
    variable besides
    set key $kind/$corner/$device
    if {![info exists besides($key)]} {
        switch -- $kind {
            thresholds {set data [::ranfet::extract::read [set path [::ranfet::extract::path $folder $corner $device]]]}
            flicker    {set data [::ranfet::flicker::read_file [set path [::ranfet::flicker::path $folder $corner $device]]]}
            default    {error "lookup: no file of kind '$kind' stands beside a table"}
        }
        if {[catch {dict get $data corner name} name]} {
            set name "a corner without a name"
        }
        if {$name ne $corner || [dict get $data device] ne $device} {
            error "lookup: $path holds [dict get $data device] at $name, not $device at $corner"
        }
        set header [::ranfet::table::header_of [table $corner $device]]
        same_lengths $path [dict keys [dict get $data lengths]] [dict get $header axes l]
        set besides($key) $data
    }
    return $besides($key)
}

# The lengths of a file beside a table against the table's, as numbers
# within 1e-9 relative and in any order
proc ::ranfet::lookup::same_lengths {path lengths due} {
    set missing {}
    foreach l $due {
        if {![has_length $lengths $l]} {lappend missing $l}
    }
    set extra {}
    foreach l $lengths {
        if {![has_length $due $l]} {lappend extra $l}
    }
    if {[llength $missing] || [llength $extra] || [llength $lengths] != [llength $due]} {
        set parts {}
        if {[llength $missing]} {lappend parts "lacks L = [join $missing {, }] um"}
        if {[llength $extra]} {lappend parts "holds L = [join $extra {, }] um"}
        if {![llength $parts]} {lappend parts "holds a length twice"}
        error "lookup: $path [join $parts { and }], where its table holds L = [join $due {, }] um"
    }
}

proc ::ranfet::lookup::has_length {lengths l} {
    foreach length $lengths {
        if {abs($length - $l) <= 1e-9 * max(abs($length), abs($l))} {
            return 1
        }
    }
    return 0
}

# Extraction file of a corner and device
proc ::ranfet::lookup::thresholds {corner device} {
    return [beside thresholds $corner $device]
}

# n, IS per square, both thresholds and the peak of gm/ID at a length:
# IS in its logarithm against log(L), the rest linear in log(L).  The
# fit's errors between two lengths are the greater of theirs, and its
# node count the lesser, so that no error is made smaller than measured.
proc ::ranfet::lookup::extraction {device corner l} {
    set lengths [dict get [thresholds $corner $device] lengths]
    set nodes [lsort -real [dict keys $lengths]]
    lassign [place_length $device $l $nodes] i t
    set low  [dict get $lengths [lindex $nodes $i]]
    set high [dict get $lengths [lindex $nodes $i+1]]
    if {$t < 1e-9} {
        set high $low
    } elseif {$t > 1 - 1e-9} {
        set low $high
    }
    set result {}
    foreach field $::ranfet::extract::fields {
        set a [dict get $low $field]
        set b [dict get $high $field]
        switch -- $field {
            is                 {dict set result $field [between_log $a $b $t]}
            fit_rms - fit_worst {dict set result $field [expr {max($a, $b)}]}
            fit_nodes          {dict set result $field [expr {min($a, $b)}]}
            default            {dict set result $field [between $a $b $t]}
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Figures formed at lookup
# ----------------------------------------------------------------------------

# Figures of one finger of width w (um) and length l (um) from its
# stored quantities and its specific current per square: gm/ID (S/A),
# ID/W (A/um), Cgg/ID (F/A), gm/gds, fT (Hz) and IC
proc ::ranfet::lookup::form {values is l w} {
    foreach quantity {id gm gds cgg} {
        set $quantity [dict get $values $quantity]
    }
    if {$id <= 0 || $gds <= 0 || $cgg <= 0} {
        error "lookup: figures need ID, gds and Cgg above zero (ID $id A, gds $gds S, Cgg $cgg F)"
    }
    return [dict create \
        gm_id  [expr {$gm / $id}] \
        id_w   [expr {$id / $w}] \
        cgg_id [expr {$cgg / $id}] \
        gm_gds [expr {$gm / $gds}] \
        ft     [expr {$gm / (2.0 * acos(-1.0) * $cgg)}] \
        ic     [expr {$id / ($is * $w / $l)}]]
}

# Every stored quantity and every figure at a point, with the length's
# extraction under "extraction" and the table nodes under "nodes"
proc ::ranfet::lookup::figures {device corner l vgs vds vsb {kit sky130}} {
    set point [point $device $corner $l $vgs $vds $vsb $kit]
    set extraction [extraction $device $corner $l]
    set result [dict merge $point [form $point [dict get $extraction is] $l \
        $::ranfet::devices::finger_width]]
    dict set result extraction $extraction
    return $result
}

# ----------------------------------------------------------------------------
# Lookup by gm/ID
# ----------------------------------------------------------------------------

# VGS at which the point reaches gm/ID, and every figure there.  The
# solution on the strong-inversion side is taken: the VGS nodes are
# searched from the top down for the first cell that holds the target,
# and VGS is bisected in it.  A target outside the values over the VGS
# nodes is an error that gives the reachable range.
proc ::ranfet::lookup::at_gm_id {device corner l gm_id vds vsb {kit sky130}} {
    variable bisections
    check $kit $device
    if {![string is double -strict $gm_id] || $gm_id <= 0} {
        error "lookup: gm/ID must be a number above zero, not '$gm_id'"
    }
    set ratio {{device corner l vgs vds vsb kit} {
        set p [::ranfet::lookup::point $device $corner $l $vgs $vds $vsb $kit]
        expr {[dict get $p gm] / [dict get $p id]}
    }}
    set header [::ranfet::table::header_of [table $corner $device]]
    set nodes [::ranfet::devices::series {*}[dict get $header axes vgs]]
    set ratios {}
    foreach v $nodes {
        lappend ratios [apply $ratio $device $corner $l $v $vds $vsb $kit]
    }
    set top [expr {[llength $nodes] - 1}]
    set found -1
    for {set k $top} {$k > 0} {incr k -1} {
        if {[lindex $ratios $k] <= $gm_id && [lindex $ratios $k-1] >= $gm_id} {
            set found $k
            break
        }
    }
    if {$found < 0} {
        set most [tcl::mathfunc::max {*}$ratios]
        set least [lindex $ratios end]

        # Every gm/ID from the last node's to the greatest is met in a
        # cell.  The ends are rounded inwards at the printed digits, so
        # that each printed end is solved when it is asked.
        set inward {{value digits up} {
            set text [format %.${digits}g $value]
            while {$up ? $text < $value : $text > $value} {
                set unit [expr {10.0 ** (floor(log10(abs($value))) - $digits + 1)}]
                set text [format %.${digits}g [expr {$up ? $text + $unit : $text - $unit}]]
            }
            return $text
        }}
        for {set digits 4} {$digits < 15} {incr digits} {
            set from [apply $inward $least $digits 1]
            set to   [apply $inward $most $digits 0]
            if {$from <= $to} break
        }
        lassign [lmap name [::ranfet::devices::axis_names $device] {string toupper $name}] gate drain bulk
        error [format "lookup: gm/ID %g S/A is out of reach of %s at %s, L %g um, %s %g V, %s %g V; the reachable range is %s to %s S/A (%s %g to %g V)" \
            $gm_id $device $corner $l $drain $vds $bulk $vsb $from $to $gate [lindex $nodes end] [lindex $nodes 0]]
    }

    # gm/ID falls with VGS in the cell
    set low  [lindex $nodes $found-1]
    set high [lindex $nodes $found]
    if {[lindex $ratios $found] == $gm_id} {
        set low $high
    } elseif {[lindex $ratios $found-1] == $gm_id} {
        set high $low
    }
    for {set i 0} {$i < $bisections && $high - $low > 1e-9} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[apply $ratio $device $corner $l $middle $vds $vsb $kit] > $gm_id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vgs [expr {($low + $high) / 2.0}]
    set result [figures $device $corner $l $vgs $vds $vsb $kit]
    dict set result vgs $vgs
    return $result
}

# ----------------------------------------------------------------------------
# Flicker corners
# ----------------------------------------------------------------------------

# Flicker entry of a table length and one gm/ID of the run's list (see
# ::ranfet::flicker::path); other lengths and gm/ID values are refused
proc ::ranfet::lookup::flicker {device corner l gm_id} {
    set data [beside flicker $corner $device]
    set found {}
    dict for {length entries} [dict get $data lengths] {
        if {[string is double -strict $l] && abs($length - $l) < 1e-9} {
            set found $entries
        }
    }
    if {$found eq {}} {
        error "lookup: flicker corners of $device stand at its table lengths only ([join [dict keys [dict get $data lengths]] {, }] um), not at $l um"
    }
    set targets [dict get $data gm_id]
    if {$gm_id ni $targets} {
        error "lookup: flicker corners stand at gm/ID [join $targets {, }] S/A only, not at $gm_id"
    }
    return [dict get $found $gm_id]
}

# ----------------------------------------------------------------------------
# Model bins of the kit
# ----------------------------------------------------------------------------

# Text of a kit file, read once
proc ::ranfet::lookup::kit_text {path} {
    variable kit_files
    if {![info exists kit_files($path)]} {
        if {![file readable $path]} {
            error "lookup: the kit file $path is missing; set PDK_ROOT to the folder that holds sky130A"
        }
        set chan [open $path r]
        set kit_files($path) [read $chan]
        close $chan
    }
    return $kit_files($path)
}

# Lines of the subcircuit name, continuations joined, as {path lines},
# from the file at path (its .lib section if one is named) and the
# files it includes, in order; empty where none holds it.  visited holds
# the files and sections on the way there.
proc ::ranfet::lookup::find_subckt {path section name {visited {}}} {
    set path [file normalize $path]
    if {[list $path $section] in $visited} {
        error "lookup: the kit file $path includes itself[expr {$section eq "" ? "" : " (section $section)"}]"
    }
    lappend visited [list $path $section]
    set text [kit_text $path]
    if {$section ne ""} {
        set text [block $text "^\\.lib\\s+[quoted $section]\\s*$" {^\.endl\M}]
        if {$text eq ""} {
            error "lookup: the kit file $path has no section '$section'"
        }
    }
    set folder [file dirname $path]
    foreach line [regexp -all -inline -line -nocase {^\.(?:include|inc|lib|subckt)\s.*$} $text] {
        set words [string map {\" {}} [regexp -all -inline {\S+} $line]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $name]} {
                return [list $path [subckt_lines $text $name]]
            }
            continue
        }
        if {$keyword eq ".lib" && [llength $words] != 3} continue
        set found [find_subckt [file join $folder [lindex $words 1]] \
            [expr {$keyword eq ".lib" ? [lindex $words 2] : ""}] $name $visited]
        if {[llength $found]} {
            return $found
        }
    }
    return {}
}

# Lines of a text from the first line that matches start to the next
# line that matches end, both taken in; empty where start matches none
proc ::ranfet::lookup::block {text start end} {
    if {![regexp -nocase -line -indices $start $text from]} {
        return ""
    }
    set first [lindex $from 0]
    if {![regexp -nocase -line -indices -start [lindex $from 1] $end $text to]} {
        return [string range $text $first end]
    }
    return [string range $text $first [lindex $to 1]]
}

# A name with the characters that a regular expression reads escaped
proc ::ranfet::lookup::quoted {name} {
    regsub -all {[][\\.*+?(){}^$|]} $name {\\&}
}

# Lines of a subcircuit in a text, comments left out and continuation
# lines joined to the line they continue
proc ::ranfet::lookup::subckt_lines {text name} {
    set lines {}
    foreach line [split [block $text "^\\.subckt\\s+[quoted $name]\\s" {^\.ends\M}] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Model bins of a device at a corner, read from the model library and
# process of the device's table
proc ::ranfet::lookup::model_bins {corner device} {
    variable besides
    set key bins/$corner/$device
    if {![info exists besides($key)]} {
        set header [::ranfet::table::header_of [table $corner $device]]
        set besides($key) [kit_bins [file join [::ranfet::deck::pdk_root] [dict get $header library]] \
            [dict get $header corner process] $device]
    }
    return $besides($key)
}

# Model bins of a device in a section of a model library, in the order
# the kit defines them: a list of {number N lmin L lmax L wmin W wmax W}
# in um
proc ::ranfet::lookup::kit_bins {library process device} {
    set subckt sky130_fd_pr__$device
    set found [find_subckt $library $process $subckt]
    if {![llength $found]} {
        error "lookup: no subcircuit $subckt in $library, section $process, or the files it includes"
    }
    lassign $found path lines

    # the instance's model name, then its numbered cards
    set model {}
    foreach line $lines {
        if {[string match -nocase m* $line]} {
            set model [lindex [regexp -all -inline {\S+} $line] 5]
            break
        }
    }
    set bins {}
    foreach line $lines {
        if {![regexp -nocase {^\.model\s+(\S+)\.([0-9]+)\s} $line -> base number]
                || ![string equal -nocase $base $model]} continue
        set bin [dict create number $number]
        foreach bound {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$bound\\s*=\\s*(\[^\\s\]+)" $line -> value]
                    || ![::ranfet::fit::is_number $value]} {
                error "lookup: model card $model.$number of $path has no number for $bound"
            }
            dict set bin $bound [expr {[scan $value %g] * 1e6}]
        }
        lappend bins $bin
    }
    if {![llength $bins]} {
        error "lookup: $subckt in $path has no model bins of its model '$model'"
    }
    return $bins
}

# Whether a size (um) lies in a bin's range, a bound within the margin
# counted in
proc ::ranfet::lookup::in_bin {value least most} {
    variable bin_margin
    expr {abs($value - $least) < $bin_margin || abs($value - $most) < $bin_margin
        || ($least < $value && $value < $most)}
}

# The bin ngspice takes for a finger of width w and length l (um)
proc ::ranfet::lookup::model_bin {bins l w} {
    set chosen {}
    foreach bin $bins {
        if {[in_bin $l [dict get $bin lmin] [dict get $bin lmax]]
                && [in_bin $w [dict get $bin wmin] [dict get $bin wmax]]} {
            set chosen $bin
        }
    }
    if {$chosen eq {}} {
        error "lookup: no model bin of the kit holds L = $l um, W = $w um"
    }
    return $chosen
}

# Note on the model bins of the table lengths around an L between two
# of them; empty at a table length or outside the table lengths
proc ::ranfet::lookup::bins_note {device corner l} {
    set lengths [::ranfet::devices::lengths $device]
    if {$l <= [lindex $lengths 0] * (1 + 1e-9) || $l >= [lindex $lengths end] * (1 - 1e-9)
            || [has_length $lengths $l]} {
        return ""
    }
    for {set i 0} {[lindex $lengths $i+1] < $l} {incr i} {}
    set low  [lindex $lengths $i]
    set high [lindex $lengths $i+1]
    set w $::ranfet::devices::finger_width
    set bins [model_bins $corner $device]
    set at_low  [model_bin $bins $low $w]
    set at_high [model_bin $bins $high $w]
    set range {{bin} {format "%g to %g um" [dict get $bin lmin] [dict get $bin lmax]}}
    set text [format "L %g um lies between the table lengths %g and %g um" $l $low $high]
    if {[dict get $at_low number] == [dict get $at_high number]} {
        return [format "%s, which both fall in model bin %s of the kit (L %s at W = %g um)" \
            $text [dict get $at_low number] [apply $range $at_low] $w]
    }

    # bins apart: distinct L ranges that hold W, counted from one to the other
    set starts {}
    foreach bin $bins {
        if {[in_bin $w [dict get $bin wmin] [dict get $bin wmax]]
                && [dict get $bin lmin] ni $starts} {
            lappend starts [dict get $bin lmin]
        }
    }
    set starts [lsort -real $starts]
    set apart [expr {[lsearch -exact $starts [dict get $at_high lmin]] - [lsearch -exact $starts [dict get $at_low lmin]]}]
    set named [format "model bins %s and %s of the kit" [dict get $at_low number] [dict get $at_high number]]
    set named [expr {$apart == 1 ? "the neighbouring $named" : "$named, $apart bins apart in L"}]
    return [format "%s, which fall in %s (L %s and %s at W = %g um)" \
        $text $named [apply $range $at_low] [apply $range $at_high] $w]
}
