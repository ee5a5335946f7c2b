# ----------------------------------------------------------------------------
# captables.test    table capacitances against terminal currents of an ac run
# ----------------------------------------------------------------------------

# Needs the tables of build/tables (make tables).  Each point is run
# three times in one ac deck a corner, with the gate, the source or the
# drain driven; Im(I)/omega at 1 MHz gives Cgg, Cgs, Cgd, Css and Cdd.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::lookup
package require ranfet::direct

set scratch [file join $root build runs captables]
set limit   2.0
set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
::ranfet::lookup::folder [file join $root build tables]

# Quad finger of the hand-sized gilbert_mult (nfet_01v8, L = 2 um) at
# X = Y = 0: VGS, VDS and VSB of XQA1 from an op of the schematic at
# each corner
set quad {
    tt      {0.812 1.128 0.578}
    ss_hot  {0.795 0.930 0.595}
    ff_cold {0.823 1.320 0.567}
    sf      {0.789 1.104 0.601}
    fs      {0.835 1.152 0.555}
}

# long lengths, on a node and between nodes, weak to moderate inversion
set grid {}
foreach device [::ranfet::devices::names] {
    foreach l {1 2.83} {
        foreach vgs {0.45 0.9} {
            foreach vsb {0.0 0.5} {
                lappend grid [dict create device $device l $l vgs $vgs vds 0.9 vsb $vsb]
            }
        }
    }
}

# the shortest pfet_01v8 in strong inversion
set short {{device pfet_01v8 l 0.15 vgs 1.5 vds 0.9 vsb 0.0}}

set runs {}
foreach corner $corners {
    lassign [dict get $quad [dict get $corner name]] vgs vds vsb
    set points [list [dict create device nfet_01v8 l 2 vgs $vgs vds $vds vsb $vsb]]
    lappend points {*}$grid
    if {[dict get $corner name] eq "tt"} {lappend points {*}$short}
    lappend runs $corner $points
}
set jobs [expr {[catch {exec nproc} cores] ? 1 : $cores}]
set setup_error {}
if {[catch {::ranfet::direct::capacitances_at $runs $scratch $jobs} results]} {
    set setup_error $results
}

# Capacitances of the chosen points of a corner off the ac value by
# more than the limit (%), with both values
proc misses {corner first count} {
    global runs results limit setup_error corners
    if {$setup_error ne ""} {error $setup_error}
    set index [lsearch -exact [lmap c $corners {dict get $c name}] $corner]
    set points [lrange [lindex $runs [expr {2 * $index + 1}]] $first [expr {$first + $count - 1}]]
    set measured [lrange [lindex $results $index] $first [expr {$first + $count - 1}]]
    set found {}
    foreach point $points ac $measured {
        set table [::ranfet::lookup::point [dict get $point device] $corner [dict get $point l] \
            [dict get $point vgs] [dict get $point vds] [dict get $point vsb]]
        foreach quantity {cgg cgs cgd css cdd} {
            set error [expr {100.0 * ([dict get $table $quantity] / [dict get $ac $quantity] - 1.0)}]
            if {abs($error) > $limit} {
                lappend found [format "%s L %s VGS %s VDS %s VSB %s %s table %.4e ac %.4e (%+.2f %%)" \
                    [dict get $point device] [dict get $point l] [dict get $point vgs] \
                    [dict get $point vds] [dict get $point vsb] $quantity \
                    [dict get $table $quantity] [dict get $ac $quantity] $error]
            }
        }
    }
    return [join $found \n]
}

foreach corner $corners {
    set name [dict get $corner name]
    test captables-quad-$name "the quad finger's capacitances at $name within $limit %" -body {
        misses $name 0 1
    } -result {}
}

test captables-long-1 "capacitances at long lengths at every corner within $limit %" -body {
    join [lmap corner $corners {
        set found [misses [dict get $corner name] 1 [llength $grid]]
        expr {$found eq "" ? [continue] : "[dict get $corner name]:\n$found"}
    }] \n
} -result {}

test captables-short-tt "the shortest pfet_01v8 in strong inversion at tt within $limit %" -body {
    misses tt [expr {1 + [llength $grid]}] 1
} -result {}

# With the kit's series source and drain resistance removed (nrd = nrs
# = 0) the operating-point capacitances that the tables store must equal
# the terminal ones: this checks the ac reading, and names the series
# resistance as the cause of the differences above.
test captables-series-1 {without series resistance, op and ac capacitances agree within 0.1 %} -body {
    set corner [lindex $corners 0]
    set points [concat $short {{device pfet_01v8_lvt l 1 vgs 0.9 vds 0.9 vsb 0.0}}]
    set ac_deck [string map {nf=1 {nf=1 nrd=0 nrs=0}} [::ranfet::deck::ac_points $corner $points]]
    set op_deck [string map {nf=1 {nf=1 nrd=0 nrs=0}} [::ranfet::deck::points $corner $points]]
    set folder [file join $scratch series]
    set ac [::ranfet::direct::parse_points \
        [::ranfet::direct::run $ac_deck $folder/ac "ranfet: ac points done"] $folder/ac 2 {cgg cgs cgd css cdd}]
    set op [::ranfet::direct::parse_points \
        [::ranfet::direct::run $op_deck $folder/op "ranfet: points done"] $folder/op 2 $::ranfet::devices::quantities]
    set found {}
    foreach a $ac o $op point $points {
        foreach quantity {cgg cgs cgd css cdd} {
            set error [expr {100.0 * ([dict get $o $quantity] / [dict get $a $quantity] - 1.0)}]
            if {abs($error) > 0.1} {
                lappend found "[dict get $point device] $quantity [format %+.3f $error] %"
            }
        }
    }
    set found
} -result {}

file delete -force $scratch
cleanupTests
