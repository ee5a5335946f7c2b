# ----------------------------------------------------------------------------
# extract.test    slope factor, specific current and thresholds
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::extract

set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_extract_[pid]]
file delete -force -- $scratch
file mkdir $scratch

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

# ----------------------------------------------------------------------------
# Synthetic curves
# ----------------------------------------------------------------------------

# VGS nodes from first in steps of step, count of them
proc grid {first step count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {round(($first + $i * $step) * 1e9) / 1e9}]
    }
    return $values
}

# Charge-based EKV curve: VG = v0 + n UT (2 q + ln q), ID = I (q^2 + q),
# so that gm = I q / (n UT), gm/ID = 1 / (n UT (1 + q)), and IC = q^2 + q.
# q is found at each VGS by Newton steps on u = ln q.
proc ekv {vgs n ut current v0} {
    set id {}
    set gm {}
    foreach v $vgs {
        set x [expr {($v - $v0) / ($n * $ut)}]
        set u [expr {$x < 0 ? $x : log($x / 2.0 + 1e-3)}]
        for {set i 0} {$i < 100} {incr i} {
            set f [expr {2.0 * exp($u) + $u - $x}]
            set u [expr {$u - $f / (2.0 * exp($u) + 1.0)}]
            if {abs($f) < 1e-14} break
        }
        set q [expr {exp($u)}]
        lappend id [expr {$current * ($q * $q + $q)}]
        lappend gm [expr {$current * $q / ($n * $ut)}]
    }
    return [list $vgs $id $gm]
}

# Square law at a small VDS with mobility degradation theta:
#   x = VGS - VT <= 0:        ID = 1 fA exp(x / 30 mV)
#   0 < x <= VDS (saturated): ID = 1 fA + beta x^2 / (2 (1 + theta x))
#   x > VDS (linear):         ID = 1 fA + beta VDS (x - VDS/2) / (1 + theta x)
# gm rises to x = VDS and falls after it, so the largest gm is at
# VGS = VT + VDS.
proc square_law {vgs vt vds beta theta} {
    set id {}
    set gm {}
    foreach v $vgs {
        set x [expr {$v - $vt}]
        if {$x <= 0} {
            lappend id [expr {1e-15 * exp($x / 0.03)}]
            lappend gm [expr {1e-15 * exp($x / 0.03) / 0.03}]
        } elseif {$x <= $vds} {
            lappend id [expr {1e-15 + $beta * $x * $x / (2.0 * (1.0 + $theta * $x))}]
            lappend gm [expr {$beta * $x * (2.0 + $theta * $x) / (2.0 * (1.0 + $theta * $x) ** 2)}]
        } else {
            lappend id [expr {1e-15 + $beta * $vds * ($x - $vds / 2.0) / (1.0 + $theta * $x)}]
            lappend gm [expr {$beta * $vds * (1.0 + $theta * $vds / 2.0) / (1.0 + $theta * $x) ** 2}]
        }
    }
    return [list $vgs $id $gm]
}

# VGS and ID of a curve, its gm left out: the maximum-gm threshold
# takes its slope from ID alone
proc vgs_id {curve} {
    return [lrange $curve 0 1]
}

# UT at 27 C: 8.617333e-5 V/K x 300.15 K = 25.8649 mV
set ut [::ranfet::extract::ut 27]
set curve_nodes [grid -0.1 0.005 321]

# ----------------------------------------------------------------------------
# Slope factor, specific current and the constant-current threshold
# ----------------------------------------------------------------------------

# Chosen: n = 1.35, IS = 400 nA for the curve's W/L, v0 = 0.4 V.
# By hand: n UT = 1.35 x 25.8649 mV = 34.9176 mV; IC = 1 at
# q = (sqrt(5) - 1)/2 = 0.618034, where 2 q + ln q = 1.236068 - 0.481212
# = 0.754856, so VT(IS) = 0.4 + 34.9176 mV x 0.754856 = 0.426358 V.
# IC = 4 is at gm/ID = 2/(1 + sqrt(17))/(n UT), where ID = 4 IS.  The
# fit's last grid step is 0.00005 decade (0.012 % of IS).
test extract-ekv-1 {an EKV curve gives its chosen n, IS and VT(IS) with no fit error} -body {
    set weak [::ranfet::extract::specific {*}[ekv $curve_nodes 1.35 $ut 400e-9 0.4] $ut]
    list [dict get $weak n] [dict get $weak is] [dict get $weak vt_cc] [dict get $weak ic_4] \
        [dict get $weak fit_rms] [dict get $weak fit_worst]
} -match near -result {{1.35 1e-4} {400e-9 0.1e-9} {0.426358 2e-5} {4.0 0.002} {0 0.01} {0 0.01}}

test extract-ekv-2 {IS per square of a length: IS L / W} -body {
    set half [ekv $curve_nodes 1.35 $ut 400e-9 0.4]
    set linear [vgs_id [square_law $curve_nodes 0.45 0.05 2e-4 0.5]]
    set result [::ranfet::extract::length 0.5 1.0 $ut 0.05 $half $linear test]
    list [dict get $result is] [dict get $result n]
} -match near -result {{200e-9 0.2e-9} {1.35 1e-4}}

test extract-ekv-3 {a steeper curve gives a smaller n: 1.1 and 1.6 both ways} -body {
    set small [::ranfet::extract::specific {*}[ekv $curve_nodes 1.1 $ut 400e-9 0.4] $ut]
    set large [::ranfet::extract::specific {*}[ekv $curve_nodes 1.6 $ut 400e-9 0.4] $ut]
    list [dict get $small n] [dict get $large n]
} -match near -result {{1.1 1e-5} {1.6 1e-4}}

# gm/ID held flat for 0.1 V in moderate inversion, the shoulder of the
# kit's pfet_01v8 (at tt and L = 1 um it stays near 17 S/A, about 0.65
# of its weak-inversion value, from VSG 0.8 to 0.9 V).  On the planted
# curve the flat part starts at IC = 0.828, where the EKV gm/ID is 0.65
# of its weak-inversion value, and the drain current grows by
# exp(0.1 V x 18.6 S/A) = 6.4 over it; above, the curve goes on as the
# EKV curve from that current.
proc shoulder {vgs n ut current v0 ic span} {
    set q1 [expr {(sqrt(1.0 + 4.0 * $ic) - 1.0) / 2.0}]
    set v1 [expr {$v0 + $n * $ut * (2.0 * $q1 + log($q1))}]
    set r1 [expr {1.0 / ($n * $ut * (1.0 + $q1))}]
    set ic_end [expr {$ic * exp($r1 * $span)}]
    set q2 [expr {(sqrt(1.0 + 4.0 * $ic_end) - 1.0) / 2.0}]
    set v2 [expr {$v0 + $n * $ut * (2.0 * $q2 + log($q2))}]
    set id {}
    set gm {}
    foreach v $vgs {
        if {$v < $v1} {
            lassign [ekv [list $v] $n $ut $current $v0] -> i g
        } elseif {$v < $v1 + $span} {
            set i [expr {$current * $ic * exp($r1 * ($v - $v1))}]
            set g [expr {$r1 * $i}]
        } else {
            lassign [ekv [list [expr {$v - $v1 - $span + $v2}]] $n $ut $current $v0] -> i g
        }
        lappend id [lindex $i 0]
        lappend gm [lindex $g 0]
    }
    return [list $vgs $id $gm]
}

test extract-shoulder-1 {a planted shoulder moves IS by less than a factor 1.5 and raises the rms} -body {
    set plain [::ranfet::extract::specific {*}[ekv $curve_nodes 1.35 $ut 400e-9 0.4] $ut]
    set bent [::ranfet::extract::specific {*}[shoulder $curve_nodes 1.35 $ut 400e-9 0.4 0.828 0.1] $ut]
    set ratio [expr {[dict get $bent is] / [dict get $plain is]}]
    set off {}
    if {$ratio >= 1.5 || $ratio <= 1.0 / 1.5} {
        lappend off [format "IS moved by %.3f" $ratio]
    }
    if {[dict get $bent fit_rms] <= [dict get $plain fit_rms] + 1.0} {
        lappend off [format "rms %.3f %% with the shoulder, %.3f %% without" \
            [dict get $bent fit_rms] [dict get $plain fit_rms]]
    }
    set off
} -result {}

# gm of the EKV curve times exp(+0.05) and exp(-0.05) on alternate nodes
# of the window: the fit stays near the planted n and IS, and every log
# residual is about 0.05, so the rms and the worst error are both near
# 5 %.  With v0 = 0.402 V the window holds 132 nodes, an even count, so
# the residuals cancel in the mean that sets n.  The fitted IS moves a
# little, which puts the worst error up to 0.1 % above 5 %.
test extract-error-1 {alternate log errors of 0.05 give an rms and a worst error of 5 %} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.402] vgs id gm
    set sign 1
    set bent {}
    set inside 0
    foreach i $id g $gm {
        if {$i >= 100e-12 && $i <= 10e-6} {
            lappend bent [expr {$g * exp(0.05 * $sign)}]
            set sign [expr {-$sign}]
            incr inside
        } else {
            lappend bent $g
        }
    }
    set weak [::ranfet::extract::specific $vgs $id $bent $ut]
    list [expr {$inside % 2}] [dict get $weak fit_rms] [dict get $weak fit_worst] \
        [dict get $weak n] [dict get $weak is]
} -match near -result {{0 0} {5.0 0.01} {5.0 0.1} {1.35 1e-3} {400e-9 2e-9}}

# The window holds drain currents per square of 100 pA to 10 uA.  The
# EKV curve is scaled so that one node sits a part in 1e9 inside or
# outside a bound; the node count of the fit changes by that node.
proc scaled {curve factor} {
    lassign $curve vgs id gm
    return [list $vgs [lmap i $id {expr {$i * $factor}}] [lmap g $gm {expr {$g * $factor}}]]
}

proc nodes_at {curve bound side} {
    global ut
    lassign $curve vgs id
    set k 0
    while {[lindex $id $k] < $bound} {incr k}
    if {$side eq "upper"} {incr k -1}
    set result {}
    foreach shift {1e-9 -1e-9} {
        set factor [expr {$bound * (1.0 + $shift) / [lindex $id $k]}]
        lappend result [dict get [::ranfet::extract::specific {*}[scaled $curve $factor] $ut] fit_nodes]
    }
    return $result
}

test extract-window-1 {a node just above 100 pA a square is fitted, one just below is not} -body {
    lassign [nodes_at [ekv $curve_nodes 1.35 $ut 400e-9 0.4] 100e-12 lower] inside outside
    expr {$inside - $outside}
} -result 1

test extract-window-2 {a node just below 10 uA a square is fitted, one just above is not} -body {
    lassign [nodes_at [ekv $curve_nodes 1.35 $ut 400e-9 0.4] 10e-6 upper] outside inside
    expr {$inside - $outside}
} -result 1

# every node outside the window and the first count inside it
proc thinned {curve count} {
    lassign $curve vgs id gm
    set kept {{} {} {}}
    set inside 0
    foreach v $vgs i $id g $gm {
        if {$i >= 100e-12 && $i <= 10e-6} {
            if {[incr inside] > $count} continue
        }
        lset kept 0 end+1 $v
        lset kept 1 end+1 $i
        lset kept 2 end+1 $g
    }
    return $kept
}

test extract-window-3 {20 nodes in the window are fitted, 19 fail} -body {
    set curve [ekv $curve_nodes 1.35 $ut 400e-9 0.4]
    set enough [dict get [::ranfet::extract::specific {*}[thinned $curve 20] $ut] fit_nodes]
    list $enough [catch {::ranfet::extract::specific {*}[thinned $curve 19] $ut} message] $message
} -result {20 1 {curve: 19 nodes between 1e-10 and 1e-05 A per square, where the fit needs 20}}

# The curve from the node before the first inside the window, scaled
# so that that node sits a part in 1e6 below or above 100 pA, and the
# curve cut at the first node above 10 uA or the one before it
test extract-window-4 {a curve must start below the window and end above it} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.4] vgs id gm
    set k [lsearch -bisect -real $id 100e-12]
    set curve [lmap list [list $vgs $id $gm] {lrange $list $k end}]
    set starts {}
    foreach shift {-1e-6 1e-6} {
        set factor [expr {100e-12 * (1.0 + $shift) / [lindex $id $k]}]
        lappend starts [catch {::ranfet::extract::specific {*}[scaled $curve $factor] $ut} message]
    }
    set m [lsearch -bisect -real $id 10e-6]
    set ends {}
    foreach last [list [expr {$m + 1}] $m] {
        lappend ends [catch {::ranfet::extract::specific {*}[lmap list [list $vgs $id $gm] {lrange $list 0 $last}] $ut} end]
    }
    list $starts $ends [string match {curve: the curve spans 1e-10 to * A per square, which does not cover the fit window 1e-10 to 1e-05 A} $message] \
        [string match {curve: the curve spans * to 9.* A per square, which does not cover the fit window*} $end]
} -result {{0 1} {0 1} 1 1}

# IS is searched from 1e-8 to 1e-4 A a square, at 0.02 decade on the
# coarse grid; 0.05 decade inside the top passes, 0.02 decade outside
# either end fails
set wide_nodes [grid -1.0 0.005 701]

test extract-search-1 {IS just inside the search range is found, just outside either end fails} -body {
    set inside [expr {1e-4 * 10 ** -0.05}]
    set found [dict get [::ranfet::extract::specific {*}[ekv $wide_nodes 1.35 $ut $inside 0.0] $ut] is]
    set high [catch {::ranfet::extract::specific {*}[ekv $wide_nodes 1.35 $ut [expr {1e-4 * 10 ** 0.02}] 0.0] $ut} above]
    set low [catch {::ranfet::extract::specific {*}[ekv $wide_nodes 1.35 $ut [expr {1e-8 * 10 ** -0.02}] 0.0] $ut} below]
    list [format %.4f [expr {$found / $inside}]] $high $low [string equal $above $below] $above
} -result {1.0000 1 1 1 {curve: the best IS lies at the edge of the search, 1e-08 to 0.0001 A per square}}

test extract-n-1 {n just inside 1.0 to 3.0 is fitted, just outside either end fails} -body {
    set result {}
    foreach n {1.01 2.99 0.99 3.01} {
        if {[catch {::ranfet::extract::specific {*}[ekv $wide_nodes $n $ut 400e-9 0.0] $ut} weak]} {
            lappend result $weak
        } else {
            lappend result [format %.4f [dict get $weak n]]
        }
    }
    set result
} -result {1.0100 2.9900 {curve: the fitted n, 0.99, lies outside 1 to 3} {curve: the fitted n, 3.01, lies outside 1 to 3}}

test extract-fit-1 {gm at or below zero inside the window fails} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.4] vgs id gm
    set k [lsearch -bisect -real $id 1e-6]
    ::ranfet::extract::specific $vgs $id [lreplace $gm $k $k 0.0] $ut
} -returnCodes error -match glob -result {curve: gm is 0 S at VGS * V, inside the fit window}

# ----------------------------------------------------------------------------
# Maximum-gm threshold
# ----------------------------------------------------------------------------

# Chosen: ID = 20 uA + 100 uS (VGS - 0.5) - 100 uA/V3 (VGS - 0.5)^3 on
# 0.3 to 0.7 V in 5 mV steps, VDS = 50 mV.  The central difference
# quotient with h = 5 mV is 100 uS (1 - 3 (VGS - 0.5)^2 - h^2), largest
# at the node 0.5 V, where it is 100 uS (1 - 25e-6) = 99.9975 uS, so
#   VT(gm) = 0.5 - 20 uA / 99.9975 uS - 25 mV = 0.5 - 0.200005 - 0.025
#          = 0.274995 V
# (the analytic gm of 100 uS would give 0.275 V).
proc cubic {} {
    set vgs [grid 0.3 0.005 81]
    set id [lmap v $vgs {expr {20e-6 + 1e-4 * ($v - 0.5) - 1e-4 * ($v - 0.5) ** 3}}]
    return [list $vgs $id]
}

test extract-gm-1 {the tangent takes the central difference quotient of ID at its largest} -body {
    set strong [::ranfet::extract::max_gm {*}[cubic] 0.05]
    list [dict get $strong vt_gm] [dict get $strong vgs_gm_max] [dict get $strong gm_max]
} -match near -result {{0.274995 2e-7} {0.5 1e-9} {99.9975e-6 1e-11}}

# Square law with VT = 0.45 V, VDS = 50 mV, beta = 200 uA/V2, theta =
# 0.5 /V: the analytic gm is largest at x = VDS (VGS = 0.5 V), where
#   ID = beta VDS^2 / (2 (1 + theta VDS)),
#   gm = beta VDS (1 + theta VDS/2) / (1 + theta VDS)^2,
# so the analytic tangent less VDS/2 meets
#   0.5 - 25 mV x 1.025 / 1.0125 - 25 mV = 0.449691 V.
# The difference quotients of 5 mV nodes straddle the kink of gm there
# and land the tangent within 1 mV of it.
test extract-gm-4 {the tangent of a square-law curve lies within 1 mV of the analytic one} -body {
    set strong [::ranfet::extract::max_gm {*}[vgs_id [square_law $curve_nodes 0.45 0.05 2e-4 0.5]] 0.05]
    dict get $strong vt_gm
} -match near -result {{0.449691 1e-3}}

test extract-gm-2 {without degradation the tangent meets VT + VDS/2 exactly} -body {
    # theta = 0: the linear region is a straight line through VT + VDS/2;
    # every node above VT + VDS + 5 mV has the same difference quotient
    set strong [::ranfet::extract::max_gm {*}[vgs_id [square_law [grid 0.0 0.005 201] 0.45 0.05 2e-4 0.0]] 0.05]
    dict get $strong vt_gm
} -match near -result {{0.45 1e-6}}

# Two maxima of gm, the higher one first and then second: ID the running
# trapezoid sum of gm over VGS
proc two_humps {first second} {
    set vgs [grid 0.0 0.01 101]
    set id {}
    set previous {}
    foreach v $vgs {
        set g [expr {$first * exp(-pow(($v - 0.3) / 0.05, 2)) + $second * exp(-pow(($v - 0.7) / 0.05, 2)) + 1e-9}]
        if {$previous eq {}} {
            lappend id 1e-6
        } else {
            lappend id [expr {[lindex $id end] + 0.005 * ($g + $previous)}]
        }
        set previous $g
    }
    return [list $vgs $id]
}

test extract-gm-3 {the higher of two gm maxima is taken, first or second} -body {
    set one [::ranfet::extract::max_gm {*}[two_humps 2e-5 1e-5] 0.05]
    set two [::ranfet::extract::max_gm {*}[two_humps 1e-5 2e-5] 0.05]
    list [dict get $one vgs_gm_max] [dict get $two vgs_gm_max]
} -result {0.3 0.7}

# Two peaks of gm/ID, the higher one first and then second
proc two_peaks {first second} {
    set vgs [grid 0.0 0.005 401]
    set id {}
    set gm {}
    foreach v $vgs {
        set ratio [expr {2.0 + $first * exp(-pow(($v - 0.3) / 0.05, 2)) + $second * exp(-pow(($v - 0.8) / 0.05, 2))}]
        lappend id 1e-6
        lappend gm [expr {1e-6 * $ratio}]
    }
    return [list $vgs $id $gm]
}

test extract-peak-1 {the higher of two gm/ID peaks in the window is taken, first or second} -body {
    lassign [two_peaks 30 20] vgs id gm
    set one [lindex $vgs [::ranfet::extract::window_peak $id $gm 1.0]]
    lassign [two_peaks 20 30] vgs id gm
    set two [lindex $vgs [::ranfet::extract::window_peak $id $gm 1.0]]
    list $one $two
} -result {0.3 0.8}

test extract-peak-2 {a higher gm/ID outside the window is passed over} -body {
    lassign [two_peaks 20 30] vgs id gm
    # the second peak's nodes at 20 uA a square, above the window
    set id [lmap v $vgs i $id {expr {$v > 0.6 ? 20e-6 : $i}}]
    set gm [lmap v $vgs g $gm {expr {$v > 0.6 ? $g * 20.0 : $g}}]
    lindex $vgs [::ranfet::extract::window_peak $id $gm 1.0]
} -result 0.3

# ----------------------------------------------------------------------------
# Curves that must fail
# ----------------------------------------------------------------------------

# Above IC = 2 the planted curve keeps the gm/ID it has there, which
# lies above the gm/ID of IC = 4
test extract-fail-3 {gm/ID that never falls to IC = 4 fails} -body {
    lassign [ekv $wide_nodes 1.35 $ut 400e-9 0.0] vgs id gm
    set k [lsearch -bisect -real $id 800e-9]
    set ratio [expr {[lindex $gm $k] / [lindex $id $k]}]
    set tail [lmap v [lrange $vgs $k+1 end] {expr {[lindex $id $k] * exp($ratio * ($v - [lindex $vgs $k]))}}]
    set id [concat [lrange $id 0 $k] $tail]
    set gm [concat [lrange $gm 0 $k] [lmap i $tail {expr {$ratio * $i}}]]
    ::ranfet::extract::specific $vgs $id $gm $ut
} -returnCodes error -match glob -result {curve: gm/ID never falls to * S/A (IC = 4) up to VGS 2.5 V}

test extract-fail-4 {gm that is largest at the top of the curve fails} -body {
    ::ranfet::extract::max_gm {*}[vgs_id [square_law [grid 0.0 0.005 101] 0.45 0.05 2e-4 0.5]] 0.05
} -returnCodes error -match glob -result {curve: gm is largest at the end of the curve, VGS 0.495 V*}

test extract-fail-11 {gm that is largest at the foot of the curve fails} -body {
    # above VT + VDS with theta = 0.5 /V gm falls all the way
    ::ranfet::extract::max_gm {*}[vgs_id [square_law [grid 0.6 0.005 81] 0.45 0.05 2e-4 0.5]] 0.05
} -returnCodes error -match glob -result {curve: gm is largest at the end of the curve, VGS 0.605 V*}

test extract-fail-6 {a value that is not a number fails} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.4] vgs id gm
    ::ranfet::extract::specific $vgs [lreplace $id 5 5 nan] $gm $ut
} -returnCodes error -result {curve: 'nan' is not a number}

test extract-fail-7 {lists of unequal length fail} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.4] vgs id gm
    ::ranfet::extract::max_gm $vgs [lrange $id 0 end-1] 0.05
} -returnCodes error -result {curve: a curve needs equal lists of VGS and ID of three points or more}

test extract-fail-12 {an ID that is not a number fails the maximum-gm threshold} -body {
    lassign [cubic] vgs id
    ::ranfet::extract::max_gm $vgs [lreplace $id 40 40 x2e-5] 0.05
} -returnCodes error -result {curve: 'x2e-5' is not a number}

test extract-fail-8 {VGS that does not rise fails} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.4] vgs id gm
    ::ranfet::extract::specific [lreplace $vgs 3 3 [lindex $vgs 2]] $id $gm $ut
} -returnCodes error -match glob -result {curve: VGS does not rise at *}

test extract-fail-9 {a drain current at zero fails} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.4] vgs id gm
    ::ranfet::extract::specific $vgs [lreplace $id 0 0 0.0] $gm $ut
} -returnCodes error -match glob -result {curve: ID is 0.0 A at VGS -0.1 V; it must be above zero}

test extract-fail-10 {an empty curve fails} -body {
    ::ranfet::extract::specific {} {} {} $ut
} -returnCodes error -match glob -result {curve: a curve needs equal lists*}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

set corner {name tt process tt vdd 1.8 temp 27}
set values {n 1.3 is 2e-7 fit_rms 5.1 fit_worst 12.3 fit_nodes 120 vt_cc 0.42 vt_gm 0.45 gm_id_peak 29.7 vgs_peak -0.8 vgs_gm_max 0.9 ic_4 4.1}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set chan [open $path wb]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# text of a file of the current format with a true trailer
proc sealed {text} {
    set text "ranfet-thresholds 2\n$text"
    return $text[::ranfet::table::trailer [zlib crc32 $text]]
}

# a written file's bytes with one change
proc changed {path from to} {
    set chan [open $path rb]
    set bytes [read $chan]
    close $chan
    if {[string first $from $bytes] < 0} {
        error "'$from' is not in $path"
    }
    return [string map [list $from $to] $bytes]
}

set hint "rebuild with: make -B tables"

test extract-file-1 {a written file reads back with every length} -body {
    set path [file join $scratch tt nfet_01v8.thresholds]
    ::ranfet::extract::write $path [::ranfet::extract::header nfet_01v8 $corner ngspice-45] \
        [dict create 0.5 $values 2 [dict replace $values n 1.46]]
    set data [::ranfet::extract::read $path]
    list [dict keys [dict get $data lengths]] [dict get $data lengths 2 n] \
        [dict get $data vds_half] [format %.6f [dict get $data ut]] [file exists $path.part]
} -result {{0.5 2} 1.46 0.9 0.025865 0}

test extract-file-2 {a missing file fails} -body {
    ::ranfet::extract::read [file join $scratch none.thresholds]
} -returnCodes error -match glob -result "thresholds */none.thresholds: file missing or unreadable; $hint"

test extract-file-3 {a file of another kind fails} -body {
    ::ranfet::extract::read [write_file other.thresholds "ranfet-table 12\n{}\n"]
} -returnCodes error -match glob -result {*not a Ranfet thresholds file*}

test extract-file-4 {a file without its lengths fails} -body {
    ::ranfet::extract::read [write_file nolengths.thresholds [sealed "kit sky130\n"]]
} -returnCodes error -match glob -result "*: no 'device'; $hint"

test extract-file-5 {a length with a garbled figure fails} -body {
    set header [::ranfet::extract::header nfet_01v8 $corner ngspice-45]
    set text [sealed "$header\nlengths {0.5 {[dict replace $values vt_gm x0.45]}}\n"]
    ::ranfet::extract::read [write_file garbled.thresholds $text]
} -returnCodes error -match glob -result "*length 0.5 has no number for 'vt_gm'; $hint"

test extract-file-7 {a length without the fit errors fails} -body {
    set header [::ranfet::extract::header nfet_01v8 $corner ngspice-45]
    set text [sealed "$header\nlengths {0.5 {[dict remove $values fit_rms fit_worst fit_nodes]}}\n"]
    ::ranfet::extract::read [write_file old.thresholds $text]
} -returnCodes error -match glob -result {*length 0.5 has no number for 'fit_rms'*}

test extract-file-8 {a header without the fit window fails} -body {
    set header [dict remove [::ranfet::extract::header nfet_01v8 $corner ngspice-45] fit_window]
    set text [sealed "$header\nlengths {0.5 {$values}}\n"]
    ::ranfet::extract::read [write_file nowindow.thresholds $text]
} -returnCodes error -match glob -result {*: no 'fit_window'*}

test extract-file-6 {a body that is not a dict fails} -body {
    ::ranfet::extract::read [write_file cut.thresholds [sealed "kit sky130 device \{nfet\n"]]
} -returnCodes error -match glob -result {*the body is not a Tcl dict*}

# ----------------------------------------------------------------------------
# Trailer
# ----------------------------------------------------------------------------

# the good file of extract-file-1 with n 1.46 at L = 2 um, and its
# trailer with the CRC-32 one higher
set good [file join $scratch tt nfet_01v8.thresholds]
set chan [open $good rb]
set good_bytes [read $chan]
close $chan
set wrong [format %08x [expr {([scan [string range $good_bytes end-8 end-1] %x] + 1) & 0xffffffff}]]

test extract-crc-1 {the trailer holds the CRC-32 of every byte in front of it} -body {
    set front [string range $good_bytes 0 end-22]
    list [string range $good_bytes 0 [string first \n $good_bytes]] \
        [expr {[string range $good_bytes end-21 end] eq [format "ranfet-crc32 %08x\n" [zlib crc32 $front]]}]
} -result [list "ranfet-thresholds 2\n" 1]

test extract-crc-2 {n changed from 1.46 to 9.46 fails, naming the file and the rebuild} -body {
    set path [write_file crc_n.thresholds [changed $good {n 1.46} {n 9.46}]]
    list [catch {::ranfet::extract::read $path} message] $message
} -match glob -result [list 1 "thresholds [file join $scratch crc_n.thresholds]: the header and values give CRC-32 * where the trailer holds *; the file is damaged; $hint"]

test extract-crc-3 {one character of the header changed fails} -body {
    ::ranfet::extract::read [write_file crc_header.thresholds [changed $good ngspice-45 ngspice-46]]
} -returnCodes error -match glob -result "thresholds [file join $scratch crc_header.thresholds]: *the file is damaged; $hint"

test extract-crc-4 {a file without its trailer fails} -body {
    ::ranfet::extract::read [write_file crc_none.thresholds [string range $good_bytes 0 end-22]]
} -returnCodes error -result "thresholds [file join $scratch crc_none.thresholds]: the trailer is not a CRC-32 line (last line '\}'); $hint"

test extract-crc-5 {a trailer with a wrong CRC-32 fails} -body {
    ::ranfet::extract::read [write_file crc_wrong.thresholds "[string range $good_bytes 0 end-9]$wrong\n"]
} -returnCodes error -match glob -result "thresholds [file join $scratch crc_wrong.thresholds]: the header and values give CRC-32 * where the trailer holds $wrong; the file is damaged; $hint"

test extract-crc-6 {a trailer cut short of its newline fails} -body {
    ::ranfet::extract::read [write_file crc_cut.thresholds [string range $good_bytes 0 end-1]]
} -returnCodes error -match glob -result "*crc_cut.thresholds: the trailer is not a CRC-32 line*; $hint"

test extract-crc-7 {a file of format 1, as an earlier build wrote it, fails} -body {
    set bytes [changed $good "ranfet-thresholds 2" "ranfet-thresholds 1"]
    ::ranfet::extract::read [write_file crc_old.thresholds [string range $bytes 0 end-22]]
} -returnCodes error -result "thresholds [file join $scratch crc_old.thresholds]: format 1 is not format 2; $hint"

test extract-crc-8 {an empty file fails} -body {
    ::ranfet::extract::read [write_file crc_empty.thresholds ""]
} -returnCodes error -result "thresholds [file join $scratch crc_empty.thresholds]: not a Ranfet thresholds file (first line ''); $hint"

file delete -force -- $scratch
cleanupTests
