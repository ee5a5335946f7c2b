# ----------------------------------------------------------------------------
# sizes.test    sizes file, finger rows and the generated schematic
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root   [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
source [file join $design sizes.tcl]
source [file join $design rows.tcl]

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

# The committed sizes with some keys of some groups replaced, and the
# ratio set to the finger ratio
proc resized {args} {
    set out $::sizes
    foreach {group key value} $args {
        dict set out $group $key $value
    }
    dict set out ratio [expr {double([dict get $out tail fingers]) / [dict get $out mirror fingers]}]
    return $out
}

# Active fingers of each device in rows: gate and both contacts, sorted,
# to count.  Dummies (gate on vss, both contacts on one net) must be the
# first and last finger of every row and nowhere else.
proc devices {rows} {
    set count [dict create]
    foreach row $rows {
        set gates [dict get $row gates]
        set contacts [dict get $row contacts]
        set last [expr {[llength $gates] - 1}]
        for {set g 0} {$g <= $last} {incr g} {
            set ends [list [lindex $contacts $g] [lindex $contacts [expr {$g + 1}]]]
            set dummy [expr {[lindex $gates $g] eq "vss" && [lindex $ends 0] eq [lindex $ends 1]}]
            if {$dummy != ($g == 0 || $g == $last)} {
                error "row [dict get $row name]: finger $g is [expr {$dummy ? "" : "no "}]dummy"
            }
            if {!$dummy} {
                dict incr count "[lindex $gates $g] [lsort $ends]"
            }
        }
    }
    return $count
}

# Fingers of each device, for the given fingers per group
proc expected_devices {quad ypair mirror tail} {
    dict create \
        {xp outp s1} $quad {xn outn s1} $quad {xp outn s2} $quad {xn outp s2} $quad \
        {yp s1 tail} $ypair {yn s2 tail} $ypair \
        {ibias ibias vss} $mirror {ibias tail vss} $tail
}

proc same_dict {a b} {
    expr {[lsort -stride 2 $a] eq [lsort -stride 2 $b]}
}

# Mean x of the fingers of each device in a plan
proc centroids {plan} {
    set sum [dict create]
    set count [dict create]
    foreach row [dict get $plan rows] {
        set gates [dict get $row gates]
        set contacts [dict get $row contacts]
        set nf [llength $gates]
        for {set g 1} {$g < $nf - 1} {incr g} {
            set key "[lindex $gates $g] [lsort [lrange $contacts $g [expr {$g + 1}]]]"
            set x [expr {[dict get $row x] + ($g - ($nf - 1) / 2.0) * [dict get $row pitch]}]
            dict set sum $key [expr {([dict exists $sum $key] ? [dict get $sum $key] : 0.0) + $x}]
            dict incr count $key
        }
    }
    dict map {key total} $sum {expr {$total / [dict get $count $key]}}
}

# ----------------------------------------------------------------------------
# Input pins under 1.47 V
# ----------------------------------------------------------------------------

test pins-sizes-1 {the committed sizes keep every input pin at or under 1.47 V} -body {
    gilbert_check_pins $sizes
    expr {[dict get $sizes vcmx] + 0.075 <= 1.47 && [dict get $sizes vcmy] + 0.075 <= 1.47}
} -result 1

test pins-limit-1 {VCMX of 1.395 V puts xp at exactly 1.47 V and passes} -body {
    gilbert_check_pins [dict replace $sizes vcmx 1.395]
} -result {}

test pins-limit-2 {VCMX of 1.3951 V puts xp just past 1.47 V and fails} -body {
    gilbert_check_pins [dict replace $sizes vcmx 1.3951]
} -returnCodes error -match glob -result {*vcmx + 75 mV = 1.4701 V*}

test pins-limit-3 {VCMY just past the limit fails too} -body {
    gilbert_check_pins [dict replace $sizes vcmy 1.3951]
} -returnCodes error -match glob -result {*vcmy + 75 mV*}

test pins-limit-4 {a common mode under 0.225 V fails at the lower rail} -body {
    gilbert_check_pins [dict replace $sizes vcmy 0.2249]
} -returnCodes error -match glob -result {*below 0.15 V*}

# ----------------------------------------------------------------------------
# Finger rules
# ----------------------------------------------------------------------------

test rules-table-1 {the step and least count of each group} -body {
    set out {}
    dict for {group rule} [gilbert_finger_rules] {
        lappend out $group [dict get $rule step] [dict get $rule least]
    }
    set out
} -result {quad 4 4 ypair 2 2 mirror 2 2 tail 2 2}

test rules-sizes-1 {the committed sizes keep the rules} -body {
    gilbert_check_sizes $sizes
} -result {}

test rules-least-1 {each group at its least count passes} -body {
    lmap {group count} {quad 4 ypair 2 mirror 2 tail 2} {
        gilbert_check_sizes [resized $group fingers $count]
    }
} -result {{} {} {} {}}

test rules-step-1 {a quad of 14 fingers a device is past the step of 4 and fails} -body {
    gilbert_check_sizes [resized quad fingers 14]
} -returnCodes error -match glob -result {sizes: quad fingers 14 is not a multiple of 4 (*)}

test rules-step-2 {a Y pair of 5 fingers a device fails} -body {
    gilbert_check_sizes [resized ypair fingers 5]
} -returnCodes error -match glob -result {sizes: ypair fingers 5 is not a multiple of 2 (*)}

test rules-step-3 {3 reference fingers fail} -body {
    gilbert_check_sizes [resized mirror fingers 3]
} -returnCodes error -match glob -result {sizes: mirror fingers 3 is not a multiple of 2 (*)}

test rules-step-4 {a tail of 41 fingers fails} -body {
    gilbert_check_sizes [resized tail fingers 41]
} -returnCodes error -match glob -result {sizes: tail fingers 41 is not a multiple of 2 (*)}

test rules-least-2 {a count one step under the least fails in every group} -body {
    lmap group {quad ypair mirror tail} {
        catch {gilbert_check_sizes [resized $group fingers 0]} message
        string match "sizes: $group fingers 0 is under the least of *" $message
    }
} -result {1 1 1 1}

test rules-whole-1 {a count that is no whole number fails, naming the group} -body {
    lmap count {12.0 twelve} {
        catch {gilbert_check_sizes [dict replace $sizes quad [dict replace [dict get $sizes quad] fingers $count]]} message
        set message
    }
} -result {{sizes: quad fingers '12.0' is not a whole number} {sizes: quad fingers 'twelve' is not a whole number}}

test rules-size-1 {a width or length that is no positive number fails} -body {
    lmap {group key value} {ypair w abc quad l 0} {
        catch {gilbert_check_sizes [dict replace $sizes $group [dict replace [dict get $sizes $group] $key $value]]} message
        set message
    }
} -result {{sizes: ypair w 'abc' is not a positive number} {sizes: quad l '0' is not a positive number}}

# ----------------------------------------------------------------------------
# Sizes file checks
# ----------------------------------------------------------------------------

test sizes-missing-1 {a sizes dict without the quad fails} -body {
    gilbert_rows [dict remove $sizes quad]
} -returnCodes error -match glob -result {*'quad' missing*}

proc run_writer {sizes_file} {
    set dir [makeDirectory writer_run]
    set code [catch {exec [info nameofexecutable] [file join $::design netlist.tcl] \
        $dir $sizes_file 2>@1} output]
    removeDirectory writer_run
    list $code $output
}

test sizes-garbled-1 {the writer fails on a garbled sizes file} -body {
    lassign [run_writer [file join $root tests cases sizes_garbled.tcl]] code output
    list $code [string match {*missing close-brace*} $output]
} -result {1 1}

test sizes-nofile-1 {the writer fails on a missing sizes file} -body {
    lassign [run_writer [file join $root tests cases no_such_sizes.tcl]] code output
    list $code [string match {*no such file*} $output]
} -result {1 1}

test sizes-pin-1 {the writer fails on sizes with xp above 1.47 V} -body {
    lassign [run_writer [file join $root tests cases sizes_high_vcmx.tcl]] code output
    list $code [string match {*vcmx + 75 mV*} $output]
} -result {1 1}

test sizes-rule-1 {the writer fails on sizes with a quad of 10 fingers a device} -body {
    lassign [run_writer [file join $root tests cases sizes_quad_10.tcl]] code output
    list $code [string match {*quad fingers 10 is not a multiple of 4*} $output]
} -result {1 1}

test sizes-ratio-1 {a ratio that the fingers do not give fails} -body {
    gilbert_rows [dict replace $sizes ratio 9]
} -returnCodes error -match glob -result {*ratio 9 differs*}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

test rows-count-1 {the committed sizes give two quad row pairs, one Y row and two mirror rows} -body {
    set counts {}
    foreach row [gilbert_rows $sizes] {
        lappend counts [dict get $row name] [llength [dict get $row gates]] [llength [dict get $row contacts]]
    }
    set counts
} -result {quad_a1 22 23 quad_b1 22 23 quad_a2 22 23 quad_b2 22 23 ypair1 10 11 mirror1 24 25 mirror2 24 25}

test rows-devices-1 {the committed rows hold every finger of each device, with a dummy at each row end} -body {
    same_dict [devices [gilbert_rows $sizes]] [expected_devices 20 4 4 40]
} -result 1

test rows-devices-2 {every fold of the quad, the Y pair and the mirror holds every finger} -body {
    set bad {}
    set big [resized quad fingers 24 ypair fingers 12 mirror fingers 4 tail fingers 40]
    set choices [gilbert_fold_choices $big]
    foreach quad [dict get $choices quad] {
        foreach ypair [dict get $choices ypair] {
            foreach mirror [dict get $choices mirror] {
                set rows [gilbert_fold $big [dict create quad $quad ypair $ypair mirror $mirror]]
                if {![same_dict [devices $rows] [expected_devices 24 12 4 40]]} {
                    lappend bad "$quad $ypair $mirror"
                }
            }
        }
    }
    list [dict get $choices quad] [dict get $choices ypair] [dict get $choices mirror] $bad
} -result {{1 2 3 4 6 12} {1 2 3 6} {1 2} {}}

test rows-devices-3 {a dummy inside a row is refused by the count} -body {
    set rows [gilbert_rows $sizes]
    set row [lindex $rows 0]
    dict set row gates [lreplace [dict get $row gates] 1 1 vss]
    dict set row contacts [lreplace [dict get $row contacts] 2 2 outp]
    devices [lreplace $rows 0 0 $row]
} -returnCodes error -result {row quad_a1: finger 1 is dummy}

test rows-pair-1 {each quad device has as many fingers in the A row as in the B row of every pair} -body {
    set out {}
    foreach fingers {4 12 16} {
        set quad [dict get [resized quad fingers $fingers] quad]
        foreach pairs [gilbert_divisors [expr {$fingers / 2}]] {
            set rows [gilbert_quad_rows $quad $pairs]
            set even 1
            foreach {a b} $rows {
                set count_a [devices [list $a]]
                set count_b [devices [list $b]]
                if {![same_dict $count_a $count_b] || [dict size $count_a] != 4} {set even 0}
                if {[lsort -unique [dict values $count_a]] ne [expr {$fingers / 2 / $pairs}]} {set even 0}
            }
            lappend out $fingers/$pairs $even
        }
    }
    set out
} -result {4/1 1 4/2 1 12/1 1 12/2 1 12/3 1 12/6 1 16/1 1 16/2 1 16/4 1 16/8 1}

test rows-pair-2 {the rows of a pair run A B over B A in each X pair} -body {
    lassign [gilbert_quad_rows [dict get $sizes quad] 1] a b
    lmap top [lrange [dict get $a gates] 1 4] bottom [lrange [dict get $b gates] 1 4] {list $top $bottom}
} -result {{xp xn} {xn xp} {xp xn} {xn xp}}

# Differences of mean x: A less B in each X pair, pair 1 less pair 2,
# yp less yn, reference less tail
proc centroid_offsets {plan} {
    set c [centroids $plan]
    set x1a [dict get $c {xp outp s1}]; set x1b [dict get $c {xn outn s1}]
    set x2a [dict get $c {xp outn s2}]; set x2b [dict get $c {xn outp s2}]
    list [expr {$x1a - $x1b}] [expr {$x2a - $x2b}] [expr {($x1a + $x1b) - ($x2a + $x2b)}] \
        [expr {[dict get $c {yp s1 tail}] - [dict get $c {yn s2 tail}]}] \
        [expr {[dict get $c {ibias ibias vss}] - [dict get $c {ibias tail vss}]}]
}

test rows-centroid-1 {the committed plan gives the X pairs, the Y pair and the mirror common centroids} -body {
    centroid_offsets [gilbert_plan [gilbert_rows $sizes]]
} -match near -result {{0 1e-9} {0 1e-9} {0 1e-9} {0 1e-9} {0 1e-9}}

test rows-centroid-2 {both X pairs lie as far from the spines at every fold, odd unit counts included} -body {
    set big [resized quad fingers 24 ypair fingers 12]
    set out {}
    foreach quad {1 2 3 6 12} {
        foreach ypair {1 2 3} {
            lappend out {*}[centroid_offsets [gilbert_plan \
                [gilbert_fold $big [dict create quad $quad ypair $ypair mirror 2]]]]
        }
    }
    set out
} -match near -result [lrepeat 75 {0 1e-9}]

# With plain units alone, as in the rows before the mirrored unit, X pair
# 1 sits two pitches (4.58 um) further from the spines in every unit.
test rows-centroid-3 {plain units alone keep A B / B A but put X pair 1 further from the spines} -body {
    set rows {}
    foreach half {a b} unit {quad_p quad_n} {
        lassign [gilbert_unit_row [lrepeat 6 $unit]] gates contacts
        lappend rows [dict merge [dict get $sizes quad] [dict create group quad \
            name quad_${half}1 gates $gates contacts $contacts]]
    }
    lrange [centroid_offsets [gilbert_plan [concat $rows [lrange [gilbert_rows $sizes] 4 end]]]] 0 2
} -match near -result {{0 1e-9} {0 1e-9} {-9.16 1e-9}}

test rows-units-1 {a unit that does not start on the last contact is refused} -body {
    gilbert_unit_row {quad_p quad_n}
} -returnCodes error -result {rows: unit quad_n does not start on outp}

# ----------------------------------------------------------------------------
# Folds and plan
# ----------------------------------------------------------------------------

# Area of every fold of the sizes, in the order gilbert_folds tries them,
# with whether every finger is near a substrate tap
proc fold_areas {sizes} {
    set choices [gilbert_fold_choices $sizes]
    set out {}
    foreach quad [dict get $choices quad] {
        foreach ypair [dict get $choices ypair] {
            foreach mirror [dict get $choices mirror] {
                set folds [dict create quad $quad ypair $ypair mirror $mirror]
                set plan [gilbert_plan [gilbert_fold $sizes $folds]]
                lappend out $folds [dict get $plan area] [expr {[gilbert_far_rows $plan] eq {}}]
            }
        }
    }
    return $out
}

# The chosen fold's index among the tried ones, and whether its area is
# the least of those near a tap
proc least_fold {sizes} {
    set chosen [gilbert_folds $sizes]
    set index -1
    set i 0
    set least 1
    foreach {folds area near} [fold_areas $sizes] {
        if {$folds eq $chosen} {
            set index $i
            set area_chosen $area
        }
        incr i
    }
    foreach {folds area near} [fold_areas $sizes] {
        if {$near && $area < $area_chosen - 1e-6} {set least 0}
    }
    list $index $least
}

test folds-least-1 {the committed sizes take the least area, found after larger ones} -body {
    least_fold $sizes
} -result {5 1}

test folds-least-2 {sizes whose first fold is the least take that fold} -body {
    least_fold [resized quad fingers 12 ypair fingers 12 ypair l 2.0]
} -result {0 1}

# The mirror rows lie next to the p ring and the other groups can fold
# down to one unit a row, so no real sizes leave every fold far from
# the taps; the tap check is replaced here for this one case.
test folds-far-1 {sizes whose every fold leaves a row far from the taps fail} -setup {
    rename gilbert_far_rows gilbert_far_rows_kept
    proc gilbert_far_rows {plan} {return quad_a1}
} -body {
    gilbert_rows $sizes
} -cleanup {
    rename gilbert_far_rows {}
    rename gilbert_far_rows_kept gilbert_far_rows
} -returnCodes error -result {sizes: no fold of the rows keeps every finger within 15 um of a substrate tap}

test folds-far-2 {a mirror of 2 reference and 200 tail fingers in one row still lies near the p ring} -body {
    gilbert_far_rows [gilbert_plan [gilbert_rows [resized mirror fingers 2 tail fingers 200]]]
} -result {}

test folds-share-1 {Y rows of L = 0.58 um keep bands of their own; at 0.59 um they share} -body {
    lmap l {0.58 0.59} {
        set plan [gilbert_plan [gilbert_fold [resized ypair l $l ypair fingers 8] \
            [dict create quad 1 ypair 2 mirror 1]]]
        lmap row [lrange [dict get $plan rows] 2 3] {list [dict get $row flip] [dict get $row x]}
    }
} -result {{{0 0.0} {0 0.0}} {{0 -0.22} {1 0.22}}}

# One row of ten fingers at x = 0, with the p ring far off or near
proc far_plan {pitch {rows {}} {ring {-100 -100 100 100}}} {
    set row [dict create name long x 0.0 yc 0.0 w 1.0 pitch $pitch gates [lrepeat 10 g]]
    dict create rows [concat [list $row] $rows] ring_p $ring
}

# The end taps reach 14.5 um past their inner edges, which lie 0.65 um
# beyond the row's half length: a half length of 13.84 um is reached
# from both ends, one of 13.86 um is not.
test far-limit-1 {a row's middle just within 14.5 um of its end taps is near them} -body {
    gilbert_far_rows [far_plan 2.768]
} -result {}

test far-limit-2 {a row's middle just past 14.5 um from its end taps is far} -body {
    gilbert_far_rows [far_plan 2.772]
} -result {long}

test far-other-1 {the taps of a short row beside a long one reach its middle, in either order} -body {
    set short [dict create name short x 0.0 yc -3.0 w 1.0 pitch 1.0 gates [lrepeat 4 g]]
    set plan [far_plan 4.0 [list $short]]
    set reversed [dict replace $plan rows [lreverse [dict get $plan rows]]]
    list [gilbert_far_rows [far_plan 4.0]] [gilbert_far_rows $plan] [gilbert_far_rows $reversed]
} -result {long {} {}}

test far-ring-1 {the p ring 14.4 um above the far edge reaches a long row; 14.6 um does not} -body {
    list [gilbert_far_rows [far_plan 4.0 {} {-100 -100 100 13.9}]] \
         [gilbert_far_rows [far_plan 4.0 {} {-100 -100 100 14.1}]]
} -result {{} long}

test far-garbled-1 {a plan without its p ring fails} -body {
    gilbert_far_rows [dict remove [far_plan 2.0] ring_p]
} -returnCodes error -match glob -result {*ring_p*}

test plan-box-1 {the committed LEF has the size of the plan's box} -body {
    set chan [open [file join $design gilbert_mult.lef]]
    set lef [read $chan]
    close $chan
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> width height
    lassign [dict get [gilbert_plan [gilbert_rows $sizes]] box] x1 y1 x2 y2
    list [expr {$width - ($x2 - $x1)}] [expr {$height - ($y2 - $y1)}] \
        [expr {[gilbert_area $sizes] - $width * $height}]
} -match near -result {{0 0.006} {0 0.006} {0 0.5}}

# ----------------------------------------------------------------------------
# Generated schematic
# ----------------------------------------------------------------------------

test netlist-fresh-1 {the committed schematic, bias file and harness are what the writer gives} -body {
    set dir [makeDirectory netlist_fresh]
    exec [info nameofexecutable] [file join $design netlist.tcl] $dir
    set same {}
    foreach name {gilbert_mult.spice bias.spice harness.spice} {
        set a [open [file join $dir $name]]; set b [open [file join $design $name]]
        lappend same [expr {[read $a] eq [read $b]}]
        close $a; close $b
    }
    lappend same [glob -nocomplain -directory $dir *.tmp]
    removeDirectory netlist_fresh
    set same
} -result {1 1 1 {}}

test netlist-form-1 {no instance carries m=, and every finger is one kit device} -body {
    set chan [open [file join $design gilbert_mult.spice]]
    set text [read $chan]
    close $chan
    set instances [regexp -all -line {^X} $text]
    list $instances [regexp -nocase -line {^X.* m=} $text] [regexp -all {sky130_fd_pr__nfet_01v8 } $text]
} -result {146 0 146}

test netlist-names-1 {instances are named by row tag and finger, as the headroom study probes them} -body {
    set chan [open [file join $design gilbert_mult.spice]]
    set text [read $chan]
    close $chan
    lmap name {XQA1_1 XQA1_2 XQA1_3 XQA1_4 XY1_1 XY1_2 XM1_1 XM1_11} {
        regexp -line "^$name (\\S+) (\\S+) (\\S+) vss " $text -> drain gate source
        list $drain $gate $source
    }
} -result {{outp xp s1} {s1 xn outn} {outn xp s2} {s2 xn outp} {s1 yp tail} {tail yn s2} {vss ibias tail} {vss ibias ibias}}

cleanupTests
