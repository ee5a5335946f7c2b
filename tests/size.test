# ----------------------------------------------------------------------------
# size.test    sizer against the tables, ngspice and its command
# ----------------------------------------------------------------------------

# Needs the tables and extractions of build/tables (make tables).  One
# ngspice process at tt simulates the two sized devices, each finger as
# its own instance of one finger of Wf.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::size
package require ranfet::direct

set tables  [file join $root build tables]
set command [file join $root bin ranfet]
set case_folder [file join $root tests cases]
set scratch [file join $root build runs size]
set limit   2.0
::ranfet::lookup::folder $tables

# folders of edited tables
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set edited [file join $temporary ranfet_size_[pid]]
file delete -force -- $edited

# -match near: expected is a list of {value tolerance} pairs, one for each
# number of the result; a failure prints each number that is off
proc match_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        puts "near: [llength $expected] numbers expected, [llength $actual] found"
        return 0
    }
    set ok 1
    foreach pair $expected value $actual {
        lassign $pair want tol
        if {![string is double -strict $value] || abs($value - $want) > $tol} {
            puts "near: expected $want within $tol, actual $value"
            set ok 0
        }
    }
    return $ok
}
customMatch near match_near

# Current of one finger at a gm/ID, from the lookup
proc finger_current {device l gm_id vds vsb} {
    dict get [::ranfet::lookup::at_gm_id $device tt $l $gm_id $vds $vsb] id
}

# Lookups of one call, counted
proc lookups {script} {
    set ::counted 0
    set counter {apply {args {incr ::counted}}}
    trace add execution ::ranfet::lookup::point enter $counter
    try {
        uplevel 1 $script
    } finally {
        trace remove execution ::ranfet::lookup::point enter $counter
    }
    return $::counted
}

# ----------------------------------------------------------------------------
# Sized devices against ngspice
# ----------------------------------------------------------------------------

# device, gm/ID (S/A), L (um), ID (A), VDS and VSB (V), on table lengths
# and on VDS and VSB nodes
set cases {
    nfet {nfet_01v8 12 1 100e-6 0.4 0}
    pfet {pfet_01v8 10 1 50e-6  0.6 0}
}

set setup_error {}
set sized {}
set simulated {}
set missing {}
foreach device [::ranfet::devices::names] {
    set path [::ranfet::table::path $tables tt $device]
    if {![file exists $path]} {lappend missing $path}
}
if {[llength $missing]} {
    set setup_error "no tables (make tables): [join $missing {, }]"
} elseif {[catch {
    set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
    set tt [lindex $corners [lsearch -exact [lmap corner $corners {dict get $corner name}] tt]]
    set points {}
    foreach {name case} $cases {
        lassign $case device gm_id l id vds vsb
        dict set sized $name [::ranfet::size::size $device tt $gm_id $l $id $vds $vsb]
        set point [dict create device $device l $l vgs [dict get $sized $name vgs] vds $vds vsb $vsb]
        lappend points {*}[lrepeat [dict get $sized $name fingers] $point]
    }

    # ID and gm of every device, summed over its instances
    set results [::ranfet::direct::points $tt $points $scratch]
    foreach {name case} $cases {
        set count [dict get $sized $name fingers]
        set id 0.0
        set gm 0.0
        foreach result [lrange $results 0 $count-1] {
            set id [expr {$id + [dict get $result id]}]
            set gm [expr {$gm + [dict get $result gm]}]
        }
        set results [lrange $results $count end]
        dict set simulated $name [dict create id $id gm $gm]
    }
} message]} {
    set setup_error $message
}

# Table over direct of ID and gm of a sized case
proc against_direct {name} {
    global setup_error sized simulated
    if {$setup_error ne ""} {error $setup_error}
    lmap quantity {id gm} {
        expr {[dict get $sized $name $quantity] / [dict get $simulated $name $quantity]}
    }
}

test size-direct-nfet {nfet_01v8 sized at tt for gm/ID 12, L 1 um, 100 uA: ID and gm within 2 % of ngspice} -body {
    against_direct nfet
} -match near -result [lrepeat 2 [list 1.0 [expr {$limit / 100}]]]

test size-direct-pfet {pfet_01v8 sized at tt for gm/ID 10, L 1 um, 50 uA: ID and gm within 2 % of ngspice} -body {
    against_direct pfet
} -match near -result [lrepeat 2 [list 1.0 [expr {$limit / 100}]]]

# ----------------------------------------------------------------------------
# Sized devices against the tables
# ----------------------------------------------------------------------------

test size-keys-1 {a sized device gives every field in order} -body {
    dict keys [::ranfet::size::size nfet_01v8 tt 12 1 100e-6 0.4 0]
} -result {device corner l wf fingers w vgs id gm_id_asked fingers_nearest gm_id gm gds gmbs cgg cgs cgd css cdd cbs cbd vth vdsat id_w cgg_id ft gain ic nodes}

test size-current-1 {the sized devices carry the asked current within 1e-6} -body {
    lmap {name case} $cases {
        expr {[dict get [::ranfet::size::size {*}[linsert $case 1 tt]] id] / [lindex $case 3]}
    }
} -match near -result {{1.0 1e-6} {1.0 1e-6}}

# gm/ID falls with the current of a finger; whole fingers put that
# current between id / (fingers + 0.5) and id / (fingers - 0.5)
test size-gmid-1 {the asked and the resulting gm/ID both lie inside the span that rounding allows} -body {
    set result {}
    foreach {name case} $cases {
        lassign $case device gm_id l id vds vsb
        set sized [::ranfet::size::size $device tt $gm_id $l $id $vds $vsb]
        set fingers [dict get $sized fingers]
        set most  [dict get [::ranfet::size::operate $device tt $l 1 [expr {$id / ($fingers + 0.5)}] $vds $vsb] gm_id]
        set least [dict get [::ranfet::size::operate $device tt $l 1 [expr {$id / ($fingers - 0.5)}] $vds $vsb] gm_id]
        lappend result [expr {$fingers > 1}] [expr {$least <= $gm_id && $gm_id <= $most}] \
            [expr {$least <= [dict get $sized gm_id] && [dict get $sized gm_id] <= $most}]
    }
    set result
} -result {1 1 1 1 1 1}

test size-gmid-2 {at 41 and 45 fingers the resulting gm/ID is within 1 % of the asked} -body {
    concat {*}[lmap {name case} $cases {
        set sized [::ranfet::size::size {*}[linsert $case 1 tt]]
        list [dict get $sized fingers] [expr {[dict get $sized gm_id] / [lindex $case 1]}]
    }]
} -match near -result {{41 0} {1.0 0.01} {45 0} {1.0 0.01}}

# the whole device is the finger at the solved VGS times the fingers
test size-whole-1 {the figures of the whole device follow from the finger's point} -body {
    set sized [::ranfet::size::size nfet_01v8 tt 12 1 100e-6 0.4 0]
    set fingers [dict get $sized fingers]
    set point [::ranfet::lookup::point nfet_01v8 tt 1 [dict get $sized vgs] 0.4 0]
    set is [dict get [::ranfet::lookup::extraction nfet_01v8 tt 1] is]
    set result [list [expr {[dict get $sized w] / ($fingers * $::ranfet::devices::finger_width)}]]
    foreach quantity {id gm gds gmbs cgg cgs cgd css cdd cbs cbd} {
        lappend result [expr {[dict get $sized $quantity] / ($fingers * [dict get $point $quantity])}]
    }
    foreach quantity {vth vdsat} {
        lappend result [expr {[dict get $sized $quantity] / [dict get $point $quantity]}]
    }
    lappend result \
        [expr {[dict get $sized ft] * 2.0 * acos(-1.0) * [dict get $sized cgg] / [dict get $sized gm]}] \
        [expr {[dict get $sized gain] * [dict get $sized gds] / [dict get $sized gm]}] \
        [expr {[dict get $sized ic] * $is * [dict get $sized w] / [dict get $sized id]}] \
        [expr {[dict get $sized gm_id] * [dict get $sized id] / [dict get $sized gm]}] \
        [expr {[dict get $sized id_w] * [dict get $sized w] / [dict get $sized id]}] \
        [expr {[dict get $sized cgg_id] * [dict get $sized id] / [dict get $sized cgg]}]
    list [expr {[dict get $sized nodes] eq [dict get $point nodes]}] {*}$result
} -match near -result [list {1 0} {*}[lrepeat 20 {1.0 1e-12}]]

# ----------------------------------------------------------------------------
# Operate
# ----------------------------------------------------------------------------

test size-operate-1 {operate at the fingers that size returned gives the same VGS} -body {
    concat {*}[lmap {name case} $cases {
        lassign $case device gm_id l id vds vsb
        set sized [::ranfet::size::size $device tt $gm_id $l $id $vds $vsb]
        set operated [::ranfet::size::operate $device tt $l [dict get $sized fingers] $id $vds $vsb]
        list [expr {[dict get $operated vgs] - [dict get $sized vgs]}] \
            [expr {[dict get $operated gm_id_asked] eq ""}]
    }]
} -match near -result {{0 1e-9} {1 0} {0 1e-9} {1 0}}

test size-operate-2 {VGS is solved to 1e-9 V: the current 1 nV either side lies either side of the asked} -body {
    set operated [::ranfet::size::operate pfet_01v8 tt 1.5 7 23e-6 0.9 0.3]
    set vgs [dict get $operated vgs]
    set below [dict get [::ranfet::lookup::point pfet_01v8 tt 1.5 [expr {$vgs - 1e-9}] 0.9 0.3] id]
    set above [dict get [::ranfet::lookup::point pfet_01v8 tt 1.5 [expr {$vgs + 1e-9}] 0.9 0.3] id]
    list [expr {7 * $below < 23e-6}] [expr {7 * $above > 23e-6}] [expr {[dict get $operated id] / 23e-6}]
} -match near -result {{1 0} {1 0} {1.0 1e-6}}

# 2 end nodes, 7 halvings of 80 cells, the step in the cell and its probe
test size-operate-3 {operate solves VGS with at most 11 lookups of the table} -body {
    set counts {}
    foreach {fingers id} {41 100e-6 3 1e-9 200 1e-3} {
        lappend counts [lookups {::ranfet::size::operate nfet_01v8 tt 1 $fingers $id 0.4 0}]
    }
    lmap count $counts {expr {$count <= 11}}
} -result {1 1 1}

# currents of 2 fingers at the first and the last VGS node
proc node_currents {} {
    set nodes [::ranfet::devices::nodes vgs]
    lmap vgs [list [lindex $nodes 0] [lindex $nodes end]] {
        expr {2 * [dict get [::ranfet::lookup::point nfet_01v8 tt 1 $vgs 0.4 0] id]}
    }
}

test size-operate-4 {a current 1 % above what 2 fingers give at the last VGS node is refused with the range} -body {
    lassign [node_currents] least most
    ::ranfet::size::operate nfet_01v8 tt 1 2 [expr {1.01 * $most}] 0.4 0
} -returnCodes error -match glob \
    -result {size: ID * A is out of reach of 2 fingers of nfet_01v8 at tt, L 1 um, VDS 0.4 V, VSB 0 V; the table gives * to * A at W = 2 um (VGS 0 to 2 V)}

test size-operate-5 {a current 1 % below what 2 fingers give at the first VGS node is refused with the range} -body {
    lassign [node_currents] least most
    ::ranfet::size::operate nfet_01v8 tt 1 2 [expr {0.99 * $least}] 0.4 0
} -returnCodes error -match glob \
    -result {size: ID * A is out of reach of 2 fingers of nfet_01v8 at tt, L 1 um, VDS 0.4 V, VSB 0 V; the table gives * to * A at W = 2 um (VGS 0 to 2 V)}

test size-operate-6 {currents 1 % inside both ends are solved near the end nodes} -body {
    lassign [node_currents] least most
    list [dict get [::ranfet::size::operate nfet_01v8 tt 1 2 [expr {1.01 * $least}] 0.4 0] vgs] \
        [dict get [::ranfet::size::operate nfet_01v8 tt 1 2 [expr {0.99 * $most}] 0.4 0] vgs]
} -match near -result {{0.0 0.025} {2.0 0.025}}

test size-operate-7 {a current past one finger names one finger} -body {
    ::ranfet::size::operate pfet_01v8 tt 1 1 1e-3 0.6 0
} -returnCodes error -match glob \
    -result {size: ID 0.001 A is out of reach of 1 finger of pfet_01v8 at tt, L 1 um, VSD 0.6 V, VBS 0 V; the table gives * to * A at W = 1 um (VSG 0 to 2 V)}

test size-operate-8 {the range of a refused current is the node currents of the fingers} -body {
    lassign [node_currents] least most
    catch {::ranfet::size::operate nfet_01v8 tt 1 2 1.0 0.4 0} message
    regexp {the table gives (\S+) to (\S+) A} $message -> low high
    list [expr {$low / $least}] [expr {$high / $most}]
} -match near -result {{1.0 1e-5} {1.0 1e-5}}

test size-operate-9 {a finger count that is not a whole number of 1 or more is refused} -body {
    lmap fingers {0 -3 2.5 010 two {}} {
        catch {::ranfet::size::operate nfet_01v8 tt 1 $fingers 1e-6 0.4 0} message
        set message
    }
} -result [list \
    {size: the finger count must be a whole number of 1 or more, not '0'} \
    {size: the finger count must be a whole number of 1 or more, not '-3'} \
    {size: the finger count must be a whole number of 1 or more, not '2.5'} \
    {size: the finger count must be a whole number of 1 or more, not '010'} \
    {size: the finger count must be a whole number of 1 or more, not 'two'} \
    {size: the finger count must be a whole number of 1 or more, not ''}]

# ----------------------------------------------------------------------------
# VGS solve on a stub
# ----------------------------------------------------------------------------

# id = v^3 + v on the nodes 0 to 2 V in 25 mV: ln(ID) is not linear in a
# cell, so the solve bisects there; v^3 + v = 1 at 0.6823278038280193 V
proc cubic {v} {
    dict create id [expr {$v ** 3 + $v}]
}

proc solve_stub {function target} {
    set nodes [::ranfet::devices::series 0.0 0.025 81]
    set first [$function [lindex $nodes 0]]
    set last  [$function [lindex $nodes end]]
    lindex [::ranfet::size::solve $function $nodes $target $first $last] 0
}

test size-solve-1 {a current whose logarithm bends in the cell is bisected to 1e-9 V} -body {
    solve_stub cubic 1.0
} -match near -result {{0.6823278038280193 1e-9}}

test size-solve-2 {a current at a node gives the node} -body {
    list [solve_stub cubic [expr {0.5 ** 3 + 0.5}]] [solve_stub cubic [expr {2.0 ** 3 + 2.0}]]
} -match near -result {{0.5 1e-12} {2.0 1e-12}}

# a current that is zero at the first node: the first step is linear
test size-solve-3 {a current from zero at the first node is solved in the first cell} -body {
    solve_stub cubic 0.01
} -match near -result {{0.009999000299880054 1e-9}}

# ln(ID) linear in VGS: the step lands within the resolution, and at
# most one probe closes the bracket
proc exponential {v} {
    incr ::calls
    dict create id [expr {1e-12 * exp(20.0 * $v)}]
}

test size-solve-4 {an exponential current is solved with the step and at most one probe in the cell} -body {
    set ::calls 0
    set vgs [solve_stub exponential [expr {1e-12 * exp(20.0 * 0.7317)}]]
    list $vgs [expr {$::calls - 2 <= 7 + 2}]
} -match near -result {{0.7317 1e-9} {1 0}}

# ----------------------------------------------------------------------------
# Rounding to whole fingers
# ----------------------------------------------------------------------------

test size-round-1 {the nearest whole number of fingers, at least one} -body {
    lmap ratio {0.2 0.49 1.49 1.51 2.49 2.5 2.51} {
        ::ranfet::size::whole_fingers [expr {$ratio * 3e-6}] 3e-6
    }
} -result {1 1 1 2 2 3 3}

test size-round-2 {a current of 2.49 fingers gives 2 fingers and one of 2.51 gives 3} -body {
    set finger [finger_current nfet_01v8 1 12 0.4 0]
    lmap ratio {2.49 2.51} {
        dict get [::ranfet::size::size nfet_01v8 tt 12 1 [expr {$ratio * $finger}] 0.4 0] fingers
    }
} -result {2 3}

test size-round-3 {a current of 0.4 fingers gives one finger at a lower VGS} -body {
    set finger [finger_current nfet_01v8 1 12 0.4 0]
    set sized [::ranfet::size::size nfet_01v8 tt 12 1 [expr {0.4 * $finger}] 0.4 0]
    set at [::ranfet::lookup::at_gm_id nfet_01v8 tt 1 12 0.4 0]
    list [dict get $sized fingers] [expr {[dict get $sized vgs] < [dict get $at vgs]}] \
        [expr {[dict get $sized gm_id] > 12}]
} -result {1 1 1}

test size-count-1 {a width is a whole number of fingers of Wf within 1e-9} -body {
    lmap w {1 3 3.0 3.0000000005 2.9999999995 41e0} {::ranfet::size::finger_count $w}
} -result {1 3 3 3 3 41}

test size-count-2 {a width just past a whole finger, a half finger, zero or garbled is refused} -body {
    lmap w {3.000000002 2.999999998 2.5 0 -2 0.4 abc nan {}} {
        list [catch {::ranfet::size::finger_count $w} message] $message
    }
} -result [list \
    {1 {W 3.000000002 um is not a whole number (1 or more) of fingers of Wf = 1 um}} \
    {1 {W 2.999999998 um is not a whole number (1 or more) of fingers of Wf = 1 um}} \
    {1 {W 2.5 um is not a whole number (1 or more) of fingers of Wf = 1 um}} \
    {1 {W 0 um is not a whole number (1 or more) of fingers of Wf = 1 um}} \
    {1 {W -2 um is not a whole number (1 or more) of fingers of Wf = 1 um}} \
    {1 {W 0.4 um is not a whole number (1 or more) of fingers of Wf = 1 um}} \
    {1 {W 'abc' is not a number of um}} \
    {1 {W 'nan' is not a number of um}} \
    {1 {W '' is not a number of um}}]

# ----------------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------------

# Printed ends of the reachable gm/ID of nfet_01v8 at L 1 um, VDS 0.4 V
proc reach {} {
    if {![catch {::ranfet::size::size nfet_01v8 tt 1000 1 100e-6 0.4 0} message]
            || ![regexp {the reachable range is (\S+) to (\S+) S/A} $message -> least most]} {
        error "no reachable range: '$message'"
    }
    list $least $most
}

test size-reach-1 {a gm/ID 1 % above the reachable maximum is refused with the range} -body {
    lassign [reach] least most
    catch {::ranfet::size::size nfet_01v8 tt [expr {1.01 * $most}] 1 100e-6 0.4 0} message
    string match "lookup: gm/ID * S/A is out of reach of nfet_01v8 at tt, L 1 um, VDS 0.4 V, VSB 0 V; the reachable range is $least to $most S/A (VGS 2 to 0 V)" $message
} -result 1

test size-reach-2 {a gm/ID 1 % below the reachable minimum is refused with the range} -body {
    lassign [reach] least most
    catch {::ranfet::size::size nfet_01v8 tt [expr {0.99 * $least}] 1 100e-6 0.4 0} message
    string match "lookup: gm/ID * S/A is out of reach of nfet_01v8 at tt, L 1 um, VDS 0.4 V, VSB 0 V; the reachable range is $least to $most S/A (VGS 2 to 0 V)" $message
} -result 1

# a current of 10 fingers at each end, so that no rounding moves the
# finger current past the table's VGS nodes
test size-reach-3 {each printed end of the reachable gm/ID is sized} -body {
    set ends [reach]
    set sized [lmap gm_id $ends {
        ::ranfet::size::size nfet_01v8 tt $gm_id 1 [expr {10 * [finger_current nfet_01v8 1 $gm_id 0.4 0]}] 0.4 0
    }]
    list [llength $ends] [expr {[lmap one $sized {dict get $one gm_id_asked}] eq $ends}] \
        [lmap one $sized {dict get $one fingers}]
} -result {2 1 {10 10}}

foreach {name arguments message} {
    length-1 {nfet_01v8 tt 12 0.1499 1e-5 0.4 0}   {lookup: L 0.1499 um is outside the measured lengths of nfet_01v8, 0.15 to 4 um}
    length-2 {nfet_01v8 tt 12 4.0001 1e-5 0.4 0}   {lookup: L 4.0001 um is outside the measured lengths of nfet_01v8, 0.15 to 4 um}
    lvt-1    {pfet_01v8_lvt tt 12 0.349 1e-5 0.4 0} {lookup: pfet_01v8_lvt has no model bin below L = 0.35 um (asked 0.349 um); its lengths are 0.35 to 4 um}
    vds-1    {nfet_01v8 tt 12 1 1e-5 0.049 0}      {lookup: VDS 0.049 is outside the measured range 0.05 to 2 V}
    vds-2    {nfet_01v8 tt 12 1 1e-5 2.001 0}      {lookup: VDS 2.001 is outside the measured range 0.05 to 2 V}
    vsb-1    {nfet_01v8 tt 12 1 1e-5 0.4 -0.001}   {lookup: VSB -0.001 is outside the measured range 0 to 1 V}
    vsb-2    {nfet_01v8 tt 12 1 1e-5 0.4 1.001}    {lookup: VSB 1.001 is outside the measured range 0 to 1 V}
    vsd-1    {pfet_01v8 tt 12 1 1e-5 2.001 0}      {lookup: VSD 2.001 is outside the measured range 0.05 to 2 V}
    vbs-1    {pfet_01v8 tt 12 1 1e-5 0.4 1.001}    {lookup: VBS 1.001 is outside the measured range 0 to 1 V}
    device-1 {nfet_99v9 tt 12 1 1e-5 0.4 0}        {device 'nfet_99v9' is not characterised; the devices are nfet_01v8, pfet_01v8, pfet_01v8_lvt}
    kit-1    {nfet_01v8 tt 12 1 1e-5 0.4 0 nokit}  {lookup: kit 'nokit' has no tables; the kit is sky130}
    id-1     {nfet_01v8 tt 12 1 0 0.4 0}           {size: ID must be a finite number of amperes above zero, not '0'}
    id-2     {nfet_01v8 tt 12 1 -1e-6 0.4 0}       {size: ID must be a finite number of amperes above zero, not '-1e-6'}
    id-3     {nfet_01v8 tt 12 1 1uA 0.4 0}         {size: ID must be a finite number of amperes above zero, not '1uA'}
    id-4     {nfet_01v8 tt 12 1 nan 0.4 0}         {size: ID must be a finite number of amperes above zero, not 'nan'}
    gmid-1   {nfet_01v8 tt 0 1 1e-5 0.4 0}         {lookup: gm/ID must be a number above zero, not '0'}
} {
    test size-refuse-$name "size refuses $arguments" -body {
        ::ranfet::size::size {*}$arguments
    } -returnCodes error -result $message
}

# the same limits, at the ends themselves, are sized
test size-refuse-inside {L, VDS and VSB at the table's ends and pfet_01v8_lvt at 0.35 um are sized} -body {
    lmap arguments {
        {nfet_01v8 tt 12 0.15 1e-5 0.4 0} {nfet_01v8 tt 12 4 1e-5 0.4 0}
        {pfet_01v8_lvt tt 12 0.35 1e-5 0.4 0} {nfet_01v8 tt 12 1 1e-5 0.05 0}
        {nfet_01v8 tt 12 1 1e-5 2.0 0} {nfet_01v8 tt 12 1 1e-5 0.4 1.0}
    } {
        expr {[dict get [::ranfet::size::size {*}$arguments] fingers] >= 1}
    }
} -result {1 1 1 1 1 1}

foreach {name arguments message} {
    length-1 {nfet_01v8 tt 0.1499 2 1e-5 0.4 0}    {lookup: L 0.1499 um is outside the measured lengths of nfet_01v8, 0.15 to 4 um}
    lvt-1    {pfet_01v8_lvt tt 0.349 2 1e-5 0.4 0} {lookup: pfet_01v8_lvt has no model bin below L = 0.35 um (asked 0.349 um); its lengths are 0.35 to 4 um}
    vds-1    {nfet_01v8 tt 1 2 1e-5 2.001 0}       {lookup: VDS 2.001 is outside the measured range 0.05 to 2 V}
    vsb-1    {nfet_01v8 tt 1 2 1e-5 0.4 -0.001}    {lookup: VSB -0.001 is outside the measured range 0 to 1 V}
    device-1 {nfet_99v9 tt 1 2 1e-5 0.4 0}         {device 'nfet_99v9' is not characterised; the devices are nfet_01v8, pfet_01v8, pfet_01v8_lvt}
    kit-1    {nfet_01v8 tt 1 2 1e-5 0.4 0 nokit}   {lookup: kit 'nokit' has no tables; the kit is sky130}
    id-1     {nfet_01v8 tt 1 2 0 0.4 0}            {size: ID must be a finite number of amperes above zero, not '0'}
} {
    test size-operate-refuse-$name "operate refuses $arguments" -body {
        ::ranfet::size::operate {*}$arguments
    } -returnCodes error -result $message
}

# ----------------------------------------------------------------------------
# Table lengths
# ----------------------------------------------------------------------------

# Messages of size and operate at an L, or their finger counts
proc at_length {device l} {
    lmap script [list \
        [list ::ranfet::size::size $device tt 10 $l 1e-5 0.4 0] \
        [list ::ranfet::size::operate $device tt $l 2 1e-5 0.4 0]] {
        if {[catch $script result]} {
            set result
        } else {
            dict get $result fingers
        }
    }
}

foreach {name device l below above} {
    first  nfet_01v8     0.16 0.15 0.18
    middle nfet_01v8     0.6  0.5  0.75
    last   pfet_01v8     3.9  3    4
    lvt    pfet_01v8_lvt 0.4  0.35 0.5
} {
    test size-length-$name "size and operate refuse $device at L $l um, naming $below and $above um" -body {
        at_length $device $l
    } -result [lrepeat 2 "size: L $l um is not a table length of $device; the nearest are $below and $above um, and a device is sized at a table length only"]
}

test size-length-edge {an L within 1e-9 of the table length 1 um is sized; 2e-9 off is refused} -body {
    list [at_length nfet_01v8 1.0000000005] [at_length nfet_01v8 0.9999999995] \
        [lindex [at_length nfet_01v8 1.000000002] 0] [lindex [at_length nfet_01v8 0.999999998] 0]
} -result [list {3 2} {3 2} \
    {size: L 1.000000002 um is not a table length of nfet_01v8; the nearest are 1 and 1.5 um, and a device is sized at a table length only} \
    {size: L 0.999999998 um is not a table length of nfet_01v8; the nearest are 0.75 and 1 um, and a device is sized at a table length only}]

test size-length-outside {an L outside the table lengths or garbled is left to the lookup's message} -body {
    list [at_length nfet_01v8 4.5] [lindex [at_length nfet_01v8 abc] 0]
} -result [list [lrepeat 2 {lookup: L 4.5 um is outside the measured lengths of nfet_01v8, 0.15 to 4 um}] \
    {lookup: L abc um is outside the measured lengths of nfet_01v8, 0.15 to 4 um}]

# ----------------------------------------------------------------------------
# Finger limit
# ----------------------------------------------------------------------------

test size-limit-1 {a current of 10000.2 fingers is sized on 10000; one of 10000.6 fingers is refused as 10001} -body {
    set finger [finger_current nfet_01v8 1 12 0.4 0]
    set sized [::ranfet::size::size nfet_01v8 tt 12 1 [expr {10000.2 * $finger}] 0.4 0]
    catch {::ranfet::size::size nfet_01v8 tt 12 1 [expr {10000.6 * $finger}] 0.4 0} message
    list [dict get $sized fingers] \
        [string match "size: ID * A at gm/ID 12 S/A takes 10001 fingers of W = 1 um, which cannot be drawn; the limit is 10000 fingers" $message]
} -result {10000 1}

test size-limit-2 {operate takes 10000 fingers and refuses 10001} -body {
    set sized [::ranfet::size::operate nfet_01v8 tt 1 10000 1e-2 0.4 0]
    catch {::ranfet::size::operate nfet_01v8 tt 1 10001 1e-2 0.4 0} message
    list [dict get $sized fingers] $message
} -result {10000 {size: a device of 10001 fingers cannot be drawn; the limit is 10000 fingers}}

test size-limit-3 {a width of 10000 fingers is taken; 10001 is refused with the count and the limit} -body {
    list [::ranfet::size::finger_count 10000] [catch {::ranfet::size::finger_count 10001} message] $message
} -result {10000 1 {W 10001 um is 10001 fingers of Wf = 1 um, which cannot be drawn; the limit is 10000 fingers}}

# ----------------------------------------------------------------------------
# Counts the table reaches
# ----------------------------------------------------------------------------

# Current of fingers of nfet_01v8 at L 1 um, VDS 0.4 V at the last VGS
# node, and of pfet_01v8_lvt at L 0.5 um, VSD 0.9 V at the first
proc end_current {device l vds end} {
    set vgs [lindex [::ranfet::size::vgs_nodes $device tt] $end]
    dict get [::ranfet::lookup::point $device tt $l $vgs $vds 0] id
}

# At 0.57 S/A one finger carries 85.5 uA at VGS 1.97 V and at most
# 86.0 uA at the last node (2 V), so 100 uA needs 2 fingers.
test size-top-1 {gm/ID 0.57 S/A at 100 uA, beyond 1 finger at the last VGS node, is sized on 2 fingers} -body {
    set sized [::ranfet::size::size nfet_01v8 tt 0.57 1 100e-6 0.4 0]
    list [dict get $sized fingers] [dict get $sized fingers_nearest] [expr {[dict get $sized id] / 100e-6}]
} -match near -result {{2 0} {1 0} {1.0 1e-6}}

test size-top-2 {0.1 % below what 1 finger carries at the last VGS node stays on 1 finger; 0.1 % above takes 2} -body {
    set top [end_current nfet_01v8 1 0.4 end]
    lmap ratio {0.999 1.001} {
        set sized [::ranfet::size::size nfet_01v8 tt 0.57 1 [expr {$ratio * $top}] 0.4 0]
        list [dict get $sized fingers_nearest] [dict get $sized fingers]
    }
} -result {{1 1} {1 2}}

# The greatest gm/ID of pfet_01v8_lvt lies at VSG 0, where one finger
# carries 0.6 % less than at that gm/ID: 3 fingers at the nearest count
# can fall below the first node.
test size-bottom-1 {3 fingers 0.1 % above the current at the first VSG node stay on 3; 0.1 % below take 2} -body {
    set bottom [end_current pfet_01v8_lvt 0.5 0.9 0]
    catch {::ranfet::lookup::at_gm_id pfet_01v8_lvt tt 0.5 1000 0.9 0} message
    regexp {the reachable range is \S+ to (\S+) S/A} $message -> most
    lmap ratio {1.001 0.999} {
        set sized [::ranfet::size::size pfet_01v8_lvt tt $most 0.5 [expr {3 * $ratio * $bottom}] 0.9 0]
        list [dict get $sized fingers_nearest] [dict get $sized fingers]
    }
} -result {{3 3} {3 2}}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Exit code and output of bin/ranfet, standard error after standard
# output
proc ranfet {args} {
    set code [catch {exec [info nameofexecutable] $::command {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "bin/ranfet did not run: $output"
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Each {arguments message} pair whose exit code is not 1 or whose
# output is not the message
proc refusals {pairs} {
    set off {}
    foreach {arguments message} $pairs {
        lassign [ranfet {*}$arguments] code output
        if {$code != 1 || $output ne $message} {
            lappend off "$arguments: exit $code, '$output'"
        }
    }
    return $off
}

# Value of a printed line "  name  value ..."
proc printed {output name} {
    if {![regexp -line "^  $name +(\\S+)" $output -> value]} {
        error "no $name line in '$output'"
    }
    return $value
}

set size_good [list size --device nfet_01v8 --corner tt --l 1 --gmid 12 --id 100e-6 --vds 0.4 --vsb 0 --tables $tables]
set width_good [list size --device nfet_01v8 --corner tt --l 1 --w 41 --id 100e-6 --vds 0.4 --vsb 0 --tables $tables]

test size-command-1 {an NMOS sized at a gm/ID prints the size, both gm/ID, the figures and the nodes} -body {
    lassign [ranfet {*}$size_good] code output
    set sized [::ranfet::size::size nfet_01v8 tt 12 1 100e-6 0.4 0]
    set result [list $code [expr {[lindex [split $output \n] 0] eq
        "nfet_01v8 at tt, L = 1 um, ID 0.0001 A, VDS 0.4 V, VSB 0 V, sized for gm/ID 12 S/A"}] [printed $output fingers] \
        [printed $output wf] [printed $output w] [printed $output vgs]]
    foreach name {gm_id_asked gm_id id gm gds gmbs cgg cgs cgd css cdd cbs cbd vth vdsat ft gain ic} {
        lappend result [expr {[printed $output $name] / [dict get $sized $name]}]
    }
    lappend result [regexp -line {^  vgs +0\.725 0\.75$} $output] [regexp -nocase {\m(vsg|vsd|vbs)\M} $output]
} -match near -result [list {0 0} {1 0} \
    {41 0} {1 0} {41 0} {0.731044225 2e-9} {*}[lrepeat 18 {1.0 1e-6}] {1 0} {0 0}]

test size-command-2 {a PMOS of a given width says VSG, VSD and VBS and never VGS, VDS or VSB} -body {
    lassign [ranfet size --device pfet_01v8 --corner tt --l 1 --w 45 --id 50e-6 --vds 0.6 --vsb 0 --tables $tables] code output
    list $code [lindex [split $output \n] 0] [printed $output gm_id_asked] \
        [regexp -all -line {^  (vsg|vsd|vbs) } $output] [regexp -nocase {\m(vgs|vds|vsb)\M} $output]
} -result {0 {pfet_01v8 at tt, L = 1 um, ID 5e-05 A, VSD 0.6 V, VBS 0 V, W = 45 um given} none 4 0}

test size-command-3 {--w of the fingers that --gmid chose gives the same VGS and figures} -body {
    lassign [ranfet {*}$size_good] code_1 one
    lassign [ranfet {*}$width_good] code_2 two
    set strip {{text} {join [lrange [split $text \n] 1 end] \n}}
    list $code_1 $code_2 [expr {[regsub -line {^  gm_id_asked .*$} [apply $strip $one] {}] eq
        [regsub -line {^  gm_id_asked .*$} [apply $strip $two] {}]}]
} -result {0 0 1}

test size-command-4 {a --w within 1e-9 of whole fingers is taken; 2e-9 past, or half a finger, is refused naming --w and Wf} -body {
    set inside [lindex [ranfet {*}[lreplace $width_good 8 8 41.0000000005]] 0]
    list $inside [refusals [list \
        [lreplace $width_good 8 8 41.000000002] "ranfet: option --w: W 41.000000002 um is not a whole number (1 or more) of fingers of Wf = 1 um" \
        [lreplace $width_good 8 8 40.999999998] "ranfet: option --w: W 40.999999998 um is not a whole number (1 or more) of fingers of Wf = 1 um" \
        [lreplace $width_good 8 8 40.5] "ranfet: option --w: W 40.5 um is not a whole number (1 or more) of fingers of Wf = 1 um" \
        [lreplace $width_good 8 8 0] "ranfet: option --w: W 0.0 um is not a whole number (1 or more) of fingers of Wf = 1 um"]]
} -result {0 {}}

test size-command-5 {a garbled number in each number option is refused, naming it} -body {
    set pairs {}
    foreach value {0.5V nan 1e {}} {
        foreach option {l gmid id vds vsb} {
            set at [lsearch -exact $size_good --$option]
            lappend pairs [lreplace $size_good $at+1 $at+1 $value] \
                "ranfet: option --$option: '$value' is not a finite decimal number"
        }
        lappend pairs [lreplace $width_good 8 8 $value] \
            "ranfet: option --w: '$value' is not a finite decimal number"
    }
    refusals $pairs
} -result {}

test size-command-6 {each missing option is named} -body {
    set pairs {}
    foreach option {device corner l id vds vsb} {
        set at [lsearch -exact $size_good --$option]
        lappend pairs [lreplace $size_good $at $at+1] "ranfet: size needs --$option"
    }
    refusals $pairs
} -result {}

test size-command-7 {both --gmid and --w, or neither, is refused} -body {
    refusals [list \
        [linsert $size_good 1 --w 41] "ranfet: size needs one of --gmid and --w" \
        [lreplace $size_good 7 8] "ranfet: size needs one of --gmid and --w"]
} -result {}

test size-command-8 {a repeated option, an unknown option and the kit nokit are refused} -body {
    refusals [list \
        [linsert $size_good 1 --id 1e-6] "ranfet: option --id is given twice; it takes one value" \
        [linsert $size_good 1 --gmid 12] "ranfet: option --gmid is given twice; it takes one value" \
        [linsert $size_good 1 --vgs 0.7] "ranfet: unknown option '--vgs'; the options are --device, --corner, --l, --gmid, --w, --id, --vds, --vsb, --kit, --tables" \
        [concat $size_good --kit nokit] "ranfet: lookup: kit 'nokit' has no tables; the kit is sky130"]
} -result {}

test size-command-9 {a gm/ID out of reach and a current out of reach fail with their ranges} -body {
    lassign [ranfet {*}[lreplace $size_good 8 8 100]] code_1 one
    lassign [ranfet {*}[lreplace $width_good 10 10 1]] code_2 two
    list $code_1 [string match {ranfet: lookup: gm/ID 100 S/A is out of reach of nfet_01v8 at tt, L 1 um, VDS 0.4 V, VSB 0 V; the reachable range is * to * S/A (VGS 2 to 0 V)} $one] \
        $code_2 [string match {ranfet: size: ID 1 A is out of reach of 41 fingers of nfet_01v8 at tt, L 1 um, VDS 0.4 V, VSB 0 V; the table gives * to * A at W = 41 um (VGS 0 to 2 V)} $two]
} -result {1 1 1 1}

test size-command-10 {--l between table lengths is refused naming --l and the nearest lengths, at a gm/ID and at a width} -body {
    set at_l [lsearch -exact $size_good --l]
    set message "ranfet: option --l: L 0.6 um is not a table length of nfet_01v8; the nearest are 0.5 and 0.75 um, and a device is sized at a table length only"
    list [refusals [list [lreplace $size_good $at_l+1 $at_l+1 0.6] $message \
        [lreplace $width_good $at_l+1 $at_l+1 0.6] $message]] \
        [lindex [ranfet {*}[lreplace $size_good $at_l+1 $at_l+1 1.0]] 0]
} -result {{} 0}

test size-command-11 {an ID of 1e14, 1e300 or 1 A and a --w of 10001 fingers are refused with the count and the limit} -body {
    set at_id [lsearch -exact $size_good --id]
    refusals [list \
        [lreplace $size_good $at_id+1 $at_id+1 1e14] \
        "ranfet: size: ID 1e+14 A at gm/ID 12 S/A takes 4.08835e+19 fingers of W = 1 um, which cannot be drawn; the limit is 10000 fingers" \
        [lreplace $size_good $at_id+1 $at_id+1 1e300] \
        "ranfet: size: ID 1e+300 A at gm/ID 12 S/A takes 4.08835e+305 fingers of W = 1 um, which cannot be drawn; the limit is 10000 fingers" \
        [lreplace $size_good $at_id+1 $at_id+1 1] \
        "ranfet: size: ID 1 A at gm/ID 12 S/A takes 408835 fingers of W = 1 um, which cannot be drawn; the limit is 10000 fingers" \
        [lreplace $width_good 8 8 10001] \
        "ranfet: option --w: W 10001.0 um is 10001 fingers of Wf = 1 um, which cannot be drawn; the limit is 10000 fingers"]
} -result {}

# Note lines of an output
proc notes {output} {
    regexp -all -inline -line {^note: .*$} $output
}

# The finger current of a gm/ID 9.9 and 10.1 % above and below 12 S/A
# is carried by 1 finger, which then runs at that gm/ID.
test size-note-1 {whole fingers that move gm/ID by 9.9 % give no note; 10.1 % gives one with the figures} -body {
    set at_id [lsearch -exact $size_good --id]
    lmap ratio {1.099 1.101 0.901 0.899} {
        set id [format %.17g [finger_current nfet_01v8 1 [expr {12 * $ratio}] 0.4 0]]
        lassign [ranfet {*}[lreplace $size_good $at_id+1 $at_id+1 $id]] code output
        list $code [printed $output fingers] [notes $output]
    }
} -result [list {0 1 {}} \
    {0 1 {{note: whole fingers move gm/ID from the asked 12 S/A to 13.21 S/A (+10.1 %), more than 10 %.}}} \
    {0 1 {}} \
    {0 1 {{note: whole fingers move gm/ID from the asked 12 S/A to 10.79 S/A (-10.1 %), more than 10 %.}}}]

test size-note-2 {gm/ID 0.57 S/A at 100 uA notes the count past the last VGS node and the moved gm/ID} -body {
    lassign [ranfet {*}[lreplace $size_good 8 8 0.57]] code output
    list $code [printed $output fingers] [notes $output]
} -result {0 2 {{note: 1 finger, the nearest count, would carry ID only at VGS above the table's last node (2 V); 2 fingers are taken.} {note: whole fingers move gm/ID from the asked 0.57 S/A to 1.525 S/A (+167.5 %), more than 10 %.}}}

test size-note-3 {a PMOS count below the first VSG node is noted with VSG} -body {
    set bottom [end_current pfet_01v8_lvt 0.5 0.9 0]
    catch {::ranfet::lookup::at_gm_id pfet_01v8_lvt tt 0.5 1000 0.9 0} message
    regexp {the reachable range is \S+ to (\S+) S/A} $message -> most
    lassign [ranfet size --device pfet_01v8_lvt --corner tt --l 0.5 --gmid $most \
        --id [format %.17g [expr {3 * 0.999 * $bottom}]] --vds 0.9 --vsb 0 --tables $tables] code output
    list $code [lindex [notes $output] 0]
} -result {0 {note: 3 fingers, the nearest count, would carry ID only at VSG below the table's first node (0 V); 2 fingers are taken.}}

test size-command-12 {the figures id_w and cgg_id are ID over W and Cgg over ID of the whole device} -body {
    lassign [ranfet {*}$size_good] code output
    list $code [expr {[printed $output id_w] * [printed $output w] / [printed $output id]}] \
        [expr {[printed $output cgg_id] * [printed $output id] / [printed $output cgg]}]
} -match near -result {{0 0} {1.0 2e-6} {1.0 2e-6}}

# Whether an output holds the note of an approximate IC, as the lookup
# prints it
proc ic_noted {output} {
    regexp -line {^  IC at this point is approximate: the EKV fit's worst error is over 20 %\.$} $output
}

test size-ic-1 {pfet_01v8 at L 1 um, tt, fit_worst over 20 %, is noted; nfet_01v8 at L 1 um is not} -body {
    lmap device {pfet_01v8 nfet_01v8} {
        set worst [dict get [::ranfet::lookup::thresholds tt $device] lengths 1 fit_worst]
        lassign [ranfet {*}[lreplace $width_good 2 2 $device]] code output
        list [expr {$worst > 20.0}] $code [ic_noted $output]
    }
} -result {{1 0 1} {0 0 0}}

# A folder of the tt tables of nfet_01v8 with the extraction file of a
# test case: tests/cases/thresholds_fit_edge.txt holds fit_worst 20 %
# at L 0.5 um and 20.001 % at L 1 um.
proc edge_folder {name thresholds} {
    set folder [file join $::edited $name]
    file mkdir [file join $folder tt]
    foreach kind {tbl flicker} {
        file copy -force [file join $::tables tt nfet_01v8.$kind] [file join $folder tt]
    }
    file copy -force [file join $::case_folder $thresholds] [file join $folder tt nfet_01v8.thresholds]
    return $folder
}

test size-ic-2 {fit_worst of exactly 20 % gives no IC note; 20.001 % gives it} -body {
    set folder [edge_folder edge thresholds_fit_edge.txt]
    lmap l {0.5 1} {
        lassign [ranfet {*}[lreplace [lreplace $size_good end end $folder] 6 6 $l]] code output
        list $code [ic_noted $output]
    }
} -result {{0 0} {0 1}}

test size-ic-3 {an extraction file with a garbled fit_worst fails the size, naming the file} -body {
    set folder [edge_folder garbled thresholds_fit_garbled.txt]
    lassign [ranfet {*}[lreplace [lreplace $size_good end end $folder] 6 6 0.5]] code output
    list $code [string match "ranfet: *[file join $folder tt nfet_01v8.thresholds]*fit_worst*" $output]
} -result {1 1}

test size-vds-1 {VDS at the supply of tt or ss_hot gives no note; 1 mV above gives one, with VSD for a PMOS} -body {
    set result {}
    foreach {device corner vds} {
        nfet_01v8 tt 1.8    nfet_01v8 tt 1.801
        pfet_01v8 ss_hot 1.62    pfet_01v8 ss_hot 1.621
    } {
        lassign [ranfet size --device $device --corner $corner --l 1 --w 41 --id 100e-6 \
            --vds $vds --vsb 0 --tables $tables] code output
        lappend result [list $code [notes $output]]
    }
    set result
} -result {{0 {}} {0 {{note: VDS 1.801 V is above the supply of corner tt, 1.8 V.}}} {0 {}} {0 {{note: VSD 1.621 V is above the supply of corner ss_hot, 1.62 V.}}}}

file delete -force -- $edited
cleanupTests
