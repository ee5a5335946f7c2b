# ----------------------------------------------------------------------------
# secondsim.test    table lookups against direct ngspice operating points
# ----------------------------------------------------------------------------

# Needs the tables of build/tables (make tables).  One ngspice process a
# corner simulates every point with its own sources.  Points sit midway
# between table nodes in VGS, VDS and VSB, on a measured length or at
# L = 2.83 um between 2 and 3 um.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::lookup
package require ranfet::direct

set tables  [file join $root build tables]
set scratch [file join $root build runs secondsim]
set limit   2.0
set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
::ranfet::lookup::folder $tables

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

proc grid_points {device lengths} {
    set points {}
    foreach l $lengths {
        foreach vgs {0.3125 0.4625 0.6125 0.7625 0.9125 1.2125 1.6125} {
            foreach vds {0.175 0.925} {
                foreach vsb {0.1 0.5} {
                    lappend points [dict create device $device l $l vgs $vgs vds $vds vsb $vsb]
                }
            }
        }
    }
    return $points
}

# least length, 0.5 and 1 um on the table, and 2.83 um between nodes
set points {}
foreach device [::ranfet::devices::names] {
    set least [lindex [::ranfet::devices::lengths $device] 0]
    lappend points {*}[grid_points $device [list $least 0.5 1 2.83]]
}

# gmbs of pfet_01v8 at L = 0.18 um, VSG = VSD = 2.0 V, between the VSB
# nodes 0.8 and 1.0 V
set gmbs_points [lmap vsb {0.85 0.9 0.95} {
    dict create device pfet_01v8 l 0.18 vgs 2.0 vds 2.0 vsb $vsb
}]

# Between the length nodes below 1 um, where neighbouring lengths fall
# in different model bins of the kit
set bin_points {}
foreach device {nfet_01v8 pfet_01v8} {
    lappend bin_points {*}[grid_points $device {0.212 0.612}]
}

# ----------------------------------------------------------------------------
# Direct simulation, one process a corner
# ----------------------------------------------------------------------------

set simulated {}
set worst {}
set setup_error {}
set missing {}
foreach corner $corners {
    foreach device [::ranfet::devices::names] {
        set path [::ranfet::table::path $tables [dict get $corner name] $device]
        if {![file exists $path]} {lappend missing $path}
    }
}
if {[llength $missing]} {
    set setup_error "no tables (make tables): [join $missing {, }]"
} else {
    set runs {}
    foreach corner $corners {
        set extra [expr {[dict get $corner name] eq "ff_cold" ? $gmbs_points : {}}]
        if {[dict get $corner name] eq "tt"} {set extra $bin_points}
        lappend runs $corner [concat $points $extra]
    }
    set jobs [expr {[catch {exec nproc} cores] ? 1 : $cores}]
    if {[catch {::ranfet::direct::points_at $runs $scratch $jobs} results]} {
        set setup_error $results
    } else {
        foreach corner $corners result $results {
            dict set simulated [dict get $corner name] $result
        }
    }
}

# Points of a corner whose ID or gm from the table is off the direct
# value by more than the limit (%), with both values
proc misses {corner device chosen} {
    global points limit simulated setup_error gmbs_points bin_points worst
    if {$setup_error ne ""} {error $setup_error}
    set all [concat $points [expr {$corner eq "ff_cold" ? $gmbs_points : {}}] \
        [expr {$corner eq "tt" ? $bin_points : {}}]]
    set found {}
    foreach point $all direct [dict get $simulated $corner] {
        if {$point ni $chosen || [dict get $point device] ne $device} continue
        set table [::ranfet::lookup::point $device $corner [dict get $point l] \
            [dict get $point vgs] [dict get $point vds] [dict get $point vsb]]
        foreach quantity {id gm} {
            set error [expr {100.0 * ([dict get $table $quantity] / [dict get $direct $quantity] - 1.0)}]
            set key "$corner $device [expr {$chosen eq $points ? {grid} : {between bins}}]"
            if {![dict exists $worst $key] || abs($error) > abs([dict get $worst $key])} {
                dict set worst $key $error
            }
            if {abs($error) > $limit} {
                lappend found [format "L %s VGS %s VDS %s VSB %s %s table %.4e direct %.4e (%+.2f %%)" \
                    [dict get $point l] [dict get $point vgs] [dict get $point vds] \
                    [dict get $point vsb] $quantity [dict get $table $quantity] \
                    [dict get $direct $quantity] $error]
            }
        }
    }
    return [join $found \n]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

foreach corner $corners {
    set name [dict get $corner name]
    foreach device [::ranfet::devices::names] {
        test secondsim-$name-$device "$device at $name: ID and gm within $limit % of ngspice" -body {
            misses $name $device $points
        } -result {}
    }
}

# gm/ID of 20 to 30 S/A at ff_cold is among the points of every device
test secondsim-weak-1 {the ff_cold points reach 20 to 30 S/A for every device} -body {
    if {$setup_error ne ""} {error $setup_error}
    set reached {}
    foreach point $points direct [lrange [dict get $simulated ff_cold] 0 [llength $points]-1] {
        set ratio [expr {[dict get $direct gm] / [dict get $direct id]}]
        if {$ratio >= 20 && $ratio <= 30} {
            dict incr reached [dict get $point device]
        }
    }
    lmap device [::ranfet::devices::names] {expr {[dict exists $reached $device] && [dict get $reached $device] >= 4}}
} -result {1 1 1}

test secondsim-gmbs-1 {pfet_01v8 gmbs between VSB 0.8 and 1.0 V at ff_cold within 2 %} -body {
    if {$setup_error ne ""} {error $setup_error}
    set results [dict get $simulated ff_cold]
    set offset [llength $points]
    set found {}
    foreach point $gmbs_points direct [lrange $results $offset [expr {$offset + [llength $gmbs_points] - 1}]] {
        set table [::ranfet::lookup::point pfet_01v8 ff_cold 0.18 2.0 2.0 [dict get $point vsb]]
        set error [expr {100.0 * ([dict get $table gmbs] / [dict get $direct gmbs] - 1.0)}]
        if {abs($error) > $limit} {
            lappend found [format "VSB %s gmbs table %.4e direct %.4e" [dict get $point vsb] \
                [dict get $table gmbs] [dict get $direct gmbs]]
        }
    }
    set found
} -result {}

test secondsim-bins-tt {between the length nodes below 1 um at tt, ID and gm within 2 %} -body {
    join [list [misses tt nfet_01v8 $bin_points] [misses tt pfet_01v8 $bin_points]] \n
} -result "\n"

# worst ID or gm error of each case, for the record
dict for {key error} $worst {
    puts [format "secondsim: %-40s worst %+.2f %%" $key $error]
}

cleanupTests
