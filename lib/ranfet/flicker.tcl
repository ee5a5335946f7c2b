# ----------------------------------------------------------------------------
# flicker.tcl    thermal floor and flicker corner of a noise spectrum
# ----------------------------------------------------------------------------

#   set spectrum [::ranfet::flicker::read build/runs/tt/noise_n0p5_10.txt]
#   set found [::ranfet::flicker::corner $spectrum]
#   dict get $found corner          ;# Hz, where the density is twice the floor

package provide ranfet::flicker 1.0
package require ranfet::fit
package require ranfet::extract
package require ranfet::table

namespace eval ::ranfet::flicker {
    # a decade counts as flat below this slope magnitude (decade/decade)
    variable flat_slope 0.05
}

# Drain-current noise density of an ngspice noise run through a 1 ohm
# transresistance: a list of frequency and density (A2/Hz) pairs.
# ngspice writes onoise_spectrum as an amplitude, so it is squared.
proc ::ranfet::flicker::read {path} {
    set table [::ranfet::fit::read_table $path]
    foreach column {frequency onoise_spectrum} {
        if {![dict exists $table $column]} {
            error "noise $path: no $column column"
        }
    }
    set spectrum {}
    foreach f [dict get $table frequency] a [dict get $table onoise_spectrum] {
        lappend spectrum $f [expr {$a * $a}]
    }
    return $spectrum
}

# Median of a list of numbers
proc ::ranfet::flicker::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Thermal floor of a spectrum {f density ...} on a rising frequency
# grid: the median of the densities in the decades whose slope is below
# flat_slope in magnitude.  Returns the floor, the frequencies and
# densities, and the indices of the flat points.
proc ::ranfet::flicker::floor {spectrum {what spectrum}} {
    variable flat_slope
    set freqs {}
    set densities {}
    foreach {f s} $spectrum {
        if {![::ranfet::fit::is_number $f] || ![::ranfet::fit::is_number $s]} {
            error "$what: '$f $s' is not a pair of numbers"
        }
        if {$s <= 0 || $f <= 0} {
            error "$what: density $s at $f Hz; both must be above zero"
        }
        if {[llength $freqs] && $f <= [lindex $freqs end]} {
            error "$what: frequencies do not rise at $f Hz"
        }
        lappend freqs $f
        lappend densities $s
    }
    set count [llength $freqs]
    if {$count < 2 || [lindex $freqs end] < 10.0 * [lindex $freqs 0] * (1 - 1e-9)} {
        error "$what: the spectrum spans less than a decade"
    }

    # every point of a flat decade
    set flat {}
    for {set i 0} {$i < $count} {incr i} {
        set top [expr {[lindex $freqs $i] * 10.0 * (1 - 1e-9)}]
        for {set j $i} {$j < $count && [lindex $freqs $j] < $top} {incr j} {}
        if {$j == $count} break
        set slope [expr {log10([lindex $densities $j] / [lindex $densities $i]) \
            / log10([lindex $freqs $j] / [lindex $freqs $i])}]
        if {abs($slope) < $flat_slope} {
            for {set k $i} {$k <= $j} {incr k} {
                if {$k ni $flat} {lappend flat $k}
            }
        }
    }
    if {![llength $flat]} {
        error "$what: no flat decade (slope below $flat_slope decade/decade) from [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set flat [lsort -integer $flat]
    set floor [median [lmap k $flat {lindex $densities $k}]]
    return [list $floor $freqs $densities $flat]
}

# Flicker corner of a spectrum: the frequency below the lowest flat
# point at which the density is twice the floor, interpolated in
# log-log.  Returns the floor, the corner and the flat band.
proc ::ranfet::flicker::corner {spectrum {what spectrum}} {
    lassign [floor $spectrum $what] floor freqs densities flat

    # downwards from the lowest flat point to twice the floor
    set target [expr {2.0 * $floor}]
    set first [lindex $flat 0]
    if {[lindex $densities $first] >= $target} {
        error [format "%s: the lowest flat point, %g Hz, is at twice the floor or above" $what [lindex $freqs $first]]
    }
    for {set k $first} {$k > 0} {incr k -1} {
        if {[lindex $densities $k-1] >= $target} break
    }
    if {$k == 0} {
        error [format "%s: the density never reaches twice the floor (%.4g A2/Hz) below %g Hz" \
            $what $target [lindex $freqs $first]]
    }
    set f0 [lindex $freqs $k-1]
    set f1 [lindex $freqs $k]
    set s0 [lindex $densities $k-1]
    set s1 [lindex $densities $k]
    set t [expr {log($target / $s0) / log($s1 / $s0)}]
    set corner [expr {exp(log($f0) + $t * (log($f1) - log($f0)))}]
    return [dict create floor $floor corner $corner \
        flat [list [lindex $freqs $first] [lindex $freqs [lindex $flat end]]]]
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# Flicker corners of a device beside its table.  By L, each gm/ID holds
# one entry:
#   {status found vgs V corner Hz floor A2/Hz flat {Hz Hz}}
#   {status unreached reason TEXT}   the curve does not hold the gm/ID
#   {status failed reason TEXT}      the spectrum gives no corner
proc ::ranfet::flicker::path {folder corner device} {
    return [file join $folder $corner $device.flicker]
}

proc ::ranfet::flicker::header {device corner ngspice} {
    return [dict merge [::ranfet::extract::header $device $corner $ngspice] [dict create \
        gm_id $::ranfet::devices::flicker_gm_id band $::ranfet::devices::flicker_band]]
}

proc ::ranfet::flicker::write {path header lengths} {
    ::ranfet::extract::write_file $path ranfet-flicker $header $lengths
}

proc ::ranfet::flicker::read_file {path} {
    set text [::ranfet::extract::read_file $path ranfet-flicker flicker]
    if {![dict exists $text gm_id]} {
        ::ranfet::table::damaged flicker $path "no 'gm_id'"
    }
    dict for {l entries} [dict get $text lengths] {
        foreach gm_id [dict get $text gm_id] {
            if {![dict exists $entries $gm_id] || [catch {dict get $entries $gm_id status} status]} {
                ::ranfet::table::damaged flicker $path "length $l has no entry for gm/ID $gm_id"
            }
            set entry [dict get $entries $gm_id]
            switch -- $status {
                found {
                    foreach field {vgs corner floor} {
                        if {![dict exists $entry $field] || ![::ranfet::fit::is_number [dict get $entry $field]]} {
                            ::ranfet::table::damaged flicker $path "length $l, gm/ID $gm_id has no number for '$field'"
                        }
                    }
                }
                unreached - failed {
                    if {![dict exists $entry reason]} {
                        ::ranfet::table::damaged flicker $path "length $l, gm/ID $gm_id gives no reason"
                    }
                }
                default {
                    ::ranfet::table::damaged flicker $path "length $l, gm/ID $gm_id has status '$status'"
                }
            }
        }
    }
    return $text
}

# Entry of one instance and gm/ID from its run: the spectrum file, or
# the reason the control script gave for running none
proc ::ranfet::flicker::entry {path vgs unreached} {
    if {$unreached ne ""} {
        return [dict create status unreached reason $unreached]
    }
    if {![file exists $path]} {
        error "noise $path: not written, and no reason given"
    }
    if {![::ranfet::fit::is_number $vgs]} {
        error "noise $path: no VGS printed for it"
    }
    set spectrum [read $path]
    lassign $::ranfet::devices::flicker_band points start stop
    set count [expr {round($points * log10(double($stop) / $start)) + 1}]
    if {[llength $spectrum] != 2 * $count} {
        error "noise $path: [expr {[llength $spectrum] / 2}] frequencies where the band demands $count"
    }
    if {[catch {corner $spectrum "noise [file tail $path]"} found]} {
        return [dict create status failed reason $found]
    }
    return [dict merge [dict create status found vgs $vgs] $found]
}
