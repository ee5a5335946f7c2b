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

package require ranfet::sizes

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
# Sizes file
# ----------------------------------------------------------------------------

# Fields of the sizes file and their kinds for ::ranfet::sizes.  Every
# group is an n-channel device.
proc gilbert_size_fields {} {
    return {
        mirror  {group n}
        tail    {group n}
        ypair   {group n}
        quad    {group n}
        vcmx    voltage
        vcmy    voltage
        iref    current
        ratio   count
    }
}

# limits file of the cell, whose lowest supply bounds the voltages
set gilbert_limits [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    signoff gilbert_mult.limits.toml]

# Lowest supply of the cell's corners (V), read once
proc gilbert_supply {} {
    global gilbert_limits gilbert_lowest
    if {![info exists gilbert_lowest]} {
        set gilbert_lowest [::ranfet::sizes::supply $gilbert_limits]
    }
    return $gilbert_lowest
}

# Sizes that a file sets, every field checked against its kind and the
# cell's rules, the voltages against the lowest supply of the limits
# file
proc gilbert_read_sizes {path limits} {
    set sizes [::ranfet::sizes::load $path]
    gilbert_check_sizes $sizes $path [::ranfet::sizes::supply $limits]
    return $sizes
}

# A sizes dict through the checks of ::ranfet::sizes and the cell's
# rules; each message starts with the name.  The supply is the lowest
# of the cell's corners unless one is given.
proc gilbert_check_sizes {sizes {name sizes} {supply {}}} {
    if {$supply eq {}} {
        set supply [gilbert_supply]
    }
    ::ranfet::sizes::check $sizes [gilbert_size_fields] $supply $name
    dict for {group rule} [gilbert_finger_rules] {
        set count [dict get $sizes $group fingers]
        dict with rule {}
        if {$count < $least} {
            error "$name: $group fingers $count is under the least of $least ($reason)"
        }
        if {$count % $step != 0} {
            error "$name: $group fingers $count is not a multiple of $step ($reason)"
        }
    }
    foreach key {device w l} {
        if {[dict get $sizes mirror $key] ne [dict get $sizes tail $key]} {
            error "$name: the mirror and tail differ in $key"
        }
    }
    set ratio [expr {double([dict get $sizes tail fingers]) / [dict get $sizes mirror fingers]}]
    if {abs($ratio - [dict get $sizes ratio]) > 1e-9} {
        error "$name: ratio [dict get $sizes ratio] differs from the finger ratio $ratio"
    }
    gilbert_check_pins $sizes $name $supply
}

# Every input pin stays 0.15 V inside the rails at the lowest supply
# (1.62 V): at X or Y of +/-150 mV a pin sits 75 mV from its common mode.
proc gilbert_check_pins {sizes {name sizes} {supply {}}} {
    if {$supply eq {}} {
        set supply [gilbert_supply]
    }
    set highest [expr {$supply - 0.15}]
    foreach key {vcmx vcmy} {
        set pin [expr {[dict get $sizes $key] + 0.075}]
        if {$pin > $highest + 1e-9} {
            error [format "%s: %s + 75 mV = %.4f V is above %.2f V" $name $key $pin $highest]
        }
        if {[dict get $sizes $key] - 0.075 < 0.15 - 1e-9} {
            error [format "%s: %s - 75 mV is below 0.15 V" $name $key]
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

# The quad in row pairs; the two rows of a pair face each other with
# their gates on one band (gilbert_plan turns the A row upside down).
# Units alternate plain and mirrored along one sequence: with k units a
# row, the A row of pair j takes units (j - 1) k to j k - 1 of it and
# the B row units j k to (j + 1) k - 1.  Each X pair keeps its A B / B A
# centroid over the quad, and on every gate band X pair 1 and X pair 2
# lie at the same summed distance from the spines: a row of even k holds
# as many plain as mirrored units, and with odd k the extra plain unit
# of one row of a pair meets the extra mirrored unit of the other.
# A gate band has vss on both sides (tracks, fence): in metal 2 nothing
# lies between a track that faces a row and the track that faces it
# from the row's far side, and an output there coupled to xn alone
# (2.4 fF over rows of 96 um, 3.9 % of X feedthrough at 1 GHz).
proc gilbert_quad_rows {quad pairs} {
    set units [expr {[dict get $quad fingers] / 2}]
    set each [expr {$units / $pairs}]
    set rows {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set top {}
        set bottom {}
        for {set i 0} {$i < $each} {incr i} {
            set first [expr {($pair - 1) * $each + $i}]
            lappend top [expr {$first % 2 == 0 ? "quad_p" : "quad_pm"}]
            lappend bottom [expr {($first + $each) % 2 == 0 ? "quad_n" : "quad_nm"}]
        }
        foreach half {a b} names [list $top $bottom] {
            lassign [gilbert_unit_row $names] gates contacts
            lappend rows [dict merge $quad [dict create group quad face gates \
                tracks {vss xp xn} fence vss \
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
# tap and both X pairs at the same summed length on every gate track;
# of equal boxes, the one of fewest rows.  The second holds at every
# fold of quad rows that share their gate bands; quad rows with bands
# of their own (a length under 0.59 um) need an even count of units a
# row.
proc gilbert_folds {sizes} {
    set choices [gilbert_fold_choices $sizes]
    set best {}
    set near 0
    foreach quad [dict get $choices quad] {
        foreach ypair [dict get $choices ypair] {
            foreach mirror [dict get $choices mirror] {
                set folds [dict create quad $quad ypair $ypair mirror $mirror]
                set plan [gilbert_plan [gilbert_fold $sizes $folds]]
                if {[llength [gilbert_far_rows $plan]] > 0} continue
                set near 1
                set wires [gilbert_wires $plan {xp {} xn {}}]
                if {[llength [gilbert_gate_imbalance [gilbert_gate_lengths $plan $wires]]]} continue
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
    if {!$near} {
        error "sizes: no fold of the rows keeps every finger within 15 um of a substrate tap"
    }
    if {$best eq {}} {
        error "sizes: no fold of the rows gives X pair 1 and X pair 2 the same summed length on every gate track"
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

# Nets of a band in the order of the row's tracks key, where it has one;
# otherwise in the order they first come in the row
proc gilbert_track_order {row nets} {
    if {![dict exists $row tracks]} {
        return $nets
    }
    set ranked [lmap net $nets {list [lsearch -exact [dict get $row tracks] $net] $net}]
    lmap pair [lsort -integer -index 0 $ranked] {lindex $pair 1}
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
# that the stubs of one fall between those of the other.  The first row
# of a group stands upright, unless its rows are to face each other
# with their gates (face gates), as the quad's do.  A group whose stubs
# would then come closer than share_gap (a stub beside a via of the
# other row) keeps a band of its own for every row.  Row centres stay
# on Magic's 5 nm grid, or the stubs would not line up with the strips
# that the generator draws.
# Returns a dict: rows (each row with x, yc, flip, pitch, gate_band and
# sd_band, the indices of its bands, gate_tracks and sd_tracks, its own
# dicts of net and track y, and pad_y, gate_x, contact_x and tap_x),
# bands (each a list of net and track y, in which a fence net comes
# twice), ring_p, ring_n, spine_x, shields, strap, fences, edge, box and
# area.  strap {y x1 x2} is the metal 2 that ties the shields to the vss
# spine along the top side of the p ring; fences holds {net y x2} for
# each track of a fence net, which runs on to x2.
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
        set first_flip [expr {[dict exists $row face] && [dict get $row face] eq "gates"}]
        set flip [expr {$shared && ([dict get $seen $group] % 2 == 1) == $first_flip}]
        set x [expr {$shared ? ($flip ? $offset : -$offset) : 0.0}]
        set gate_nets [gilbert_track_order $row [gilbert_unique [dict get $row gates]]]
        set sd_nets [gilbert_track_order $row [gilbert_unique [dict get $row contacts]]]
        lappend placed [dict merge $row [dict create pitch $pitch shared $shared flip $flip x $x \
            upper [expr {$flip ? $sd_nets : $gate_nets}] \
            lower [expr {$flip ? $gate_nets : $sd_nets}]]]
    }

    # vertical plan, top to bottom
    set bands {}
    set y [expr {$top - $ring_top + $track_pitch}]
    set last {}
    set shared_tracks {}
    set fenced {}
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
        if {$joined_above} {
            set upper_tracks $shared_tracks
        } else {
            set nets [dict get $row upper]
            if {[lindex $nets 0] eq $last && [llength $nets] > 1} {
                set nets [concat [lrange $nets 1 end] [lrange $nets 0 0]]
            }
            set upper_tracks [dict create]
            foreach net $nets {
                set y [expr {$y - $track_pitch}]
                dict set upper_tracks $net $y
            }
            lappend bands $upper_tracks
        }
        set upper_band [expr {[llength $bands] - 1}]

        set w [dict get $row w]
        set gates_up [expr {![dict get $row flip]}]
        set clearance [expr {$gates_up
            ? ($joined_above ? $facing_gates : $gate_clearance)
            : ($joined_above ? $facing_sd : $sd_clearance)}]
        set yc [expr {$y - $clearance - $w / 2.0}]

        # band below, shared with the next row of the group.  A shared
        # gate band of a row with a fence key gets a second track of that
        # net at its bottom, so that each row faces the fence net with its
        # gates and the lower row takes its fence net from there.
        set nets [dict get $row lower]
        if {$joined_below} {
            set nets [gilbert_unique [concat $nets [dict get $after upper]]]
        }
        set clearance [expr {$gates_up
            ? ($joined_below ? $facing_sd : $sd_clearance)
            : ($joined_below ? $facing_gates : $gate_clearance)}]
        set y [expr {$yc - $w / 2.0 - $clearance + $track_pitch}]
        set band {}
        set lower_tracks [dict create]
        foreach net $nets {
            set y [expr {$y - $track_pitch}]
            lappend band $net $y
            dict set lower_tracks $net $y
        }
        set shared_tracks $lower_tracks
        if {$joined_below && !$gates_up && [dict exists $row fence]} {
            set fence [dict get $row fence]
            set y [expr {$y - $track_pitch}]
            lappend band $fence $y
            dict set shared_tracks $fence $y
            set nets [concat $nets [list $fence]]
            lappend fenced [llength $bands] $fence
        }
        lappend bands $band
        set last [lindex $nets end]
        set lower_band [expr {[llength $bands] - 1}]

        dict set row yc $yc
        dict set row gate_band [expr {$gates_up ? $upper_band : $lower_band}]
        dict set row sd_band [expr {$gates_up ? $lower_band : $upper_band}]
        dict set row gate_tracks [expr {$gates_up ? $upper_tracks : $lower_tracks}]
        dict set row sd_tracks [expr {$gates_up ? $lower_tracks : $upper_tracks}]
        dict set row pad_y [expr {$gates_up ? $yc + $w / 2.0 + $pad_offset : $yc - $w / 2.0 - $pad_offset}]
        lset placed $i $row
    }
    set lowest $y

    # gates, contacts and substrate taps of each row from left to right
    for {set i 0} {$i < $count} {incr i} {
        set row [lindex $placed $i]
        set xc [dict get $row x]
        set pitch [dict get $row pitch]
        set nf [llength [dict get $row gates]]
        set gate_x {}
        for {set g 0} {$g < $nf} {incr g} {
            lappend gate_x [expr {$xc + ($g - ($nf - 1) / 2.0) * $pitch}]
        }
        set contact_x {}
        for {set c 0} {$c <= $nf} {incr c} {
            lappend contact_x [expr {$xc + ($c - $nf / 2.0) * $pitch}]
        }
        set ends [expr {$nf / 2.0 * $pitch + $tap_offset}]
        dict set row gate_x $gate_x
        dict set row contact_x $contact_x
        dict set row tap_x [list [expr {$xc - $ends}] [expr {$xc + $ends}]]
        lset placed $i $row
    }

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

    # Both fence tracks of a band run on past their own spine as far as
    # the band's farthest track, so that its other tracks face no track
    # of another band beyond the rows either
    set fences {}
    foreach {index net} $fenced {
        set band [lindex $bands $index]
        set reach [tcl::mathfunc::max {*}[lmap {other y} $band {dict get $spine_x $other}]]
        foreach {other y} $band {
            if {$other eq $net} {lappend fences [list $net $y $reach]}
        }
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

    # The ring's metal covers the middle of each side only (layout.tcl
    # draws its contacts over 90 % of a side), so the shields near the
    # right corner reach vss through a strap along the top side.
    set strap [list $top [dict get $spine_x vss] [tcl::mathfunc::max [dict get $spine_x vss] {*}$shields]]

    dict create rows $placed bands $bands ring_p $ring_p ring_n $ring_n \
        spine_x $spine_x shields $shields strap $strap fences $fences edge $edge box $box \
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
# stubs {x y1 y2 kind row index} from a gate pad, a contact strip or a
# substrate tap (kind gate, contact or tap; index counts from the left
# of the row) to the via1 on its track at y2, metal 2 tracks {y x1 x2}
# from the net's first tap on a band to its spine (a fence track runs
# on to its reach), the via1 places on each track (y and the sorted x
# of its taps), and the metal 3 spine {x y1 y2}.  Returns a dict
# net -> {stubs tracks vias spine}.
proc gilbert_wires {plan ports} {
    set taps [dict create]
    set stubs [dict create]
    foreach row [dict get $plan rows] {
        set name [dict get $row name]
        set gate_track [dict get $row gate_tracks]
        set sd_track [dict get $row sd_tracks]
        set pad_y [dict get $row pad_y]
        set yc [dict get $row yc]
        set index 0
        foreach net [dict get $row gates] x [dict get $row gate_x] {
            set ty [dict get $gate_track $net]
            dict lappend stubs $net [list $x $pad_y $ty gate $name $index]
            dict lappend taps $net [list $x $ty]
            incr index
        }
        set index 0
        foreach x [dict get $row tap_x] {
            set ty [dict get $gate_track vss]
            dict lappend stubs vss [list $x $yc $ty tap $name $index]
            dict lappend taps vss [list $x $ty]
            incr index
        }
        set index 0
        foreach net [dict get $row contacts] x [dict get $row contact_x] {
            set ty [dict get $sd_track $net]
            dict lappend stubs $net [list $x $yc $ty contact $name $index]
            dict lappend taps $net [list $x $ty]
            incr index
        }
    }

    # tracks from the first tap on each y to the spine; the spine spans
    # its tracks, and a port's spine runs up to the pin at the edge
    set spine_x [dict get $plan spine_x]
    set reach [dict create]
    foreach fence [dict get $plan fences] {
        lassign $fence net y x
        dict set reach $net [format %.4f $y] $x
    }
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
            set x2 [expr {[dict exists $reach $net $ty] ? max($sx, [dict get $reach $net $ty]) : $sx}]
            lappend tracks [list $ty [lindex $xs 0] $x2]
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

# ----------------------------------------------------------------------------
# Gate balance
# ----------------------------------------------------------------------------

# Summed length (um) from the pin down the spine, along the track and up
# the stub to each gate pad of the X pairs, for each gate track of xp
# and xn.  A finger belongs to X pair 1 if one of its contacts is s1 and
# to X pair 2 if one is s2.  Returns a dict net -> track y -> {1 L1 2 L2}.
proc gilbert_gate_lengths {plan wires} {
    if {![dict exists $plan rows]} {
        error "rows: the plan holds no rows"
    }
    set contacts [dict create]
    foreach row [dict get $plan rows] {
        dict set contacts [dict get $row name] [dict get $row contacts]
    }
    set lengths [dict create]
    foreach net {xp xn} {
        if {![dict exists $wires $net]} {
            error "rows: the wires hold no $net"
        }
        lassign [dict get $wires $net spine] sx - pin
        foreach stub [dict get $wires $net stubs] {
            lassign $stub x pad track kind name index
            if {$kind ne "gate"} continue
            if {![dict exists $contacts $name]} {
                error "rows: a $net stub names row '$name', which the plan does not hold"
            }
            set ends [lrange [dict get $contacts $name] $index [expr {$index + 1}]]
            if {"s1" in $ends} {
                set pair 1
            } elseif {"s2" in $ends} {
                set pair 2
            } else {
                continue
            }
            set length [expr {($pin - $track) + ($sx - $x) + abs($track - $pad)}]
            set key [format %.4f $track]
            if {![dict exists $lengths $net $key]} {
                dict set lengths $net $key {1 0.0 2 0.0}
            }
            dict set lengths $net $key $pair [expr {[dict get $lengths $net $key $pair] + $length}]
        }
    }
    return $lengths
}

# Tracks whose two X pairs differ by more than the tolerance (um), as
# {net y L1 L2}
proc gilbert_gate_imbalance {lengths {tolerance 1e-6}} {
    set out {}
    dict for {net tracks} $lengths {
        dict for {y pairs} $tracks {
            foreach pair {1 2} {
                if {![dict exists $pairs $pair]
                        || ![string is double -strict [dict get $pairs $pair]]} {
                    error "rows: the $net track at y = $y has no length for X pair $pair"
                }
            }
            set one [dict get $pairs 1]
            set two [dict get $pairs 2]
            if {abs($one - $two) > $tolerance} {
                lappend out [list $net $y $one $two]
            }
        }
    }
    return $out
}

proc gilbert_check_gates {plan wires} {
    set uneven [gilbert_gate_imbalance [gilbert_gate_lengths $plan $wires]]
    if {[llength $uneven]} {
        lassign [lindex $uneven 0] net y one two
        error [format "rows: X pair 1 and X pair 2 lie %.4f and %.4f um from the %s pin on the track at y = %s" \
            $one $two $net $y]
    }
}
