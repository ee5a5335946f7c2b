# ----------------------------------------------------------------------------
# rows.tcl    finger rows of gilbert_mult, shared by netlist and layout
# ----------------------------------------------------------------------------

# A row is one diffusion strip of fingers.  gates holds the net of each
# gate from left to right and contacts the net of each source or drain
# contact between and around them, so a row of n gates has n + 1 contacts.
# The first and last finger of every row are dummies with their gate on
# vss and both contacts on one net.
#
# Each group is folded into rows of one length: the quad into pairs of
# rows, the Y pair and the mirror into one or more rows.  The fold
# counts are not kept in the sizes file: gilbert_rows takes the counts
# whose plan (gilbert_plan) has the smallest box, and layout.tcl draws
# that plan.

# ----------------------------------------------------------------------------
# Finger rules
# ----------------------------------------------------------------------------

# Per group, the step that its finger count must be a multiple of and
# the least count, with the reason.  A sizing script rounds a count to
# these before it writes the sizes file.
proc gilbert_finger_rules {} {
    return {
        quad   {step 4 least 4 reason "the quad rows repeat units of one finger a device, as many mirrored as plain"}
        ypair  {step 2 least 2 reason "the Y pair is drawn in units of A B B A"}
        mirror {step 2 least 2 reason "the reference fingers are diodes in pairs between vss contacts"}
        tail   {step 2 least 2 reason "the tail fingers are split evenly on both sides of the reference"}
    }
}

# ----------------------------------------------------------------------------
# Checks on the sizes file
# ----------------------------------------------------------------------------

proc gilbert_check_sizes {sizes} {
    foreach group {mirror tail ypair quad} {
        if {![dict exists $sizes $group]} {
            error "sizes: group '$group' missing"
        }
        foreach key {device w l fingers} {
            if {![dict exists $sizes $group $key]} {
                error "sizes: $group has no '$key'"
            }
        }
        foreach key {w l} {
            set value [dict get $sizes $group $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "sizes: $group $key '$value' is not a positive number"
            }
        }
    }
    foreach key {vcmx vcmy iref ratio} {
        if {![dict exists $sizes $key]} {
            error "sizes: '$key' missing"
        }
    }
    dict for {group rule} [gilbert_finger_rules] {
        set count [dict get $sizes $group fingers]
        dict with rule {}
        if {![string is integer -strict $count]} {
            error "sizes: $group fingers '$count' is not a whole number"
        }
        if {$count < $least} {
            error "sizes: $group fingers $count is under the least of $least ($reason)"
        }
        if {$count % $step != 0} {
            error "sizes: $group fingers $count is not a multiple of $step ($reason)"
        }
    }
    foreach key {device w l} {
        if {[dict get $sizes mirror $key] ne [dict get $sizes tail $key]} {
            error "sizes: the mirror and tail differ in $key"
        }
    }
    set ratio [expr {double([dict get $sizes tail fingers]) / [dict get $sizes mirror fingers]}]
    if {abs($ratio - [dict get $sizes ratio]) > 1e-9} {
        error "sizes: ratio [dict get $sizes ratio] differs from the finger ratio $ratio"
    }
    gilbert_check_pins $sizes
}

# Every input pin stays 0.15 V inside the rails at the lowest supply of
# 1.62 V: at X or Y of +/-150 mV a pin sits 75 mV from its common mode.
proc gilbert_check_pins {sizes} {
    set highest [expr {1.62 - 0.15}]
    foreach key {vcmx vcmy} {
        set pin [expr {[dict get $sizes $key] + 0.075}]
        if {$pin > $highest + 1e-9} {
            error [format "sizes: %s + 75 mV = %.4f V is above %.2f V" $key $pin $highest]
        }
        if {[dict get $sizes $key] - 0.075 < 0.15 - 1e-9} {
            error [format "sizes: %s - 75 mV is below 0.15 V" $key]
        }
    }
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# Quad units of four gates, one finger of each device: X pair 1 on s1
# (A = xp to outp, B = xn to outn), X pair 2 on s2 (A = xp to outn,
# B = xn to outp).  The plain unit runs 1A 1B 2A 2B and the mirrored one
# 2B 2A 1B 1A, both from outp to outp; the units on outn go under them
# in the second row of a pair, B under A.  Y units run A B B A (A = yp
# to s1, B = yn to s2) or B A A B.
proc gilbert_units {} {
    return {
        quad_p   {gates {xp xn xp xn} contacts {outp s1 outn s2 outp}}
        quad_pm  {gates {xn xp xn xp} contacts {outp s2 outn s1 outp}}
        quad_n   {gates {xn xp xn xp} contacts {outn s1 outp s2 outn}}
        quad_nm  {gates {xp xn xp xn} contacts {outn s2 outp s1 outn}}
        y_abba   {gates {yp yn yn yp} contacts {s1 tail s2 tail s1}}
        y_baab   {gates {yn yp yp yn} contacts {s2 tail s1 tail s2}}
    }
}

# Gates and contacts of a row of units between two dummies
proc gilbert_unit_row {names} {
    set units [gilbert_units]
    set first [lindex [dict get $units [lindex $names 0] contacts] 0]
    set gates [list vss]
    set contacts [list $first $first]
    foreach name $names {
        set unit [dict get $units $name]
        if {[lindex $contacts end] ne [lindex [dict get $unit contacts] 0]} {
            error "rows: unit $name does not start on [lindex $contacts end]"
        }
        lappend gates {*}[dict get $unit gates]
        lappend contacts {*}[lrange [dict get $unit contacts] 1 end]
    }
    lappend gates vss
    lappend contacts [lindex $contacts end]
    list $gates $contacts
}

# ----------------------------------------------------------------------------
# Rows of each group
# ----------------------------------------------------------------------------

# The quad in row pairs.  Units alternate plain and mirrored along the
# rows on outp, so each X pair keeps its A B / B A centroid in every
# pair of rows, and both pairs have the same mean distance from the
# spines over the whole quad.
proc gilbert_quad_rows {quad pairs} {
    set units [expr {[dict get $quad fingers] / 2}]
    set each [expr {$units / $pairs}]
    set rows {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set top {}
        set bottom {}
        for {set i 0} {$i < $each} {incr i} {
            if {(($pair - 1) * $each + $i) % 2 == 0} {
                lappend top quad_p
                lappend bottom quad_n
            } else {
                lappend top quad_pm
                lappend bottom quad_nm
            }
        }
        foreach half {a b} names [list $top $bottom] {
            lassign [gilbert_unit_row $names] gates contacts
            lappend rows [dict merge $quad [dict create group quad \
                name quad_$half$pair tag Q[string toupper $half]$pair \
                gates $gates contacts $contacts]]
        }
    }
    return $rows
}

# The Y pair.  Rows alternate A B B A and B A A B units, so that an even
# count of rows ends on s1 and s2 alike.
proc gilbert_ypair_rows {ypair count} {
    set each [expr {[dict get $ypair fingers] / 2 / $count}]
    set rows {}
    for {set row 1} {$row <= $count} {incr row} {
        set unit [expr {$row % 2 == 1 ? "y_abba" : "y_baab"}]
        lassign [gilbert_unit_row [lrepeat $each $unit]] gates contacts
        lappend rows [dict merge $ypair [dict create group ypair \
            name ypair$row tag Y$row gates $gates contacts $contacts]]
    }
    return $rows
}

# The mirror: in each row the reference fingers in the middle, between
# vss contacts, and the tail fingers half on each side.  A side of odd
# count ends on tail, and so does its dummy.
proc gilbert_mirror_rows {sizes count} {
    set reference [expr {[dict get $sizes mirror fingers] / $count}]
    set side [expr {[dict get $sizes tail fingers] / $count / 2}]
    set middle {}
    for {set i 0} {$i <= $reference} {incr i} {
        lappend middle [expr {$i % 2 == 0 ? "vss" : "ibias"}]
    }
    set right {}
    for {set i 1} {$i <= $side} {incr i} {
        lappend right [expr {$i % 2 == 1 ? "tail" : "vss"}]
    }
    set end [expr {$side > 0 ? [lindex $right end] : "vss"}]
    set contacts [concat [list $end] [lreverse $right] $middle $right [list $end]]
    set gates [concat vss [lrepeat [expr {2 * $side + $reference}] ibias] vss]

    set rows {}
    for {set row 1} {$row <= $count} {incr row} {
        lappend rows [dict merge [dict get $sizes tail] [dict create group mirror \
            name mirror$row tag M$row gates $gates contacts $contacts]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Folds
# ----------------------------------------------------------------------------

proc gilbert_divisors {n} {
    set out {}
    for {set d 1} {$d <= $n} {incr d} {
        if {$n % $d == 0} {lappend out $d}
    }
    return $out
}

# Fold counts that split each group evenly: quad row pairs, Y rows and
# mirror rows
proc gilbert_fold_choices {sizes} {
    set mirror {}
    foreach d [gilbert_divisors [expr {[dict get $sizes mirror fingers] / 2}]] {
        if {[dict get $sizes tail fingers] / 2 % $d == 0} {lappend mirror $d}
    }
    dict create \
        quad   [gilbert_divisors [expr {[dict get $sizes quad fingers] / 2}]] \
        ypair  [gilbert_divisors [expr {[dict get $sizes ypair fingers] / 2}]] \
        mirror $mirror
}

# Rows top to bottom for the given folds: the quad, the Y pair, the mirror
proc gilbert_fold {sizes folds} {
    concat \
        [gilbert_quad_rows [dict get $sizes quad] [dict get $folds quad]] \
        [gilbert_ypair_rows [dict get $sizes ypair] [dict get $folds ypair]] \
        [gilbert_mirror_rows $sizes [dict get $folds mirror]]
}

# Folds of the smallest box that keeps every finger near a substrate
# tap; of equal boxes, the one of fewest rows
proc gilbert_folds {sizes} {
    set choices [gilbert_fold_choices $sizes]
    set best {}
    foreach quad [dict get $choices quad] {
        foreach ypair [dict get $choices ypair] {
            foreach mirror [dict get $choices mirror] {
                set folds [dict create quad $quad ypair $ypair mirror $mirror]
                set plan [gilbert_plan [gilbert_fold $sizes $folds]]
                if {[llength [gilbert_far_rows $plan]] > 0} continue
                set area [dict get $plan area]
                set rows [expr {2 * $quad + $ypair + $mirror}]
                if {$best eq {} || $area < $best_area - 1e-6
                        || (abs($area - $best_area) <= 1e-6 && $rows < $best_rows)} {
                    set best $folds
                    set best_area $area
                    set best_rows $rows
                }
            }
        }
    }
    if {$best eq {}} {
        error "sizes: no fold of the rows keeps every finger within 15 um of a substrate tap"
    }
    return $best
}

proc gilbert_rows {sizes} {
    gilbert_check_sizes $sizes
    gilbert_fold $sizes [gilbert_folds $sizes]
}

# Bounding box area (um2) that layout.tcl draws for the sizes, the
# figure gilbert_mult.area_um2 of signoff
proc gilbert_area {sizes} {
    dict get [gilbert_plan [gilbert_rows $sizes]] area
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

# Dimensions of the drawing (um).  A finger's pitch is l + pitch_extra.
# Tracks are metal 2, spines metal 3.  The clearances run from the edge
# of a diffusion to its nearest track: on a gate side, on a gate side
# that faces another row's gates, on a source and drain side, and on
# one that faces another row's, where the other row's end contact can
# come to a via beside this row's substrate tap.  The ring keys place
# the p ring's sides from the rows, tracks and spines, and the n ring
# ring_margin outside it; the n-well reaches ring_half beyond the n
# ring's line, and the pins end at that edge.  top is the p ring's top
# side: the kit generator draws each row at the origin before it is
# moved, so the cell keeps clear of that spot.
proc gilbert_geometry {} {
    return {
        pitch_extra     0.29
        pad_offset      0.275
        tap_offset      0.8
        tap_half        0.15
        track_pitch     0.5
        track_width     0.3
        stub_width      0.23
        gate_clearance  0.4
        facing_gates    0.71
        sd_clearance    0.25
        facing_sd       0.3
        share_gap       0.435
        spine_pitch     0.8
        spine_width     0.4
        spine_gap       0.4
        ring_left       0.8
        ring_right      0.6
        ring_top        0.9
        ring_bottom     0.8
        ring_margin     1.0
        ring_half       0.485
        pin_rise        0.485
        latchup_reach   14.5
        top            -19.0
    }
}

# Spines from left to right.  The two inputs of a pair have neighbours of
# the same kind: yp and yn sit between their own Y drain (s1, s2) and
# ibias, and xp, xn, outp and outn each have a supply or the other net of
# their own pair beside them.  A spine of xn beside outp alone coupled X
# into one output.  The vss spines after the first are shields, tied to
# the substrate ring at the top.
proc gilbert_spines {} {
    return {vdd tail vss s1 yp ibias yn s2 vss xp xn vss outp outn vss}
}

proc gilbert_unique {items} {
    set out {}
    foreach item $items {
        if {$item ni $out} {lappend out $item}
    }
    return $out
}

# Where every row, track, ring and spine goes.  Rows of one group share
# the tracks between them: every second row is turned upside down, so
# that two rows face each other with their gates or with their sources
# and drains, and the rows are moved a quarter pitch apart each way, so
# that the stubs of one fall between those of the other.  A group whose
# stubs would then come closer than share_gap (a stub beside a via of
# the other row) keeps a band of its own for every row.  Row centres
# stay on Magic's 5 nm grid, or the stubs would not line up with the
# strips that the generator draws.
# Returns a dict: rows (each row with x, yc, flip, pitch, gate_band and
# sd_band), bands (each a dict of net and track y), ring_p, ring_n,
# spine_x, shields, edge, box and area.
proc gilbert_plan {rows} {
    set geometry [gilbert_geometry]
    dict with geometry {}

    set counts [dict create]
    foreach row $rows {dict incr counts [dict get $row group]}

    # orientation and centre of each row
    set placed {}
    set seen [dict create]
    foreach row $rows {
        set group [dict get $row group]
        dict incr seen $group
        set pitch [expr {[dict get $row l] + $pitch_extra}]
        set offset [expr {0.005 * round($pitch / 0.02)}]
        set gap [expr {min(2.0 * $offset, $pitch - 2.0 * $offset)}]
        set shared [expr {[dict get $counts $group] > 1 && $gap >= $share_gap - 1e-9}]
        set flip [expr {$shared && [dict get $seen $group] % 2 == 0}]
        set x [expr {$shared ? ($flip ? $offset : -$offset) : 0.0}]
        set gate_nets [gilbert_unique [dict get $row gates]]
        set sd_nets [gilbert_unique [dict get $row contacts]]
        lappend placed [dict merge $row [dict create pitch $pitch shared $shared flip $flip x $x \
            upper [expr {$flip ? $sd_nets : $gate_nets}] \
            lower [expr {$flip ? $gate_nets : $sd_nets}]]]
    }

    # vertical plan, top to bottom
    set bands {}
    set y [expr {$top - $ring_top + $track_pitch}]
    set last {}
    set count [llength $placed]
    for {set i 0} {$i < $count} {incr i} {
        set row [lindex $placed $i]
        set before [expr {$i > 0 ? [lindex $placed [expr {$i - 1}]] : {}}]
        set after [expr {$i < $count - 1 ? [lindex $placed [expr {$i + 1}]] : {}}]
        set joined_above [expr {$before ne {} && [dict get $row shared]
            && [dict get $before group] eq [dict get $row group]}]
        set joined_below [expr {$after ne {} && [dict get $row shared]
            && [dict get $after group] eq [dict get $row group]}]

        # own band above, its first net not that of the track just above
        if {!$joined_above} {
            set nets [dict get $row upper]
            if {[lindex $nets 0] eq $last && [llength $nets] > 1} {
                set nets [concat [lrange $nets 1 end] [lrange $nets 0 0]]
            }
            set tracks [dict create]
            foreach net $nets {
                set y [expr {$y - $track_pitch}]
                dict set tracks $net $y
            }
            lappend bands $tracks
        }
        set upper_band [expr {[llength $bands] - 1}]

        set w [dict get $row w]
        set gates_up [expr {![dict get $row flip]}]
        set clearance [expr {$gates_up
            ? ($joined_above ? $facing_gates : $gate_clearance)
            : ($joined_above ? $facing_sd : $sd_clearance)}]
        set yc [expr {$y - $clearance - $w / 2.0}]

        # band below, shared with the next row of the group
        set nets [dict get $row lower]
        if {$joined_below} {
            set nets [gilbert_unique [concat $nets [dict get $after upper]]]
        }
        set clearance [expr {$gates_up
            ? ($joined_below ? $facing_sd : $sd_clearance)
            : ($joined_below ? $facing_gates : $gate_clearance)}]
        set y [expr {$yc - $w / 2.0 - $clearance + $track_pitch}]
        set tracks [dict create]
        foreach net $nets {
            set y [expr {$y - $track_pitch}]
            dict set tracks $net $y
        }
        lappend bands $tracks
        set last [lindex $nets end]
        set lower_band [expr {[llength $bands] - 1}]

        dict set row yc $yc
        dict set row gate_band [expr {$gates_up ? $upper_band : $lower_band}]
        dict set row sd_band [expr {$gates_up ? $lower_band : $upper_band}]
        lset placed $i $row
    }
    set lowest $y

    # horizontal plan
    set left 0.0
    set right 0.0
    foreach row $placed {
        set half [expr {[llength [dict get $row gates]] * [dict get $row pitch] / 2.0
            + $tap_offset + $tap_half}]
        set left [expr {min($left, [dict get $row x] - $half)}]
        set right [expr {max($right, [dict get $row x] + $half)}]
    }
    set spines [gilbert_spines]
    set spine_x0 [expr {$right + $spine_gap}]
    set spine_x [dict create]
    set shields {}
    set i 0
    foreach net $spines {
        set sx [expr {$spine_x0 + $i * $spine_pitch}]
        if {[dict exists $spine_x $net]} {
            lappend shields $sx
        } else {
            dict set spine_x $net $sx
        }
        incr i
    }

    # rings and box
    set ring_p [list [expr {$left - $ring_left}] [expr {$lowest - $ring_bottom}] \
        [expr {$spine_x0 + ([llength $spines] - 1) * $spine_pitch + $ring_right}] $top]
    lassign $ring_p x1 y1 x2 y2
    set ring_n [list [expr {$x1 - $ring_margin}] [expr {$y1 - $ring_margin}] \
        [expr {$x2 + $ring_margin}] [expr {$y2 + $ring_margin}]]
    lassign $ring_n x1 y1 x2 y2
    set edge [expr {$y2 + $pin_rise}]
    set box [list [expr {$x1 - $ring_half}] [expr {$y1 - $ring_half}] [expr {$x2 + $ring_half}] $edge]
    lassign $box x1 y1 x2 y2

    dict create rows $placed bands $bands ring_p $ring_p ring_n $ring_n \
        spine_x $spine_x shields $shields edge $edge box $box \
        area [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# ----------------------------------------------------------------------------
# Substrate taps
# ----------------------------------------------------------------------------

# Names of the rows that have a stretch of diffusion further than
# latchup_reach from every substrate tap (the taps at the row ends and
# the p ring), by the larger of the x and y distances, as Magic's LU.2
# rule measures.  The reach is 0.5 um inside the rule's 15 um, because
# the ring is taken at its centre line.
proc gilbert_far_rows {plan} {
    set geometry [gilbert_geometry]
    dict with geometry {}

    # taps as x1 x2 y1 y2
    lassign [dict get $plan ring_p] rx1 ry1 rx2 ry2
    set taps [list [list $rx1 $rx2 $ry1 $ry1] [list $rx1 $rx2 $ry2 $ry2] \
                   [list $rx1 $rx1 $ry1 $ry2] [list $rx2 $rx2 $ry1 $ry2]]
    foreach row [dict get $plan rows] {
        set ends [expr {[llength [dict get $row gates]] * [dict get $row pitch] / 2.0 + $tap_offset}]
        set y1 [expr {[dict get $row yc] - [dict get $row w] / 2.0}]
        set y2 [expr {[dict get $row yc] + [dict get $row w] / 2.0}]
        foreach x [list [expr {[dict get $row x] - $ends}] [expr {[dict get $row x] + $ends}]] {
            lappend taps [list [expr {$x - $tap_half}] [expr {$x + $tap_half}] $y1 $y2]
        }
    }

    # each row's diffusion must lie within the spans that the taps reach
    set far {}
    foreach row [dict get $plan rows] {
        set half [expr {[llength [dict get $row gates]] * [dict get $row pitch] / 2.0}]
        set a [expr {[dict get $row x] - $half}]
        set b [expr {[dict get $row x] + $half}]
        set y1 [expr {[dict get $row yc] - [dict get $row w] / 2.0}]
        set y2 [expr {[dict get $row yc] + [dict get $row w] / 2.0}]
        set spans {}
        foreach tap $taps {
            lassign $tap tx1 tx2 ty1 ty2
            if {max($ty1 - $y1, $y2 - $ty2, 0.0) < $latchup_reach} {
                lappend spans [list [expr {$tx1 - $latchup_reach}] [expr {$tx2 + $latchup_reach}]]
            }
        }
        set reach $a
        foreach span [lsort -real -index 0 $spans] {
            lassign $span start end
            if {$start > $reach} break
            set reach [expr {max($reach, $end)}]
        }
        if {$reach < $b} {lappend far [dict get $row name]}
    }
    return $far
}

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

# Wires of every net as layout.tcl draws them from the plan: metal 1
# stubs from each gate pad or strip to its track {x y1 y2}, metal 2
# tracks {y x1 x2} from the net's first tap on a band to its spine, the
# via1 places on each track (y and the sorted x of its taps), and the
# metal 3 spine {x y1 y2}.  Returns a dict net -> {stubs tracks vias
# spine}.
proc gilbert_wires {plan ports} {
    set geometry [gilbert_geometry]
    dict with geometry {}
    set bands [dict get $plan bands]
    set taps [dict create]
    set stubs [dict create]
    foreach row [dict get $plan rows] {
        set gates [dict get $row gates]
        set nf [llength $gates]
        set xc [dict get $row x]
        set yc [dict get $row yc]
        set w [dict get $row w]
        set pitch [dict get $row pitch]
        set gate_track [lindex $bands [dict get $row gate_band]]
        set sd_track [lindex $bands [dict get $row sd_band]]
        set pad_y [expr {[dict get $row flip] ? $yc - $w / 2.0 - $pad_offset : $yc + $w / 2.0 + $pad_offset}]
        for {set g 0} {$g < $nf} {incr g} {
            set net [lindex $gates $g]
            set x [expr {$xc + ($g - ($nf - 1) / 2.0) * $pitch}]
            set ty [dict get $gate_track $net]
            dict lappend stubs $net [list $x $pad_y $ty]
            dict lappend taps $net [list $x $ty]
        }
        set ends [expr {$nf / 2.0 * $pitch + $tap_offset}]
        foreach x [list [expr {$xc - $ends}] [expr {$xc + $ends}]] {
            set ty [dict get $gate_track vss]
            dict lappend stubs vss [list $x $yc $ty]
            dict lappend taps vss [list $x $ty]
        }
        set contacts [dict get $row contacts]
        for {set c 0} {$c <= $nf} {incr c} {
            set net [lindex $contacts $c]
            set x [expr {$xc + ($c - $nf / 2.0) * $pitch}]
            set ty [dict get $sd_track $net]
            dict lappend stubs $net [list $x $yc $ty]
            dict lappend taps $net [list $x $ty]
        }
    }

    # tracks from the first tap on each y to the spine; the spine spans
    # its tracks, and a port's spine runs up to the pin at the edge
    set spine_x [dict get $plan spine_x]
    set wires [dict create]
    dict for {net points} $taps {
        set sx [dict get $spine_x $net]
        set by_y [dict create]
        foreach point $points {
            lassign $point x ty
            dict lappend by_y [format %.4f $ty] $x
        }
        set ys {}
        set tracks {}
        set vias {}
        dict for {ty xs} $by_y {
            set xs [lsort -real -unique $xs]
            lappend tracks [list $ty [lindex $xs 0] $sx]
            lappend vias $ty $xs
            lappend ys $ty
        }
        set y2 [tcl::mathfunc::max {*}$ys]
        if {[dict exists $ports $net]} {set y2 [dict get $plan edge]}
        dict set wires $net [dict create stubs [dict get $stubs $net] tracks $tracks \
            vias $vias spine [list $sx [tcl::mathfunc::min {*}$ys] $y2]]
    }
    return $wires
}
