# ----------------------------------------------------------------------------
# ekvfit.test    fitted n and IS against the device tables
# ----------------------------------------------------------------------------

# Needs the tables and extractions of build/tables (make tables).

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::lookup
package require ranfet::report

set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
::ranfet::lookup::folder [file join $root build tables]

# ----------------------------------------------------------------------------
# Hole against electron specific current
# ----------------------------------------------------------------------------

# IS per square scales with the mobility, so pfet_01v8 must lie between
# a sixth and two thirds of nfet_01v8 at the same length and corner
proc ratio_misses {lengths} {
    global corners
    set off {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach l $lengths {
            set ratio [expr {[dict get [::ranfet::lookup::extraction pfet_01v8 $name $l] is]
                / [dict get [::ranfet::lookup::extraction nfet_01v8 $name $l] is]}]
            if {$ratio <= 1.0 / 6.0 || $ratio >= 2.0 / 3.0} {
                lappend off [format "%s L %s: %.3f" $name $l $ratio]
            }
        }
    }
    return [join $off {, }]
}

test ekvfit-ratio-1 {IS of pfet_01v8 over nfet_01v8 between 1/6 and 2/3 at the report's lengths} -body {
    ratio_misses [dict get $::ranfet::report::lengths pfet_01v8]
} -result {}

test ekvfit-ratio-2 {IS of pfet_01v8 over nfet_01v8 between 1/6 and 2/3 at every table length} -body {
    ratio_misses [::ranfet::devices::lengths pfet_01v8]
} -result {}

# ----------------------------------------------------------------------------
# Extraction sweep against the table sweep
# ----------------------------------------------------------------------------

# Read from the table at VT(IS), VDS = VDD/2 and VSB = 0, ID must equal
# IS W/L within 2 %, and gm/ID the EKV value at IC = 1, (sqrt(5) - 1)/2
# over n UT, within the fit's worst error plus 1 % for the table's
# interpolation.
proc table_misses {corner} {
    set name [dict get $corner name]
    set vds [::ranfet::devices::vds_half $corner]
    set ut [::ranfet::extract::ut [dict get $corner temp]]
    set off {}
    foreach device [::ranfet::devices::names] {
        foreach l [dict get $::ranfet::report::lengths $device] {
            set e [::ranfet::lookup::extraction $device $name $l]
            set p [::ranfet::lookup::point $device $name $l [dict get $e vt_cc] $vds 0.0]
            set e_id [expr {100.0 * ([dict get $p id] / ([dict get $e is] / $l) - 1.0)}]
            set ekv [expr {(sqrt(5.0) - 1.0) / 2.0 / ([dict get $e n] * $ut)}]
            set e_ratio [expr {100.0 * log([dict get $p gm] / [dict get $p id] / $ekv)}]
            if {abs($e_id) > 2.0 || abs($e_ratio) > [dict get $e fit_worst] + 1.0} {
                lappend off [format "%s L %s: ID at VT(IS) %+.2f %%, gm/ID %+.2f %% against a worst fit error of %.2f %%" \
                    $device $l $e_id $e_ratio [dict get $e fit_worst]]
            }
        }
    }
    return [join $off {, }]
}

foreach corner $corners {
    test ekvfit-table-[dict get $corner name] "at [dict get $corner name] the table at VT(IS) gives IS and the fitted gm/ID" -body {
        table_misses $corner
    } -result {}
}

cleanupTests
