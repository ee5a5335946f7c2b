# ----------------------------------------------------------------------------
# layout.tcl    Magic layout of gilbert_mult from the sizes file
# ----------------------------------------------------------------------------

# Run from the project root in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       designs/gilbert_mult/layout.tcl
# Writes build/gilbert_mult/gilbert_mult.mag, .gds and .lef; the Makefile
# copies the .mag beside this script only after a complete draw, and make
# views does the same for the LEF.  All paths are relative to the project
# root, so a copy of the project builds into its own tree.

set design designs/gilbert_mult
set build  build/gilbert_mult
source $design/sizes.tcl
source $design/rows.tcl
source $design/ports.tcl
file mkdir $build

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 with 0.05 um of metal around it on every side
proc via1 {x y} {
    square m1 $x $y 0.36
    square m2 $x $y 0.36
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.40
    square m3 $x $y 0.40
    square via2 $x $y 0.28
}

# vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

# Each row has its gate tracks (m2) above it and its source and drain
# tracks (m2) below it.  Gates are contacted at the top only, so the
# source and drain strips can leave the row downwards in m1.  Every net
# runs on one vertical m3 spine to the right of the rows; pins sit at the
# top ends of the spines.

set track_pitch  0.6
set track_width  0.3
set stub_width   0.23
set spine_pitch  0.8
set spine_width  0.4
set gap          0.6
set pad_offset   0.275
set tap_offset   0.8

# Spines from left to right.  The two inputs of a pair have neighbours of
# the same kind: yp and yn sit between their own Y drain (s1, s2) and
# ibias, and xp, xn, outp and outn each have a supply or the other net of
# their own pair beside them.  A spine of xn beside outp alone coupled X
# into one output.  The vss spines after the first are shields, tied to
# the substrate ring at the top.
set spines {vdd tail vss s1 yp ibias yn s2 vss xp xn vss outp outn vss}

proc unique {items} {
    set out {}
    foreach item $items {
        if {$item ni $out} {lappend out $item}
    }
    return $out
}

set rows [gilbert_rows $sizes]

# widest row sets the spine column
set half_width 0.0
foreach row $rows {
    set pitch [expr {[dict get $row l] + 0.29}]
    set width [expr {[llength [dict get $row gates]] * $pitch + 2.0 * $tap_offset + 0.3}]
    set half_width [expr {max($half_width, $width / 2.0)}]
}
set spine_x0 [expr {$half_width + 1.5}]
set spine_x [dict create]
set shields {}
set i 0
foreach net $spines {
    set x [expr {$spine_x0 + $i * $spine_pitch}]
    if {[dict exists $spine_x $net]} {
        lappend shields $x
    } else {
        dict set spine_x $net $x
    }
    incr i
}
foreach net [dict keys $ports] {
    if {![dict exists $spine_x $net]} {error "port $net has no spine"}
}

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

# The kit generator draws at the origin, so each row is drawn there and
# moved into place at once; the cell starts 20 um below the origin to keep
# that spot clear.
set y_start -20.0
set y $y_start
set planned {}
foreach row $rows {
    set w [dict get $row w]
    set gate_track [dict create]
    foreach net [unique [dict get $row gates]] {
        set y [expr {$y - $track_pitch}]
        dict set gate_track $net $y
    }
    set yc [expr {$y - $gap - 0.3 - $pad_offset - $w / 2.0}]
    set y [expr {$yc - $w / 2.0 - $gap}]
    set sd_track [dict create]
    foreach net [unique [dict get $row contacts]] {
        set y [expr {$y - $track_pitch}]
        dict set sd_track $net $y
    }
    set y [expr {$y - $gap}]
    lappend planned [dict merge $row [dict create yc $yc gate_track $gate_track sd_track $sd_track]]
}
set rows_bottom $y

# start from an empty cell, never from a copy on disk; the committed
# view beside the script is left alone
file delete -force gilbert_mult.mag $build/gilbert_mult.mag
load gilbert_mult -silent
select top cell
erase *
drc off
snap internal

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

# p+ substrate ring on vss inside an n-well ring on vdd
set left   [expr {-$half_width - 1.2}]
set right  [expr {$spine_x0 + ([llength $spines] - 1) * $spine_pitch + 1.0}]
set top    [expr {$y_start + 1.0}]
set bottom [expr {$rows_bottom - 0.6}]

proc ring {kind x1 y1 x2 y2} {
    set params [dict merge $sky130::ruleset [sky130::sky130_fd_pr__nfet_01v8_defaults]]
    set well_surround 0.4
    if {$kind eq "p"} {
        dict set params plus_diff_type psd
        dict set params plus_contact_type psc
        dict set params sub_type psub
    } else {
        dict set params plus_diff_type nsd
        dict set params plus_contact_type nsc
        dict set params sub_type nwell
        dict set params guard_sub_type nwell
        dict set params guard_sub_surround $well_surround
    }
    # side metal stops short of the corners, where the contacts of two
    # sides would crowd
    foreach side {viagb viagt viagl viagr} {dict set params $side 90}
    dict set params full_metal 1
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    box ${xc}um ${yc}um ${xc}um ${yc}um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params

    # the generator fills a ring with its substrate type, as a pfet well;
    # the n-well ring must stay a ring around the p-substrate
    if {$kind eq "n"} {
        set inset [expr {0.085 + $well_surround}]
        box [expr {$x1 + $inset}]um [expr {$y1 + $inset}]um \
            [expr {$x2 - $inset}]um [expr {$y2 - $inset}]um
        erase nwell
    }
}

# the n-well ring goes first: its well fill would turn a p-tap drawn
# earlier into an n-tap
set ring_p [list $left $bottom $right $top]
set nring_margin 2.0
set ring_n [list [expr {$left - $nring_margin}] [expr {$bottom - $nring_margin}] \
                 [expr {$right + $nring_margin}] [expr {$top + $nring_margin}]]
ring n {*}$ring_n
ring p {*}$ring_p
set edge [expr {[lindex $ring_n 3] + 1.2}]

# ----------------------------------------------------------------------------
# Devices and their taps
# ----------------------------------------------------------------------------

# points where each net reaches a track: net -> list of {x y}
set taps [dict create]

# gate_tap draws the stub from a gate pad up to its track and the via
# that joins them; it is the only path from that finger's gate to its net.
proc gate_tap {x pad_y track_y} {
    global stub_width
    vwire m1 $x $pad_y $track_y $stub_width
    via1 $x $track_y
}

proc strip_tap {x strip_y track_y} {
    global stub_width
    vwire m1 $x $strip_y $track_y $stub_width
    via1 $x $track_y
}

foreach row $planned {
    set gates    [dict get $row gates]
    set contacts [dict get $row contacts]
    set w        [dict get $row w]
    set l        [dict get $row l]
    set yc       [dict get $row yc]
    set nf       [llength $gates]
    set pitch    [expr {$l + 0.29}]

    # device row from the kit generator, moved to centre on (0, yc)
    set device [dict get $row device]
    set params [dict merge [sky130::${device}_defaults] [dict create \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        viasrc 100 viadrn 100 viagate 100 full_metal 1]]
    box 0um 0um 0um 0um
    sky130::${device}_draw $params
    set hx [expr {$nf * $pitch / 2.0 + 2.0}]
    set hy [expr {$w / 2.0 + 2.0}]
    box -${hx}um -${hy}um ${hx}um ${hy}um
    select area

    # With the gates contacted on one side the generator centres the
    # whole drawing, not the diffusion; the shift is read back from the
    # bottom (poly end) and the top (poly contact) and must agree.
    lassign [select bbox] bx1 by1 bx2 by2
    set scale [expr {[cif scale out] * 1.0}]
    set shift [expr {$by1 * $scale + $w / 2.0 + 0.13}]
    set shift_top [expr {$by2 * $scale - $w / 2.0 - $pad_offset - 0.165}]
    if {abs($shift - $shift_top) > 0.011} {
        error "row [dict get $row name]: generator offset $shift from the bottom, $shift_top from the top"
    }
    move s [expr {$shift - $yc}]um
    select clear

    # gates
    set pad_y [expr {$yc + $w / 2.0 + $pad_offset}]
    for {set g 0} {$g < $nf} {incr g} {
        set x [expr {($g - ($nf - 1) / 2.0) * $pitch}]
        set net [lindex $gates $g]
        set ty [dict get $row gate_track $net]
        gate_tap $x $pad_y $ty
        dict lappend taps $net [list $x $ty]
    }

    # substrate taps beside the dummies at both row ends, so that no
    # device is more than a row half-width from a p-tap
    set ends [expr {$nf / 2.0 * $pitch + $tap_offset}]
    foreach x [list -$ends $ends] {
        box ${x}um ${yc}um ${x}um ${yc}um
        sky130::draw_contact 0 [expr {$w - 0.24}] 0.06 0.08 0.17 psd psc li vert
        rect psd [expr {$x - 0.145}] [expr {$yc - $w / 2.0}] [expr {$x + 0.145}] [expr {$yc + $w / 2.0}]
        box [expr {$x - 0.085}]um [expr {$yc - $w / 2.0 + 0.12}]um \
            [expr {$x + 0.085}]um [expr {$yc + $w / 2.0 - 0.12}]um
        sky130::mcon_draw vert
        strip_tap $x $yc [dict get $row gate_track vss]
        dict lappend taps vss [list $x [dict get $row gate_track vss]]
    }

    # sources and drains
    for {set c 0} {$c <= $nf} {incr c} {
        set x [expr {($c - $nf / 2.0) * $pitch}]
        set net [lindex $contacts $c]
        set ty [dict get $row sd_track $net]
        strip_tap $x $yc $ty
        dict lappend taps $net [list $x $ty]
    }
}

# ----------------------------------------------------------------------------
# Tracks to the spines
# ----------------------------------------------------------------------------

# every tap on one y belongs to one track of its net
dict for {net points} $taps {
    set sx [dict get $spine_x $net]
    set by_y [dict create]
    foreach point $points {
        lassign $point x ty
        dict lappend by_y [format %.4f $ty] $x
    }
    dict for {ty xs} $by_y {
        set x1 [tcl::mathfunc::min {*}$xs]
        hwire m2 $ty $x1 $sx $track_width
        via2 $sx $ty
        dict lappend spine_span $net $ty
    }
}

# ----------------------------------------------------------------------------
# Spines and pins
# ----------------------------------------------------------------------------

# vss and vdd reach their rings on the top side through via1 and via2;
# the shields run the full height of the spines
dict lappend spine_span vss $top
dict lappend spine_span vdd [lindex $ring_n 3]
via1 [dict get $spine_x vss] $top
via2 [dict get $spine_x vss] $top
via1 [dict get $spine_x vdd] [lindex $ring_n 3]
via2 [dict get $spine_x vdd] [lindex $ring_n 3]

set lowest $top
dict for {net ys} $spine_span {
    set lowest [expr {min($lowest, [tcl::mathfunc::min {*}$ys])}]
}
foreach sx $shields {
    via1 $sx $top
    via2 $sx $top
    vwire m3 $sx $lowest $top $spine_width
}

foreach net [dict keys $spine_x] {
    set sx [dict get $spine_x $net]
    set ys [dict get $spine_span $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {[dict exists $ports $net]} {set y2 $edge}
    vwire m3 $sx $y1 $y2 $spine_width
}

# pins numbered in the order of the port list
set index 0
dict for {net port} $ports {
    incr index
    set sx [dict get $spine_x $net]
    rect m3 [expr {$sx - $spine_width / 2.0}] [expr {$edge - 0.6}] \
            [expr {$sx + $spine_width / 2.0}] $edge
    label $net c m3
    port make $index
    port use [dict get $port use]
    port class [dict get $port class]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# A fixed timestamp keeps the .mag the same on every run, so a build
# leaves the committed view unchanged.
select top cell
property FIXED_BBOX [box values]
cellname timestamp gilbert_mult 1

# save writes into the working folder; the .mag is moved into build/
save gilbert_mult
file rename -force gilbert_mult.mag $build/gilbert_mult.mag
gds write $build/gilbert_mult.gds
lef write $build/gilbert_mult.lef
puts "layout: [box width] x [box height] internal units"
quit -noprompt
