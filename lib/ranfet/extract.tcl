# ----------------------------------------------------------------------------
# extract.tcl    slope factor, specific current and thresholds
# ----------------------------------------------------------------------------

#   set weak [::ranfet::extract::specific $vgs $id $gm [::ranfet::extract::ut 27]]
#   dict get $weak n                ;# 1.31
#   set strong [::ranfet::extract::max_gm $vgs $id $gm 0.05]
#   dict get $strong vt_gm          ;# V

package provide ranfet::extract 1.0
package require ranfet::devices
package require ranfet::fit

namespace eval ::ranfet::extract {
    variable magic ranfet-thresholds

    # Boltzmann constant over the elementary charge (V/K)
    variable k_over_q 8.617333262e-5

    # gm/ID at IC = 1 over its weak-inversion peak, (sqrt(5) - 1)/2
    variable ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]

    # the same at IC = 4, 2 / (1 + sqrt(17))
    variable ratio_4 [expr {2.0 / (1.0 + sqrt(17.0))}]

    # A peak at the lowest VGS of a curve is taken only where gm/ID has
    # fallen by less than this fraction 0.1 V higher; otherwise the true
    # peak lies below the curve.
    variable plateau_span 0.1
    variable plateau_drop 0.001

    # values of one length in the file
    variable fields {n is vt_cc vt_gm gm_id_peak vgs_peak vgs_gm_max ic_4}
    variable required {kit device corner library ngspice finger curve vds_half vds_linear ut lengths}
}

# Thermal voltage at a temperature in C
proc ::ranfet::extract::ut {temp} {
    variable k_over_q
    return [expr {$k_over_q * ($temp + 273.15)}]
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

# A curve is three equal lists: VGS rising, ID above zero, gm
proc ::ranfet::extract::check_curve {vgs id gm what} {
    set count [llength $vgs]
    if {$count < 3 || [llength $id] != $count || [llength $gm] != $count} {
        error "$what: a curve needs equal lists of VGS, ID and gm of three points or more"
    }
    set previous {}
    foreach v $vgs i $id g $gm {
        foreach value [list $v $i $g] {
            if {![::ranfet::fit::is_number $value]} {
                error "$what: '$value' is not a number"
            }
        }
        if {$previous ne {} && $v <= $previous} {
            error "$what: VGS does not rise at $v V"
        }
        if {$i <= 0} {
            error "$what: ID is $i A at VGS $v V; it must be above zero"
        }
        set previous $v
    }
}

# Slope factor, specific current and constant-current threshold of one
# curve at VDS = VDD/2: n from the peak of gm/ID, IS where gm/ID has
# fallen to (sqrt(5) - 1)/2 of it (IC = 1), with VGS and ln(ID) linear
# between nodes.  IS is the drain current of the curve's own W/L.
proc ::ranfet::extract::specific {vgs id gm ut {what curve}} {
    variable ratio
    variable ratio_4
    variable plateau_span
    variable plateau_drop
    check_curve $vgs $id $gm $what
    set ratios [lmap i $id g $gm {expr {double($g) / $i}}]

    # peak of gm/ID
    set peak_index 0
    set k 0
    foreach r $ratios {
        if {$r > [lindex $ratios $peak_index]} {set peak_index $k}
        incr k
    }
    set peak [lindex $ratios $peak_index]
    if {$peak <= 0} {
        error "$what: gm/ID is nowhere above zero"
    }
    if {$peak_index == [llength $ratios] - 1} {
        error "$what: gm/ID still rises at the highest VGS, [lindex $vgs end] V; no peak in the curve"
    }
    if {$peak_index == 0} {
        set above [expr {[lindex $vgs 0] + $plateau_span}]
        set j 0
        while {$j < [llength $vgs] - 1 && [lindex $vgs $j] < $above - 1e-9} {incr j}
        set drop [expr {1.0 - [lindex $ratios $j] / $peak}]
        if {$drop >= $plateau_drop} {
            error [format "%s: gm/ID still rises at the lowest VGS, %g V (%.3g %% higher than at %g V); the weak-inversion peak lies below the curve" \
                $what [lindex $vgs 0] [expr {100.0 * $drop}] [lindex $vgs $j]]
        }
    }

    # IS at IC = 1, and the drain current at the gm/ID of IC = 4, which
    # is 4 IS on an EKV curve
    set one [crossing $vgs $id $ratios $peak_index [expr {$ratio * $peak}] $what "IC = 1"]
    set four [crossing $vgs $id $ratios $peak_index [expr {$ratio_4 * $peak}] $what "IC = 4"]
    set is [lindex $one 1]
    return [dict create n [expr {1.0 / ($ut * $peak)}] is $is vt_cc [lindex $one 0] \
        gm_id_peak $peak vgs_peak [lindex $vgs $peak_index] \
        ic_4 [expr {[lindex $four 1] / $is}]]
}

# VGS and ID where gm/ID first falls to target above the peak, with
# VGS and ln(ID) linear between nodes
proc ::ranfet::extract::crossing {vgs id ratios start target what name} {
    set count [llength $ratios]
    for {set k [expr {$start + 1}]} {$k < $count} {incr k} {
        if {[lindex $ratios $k] <= $target} break
    }
    if {$k == $count} {
        error [format "%s: gm/ID never falls to %.4g S/A (%s) up to VGS %g V" \
            $what $target $name [lindex $vgs end]]
    }
    set r0 [lindex $ratios $k-1]
    set r1 [lindex $ratios $k]
    set t [expr {($r0 - $target) / ($r0 - $r1)}]
    set v [expr {[lindex $vgs $k-1] + $t * ([lindex $vgs $k] - [lindex $vgs $k-1])}]
    set i [expr {exp((1.0 - $t) * log([lindex $id $k-1]) + $t * log([lindex $id $k]))}]
    return [list $v $i]
}

# Maximum-gm threshold of one curve at a small VDS: the VGS intercept of
# the tangent to ID(VGS) at the node of largest gm, less VDS/2.  The
# intercept is stationary at the maximum, so the node is close enough.
proc ::ranfet::extract::max_gm {vgs id gm vds {what curve}} {
    check_curve $vgs $id $gm $what
    set best 0
    set k 0
    foreach g $gm {
        if {$g > [lindex $gm $best]} {set best $k}
        incr k
    }
    if {$best == 0 || $best == [llength $gm] - 1} {
        error "$what: gm is largest at the end of the curve, VGS [lindex $vgs $best] V; no maximum in the curve"
    }
    set v [lindex $vgs $best]
    set vt [expr {$v - double([lindex $id $best]) / [lindex $gm $best] - $vds / 2.0}]
    return [dict create vt_gm $vt vgs_gm_max $v gm_max [lindex $gm $best]]
}

# Every figure of one length: IS per square (IS L / W) with the
# finger width w and the length l in um
proc ::ranfet::extract::length {l w ut vds_linear half linear what} {
    set weak [specific {*}$half $ut "$what, VDS = VDD/2"]
    set strong [max_gm {*}$linear $vds_linear "$what, VDS = $vds_linear V"]
    set result [dict create n [dict get $weak n] \
        is [expr {[dict get $weak is] * $l / $w}] \
        vt_cc [dict get $weak vt_cc] vt_gm [dict get $strong vt_gm] \
        gm_id_peak [dict get $weak gm_id_peak] vgs_peak [dict get $weak vgs_peak] \
        vgs_gm_max [dict get $strong vgs_gm_max] ic_4 [dict get $weak ic_4]]
    return $result
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::ranfet::extract::path {folder corner device} {
    return [file join $folder $corner $device.thresholds]
}

# Header of a device's file, the same facts as its table's header
proc ::ranfet::extract::header {device corner ngspice} {
    return [dict create \
        kit        $::ranfet::devices::kit \
        device     $device \
        corner     $corner \
        library    $::ranfet::devices::library \
        ngspice    $ngspice \
        finger     [::ranfet::devices::finger] \
        curve      $::ranfet::devices::curve \
        vds_half   [::ranfet::devices::vds_half $corner] \
        vds_linear $::ranfet::devices::vds_linear \
        ut         [ut [dict get $corner temp]]]
}

# A file of figures by length: a first line "<kind> 1", the header's
# keys, and "lengths" with a dict of figures by L.  Written under a
# temporary name and renamed, like a table.
proc ::ranfet::extract::write_file {path kind header lengths} {
    file mkdir [file dirname $path]
    set chan [open $path.part w]
    puts $chan "$kind 1"
    dict for {key value} $header {
        puts $chan [list $key $value]
    }
    puts $chan "lengths \{"
    dict for {l values} $lengths {
        puts $chan "    [list $l $values]"
    }
    puts $chan "\}"
    close $chan
    file rename -force -- $path.part $path
}

# Such a file as a dict, with the header's keys and at least one length
# whose figures form a dict
proc ::ranfet::extract::read_file {path kind what} {
    variable required
    if {![file readable $path]} {
        error "$what $path: file missing or unreadable"
    }
    set chan [open $path r]
    set first [gets $chan]
    set text [::read $chan]
    close $chan
    if {$first ne "$kind 1"} {
        error "$what $path: not a Ranfet $what file (first line '[string range $first 0 40]')"
    }
    if {[catch {dict size $text}]} {
        error "$what $path: the body is not a Tcl dict"
    }
    foreach key $required {
        if {![dict exists $text $key]} {
            error "$what $path: no '$key'"
        }
    }
    if {[catch {dict size [dict get $text lengths]}] || ![dict size [dict get $text lengths]]} {
        error "$what $path: the lengths are garbled or empty"
    }
    dict for {l values} [dict get $text lengths] {
        if {![::ranfet::fit::is_number $l] || [catch {dict size $values}]} {
            error "$what $path: length '$l' is garbled"
        }
    }
    return $text
}

proc ::ranfet::extract::write {path header lengths} {
    variable magic
    write_file $path $magic $header $lengths
}

# The thresholds file as a dict; every length must hold every field as
# a number
proc ::ranfet::extract::read {path} {
    variable magic
    variable fields
    set text [read_file $path $magic thresholds]
    dict for {l values} [dict get $text lengths] {
        foreach field $fields {
            if {![dict exists $values $field] || ![::ranfet::fit::is_number [dict get $values $field]]} {
                error "thresholds $path: length $l has no number for '$field'"
            }
        }
    }
    return $text
}
