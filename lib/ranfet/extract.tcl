# ----------------------------------------------------------------------------
# extract.tcl    slope factor, specific current and thresholds
# ----------------------------------------------------------------------------

#   set weak [::ranfet::extract::specific $vgs $id $gm [::ranfet::extract::ut 27] 2.0]
#   dict get $weak n                ;# 1.31
#   dict get $weak fit_rms          ;# % of gm/ID, EKV fit over the window
#   set strong [::ranfet::extract::max_gm $vgs $id 0.05]
#   dict get $strong vt_gm          ;# V

package provide ranfet::extract 1.0
package require ranfet::devices
package require ranfet::fit
package require ranfet::table

namespace eval ::ranfet::extract {
    variable magic  ranfet-thresholds
    variable format 2

    # Boltzmann constant over the elementary charge (V/K)
    variable k_over_q 8.617333262e-5

    # gm n UT / ID of the EKV interpolation at IC = 4, 2 / (1 + sqrt(17))
    variable ratio_4 [expr {2.0 / (1.0 + sqrt(17.0))}]

    # EKV fit: window of drain current per square (A), least node count,
    # range of n, search range of IS per square (A, four decades), the
    # steps of its coarse grid, and the count and steps of the finer
    # grids across the two cells beside the best node before (0.02,
    # 0.001 and 0.00005 decade)
    variable window       {100e-12 10e-6}
    variable least_nodes  20
    variable search_n     {1.0 3.0}
    variable search_is    {1e-8 1e-4}
    variable coarse_steps 200
    variable refinements  2
    variable fine_steps   40

    # values of one length in the file
    variable fields {n is fit_rms fit_worst fit_nodes vt_cc vt_gm gm_id_peak vgs_peak vgs_gm_max ic_4}
    variable required {kit device corner library ngspice finger curve vds_half vds_linear ut fit_window lengths}
}

# Thermal voltage at a temperature in C
proc ::ranfet::extract::ut {temp} {
    variable k_over_q
    return [expr {$k_over_q * ($temp + 273.15)}]
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

# A curve is equal lists of three points or more: VGS rising, ID above
# zero, and gm where the caller gives it
proc ::ranfet::extract::check_curve {vgs id gm what} {
    set count [llength $vgs]
    set names [expr {$gm eq "" ? "VGS and ID" : "VGS, ID and gm"}]
    if {$count < 3 || [llength $id] != $count || ($gm ne "" && [llength $gm] != $count)} {
        error "$what: a curve needs equal lists of $names of three points or more"
    }
    set previous {}
    foreach v $vgs i $id g $gm {
        set values [list $v $i]
        if {$gm ne ""} {lappend values $g}
        foreach value $values {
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

# Log error of gm/ID against the EKV interpolation, gm n UT / ID =
# (sqrt(1 + 4 IC) - 1) / (2 IC), taken as 2 / (1 + sqrt(1 + 4 IC)) to
# keep its digits at small IC, at one specific current per square: the nodes' currents per square and their
# ln(gm/ID UT) in, {sum of squares, ln n, worst} out.  For a given IS
# the best ln n is the mean log residual with its sign turned, which is
# exact, so only IS is searched.
proc ::ranfet::extract::ekv_cost {currents logs is} {
    set sum 0.0
    set residuals {}
    foreach j $currents g $logs {
        set a [expr {$g - log(2.0 / (1.0 + sqrt(1.0 + 4.0 * $j / $is)))}]
        lappend residuals $a
        set sum [expr {$sum + $a}]
    }
    set ln_n [expr {-$sum / [llength $residuals]}]
    set cost 0.0
    set worst 0.0
    foreach a $residuals {
        set r [expr {$a + $ln_n}]
        set cost [expr {$cost + $r * $r}]
        if {abs($r) > $worst} {set worst [expr {abs($r)}]}
    }
    return [list $cost $ln_n $worst]
}

# Slope factor and specific current of one curve at VDS = VDD/2, fitted
# together to the EKV interpolation on every node whose drain current
# per square (ID / squares, squares = W/L) lies in the window.  The fit
# minimises the rms of ln(measured / modelled gm/ID) over a coarse grid
# of log(IS), then finer grids around its best point; n is solved
# exactly at each IS.  Returns n, IS per square, the rms and worst log
# error in percent and the node count.
proc ::ranfet::extract::fit {vgs id gm ut squares what} {
    variable window
    variable least_nodes
    variable search_n
    variable search_is
    variable coarse_steps
    variable fine_steps
    variable refinements
    lassign $window low high
    set first_current [expr {[lindex $id 0] / $squares}]
    set last_current [expr {[lindex $id end] / $squares}]
    if {$first_current >= $low || $last_current <= $high} {
        error [format "%s: the curve spans %.3g to %.3g A per square, which does not cover the fit window %g to %g A" \
            $what $first_current $last_current $low $high]
    }
    set currents {}
    set logs {}
    foreach v $vgs i $id g $gm {
        set j [expr {$i / $squares}]
        if {$j < $low || $j > $high} continue
        if {$g <= 0} {
            error [format "%s: gm is %g S at VGS %g V, inside the fit window" $what $g $v]
        }
        lappend currents $j
        lappend logs [expr {log($g / $i * $ut)}]
    }
    set count [llength $currents]
    if {$count < $least_nodes} {
        error [format "%s: %d nodes between %g and %g A per square, where the fit needs %d" \
            $what $count $low $high $least_nodes]
    }

    # A coarse grid over the search range, then finer grids, each across
    # the two cells beside the best node of the grid before
    lassign $search_is is_low is_high
    set first [expr {log($is_low)}]
    set step [expr {(log($is_high) - $first) / $coarse_steps}]
    set steps $coarse_steps
    for {set pass 0} {$pass <= $refinements} {incr pass} {
        set best {}
        for {set k 0} {$k <= $steps} {incr k} {
            set x [expr {$first + $step * $k}]
            lassign [ekv_cost $currents $logs [expr {exp($x)}]] cost ln_n worst
            if {$best eq {} || $cost < [lindex $best 0]} {
                set best [list $cost $x $ln_n $worst $k]
            }
        }
        set k [lindex $best 4]
        if {$pass == 0 && ($k == 0 || $k == $steps)} {
            error [format "%s: the best IS lies at the edge of the search, %g to %g A per square" \
                $what $is_low $is_high]
        }
        set first [expr {[lindex $best 1] - $step}]
        set step [expr {2.0 * $step / $fine_steps}]
        set steps $fine_steps
    }
    lassign $best cost x ln_n worst
    set n [expr {exp($ln_n)}]
    lassign $search_n n_low n_high
    if {$n < $n_low || $n > $n_high} {
        error [format "%s: the fitted n, %.4g, lies outside %g to %g" $what $n $n_low $n_high]
    }
    return [dict create n $n is [expr {exp($x)}] rms [expr {100.0 * sqrt($cost / $count)}] \
        worst [expr {100.0 * $worst}] nodes $count]
}

# Slope factor, specific current and constant-current threshold of one
# curve at VDS = VDD/2 with squares = W/L: n and IS from the fit, VT(IS)
# where ID = IS W/L, with VGS and ln(ID) linear between nodes, and the
# peak of gm/ID inside the fit window.  IS is the drain current of the
# curve's own W/L.
proc ::ranfet::extract::specific {vgs id gm ut {squares 1.0} {what curve}} {
    variable ratio_4
    check_curve $vgs $id $gm $what
    set fitted [fit $vgs $id $gm $ut $squares $what]
    set is [expr {[dict get $fitted is] * $squares}]
    set n [dict get $fitted n]

    set peak_index [window_peak $id $gm $squares]
    set peak [expr {[lindex $gm $peak_index] / [lindex $id $peak_index]}]

    # VT(IS), and the current at the gm/ID of IC = 4 of the fitted curve,
    # which is 4 IS on an EKV curve
    set vt_cc [at_current $vgs $id $is $what]
    set ratios [lmap i $id g $gm {expr {double($g) / $i}}]
    set target [expr {$ratio_4 / ($n * $ut)}]
    set four [crossing $vgs $id $ratios $peak_index $target $what "IC = 4"]
    return [dict create n $n is $is vt_cc $vt_cc \
        fit_rms [dict get $fitted rms] fit_worst [dict get $fitted worst] \
        fit_nodes [dict get $fitted nodes] \
        gm_id_peak $peak vgs_peak [lindex $vgs $peak_index] \
        ic_4 [expr {[lindex $four 1] / $is}]]
}

# Index of the largest gm/ID among the nodes inside the fit window; the
# first of equal values is taken
proc ::ranfet::extract::window_peak {id gm squares} {
    variable window
    lassign $window low high
    set best -1
    set k 0
    foreach i $id g $gm {
        set j [expr {$i / $squares}]
        if {$j >= $low && $j <= $high} {
            set ratio [expr {double($g) / $i}]
            if {$best < 0 || $ratio > $most} {
                set best $k
                set most $ratio
            }
        }
        incr k
    }
    if {$best < 0} {
        error "the curve has no node inside the fit window"
    }
    return $best
}

# VGS at which ID first reaches current, with VGS and ln(ID) linear
# between nodes
proc ::ranfet::extract::at_current {vgs id current what} {
    set count [llength $id]
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $id $k] >= $current} break
    }
    if {$k == 0 || $k == $count} {
        error [format "%s: ID does not cross %g A between VGS %g and %g V" \
            $what $current [lindex $vgs 0] [lindex $vgs end]]
    }
    set a [expr {log([lindex $id $k-1])}]
    set b [expr {log([lindex $id $k])}]
    set t [expr {(log($current) - $a) / ($b - $a)}]
    return [expr {[lindex $vgs $k-1] + $t * ([lindex $vgs $k] - [lindex $vgs $k-1])}]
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
# the tangent to ID(VGS) at the node of largest gm, less VDS/2.  ID is
# the drain current, which is the current through the drain terminal
# but for the junction currents, and gm at an inner node is its central
# difference quotient over VGS, so that the tangent touches the curve
# that the terminals see, series source and drain resistance included
# (the model's own gm leaves them out).  The intercept is stationary at
# the maximum, so the node is close enough.
proc ::ranfet::extract::max_gm {vgs id vds {what curve}} {
    check_curve $vgs $id {} $what
    set last [expr {[llength $id] - 2}]
    set best 1
    set best_slope {}
    for {set k 1} {$k <= $last} {incr k} {
        set slope [expr {([lindex $id $k+1] - [lindex $id $k-1]) \
            / double([lindex $vgs $k+1] - [lindex $vgs $k-1])}]
        if {$best_slope eq {} || $slope > $best_slope} {
            set best $k
            set best_slope $slope
        }
    }
    if {$best == 1 || $best == $last} {
        error "$what: gm is largest at the end of the curve, VGS [lindex $vgs $best] V; no maximum in the curve"
    }
    set v [lindex $vgs $best]
    set vt [expr {$v - double([lindex $id $best]) / $best_slope - $vds / 2.0}]
    return [dict create vt_gm $vt vgs_gm_max $v gm_max $best_slope]
}

# Every figure of one length: IS per square (IS L / W) with the
# finger width w and the length l in um; half is the VDD/2 curve {VGS
# ID gm}, linear the small-VDS curve {VGS ID}
proc ::ranfet::extract::length {l w ut vds_linear half linear what} {
    set weak [specific {*}$half $ut [expr {double($w) / $l}] "$what, VDS = VDD/2"]
    set strong [max_gm {*}$linear $vds_linear "$what, VDS = $vds_linear V"]
    set result [dict create n [dict get $weak n] \
        is [expr {[dict get $weak is] * $l / $w}] \
        fit_rms [dict get $weak fit_rms] fit_worst [dict get $weak fit_worst] \
        fit_nodes [dict get $weak fit_nodes] \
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
        ut         [ut [dict get $corner temp]] \
        fit_window $::ranfet::extract::window]
}

# A file of figures by length: a first line "<kind> 2", the header's
# keys, "lengths" with a dict of figures by L, and the trailer of a
# table.  Written under a temporary name and renamed, like a table.
proc ::ranfet::extract::write_file {path kind header lengths} {
    variable format
    set lines [list "$kind $format"]
    dict for {key value} $header {
        lappend lines [list $key $value]
    }
    lappend lines "lengths \{"
    dict for {l values} $lengths {
        lappend lines "    [list $l $values]"
    }
    lappend lines "\}"
    set bytes [encoding convertto utf-8 "[join $lines \n]\n"]

    file mkdir [file dirname $path]
    set chan [open $path.part wb]
    puts -nonewline $chan $bytes[::ranfet::table::trailer [zlib crc32 $bytes]]
    close $chan
    file rename -force -- $path.part $path
}

# Such a file as a dict, with the header's keys and at least one length
# whose figures form a dict.  The kind and format are checked first, so
# that a file of another kind is named as such, then the trailer.
proc ::ranfet::extract::read_file {path kind what} {
    variable required
    variable format
    if {![file readable $path]} {
        ::ranfet::table::damaged $what $path "file missing or unreadable"
    }
    set chan [open $path rb]
    set bytes [::read $chan]
    close $chan
    set first [string range $bytes 0 [string first \n $bytes]-1]
    if {![regexp "^$kind (\\d+)\$" $first -> number]} {
        ::ranfet::table::damaged $what $path "not a Ranfet $what file (first line '[string range $first 0 40]')"
    }
    if {$number ne $format} {
        ::ranfet::table::damaged $what $path "format $number is not format $format"
    }
    set cut [string last \n $bytes end-1]
    set tail [string range $bytes $cut+1 end]
    set body [string range $bytes 0 $cut]
    ::ranfet::table::check $what $path [zlib crc32 $body] $tail

    set text [encoding convertfrom utf-8 [string range $body [string length $first]+1 end]]
    if {[catch {dict size $text}]} {
        ::ranfet::table::damaged $what $path "the body is not a Tcl dict"
    }
    foreach key $required {
        if {![dict exists $text $key]} {
            ::ranfet::table::damaged $what $path "no '$key'"
        }
    }
    if {[catch {dict size [dict get $text lengths]}] || ![dict size [dict get $text lengths]]} {
        ::ranfet::table::damaged $what $path "the lengths are garbled or empty"
    }
    dict for {l values} [dict get $text lengths] {
        if {![::ranfet::fit::is_number $l] || [catch {dict size $values}]} {
            ::ranfet::table::damaged $what $path "length '$l' is garbled"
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
                ::ranfet::table::damaged thresholds $path "length $l has no number for '$field'"
            }
        }
    }
    return $text
}
