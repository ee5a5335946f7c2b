# ----------------------------------------------------------------------------
# headroom.test    margins of the headroom study
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set headroom_library 1
source [file join $root designs gilbert_mult study headroom.tcl]

set points [::ranfet::fit::read_table [file join $root tests cases headroom_points.txt]]

proc mv {values} {lmap v $values {format %.0f [expr {$v * 1e3}]}}

# q1 at (-,-) 0.50 - 0.20, (-,+) |-0.30| - 0.20, (+,-) 0.35 - 0.20,
# (+,+) 0.60 - 0.20; gm/ID at balance 250 uS / 25 uA
test margins-1 {margins at the four grid corners, reverse mode taken as abs(VDS)} -body {
    set m [headroom_margins $points q1]
    list [mv [dict get $m margins]] [mv [dict get $m least]] [format %.2f [dict get $m gm_id]]
} -result {{300 100 150 400} 100 10.00}

test margins-2 {the least is found with the smaller margin in the other order} -body {
    set t $points
    # swap the VDS of the (-,+) and (+,+) corners: rows 6 and 8
    set vds [dict get $t q1_vds]
    set a [lindex $vds 6]; lset vds 6 [lindex $vds 8]; lset vds 8 $a
    dict set t q1_vds $vds
    set m [headroom_margins $t q1]
    list [mv [dict get $m margins]] [mv [dict get $m least]]
} -result {{300 400 150 100} 100}

test margins-missing-1 {a table without a grid corner fails} -body {
    set t [dict create]
    dict for {k v} $points {dict set t $k [lreplace $v 8 8]}
    headroom_margins $t q1
} -returnCodes error -match glob -result {*no point at X = 0.15, Y = 0.15*}

test margins-column-1 {a table without the device fails} -body {
    headroom_margins $points q9
} -returnCodes error -match glob -result {*no column 'q9_vds'*}

cleanupTests
