# ----------------------------------------------------------------------------
# ftcheck.tcl    fT from h21 of an ac sweep against the tables
# ----------------------------------------------------------------------------

#   set found [::ranfet::ftcheck::pick $freqs $h21]     ;# h21: {re im} a frequency
#   dict get $found ft
#   set results [::ranfet::ftcheck::run $corner [::ranfet::ftcheck::grid $corner] build/runs/ft]

package provide ranfet::ftcheck 1.0
package require ranfet::devices
package require ranfet::deck
package require ranfet::direct
package require ranfet::lookup
package require ranfet::fit

namespace eval ::ranfet::ftcheck {
    # |h21| must fall within this many dB/dec of -20 dB/dec at f0; slopes
    # closer than tie to each other count as equal
    variable window 0.5
    variable tie    1e-6

    # ac sweep: points a decade, first and last frequency (Hz)
    variable band {10 1e4 1e12}

    # grid of the check: gm/ID (S/A) and the lengths of each device (um)
    variable gm_ids {5 10 15}
    variable lengths {
        nfet_01v8     {0.15 0.5 2}
        pfet_01v8     {0.15 0.5 2}
        pfet_01v8_lvt {0.35 0.5 2}
    }
}

# ----------------------------------------------------------------------------
# f0 and the worst point
# ----------------------------------------------------------------------------

# fT of one h21 sweep.  freqs rise; h21 holds a {re im} pair a
# frequency.  The slope of |h21| from each point to the next is taken in
# dB/dec; f0 is the point whose slope lies nearest -20 dB/dec, within
# the window, with |h21| above 1 at both ends (the lower frequency wins
# where slopes differ by less than tie), and fT = -imag(h21) f0.
proc ::ranfet::ftcheck::pick {freqs h21 {what sweep}} {
    variable window
    variable tie
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $h21]} {
        error "$what: h21 needs two frequencies or more, one {re im} pair each"
    }
    set magnitudes {}
    set previous {}
    foreach f $freqs pair $h21 {
        if {![::ranfet::fit::is_number $f] || [llength $pair] != 2
                || ![::ranfet::fit::is_number [lindex $pair 0]]
                || ![::ranfet::fit::is_number [lindex $pair 1]]} {
            error "$what: '$f' '$pair' is not a frequency and a {re im} pair"
        }
        if {$f <= 0 || ($previous ne {} && $f <= $previous)} {
            error "$what: frequencies do not rise above zero at $f Hz"
        }
        lassign $pair re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous $f
    }
    set best {}
    set best_off {}
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set m0 [lindex $magnitudes $i]
        set m1 [lindex $magnitudes $i+1]
        if {$m0 <= 1.0 || $m1 <= 1.0} continue
        set slope [expr {20.0 * log10($m1 / $m0) / log10([lindex $freqs $i+1] / double([lindex $freqs $i]))}]
        set off [expr {abs($slope + 20.0)}]
        if {$off <= $window && ($best eq {} || $off < $best_off - $tie)} {
            set best $i
            set best_off $off
            set best_slope $slope
        }
    }
    if {$best eq {}} {
        error "$what: no point where |h21| is above 1 and its slope is within $window dB of -20 dB/dec"
    }
    set f0 [lindex $freqs $best]
    set ft [expr {-[lindex $h21 $best 1] * $f0}]
    return [dict create f0 $f0 ft $ft slope $best_slope index $best]
}

# Index of the error of largest magnitude; the first wins a tie
proc ::ranfet::ftcheck::worst {errors} {
    if {![llength $errors]} {
        error "ftcheck: no point to compare"
    }
    set best 0
    set i 0
    foreach error $errors {
        if {![::ranfet::fit::is_number $error]} {
            error "ftcheck: error '$error' is not a number"
        }
        if {abs($error) > abs([lindex $errors $best])} {set best $i}
        incr i
    }
    return $best
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

# The grid of a corner: each device at its lengths and gm/ID values, at
# VDS = VDD/2 and VSB = 0, VGS solved from the table
proc ::ranfet::ftcheck::grid {corner} {
    variable gm_ids
    variable lengths
    set name [dict get $corner name]
    set vds [::ranfet::devices::vds_half $corner]
    set points {}
    foreach device [::ranfet::devices::names] {
        foreach l [dict get $lengths $device] {
            foreach gm_id $gm_ids {
                set solved [::ranfet::lookup::at_gm_id $device $name $l $gm_id $vds 0.0]
                lappend points [dict create label "$device L $l gm/ID $gm_id" \
                    device $device l $l vgs [dict get $solved vgs] vds $vds vsb 0.0]
            }
        }
    }
    return $points
}

# fT of every point from one ngspice ac run, against the table's fT at
# the same point.  Returns one dict a point: the point's keys, f0,
# ft_y (from h21), ft_table and error (percent, table over h21 less 1).
proc ::ranfet::ftcheck::run {corner points folder} {
    variable band
    ::ranfet::direct::run [::ranfet::deck::ftcheck $corner $points $band] $folder \
        "ranfet: ftcheck done"
    set table [::ranfet::fit::read_table [file join $folder h21.txt]]
    if {![dict exists $table frequency]} {
        error "run $folder: h21.txt has no frequency column"
    }
    set freqs [dict get $table frequency]
    set results {}
    set k 0
    foreach point $points {
        foreach column [list hr$k hi$k] {
            if {![dict exists $table $column]} {
                error "run $folder: h21.txt has no $column column"
            }
        }
        set h21 [lmap re [dict get $table hr$k] im [dict get $table hi$k] {list $re $im}]
        set found [pick $freqs $h21 "run $folder, [dict get $point label]"]
        set figures [::ranfet::lookup::figures [dict get $point device] [dict get $corner name] \
            [dict get $point l] [dict get $point vgs] [dict get $point vds] [dict get $point vsb]]
        set ft_table [dict get $figures ft]
        lappend results [dict merge $point [dict create f0 [dict get $found f0] \
            ft_y [dict get $found ft] ft_table $ft_table \
            error [expr {100.0 * ($ft_table / [dict get $found ft] - 1.0)}]]]
        incr k
    }
    return $results
}
