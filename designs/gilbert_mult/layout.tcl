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
lappend auto_path [file normalize lib]
package require ranfet::sizes
source $design/rows.tcl
source $design/ports.tcl

# A refused sizes file ends Magic with a non-zero code before anything
# is drawn.  An error alone would leave Magic waiting on its input.
if {[catch {gilbert_read_sizes $design/sizes.tcl signoff/gilbert_mult.limits.toml} sizes]} {
    puts stderr "layout: $sizes"
    exit 1
}
file mkdir $build

# ----------------------------------------------------------------------------
# Drawing procedures (um)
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

# gilbert_plan (rows.tcl) places every row, track, ring and spine, and
# gilbert_wires gives every stub, track and spine from the plan; this
# script draws what they give and computes no place of its own.  Each
# row has a band of gate tracks (m2) on one side and a band of source and
# drain tracks (m2) on the other; gates are contacted on the gate side
# only, so the source and drain strips leave the row the other way in m1.
# Rows of a group that share a band face each other, and their stubs
# fall between each other.  Every net runs on one vertical m3 spine to
# the right of the rows; pins sit at the top ends of the spines.

set geometry [gilbert_geometry]
dict with geometry {}

set plan    [gilbert_plan [gilbert_rows $sizes]]
set wires   [gilbert_wires $plan $ports]
set spine_x [dict get $plan spine_x]
set shields [dict get $plan shields]
set edge    [dict get $plan edge]
foreach net [dict keys $ports] {
    if {![dict exists $spine_x $net]} {error "port $net has no spine"}
}
gilbert_check_gates $plan $wires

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
set ring_p [dict get $plan ring_p]
set ring_n [dict get $plan ring_n]
ring n {*}$ring_n
ring p {*}$ring_p
set top [lindex $ring_p 3]

# ----------------------------------------------------------------------------
# Devices and substrate taps
# ----------------------------------------------------------------------------

foreach row [dict get $plan rows] {
    set w     [dict get $row w]
    set l     [dict get $row l]
    set xc    [dict get $row x]
    set yc    [dict get $row yc]
    set flip  [dict get $row flip]
    set pitch [dict get $row pitch]
    set nf    [llength [dict get $row gates]]

    # device row from the kit generator, moved to centre on (xc, yc)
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
    # whole drawing, not the diffusion; the offset is read back from the
    # bottom (poly end) and the top (poly contact) and must agree.
    lassign [select bbox] bx1 by1 bx2 by2
    set scale [expr {[cif scale out] * 1.0}]
    set offset [expr {$by1 * $scale + $w / 2.0 + 0.13}]
    set offset_top [expr {$by2 * $scale - $w / 2.0 - $pad_offset - 0.165}]
    if {abs($offset - $offset_top) > 0.011} {
        error "row [dict get $row name]: generator offset $offset from the bottom, $offset_top from the top"
    }

    # a row turned upside down has its gate contacts below the diffusion
    if {$flip} {
        upsidedown
        set offset [expr {($by1 + $by2) * $scale - $offset}]
    }
    move s [expr {$offset - $yc}]um
    move e ${xc}um
    select clear

    # substrate taps beside the dummies at both row ends, so that no
    # device is more than a row half-width from a p-tap
    foreach x [dict get $row tap_x] {
        box ${x}um ${yc}um ${x}um ${yc}um
        sky130::draw_contact 0 [expr {$w - 0.24}] 0.06 0.08 0.17 psd psc li vert
        rect psd [expr {$x - 0.145}] [expr {$yc - $w / 2.0}] [expr {$x + 0.145}] [expr {$yc + $w / 2.0}]
        box [expr {$x - 0.085}]um [expr {$yc - $w / 2.0 + 0.12}]um \
            [expr {$x + 0.085}]um [expr {$yc + $w / 2.0 - 0.12}]um
        sky130::mcon_draw vert
    }
}

# ----------------------------------------------------------------------------
# Stubs
# ----------------------------------------------------------------------------

# A stub runs in m1 from a gate pad, a contact strip or a substrate tap
# to its track, with the via1 that joins it there.  A gate's stub is the
# only path from that finger's gate to its net.
dict for {net wire} $wires {
    foreach stub [dict get $wire stubs] {
        lassign $stub x y1 y2
        vwire m1 $x $y1 $y2 $stub_width
        via1 $x $y2
    }
}

# ----------------------------------------------------------------------------
# Tracks to the spines
# ----------------------------------------------------------------------------

# Every tap on one y belongs to one track of its net.  Two rows that
# share a track put their vias half a pitch apart, closer than metal 1
# and 2 may be spaced, so the gap between them is filled.
dict for {net wire} $wires {
    set sx [dict get $spine_x $net]
    foreach {ty xs} [dict get $wire vias] {
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.5} {
                foreach layer {m1 m2} {
                    rect $layer $a [expr {$ty - 0.18}] $b [expr {$ty + 0.18}]
                }
            }
        }
    }
    foreach track [dict get $wire tracks] {
        lassign $track ty x1 x2
        hwire m2 $ty $x1 $x2 $track_width
        via2 $sx $ty
        dict lappend spine_span $net $ty
    }
}

# ----------------------------------------------------------------------------
# Spines and pins
# ----------------------------------------------------------------------------

# vss and vdd reach their rings on the top side through via1 and via2.
# The shields run from the lowest track up to the edge, beside the pins,
# and reach vss through via2 and the strap along the top side: the
# ring's metal stops short of the right corner, so a via1 to the ring
# left the shields there floating, or too close to the end of that
# metal for DRC.  Floating shields, and shields that stopped at the
# ring, let xn couple into outp (0.74 and 0.27 % of X feedthrough at
# 1 GHz against 0.19 %, ac bench at tt, gate bands not yet fenced).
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
    via2 $sx $top
    vwire m3 $sx $lowest $edge $spine_width
}
hwire m2 {*}[dict get $plan strap] $track_width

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
