# ----------------------------------------------------------------------------
# fit.test    product fit, full scale and the dc bench reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ranfet fit.tcl]

# ----------------------------------------------------------------------------
# Synthetic surfaces
# ----------------------------------------------------------------------------

# 13 by 13 grid of +/-0.15 V; v = k x y + c, with extra added at (px, py)
proc surface {k c {px 0.15} {py 0.15} {extra 0.0}} {
    set xs {}; set ys {}; set vs {}
    for {set i -6} {$i <= 6} {incr i} {
        for {set j -6} {$j <= 6} {incr j} {
            set x [expr {0.025 * $i}]
            set y [expr {0.025 * $j}]
            set v [expr {$k * $x * $y + $c}]
            if {abs($x - $px) < 1e-9 && abs($y - $py) < 1e-9} {
                set v [expr {$v + $extra}]
            }
            lappend xs $x; lappend ys $y; lappend vs $v
        }
    }
    return [list $xs $ys $vs]
}

proc near {a b tol} {expr {abs($a - $b) <= $tol}}

# Hand calculation for a residual d planted at the corner (0.15, 0.15)
# sum of (x y)^2 over the grid = (0.025^2 * 182)^2 = 0.0129390625
# K = K0 + d * 0.0225 / 0.0129390625 = K0 + 1.7389258 d
# residual there = d * (1 - 0.0225^2 / 0.0129390625 - 1/169) = 0.9549571 d
test fit-planted-1 {one planted residual gives the hand-computed K and residual} -body {
    lassign [surface -2.0 0.001 0.15 0.15 0.002] xs ys vs
    set f [::ranfet::fit::surface_figures $xs $ys $vs]
    list [near [dict get $f k] -1.99652216 1e-8] \
         [near [dict get $f full_scale] 0.044921748 1e-9] \
         [near [dict get $f nonlin_pct] 4.25165 1e-4] \
         [format %.3f [dict get $f worst_x]] [format %.3f [dict get $f worst_y]]
} -result {1 1 1 0.150 0.150}

test fit-offset-1 {offset is the value at the origin over full scale, signed} -body {
    lassign [surface 2.0 -0.00045] xs ys vs
    set f [::ranfet::fit::surface_figures $xs $ys $vs]
    # FS = 2 * 0.0225 = 0.045 V; offset = -0.00045 / 0.045 = -1 %
    list [near [dict get $f offset_pct] -1.0 1e-9] [near [dict get $f nonlin_pct] 0.0 1e-9]
} -result {1 1}

test fit-sign-1 {K keeps its sign; full scale does not} -body {
    lassign [surface -2.5 0.0] xs ys vs
    set a [::ranfet::fit::surface_figures $xs $ys $vs]
    lassign [surface 2.5 0.0] xs ys vs
    set b [::ranfet::fit::surface_figures $xs $ys $vs]
    list [expr {[dict get $a k] < 0}] [expr {[dict get $b k] > 0}] \
         [near [dict get $a full_scale] [dict get $b full_scale] 1e-12]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Near the 5 % nonlinearity limit
# ----------------------------------------------------------------------------

# residual / FS = 0.9549571 d / (0.0225 |K0 + 1.7389258 d|) with K0 = -2
proc planted_for {pct} {
    # solve 0.9549571 d = pct/100 * 0.0225 * (2 - 1.7389258 d) for d
    set p [expr {$pct / 100.0 * 0.0225}]
    return [expr {2.0 * $p / (0.9549571 + 1.7389258 * $p)}]
}

test fit-limit-1 {a residual planted for 5.01 % reads above 5 %} -body {
    lassign [surface -2.0 0.0 0.15 0.15 [planted_for 5.01]] xs ys vs
    set f [::ranfet::fit::surface_figures $xs $ys $vs]
    list [expr {[dict get $f nonlin_pct] > 5.0}] [near [dict get $f nonlin_pct] 5.01 1e-4]
} -result {1 1}

test fit-limit-2 {a residual planted for 4.99 % reads below 5 %} -body {
    lassign [surface -2.0 0.0 0.15 0.15 [planted_for 4.99]] xs ys vs
    set f [::ranfet::fit::surface_figures $xs $ys $vs]
    list [expr {[dict get $f nonlin_pct] < 5.0}] [near [dict get $f nonlin_pct] 4.99 1e-4]
} -result {1 1}

# ----------------------------------------------------------------------------
# Worst and greatest picks, unequal values in both orders
# ----------------------------------------------------------------------------

test pick-worst-1 {larger magnitude wins when it comes last} -body {
    ::ranfet::fit::worst_index {0.1 -0.3 0.2 -0.5}
} -result 3

test pick-worst-2 {larger magnitude wins when it comes first} -body {
    ::ranfet::fit::worst_index {-0.5 0.2 -0.3 0.1}
} -result 0

test pick-worst-3 {a positive residual beats a smaller negative one} -body {
    list [::ranfet::fit::worst_index {-0.2 0.3}] [::ranfet::fit::worst_index {0.3 -0.2}]
} -result {1 0}

test pick-greatest-1 {greatest supply current in both orders} -body {
    list [::ranfet::fit::greatest {9.1e-5 9.7e-5 9.4e-5}] \
         [::ranfet::fit::greatest {9.4e-5 9.7e-5 9.1e-5}] \
         [::ranfet::fit::greatest {9.7e-5 9.1e-5}] [::ranfet::fit::greatest {9.1e-5 9.7e-5}]
} -result {9.7e-5 9.7e-5 9.7e-5 9.7e-5}

test pick-surface-1 {two planted residuals: the larger is reported, either order} -body {
    lassign [surface -2.0 0.0 0.15 0.15 0.001] xs ys vs
    # point 0 of the grid is (-0.15, -0.15)
    lset vs 0 [expr {[lindex $vs 0] - 0.0015}]
    set f [::ranfet::fit::surface_figures $xs $ys $vs]
    set first [format "%.3f %.3f" [dict get $f worst_x] [dict get $f worst_y]]
    lassign [surface -2.0 0.0 0.15 0.15 -0.0015] xs ys vs
    lset vs 0 [expr {[lindex $vs 0] + 0.001}]
    set f [::ranfet::fit::surface_figures $xs $ys $vs]
    list $first [format "%.3f %.3f" [dict get $f worst_x] [dict get $f worst_y]]
} -result {{-0.150 -0.150} {0.150 0.150}}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

set cases [file join $root tests cases]
set post  [file join $root designs gilbert_mult benches dc_post.tcl]

# a run folder holding the case as its dcgrid.txt; a missing case leaves
# the folder empty
proc run_post {file} {
    set dir [makeDirectory dc_run]
    if {[file exists $file]} {
        file copy -force $file [file join $dir dcgrid.txt]
    }
    set code [catch {exec [info nameofexecutable] $::post $dir 2>@1} output]
    removeDirectory dc_run
    return [list $code $output]
}

test post-good-1 {dc_post reads a well-formed grid and prints every figure} -body {
    lassign [run_post [file join $cases dcgrid_planted.txt]] code output
    list $code [regexp {nonlin_pct_fs = 4\.25} $output] [regexp {full_scale_mv = 44\.92} $output] \
         [regexp {idd_ua = 97\.0000} $output] [regexp {product_gain_ua_v2 = 1000\.000} $output]
} -result {0 1 1 1 1}

test post-missing-1 {a missing grid file fails} -body {
    lassign [run_post [file join $cases no_such_grid.txt]] code output
    list $code [string match *missing* $output]
} -result {1 1}

test post-garbled-1 {a grid with a non-number fails} -body {
    lassign [run_post [file join $cases dcgrid_garbled.txt]] code output
    list $code [string match {*not a finite number*} $output]
} -result {1 1}

test post-short-1 {a grid with a point missing fails} -body {
    lassign [run_post [file join $cases dcgrid_short.txt]] code output
    list $code [string match {*168 points, 169 expected*} $output]
} -result {1 1}

test post-nan-1 {a grid holding nan fails} -body {
    lassign [run_post [file join $cases dcgrid_nan.txt]] code output
    list $code [string match {*not a finite number*} $output]
} -result {1 1}

test post-column-1 {a grid without the product current column fails} -body {
    lassign [run_post [file join $cases dcgrid_nocolumn.txt]] code output
    list $code [string match {*no column 'iprod'*} $output]
} -result {1 1}

test fit-flat-1 {an output that does not follow the product fails} -body {
    lassign [surface 0.0 0.3] xs ys vs
    ::ranfet::fit::surface_figures $xs $ys $vs
} -returnCodes error -match glob -result {full scale is zero*}

cleanupTests
