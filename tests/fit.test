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

# -match near: expected is a list of {value tolerance} pairs, one for each
# number of the result, so a failure prints both lists
proc match_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach pair $expected value $actual {
        lassign $pair want tol
        if {![string is double -strict $value] || abs($value - $want) > $tol} {return 0}
    }
    return 1
}
customMatch near match_near

# 13 by 13 grid of +/-0.15 V; v = k x y + a x + b y + c
proc feed_surface {k a b c} {
    set xs {}; set ys {}; set vs {}
    for {set i -6} {$i <= 6} {incr i} {
        for {set j -6} {$j <= 6} {incr j} {
            set x [expr {0.025 * $i}]
            set y [expr {0.025 * $j}]
            lappend xs $x; lappend ys $y
            lappend vs [expr {$k * $x * $y + $a * $x + $b * $y + $c}]
        }
    }
    return [list $xs $ys $vs]
}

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

# The largest magnitude is negative, with smaller values after it
test pick-worst-4 {a negative largest residual stays worst when smaller ones follow} -body {
    list [::ranfet::fit::worst_index {0.2 -0.5 0.1}] [::ranfet::fit::worst_index {0.1 -0.5 0.2}] \
         [::ranfet::fit::worst_index {0.1 0.2 -0.5 0.3}] [::ranfet::fit::worst_index {-0.5 0.3 0.2}]
} -result {1 1 2 0}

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
# Product fit off the symmetric grid
# ----------------------------------------------------------------------------

# u = x y = 0.01, 0.02, 0.04; v = 2 u + 0.01 + e with e = (2, -3, 1) mV.
# e sums to 0 and e . u = 0.02 - 0.06 + 0.04 = 0, so the fit returns
# K = 2 and c = 0.01 with e as its residuals.  Sum of u = 0.07, so a fit
# that dropped or negated a term of that sum would not.
test product-asym-1 {K x y + c on three points of unequal x y} -body {
    set f [::ranfet::fit::product_fit {0.1 0.1 0.2} {0.1 0.2 0.2} {0.032 0.047 0.091}]
    list [dict get $f k] [dict get $f c] {*}[dict get $f residuals]
} -match near -result {{2.0 1e-9} {0.01 1e-12} {0.002 1e-12} {-0.003 1e-12} {0.001 1e-12}}

# two points at u = 0.01 and 0.015 with v = 0.03 and 0.04:
# K = 0.01 / 0.005 = 2, c = 0.03 - 2 * 0.01 = 0.01, residuals zero
test product-fewest-1 {K x y + c through its fewest points, two} -body {
    set f [::ranfet::fit::product_fit {0.1 0.15} {0.1 0.1} {0.03 0.04}]
    list [dict get $f k] [dict get $f c] {*}[dict get $f residuals]
} -match near -result {{2.0 1e-9} {0.01 1e-12} {0.0 1e-12} {0.0 1e-12}}

test product-one-1 {one point is too few for K x y + c} -body {
    ::ranfet::fit::product_fit {0.1} {0.1} {0.03}
} -returnCodes error -match glob -result {*two or more points*}

# ----------------------------------------------------------------------------
# Four-term fit and feedthrough
# ----------------------------------------------------------------------------

# On the symmetric grid x y, x, y and 1 are orthogonal, so both fits
# return the planted terms.  K = -2, a = 30 mV/V, b = -12 mV/V:
# FS = 2 * 0.15^2 = 45 mV
# feed_x = 100 * 0.03 * 0.15 / 0.045 = 10 %, feed_y = 100 * -0.012 * 0.15 / 0.045 = -4 %
# vos_x = b / K = -0.012 / -2 = 6 mV, vos_y = a / K = 0.03 / -2 = -15 mV
test feed-grid-1 {planted a > 0, b < 0, K < 0 on the 13 by 13 grid} -body {
    lassign [feed_surface -2.0 0.03 -0.012 0.001] xs ys vs
    set s [::ranfet::fit::surface_figures $xs $ys $vs]
    set f [::ranfet::fit::feedthrough_figures $xs $ys $vs [dict get $s full_scale]]
    list [dict get $s full_scale] [dict get $f k] [dict get $f a] [dict get $f b] \
         [dict get $f feed_x_pct] [dict get $f feed_y_pct] [dict get $f vos_x] [dict get $f vos_y]
} -match near -result {{0.045 1e-12} {-2.0 1e-9} {0.03 1e-12} {-0.012 1e-12}
                       {10.0 1e-9} {-4.0 1e-9} {0.006 1e-12} {-0.015 1e-12}}

# K = 2.5, a = -25 mV/V, b = 10 mV/V: FS = 2.5 * 0.0225 = 56.25 mV
# feed_x = 100 * -0.025 * 0.15 / 0.05625 = -6.66667 %, feed_y = 100 * 0.01 * 0.15 / 0.05625 = 2.66667 %
# vos_x = 0.01 / 2.5 = 4 mV, vos_y = -0.025 / 2.5 = -10 mV
test feed-grid-2 {planted a < 0, b > 0, K > 0 on the 13 by 13 grid} -body {
    lassign [feed_surface 2.5 -0.025 0.01 -0.0005] xs ys vs
    set s [::ranfet::fit::surface_figures $xs $ys $vs]
    set f [::ranfet::fit::feedthrough_figures $xs $ys $vs [dict get $s full_scale]]
    list [dict get $s full_scale] [dict get $f k] [dict get $f a] [dict get $f b] \
         [dict get $f feed_x_pct] [dict get $f feed_y_pct] [dict get $f vos_x] [dict get $f vos_y]
} -match near -result {{0.05625 1e-12} {2.5 1e-9} {-0.025 1e-12} {0.01 1e-12}
                       {-6.666667 1e-6} {2.666667 1e-6} {0.004 1e-12} {-0.01 1e-12}}

# x at -0.05, 0.05 and 0.15 on the rows y = -0.1 and y = 0.15, given out
# of order.  v = -2 x y + 0.03 x - 0.012 y + 0.001 + e, with e = (1, -2, 1)
# mV on the first row and (-2, 4, -2) mV on the second:
#   (-0.05, -0.1)  -0.01 - 0.0015 + 0.0012 + 0.001 + 0.001 = -0.0083
#   ( 0.05, -0.1)   0.01 + 0.0015 + 0.0012 + 0.001 - 0.002 =  0.0117
#   ( 0.15, -0.1)   0.03 + 0.0045 + 0.0012 + 0.001 + 0.001 =  0.0377
#   (-0.05, 0.15)  0.015 - 0.0015 - 0.0018 + 0.001 - 0.002 =  0.0107
#   ( 0.05, 0.15) -0.015 + 0.0015 - 0.0018 + 0.001 + 0.004 = -0.0103
#   ( 0.15, 0.15) -0.045 + 0.0045 - 0.0018 + 0.001 - 0.002 = -0.0433
# Along each row x is evenly spaced, so e and e x sum to 0 there; e is
# then orthogonal to 1, x, y and x y, and the fit returns the planted
# terms with e as residuals.  The terms are not orthogonal on this set,
# so a fit that took each term alone would not.
test feed-asym-1 {four-term fit on six points of no symmetry} -body {
    set f [::ranfet::fit::bilinear_fit {0.15 -0.05 0.05 0.05 0.15 -0.05} \
                                       {0.15 -0.1 -0.1 0.15 -0.1 0.15} \
                                       {-0.0433 -0.0083 0.0117 -0.0103 0.0377 0.0107}]
    list [dict get $f k] [dict get $f a] [dict get $f b] [dict get $f c] {*}[dict get $f residuals]
} -match near -result {{-2.0 1e-9} {0.03 1e-11} {-0.012 1e-11} {0.001 1e-12}
                       {-0.002 1e-12} {0.001 1e-12} {-0.002 1e-12} {0.004 1e-12} {0.001 1e-12} {-0.002 1e-12}}

# four corners of a 0.1 V square from the origin: c = v(0, 0) = 1 mV,
# a = (4 - 1) mV / 0.1 = 0.03, b = (-1 - 1) mV / 0.1 = -0.02,
# K = (-16 - 4 + 1 + 1) mV / 0.01 = -1.8
test feed-fewest-1 {four-term fit through its fewest points, four} -body {
    set f [::ranfet::fit::bilinear_fit {0.0 0.1 0.0 0.1} {0.0 0.0 0.1 0.1} {0.001 0.004 -0.001 -0.016}]
    list [dict get $f k] [dict get $f a] [dict get $f b] [dict get $f c]
} -match near -result {{-1.8 1e-9} {0.03 1e-11} {-0.02 1e-11} {0.001 1e-12}}

test feed-few-1 {three points are too few for four terms} -body {
    ::ranfet::fit::bilinear_fit {0.0 0.1 0.0} {0.0 0.0 0.1} {0.001 0.004 -0.001}
} -returnCodes error -match glob -result {*four or more points*}

# with y = 0.1 at every point, x y = 0.1 x
test feed-singular-1 {points on one row cannot separate x from x y} -body {
    ::ranfet::fit::bilinear_fit {-0.1 0.0 0.05 0.1 0.2} {0.1 0.1 0.1 0.1 0.1} {0.01 0.0 0.02 0.03 -0.01}
} -returnCodes error -match glob -result {*singular*separate the x term*}

test feed-flat-1 {a surface without a product has no input offsets} -body {
    lassign [feed_surface 0.0 0.03 -0.012 0.001] xs ys vs
    ::ranfet::fit::feedthrough_figures $xs $ys $vs 0.045
} -returnCodes error -match glob -result {*finds no product*}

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

# figures printed by a post script, in order; every line must read
# "name = number"
proc figures {output} {
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

set dc_figures {idd_ua full_scale_mv nonlin_pct_fs offset_pct_fs product_gain_ua_v2
                worst_x_mv worst_y_mv feed_x_pct_fs feed_y_pct_fs vos_x_mv vos_y_mv}

# every figure of a grid, or an error holding the post's output
proc post_figures {file} {
    lassign [run_post $file] code output
    if {$code != 0} {
        error "dc_post exited with $code: $output"
    }
    set f [figures $output]
    if {[dict keys $f] ne [list {*}$::dc_figures]} {
        error "dc_post printed [dict keys $f]"
    }
    return [dict values $f]
}

# dcgrid_planted.txt: K = -2, c = 1 mV, 2 mV at (0.15, 0.15), iprod =
# 1e-3 x y, isup 97 uA at most.  K, FS and nonlinearity as in
# fit-planted-1: K = -1.99652216, FS = 44.921749 mV, 4.25165 %.
# offset = 100 * 0.001 / 0.044921749 = 2.226093 %
# sum x^2 = sum y^2 = 13 * 0.025^2 * 182 = 1.47875, and x y, x, y and 1
# are orthogonal on the grid, so a = b = 0.002 * 0.15 / 1.47875 = 0.000202874
# feed = 100 * 0.000202874 * 0.15 / 0.044921749 = 0.067742 %
# vos = 1000 * 0.000202874 / -1.99652216 = -0.101614 mV
test post-good-1 {dc_post reads a well-formed grid and prints every figure} -body {
    post_figures [file join $cases dcgrid_planted.txt]
} -match near -result {{97.0 1e-4} {44.921749 1e-4} {4.25165 1e-4} {2.226093 1e-4} {1000.0 1e-3}
                       {150.0 0.05} {150.0 0.05} {0.067742 1e-4} {0.067742 1e-4}
                       {-0.101614 1e-4} {-0.101614 1e-4}}

# dcgrid_feed.txt: v = -2 x y + 0.02 x - 0.01 y + 0.001, with d = -8 mV
# added at P = (0.1, -0.05), point 62, where u = x y = -0.005; iprod =
# 1.2e-3 x y; isup 97 uA at most.  On the grid sum (x y)^2 = 0.0129390625
# and sum x^2 = sum y^2 = 1.47875; the four terms are orthogonal, so each
# fitted term moves by d times its value at P over its sum of squares.
# K  = -2 + (-0.008)(-0.005) / 0.0129390625 = -1.9969085859
# c  = 0.001 - 0.008 / 169 = 0.0009526627
# FS = 1.9969085859 * 0.0225 = 44.930443 mV
# at P, v = 0.01 + 0.002 + 0.0005 + 0.001 - 0.008 = 0.0055 against the
# fitted 1.9969085859 * 0.005 + 0.0009526627 = 0.0109372056, so the
# residual is -5.4372056 mV and nonlin = 100 * 5.4372056 / 44.930443 =
# 12.101384 %; the largest other residual, at (0.15, -0.15), is
# 0.0505 - 0.0458831059 = 4.6169 mV
# offset = 100 * 0.001 / 0.044930443 = 2.225662 %
# a = 0.02 + (-0.008)(0.1) / 1.47875 = 0.0194590025
# b = -0.01 + (-0.008)(-0.05) / 1.47875 = -0.0097295013
# feed_x = 100 * 0.0194590025 * 0.15 / 0.044930443 = 6.496376 %
# feed_y = 100 * -0.0097295013 * 0.15 / 0.044930443 = -3.248188 %
# vos_x = 1000 * -0.0097295013 / -1.9969085859 = 4.872282 mV
# vos_y = 1000 * 0.0194590025 / -1.9969085859 = -9.744564 mV
test post-good-2 {dc_post on a grid with feedthrough and a negative worst residual} -body {
    post_figures [file join $cases dcgrid_feed.txt]
} -match near -result {{97.0 1e-4} {44.930443 1e-4} {12.101384 1e-4} {2.225662 1e-4} {1200.0 1e-3}
                       {100.0 0.05} {-50.0 0.05} {6.496376 1e-4} {-3.248188 1e-4}
                       {4.872282 1e-4} {-9.744564 1e-4}}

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

test post-cut-1 {a grid cut inside its last number, without a final newline, fails} -body {
    lassign [run_post [file join $cases dcgrid_cut.txt]] code output
    list $code [string match {*dcgrid.txt: the last line is incomplete*} $output]
} -result {1 1}

test post-fewer-1 {a grid whose last line lacks two fields fails} -body {
    lassign [run_post [file join $cases dcgrid_fewer.txt]] code output
    list $code [string match {*dcgrid.txt: line 171 has a field count other than 6*} $output]
} -result {1 1}

# a file of the given text, which need not end in a newline
proc table_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test table-number-1 {inf, nan as ngspice writes it, 1e999 and hex all fail} -body {
    set out {}
    foreach value {inf -nan nan 1e999 0x10} {
        set path [table_file number.txt "a  b\n1.0  $value\n"]
        catch {::ranfet::fit::read_table $path} message
        lappend out [string match "*number.txt: line 2: '$value' is not a finite number" $message]
        removeFile number.txt
    }
    set out
} -result {1 1 1 1 1}

test table-newline-1 {a table without a final newline fails; with one it reads} -body {
    set cut [table_file cut.txt "a  b\n1.0  2.5e-0"]
    catch {::ranfet::fit::read_table $cut} message
    set whole [table_file whole.txt "a  b\n1.0  2.5e-03\n"]
    set table [::ranfet::fit::read_table $whole]
    removeFile cut.txt
    removeFile whole.txt
    list [string match {*cut.txt: the last line is incomplete*} $message] [dict get $table b]
} -result {1 0.0025}

test table-empty-1 {an empty table fails} -body {
    set path [table_file empty.txt ""]
    catch {::ranfet::fit::read_table $path} message
    removeFile empty.txt
    string match {*empty.txt: file is empty*} $message
} -result 1

# print NAME > file writes "NAME = value" and a newline
test print-read-1 {a printed value reads; a cut, nan or other name fails} -body {
    set out {}
    foreach {text} {"x_uv = 3.162262e+02\n" "x_uv = 3.162262e+0" "x_uv = -nan\n" "y_uv = 1.0\n"
                    "x_uv = 1.0\nx_uv = 2.0\n"} {
        set path [table_file printed.txt $text]
        catch {::ranfet::fit::read_print $path x_uv} result
        lappend out [string map [list $path FILE] $result]
        removeFile printed.txt
    }
    set out
} -result {316.2262 {printed value FILE: the last line is incomplete (no newline at the end of the file)} {printed value FILE: x_uv '-nan' is not a finite number} {printed value FILE: expected the one line 'x_uv = value'} {printed value FILE: expected the one line 'x_uv = value'}}

test fit-flat-1 {an output that does not follow the product fails} -body {
    lassign [surface 0.0 0.3] xs ys vs
    ::ranfet::fit::surface_figures $xs $ys $vs
} -returnCodes error -match glob -result {full scale is zero*}

# ----------------------------------------------------------------------------
# Number test
# ----------------------------------------------------------------------------

test fit-number-1 {finite decimals pass, a leading zero is decimal, the rest fail} -body {
    lmap value {08 -0.5 1e-3 .5 1e308 1e309 nan inf 0x10 1e 0.5V {} { 1}} {
        ::ranfet::fit::is_number $value
    }
} -result {1 1 1 1 1 0 0 0 0 0 0 0 0}

cleanupTests
