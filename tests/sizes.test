# ----------------------------------------------------------------------------
# sizes.test    sizes file, finger rows and the generated schematic
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root   [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
source [file join $design sizes.tcl]
set committed $sizes
source [file join $root tests cases sizes_quad_12.tcl]
lappend auto_path [file join $root lib]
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

# The case sizes of point quad_12 with some keys of some groups replaced, and the
# ratio set to the finger ratio
proc resized {args} {
    set out $::sizes
    foreach {group key value} $args {
        dict set out $group $key $value
    }
    set ratio [expr {double([dict get $out tail fingers]) / [dict get $out mirror fingers]}]
    dict set out ratio [expr {$ratio == round($ratio) ? int(round($ratio)) : $ratio}]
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
    gilbert_check_pins $committed
    expr {[dict get $committed vcmx] + 0.075 <= 1.47 && [dict get $committed vcmy] + 0.075 <= 1.47}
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
    gilbert_check_sizes $committed
} -result {}

test rules-least-1 {each group at its least count passes, the tail on a mirror of 2} -body {
    lmap change {{quad fingers 4} {ypair fingers 2} {mirror fingers 2} {mirror fingers 2 tail fingers 2}} {
        gilbert_check_sizes [resized {*}$change]
    }
} -result {{} {} {} {}}

test rules-step-1 {a quad of 14 fingers a device is past the step of 4 and fails} -body {
    gilbert_check_sizes [resized quad fingers 14]
} -returnCodes error -match glob -result {sizes: quad fingers 14 is not a multiple of 4 (*)}

test rules-step-2 {a Y pair of 5 fingers a device fails} -body {
    gilbert_check_sizes [resized ypair fingers 5]
} -returnCodes error -match glob -result {sizes: ypair fingers 5 is not a multiple of 2 (*)}

test rules-step-3 {3 reference fingers fail} -body {
    gilbert_check_sizes [resized mirror fingers 3 tail fingers 39]
} -returnCodes error -match glob -result {sizes: mirror fingers 3 is not a multiple of 2 (*)}

# An odd tail on an even mirror gives a ratio that is no whole number,
# which the sizes reader refuses before the tail's own rule
test rules-step-4 {a tail of 41 fingers on 4 reference fingers fails on its ratio} -body {
    gilbert_check_sizes [resized tail fingers 41]
} -returnCodes error -result {sizes: ratio '10.25' is not a whole number of 1 or more}

test rules-least-2 {a count one under the least fails in every group; the tail of 1 on a mirror of 4 fails on its ratio} -body {
    set out [lmap {group count} {quad 3 ypair 1 mirror 1} {
        catch {gilbert_check_sizes [resized $group fingers $count]} message
        string match "sizes: $group fingers $count is under the least of *" $message
    }]
    catch {gilbert_check_sizes [resized tail fingers 1]} message
    lappend out $message
} -result {1 1 1 {sizes: ratio '0.25' is not a whole number of 1 or more}}

test rules-whole-1 {a count that is no whole number fails, naming the group} -body {
    lmap count {12.0 twelve} {
        catch {gilbert_check_sizes [dict replace $sizes quad [dict replace [dict get $sizes quad] fingers $count]]} message
        set message
    }
} -result {{sizes: quad fingers '12.0' is not a whole number of 1 or more} {sizes: quad fingers 'twelve' is not a whole number of 1 or more}}

test rules-size-1 {a width that is no number and a length of zero fail} -body {
    lmap {group key value} {ypair w abc quad l 0} {
        catch {gilbert_check_sizes [dict replace $sizes $group [dict replace [dict get $sizes $group] $key $value]]} message
        set message
    }
} -result {{sizes: ypair w 'abc' is not a number (um)} {sizes: quad l 0 um is not a table length of nfet_01v8; the nearest is 0.15 um}}

# ----------------------------------------------------------------------------
# Sizes file checks
# ----------------------------------------------------------------------------

test sizes-missing-1 {a sizes dict without the quad fails} -body {
    gilbert_rows [dict remove $sizes quad]
} -returnCodes error -result {sizes: field quad is missing}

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

test rows-count-1 {the quad_12 case sizes give two quad row pairs, one Y row and two mirror rows} -body {
    set counts {}
    foreach row [gilbert_rows $sizes] {
        lappend counts [dict get $row name] [llength [dict get $row gates]] [llength [dict get $row contacts]]
    }
    set counts
} -result {quad_a1 22 23 quad_b1 22 23 quad_a2 22 23 quad_b2 22 23 ypair1 10 11 mirror1 24 25 mirror2 24 25}

test rows-devices-1 {the rows of the quad_12 case hold every finger of each device, with a dummy at each row end} -body {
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
    centroid_offsets [gilbert_plan [gilbert_rows $committed]]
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

test folds-least-1 {the quad_12 case sizes take the least area, found after larger ones} -body {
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
    lassign [dict get [gilbert_plan [gilbert_rows $committed]] box] x1 y1 x2 y2
    list [expr {$width - ($x2 - $x1)}] [expr {$height - ($y2 - $y1)}] \
        [expr {[gilbert_area $committed] - $width * $height}]
} -match near -result {{0 0.006} {0 0.006} {0 0.5}}

# ----------------------------------------------------------------------------
# Gate balance
# ----------------------------------------------------------------------------

# Differences L1 - L2 of the summed lengths on every gate track, in the
# order net, then track y
proc gate_differences {plan} {
    set out {}
    dict for {net tracks} [gilbert_gate_lengths $plan [gilbert_wires $plan {xp {} xn {}}]] {
        foreach y [lsort -real [dict keys $tracks]] {
            lappend out [expr {[dict get $tracks $y 1] - [dict get $tracks $y 2]}]
        }
    }
    return $out
}

# A row of plain units alone, or of mirrored units alone, over the
# matching B row, in place of the committed first pair of quad rows;
# X pair 1 then lies two pitches (4.58 um) further or nearer in each of
# the ten units of the pair, 45.8 um in all on each gate track
proc one_kind_plan {kind} {
    set units [expr {$kind eq "plain" ? {quad_p quad_n} : {quad_pm quad_nm}}]
    set rows {}
    foreach half {a b} unit $units {
        lassign [gilbert_unit_row [lrepeat 5 $unit]] gates contacts
        lappend rows [dict merge [dict get $::sizes quad] [dict create group quad face gates \
            name quad_${half}1 gates $gates contacts $contacts]]
    }
    gilbert_plan [concat $rows [lrange [gilbert_rows $::sizes] 2 end]]
}

# Hand-built plan of one row and wires of two xp fingers (1A on s1 and
# 2A on s2) and one xn finger (1B on s1); spines at x = 10 and 11 with
# the pins at y = 5, tracks at y = -1 and -1.5, pads at y = 0
proc hand_plan {} {
    dict create rows {{name r contacts {outp outp s1 outn s2 outp outp}}}
}

proc hand_wires {} {
    dict create \
        xp {stubs {{1.0 0.0 -1.0 gate r 1} {3.0 0.0 -1.0 gate r 3} {9.0 0.0 -1.0 contact r 0}}
            spine {10.0 -1.0 5.0}} \
        xn {stubs {{2.0 0.0 -1.5 gate r 2}} spine {11.0 -1.5 5.0}}
}

test gates-lengths-1 {summed lengths of a hand-built plan are the worked values} -body {
    set lengths [gilbert_gate_lengths [hand_plan] [hand_wires]]
    list [dict get $lengths xp -1.0000 1] [dict get $lengths xp -1.0000 2] \
        [dict get $lengths xn -1.5000 1] [dict get $lengths xn -1.5000 2]
} -match near -result {{16.0 1e-9} {14.0 1e-9} {17.0 1e-9} {0.0 1e-9}}

test gates-committed-1 {the plan of the quad_12 case gives both X pairs the same summed length on every gate track} -body {
    set plan [gilbert_plan [gilbert_rows $sizes]]
    list [llength [gilbert_gate_imbalance [gilbert_gate_lengths $plan [gilbert_wires $plan {xp {} xn {}}]]]] \
        {*}[gate_differences $plan]
} -match near -result {{0 0} {0 1e-6} {0 1e-6} {0 1e-6} {0 1e-6}}

test gates-face-1 {the two quad rows of a pair share a gate band, the A row upside down above it} -body {
    set plan [gilbert_plan [gilbert_rows $sizes]]
    lmap row [lrange [dict get $plan rows] 0 3] {
        list [dict get $row name] [dict get $row flip] [dict get $row gate_band] [dict get $row sd_band]
    }
} -result {{quad_a1 1 1 0} {quad_b1 0 1 2} {quad_a2 1 3 2} {quad_b2 0 3 4}}

test gates-fence-1 {a shared gate band holds vss above and below xp and xn, the A row on the upper and the B row on the lower} -body {
    set plan [gilbert_plan [gilbert_rows $sizes]]
    lassign [dict get $plan rows] a b
    set band [lindex [dict get $plan bands] [dict get $a gate_band]]
    list [lmap {net y} $band {set net}] \
        [expr {[dict get $a gate_tracks vss] == [lindex $band 1]}] \
        [expr {[dict get $b gate_tracks vss] == [lindex $band 7]}] \
        [expr {[dict get $a gate_tracks xn] == [dict get $b gate_tracks xn]}]
} -result {{vss xp xn vss} 1 1 1}

test gates-fence-2 {both vss tracks of every gate band of the quad run on to the xn spine} -body {
    source [file join $design ports.tcl]
    set plan [gilbert_plan [gilbert_rows $sizes]]
    set wires [gilbert_wires $plan $ports]
    set reach [dict get $plan spine_x xn]
    set out {}
    foreach fence [dict get $plan fences] {
        lassign $fence net y x
        set track [lsearch -inline -real -index 0 [dict get $wires vss tracks] [format %.4f $y]]
        lappend out [expr {abs([lindex $track 2] - $reach)}]
    }
    set out
} -match near -result {{0 1e-9} {0 1e-9} {0 1e-9} {0 1e-9}}

test plan-strap-1 {the strap runs on the top side of the p ring from the vss spine to the last shield} -body {
    set plan [gilbert_plan [gilbert_rows $sizes]]
    lassign [dict get $plan strap] y x1 x2
    list [expr {$y - [lindex [dict get $plan ring_p] 3]}] [expr {$x1 - [dict get $plan spine_x vss]}] \
        [expr {$x2 - [lindex [dict get $plan shields] end]}]
} -match near -result {{0 1e-9} {0 1e-9} {0 1e-9}}

test gates-odd-1 {with five units a row the B row starts mirrored, and so does the next A row} -body {
    lmap row [gilbert_quad_rows [dict get $sizes quad] 2] {
        lrange [dict get $row gates] 1 8
    }
} -result {{xp xn xp xn xn xp xn xp} {xp xn xp xn xn xp xn xp} {xn xp xn xp xp xn xp xn} {xn xp xn xp xp xn xp xn}}

test gates-folds-1 {every fold of quads of 12, 20 and 24 fingers at L = 2 um is balanced, odd unit counts included} -body {
    set bad {}
    foreach fingers {12 20 24} {
        set big [resized quad fingers $fingers ypair fingers 12]
        foreach quad [gilbert_divisors [expr {$fingers / 2}]] {
            set plan [gilbert_plan [gilbert_fold $big [dict create quad $quad ypair 1 mirror 2]]]
            if {[gilbert_gate_imbalance [gilbert_gate_lengths $plan [gilbert_wires $plan {xp {} xn {}}]]] ne {}} {
                lappend bad $fingers/$quad
            }
        }
    }
    set bad
} -result {}

# Quad rows of L = 0.5 um keep a band each, so a gate track holds one
# row, and only an even count of units a row balances it
test gates-short-1 {quad rows with bands of their own balance at even unit counts only, and the fold is one of them} -body {
    set short [resized quad l 0.5]
    set out {}
    foreach quad {1 2 5 10} {
        set plan [gilbert_plan [gilbert_fold $short [dict create quad $quad ypair 1 mirror 2]]]
        lappend out $quad [expr {[gilbert_gate_imbalance [gilbert_gate_lengths $plan \
            [gilbert_wires $plan {xp {} xn {}}]]] eq {}}]
    }
    lappend out [dict get [gilbert_folds $short] quad]
} -result {1 1 2 0 5 1 10 0 1}

test gates-plain-1 {plain units alone put X pair 1 45.8 um further along both gate tracks of the pair} -body {
    gate_differences [one_kind_plan plain]
} -match near -result {{0 1e-6} {45.8 1e-6} {0 1e-6} {45.8 1e-6}}

test gates-plain-2 {mirrored units alone put X pair 2 45.8 um further} -body {
    gate_differences [one_kind_plan mirrored]
} -match near -result {{0 1e-6} {-45.8 1e-6} {0 1e-6} {-45.8 1e-6}}

test gates-plain-3 {the check fails on either plan, naming the pin and the track} -body {
    lmap kind {plain mirrored} {
        set plan [one_kind_plan $kind]
        catch {gilbert_check_gates $plan [gilbert_wires $plan {xp {} xn {}}]} message
        set message
    }
} -result {{rows: X pair 1 and X pair 2 lie 438.8500 and 393.0500 um from the xp pin on the track at y = -23.8600} {rows: X pair 1 and X pair 2 lie 398.0500 and 443.8500 um from the xp pin on the track at y = -24.3600}}

test gates-check-1 {the committed plan passes the check} -body {
    set plan [gilbert_plan [gilbert_rows $committed]]
    gilbert_check_gates $plan [gilbert_wires $plan {xp {} xn {}}]
} -result {}

# The tolerance is 1e-6 um
test gates-limit-1 {lengths 1.1e-6 um apart are uneven, in either order; 0.9e-6 um apart are even} -body {
    list \
        [gilbert_gate_imbalance {xp {-1.0000 {1 100.0 2 100.0000011}}}] \
        [gilbert_gate_imbalance {xp {-1.0000 {1 100.0000011 2 100.0}}}] \
        [gilbert_gate_imbalance {xp {-1.0000 {1 100.0 2 100.0000009}}}] \
        [gilbert_gate_imbalance {xp {-1.0000 {1 100.0000009 2 100.0}}}]
} -result {{{xp -1.0000 100.0 100.0000011}} {{xp -1.0000 100.0000011 100.0}} {} {}}

test gates-limit-2 {a track that holds one X pair alone is uneven} -body {
    gilbert_gate_imbalance [gilbert_gate_lengths [hand_plan] [hand_wires]]
} -result {{xp -1.0000 16.0 14.0} {xn -1.5000 17.0 0.0}}

test gates-garbled-1 {a plan without rows, wires without xn or a stub of no row fail, naming what is missing} -body {
    set out {}
    catch {gilbert_gate_lengths {} [hand_wires]} message
    lappend out $message
    catch {gilbert_gate_lengths [hand_plan] [dict remove [hand_wires] xn]} message
    lappend out $message
    catch {gilbert_gate_lengths {rows {{name q contacts {}}}} [hand_wires]} message
    lappend out $message
} -result {{rows: the plan holds no rows} {rows: the wires hold no xn} {rows: a xp stub names row 'r', which the plan does not hold}}

test gates-garbled-2 {lengths that are missing or no number fail} -body {
    set out {}
    catch {gilbert_gate_imbalance {xp {-1.0000 {1 100.0}}}} message
    lappend out $message
    catch {gilbert_gate_imbalance {xp {-1.0000 {1 100.0 2 abc}}}} message
    lappend out $message
} -result {{rows: the xp track at y = -1.0000 has no length for X pair 2} {rows: the xp track at y = -1.0000 has no length for X pair 2}}

test folds-balance-1 {sizes whose every fold leaves a gate track uneven fail} -setup {
    rename gilbert_gate_imbalance gilbert_gate_imbalance_kept
    proc gilbert_gate_imbalance {lengths} {return {{xp -1.0 1.0 2.0}}}
} -body {
    gilbert_rows $sizes
} -cleanup {
    rename gilbert_gate_imbalance {}
    rename gilbert_gate_imbalance_kept gilbert_gate_imbalance
} -returnCodes error -result {sizes: no fold of the rows gives X pair 1 and X pair 2 the same summed length on every gate track}

# ----------------------------------------------------------------------------
# One source of geometry
# ----------------------------------------------------------------------------

# Centres (um) of the via1 cuts of a .mag, where Magic may store one cut
# as several rectangles stacked in y
proc mag_vias {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    if {![regexp {magscale\s+(\d+)\s+(\d+)} $text -> num den]} {
        error "$path: no magscale line"
    }
    set unit [expr {0.01 * $num / $den}]
    set pieces {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< via1 >>"}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend pieces [list $x1 $x2 $y1 $y2]
        }
    }
    set cuts {}
    foreach piece [lsort -integer -index 0 [lsort -integer -index 2 $pieces]] {
        lassign $piece x1 x2 y1 y2
        set last [lindex $cuts end]
        if {$last ne {} && [lindex $last 0] == $x1 && [lindex $last 1] == $x2 && [lindex $last 3] == $y1} {
            lset cuts end 3 $y2
        } else {
            lappend cuts $piece
        }
    }
    lmap cut [lsort -integer -index 0 $cuts] {
        lassign $cut x1 x2 y1 y2
        list [format %.3f [expr {($x1 + $x2) * $unit / 2.0}]] [format %.3f [expr {($y1 + $y2) * $unit / 2.0}]]
    }
}

test geometry-vias-1 {every via1 of the committed .mag ends a stub of gilbert_wires, or joins vss or vdd to its ring} -body {
    source [file join $design ports.tcl]
    set plan [gilbert_plan [gilbert_rows $committed]]
    set wanted {}
    dict for {net wire} [gilbert_wires $plan $ports] {
        foreach stub [dict get $wire stubs] {
            lassign $stub x y1 y2
            lappend wanted [list [format %.3f $x] [format %.3f $y2]]
        }
    }
    lappend wanted [list [format %.3f [dict get $plan spine_x vss]] [format %.3f [lindex [dict get $plan ring_p] 3]]]
    lappend wanted [list [format %.3f [dict get $plan spine_x vdd]] [format %.3f [lindex [dict get $plan ring_n] 3]]]
    set drawn [mag_vias [file join $design gilbert_mult.mag]]
    list [expr {[llength $drawn] == [llength [lsort -unique $wanted]]}] \
        [expr {[lsort -unique $drawn] eq [lsort -unique $wanted]}]
} -result {1 1}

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
    set fingers [tcl::mathop::+ {*}[lmap row [gilbert_rows $committed] {llength [dict get $row gates]}]]
    list [expr {$instances == $fingers}] [regexp -nocase -line {^X.* m=} $text] \
        [expr {[regexp -all {sky130_fd_pr__nfet_01v8 } $text] == $fingers}]
} -result {1 0 1}

test netlist-names-1 {instances are named by row tag and finger, as the headroom study probes them} -body {
    set chan [open [file join $design gilbert_mult.spice]]
    set text [read $chan]
    close $chan
    # the first reference finger of the first mirror row, from the rows
    set row [lsearch -inline -index 1 [lmap r [gilbert_rows $committed] {list [dict get $r tag] [dict get $r name] $r}] mirror1]
    set contacts [dict get [lindex $row 2] contacts]
    set reference [lsearch [lmap a [lrange $contacts 0 end-1] b [lrange $contacts 1 end] {expr {$a eq "ibias" || $b eq "ibias"}}] 1]
    set names [list XQA1_1 XQA1_2 XQA1_3 XQA1_4 XY1_1 XY1_2 XM1_1 XM1_$reference]
    lmap name $names {
        regexp -line "^$name (\\S+) (\\S+) (\\S+) vss " $text -> drain gate source
        list $gate [lsort [list $drain $source]]
    }
} -result {{xp {outp s1}} {xn {outn s1}} {xp {outn s2}} {xn {outp s2}} {yp {s1 tail}} {yn {s2 tail}} {ibias {tail vss}} {ibias {ibias vss}}}

cleanupTests
