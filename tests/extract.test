# ----------------------------------------------------------------------------
# extract.test    slope factor, specific current and thresholds
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::extract

set scratch [file join /tmp ranfet_extract_[pid]]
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
# IC = 4 is at gm/ID = 2/(1 + sqrt(17)) of the peak, where ID = 4 IS.
test extract-ekv-1 {an EKV curve gives its chosen n, IS and VT(IS)} -body {
    set weak [::ranfet::extract::specific {*}[ekv $curve_nodes 1.35 $ut 400e-9 0.4] $ut]
    list [dict get $weak n] [dict get $weak is] [dict get $weak vt_cc] [dict get $weak ic_4]
} -match near -result {{1.35 1e-5} {400e-9 0.4e-9} {0.426358 1e-4} {4.0 0.02}}

test extract-ekv-2 {IS per square of a length: IS L / W} -body {
    set half [ekv $curve_nodes 1.35 $ut 400e-9 0.4]
    set linear [square_law $curve_nodes 0.45 0.05 2e-4 0.5]
    set result [::ranfet::extract::length 0.5 1.0 $ut 0.05 $half $linear test]
    list [dict get $result is] [dict get $result n]
} -match near -result {{200e-9 0.2e-9} {1.35 1e-5}}

test extract-ekv-3 {a steeper curve gives a smaller n: 1.1 and 1.6 both ways} -body {
    set small [::ranfet::extract::specific {*}[ekv $curve_nodes 1.1 $ut 400e-9 0.4] $ut]
    set large [::ranfet::extract::specific {*}[ekv $curve_nodes 1.6 $ut 400e-9 0.4] $ut]
    list [dict get $small n] [dict get $large n]
} -match near -result {{1.1 1e-5} {1.6 1e-4}}

# ----------------------------------------------------------------------------
# Maximum-gm threshold
# ----------------------------------------------------------------------------

# Chosen: VT = 0.45 V, VDS = 50 mV, beta = 200 uA/V2, theta = 0.5 /V.
# The largest gm is at x = VDS (VGS = 0.5 V, a node), where
#   ID = beta VDS^2 / (2 (1 + theta VDS)),
#   gm = beta VDS (1 + theta VDS/2) / (1 + theta VDS)^2,
# so the intercept less VDS/2 is
#   0.5 - 25 mV x 1.025 / 1.0125 - 25 mV = 0.5 - 25.3086 mV - 25 mV
#   = 0.449691 V.
test extract-gm-1 {the tangent at the largest gm of a square-law curve gives its threshold} -body {
    set strong [::ranfet::extract::max_gm {*}[square_law $curve_nodes 0.45 0.05 2e-4 0.5] 0.05]
    list [dict get $strong vt_gm] [dict get $strong vgs_gm_max]
} -match near -result {{0.449691 1e-6} {0.5 1e-9}}

test extract-gm-2 {without degradation the tangent meets VT + VDS/2 exactly} -body {
    # theta = 0: the linear region is a straight line through VT + VDS/2;
    # every node above VT + VDS has the same gm, and the first is taken
    set strong [::ranfet::extract::max_gm {*}[square_law [grid 0.0 0.005 201] 0.45 0.05 2e-4 0.0] 0.05]
    dict get $strong vt_gm
} -match near -result {{0.45 1e-6}}

# Two maxima of gm, the higher one first and then second
proc two_humps {first second} {
    set vgs [grid 0.0 0.01 101]
    set id {}
    set gm {}
    foreach v $vgs {
        lappend id [expr {1e-6 * (1.0 + $v)}]
        lappend gm [expr {$first * exp(-pow(($v - 0.3) / 0.05, 2)) + $second * exp(-pow(($v - 0.7) / 0.05, 2)) + 1e-9}]
    }
    return [list $vgs $id $gm]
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

test extract-peak-1 {the higher of two gm/ID peaks is taken, first or second} -body {
    set one [::ranfet::extract::specific {*}[two_peaks 30 20] $ut]
    set two [::ranfet::extract::specific {*}[two_peaks 20 30] $ut]
    list [dict get $one vgs_peak] [dict get $two vgs_peak] \
        [format %.4f [dict get $one gm_id_peak]] [format %.4f [dict get $two gm_id_peak]]
} -result {0.3 0.8 32.0000 32.0000}

# ----------------------------------------------------------------------------
# Curves that must fail
# ----------------------------------------------------------------------------

test extract-fail-1 {gm/ID that still rises at the lowest VGS fails} -body {
    # v0 = -0.2 V puts the lowest node 3 n UT above v0, far from the plateau
    ::ranfet::extract::specific {*}[ekv $curve_nodes 1.35 $ut 400e-9 -0.2] $ut
} -returnCodes error -match glob -result {curve: gm/ID still rises at the lowest VGS, -0.1 V*the weak-inversion peak lies below the curve}

# The plateau test at its limit: gm/ID 0.1 V above the lowest node
# 0.09 % and 0.11 % below the peak there
proc plateau {drop} {
    set vgs [grid 0.0 0.005 201]
    set id {}
    set gm {}
    foreach v $vgs {
        set ratio [expr {$v <= 0.1 ? 30.0 * (1.0 - $drop * $v / 0.1) : 30.0 * (1.0 - $drop) * exp(-($v - 0.1) / 0.2)}]
        lappend id 1e-6
        lappend gm [expr {1e-6 * $ratio}]
    }
    return [list $vgs $id $gm]
}

test extract-fail-2 {a drop just inside the plateau limit passes, just outside fails} -body {
    set inside [catch {::ranfet::extract::specific {*}[plateau 0.0009] $ut}]
    set outside [catch {::ranfet::extract::specific {*}[plateau 0.0011] $ut} message]
    list $inside $outside [string match {*still rises at the lowest VGS*} $message]
} -result {0 1 1}

test extract-fail-3 {gm/ID that never falls to IC = 1 fails} -body {
    ::ranfet::extract::specific {*}[ekv [grid -0.1 0.005 80] 1.35 $ut 400e-9 0.4] $ut
} -returnCodes error -match glob -result {curve: gm/ID never falls to * S/A (IC = 1) up to VGS 0.295 V}

test extract-fail-4 {gm that is largest at the top of the curve fails} -body {
    ::ranfet::extract::max_gm {*}[square_law [grid 0.0 0.005 101] 0.45 0.05 2e-4 0.5] 0.05
} -returnCodes error -match glob -result {curve: gm is largest at the end of the curve, VGS 0.5 V*}

test extract-fail-5 {gm/ID that rises to the top of the curve fails} -body {
    set vgs [grid 0.0 0.01 50]
    ::ranfet::extract::specific $vgs [lrepeat 50 1e-6] [lmap v $vgs {expr {1e-6 * (1.0 + $v)}}] $ut
} -returnCodes error -match glob -result {curve: gm/ID still rises at the highest VGS*}

test extract-fail-6 {a value that is not a number fails} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.4] vgs id gm
    ::ranfet::extract::specific $vgs [lreplace $id 5 5 nan] $gm $ut
} -returnCodes error -result {curve: 'nan' is not a number}

test extract-fail-7 {lists of unequal length fail} -body {
    lassign [ekv $curve_nodes 1.35 $ut 400e-9 0.4] vgs id gm
    ::ranfet::extract::max_gm $vgs [lrange $id 0 end-1] $gm 0.05
} -returnCodes error -match glob -result {curve: a curve needs equal lists*}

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
set values {n 1.3 is 2e-7 vt_cc 0.42 vt_gm 0.45 gm_id_peak 29.7 vgs_peak -0.8 vgs_gm_max 0.9 ic_4 4.1}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test extract-file-1 {a written file reads back with every length} -body {
    set path [file join $scratch tt nfet_01v8.thresholds]
    ::ranfet::extract::write $path [::ranfet::extract::header nfet_01v8 $corner ngspice-45] \
        [dict create 0.5 $values 2 [dict replace $values n 1.4]]
    set data [::ranfet::extract::read $path]
    list [dict keys [dict get $data lengths]] [dict get $data lengths 2 n] \
        [dict get $data vds_half] [format %.6f [dict get $data ut]] [file exists $path.part]
} -result {{0.5 2} 1.4 0.9 0.025865 0}

test extract-file-2 {a missing file fails} -body {
    ::ranfet::extract::read [file join $scratch none.thresholds]
} -returnCodes error -match glob -result {thresholds */none.thresholds: file missing or unreadable}

test extract-file-3 {a file of another kind fails} -body {
    ::ranfet::extract::read [write_file other.thresholds "ranfet-table 12\n{}\n"]
} -returnCodes error -match glob -result {*not a Ranfet thresholds file*}

test extract-file-4 {a file without its lengths fails} -body {
    ::ranfet::extract::read [write_file nolengths.thresholds "ranfet-thresholds 1\nkit sky130\n"]
} -returnCodes error -match glob -result {*: no 'device'}

test extract-file-5 {a length with a garbled figure fails} -body {
    set header [::ranfet::extract::header nfet_01v8 $corner ngspice-45]
    set text "ranfet-thresholds 1\n$header\nlengths {0.5 {[dict replace $values vt_gm x0.45]}}\n"
    ::ranfet::extract::read [write_file garbled.thresholds $text]
} -returnCodes error -match glob -result {*length 0.5 has no number for 'vt_gm'}

test extract-file-6 {a body that is not a dict fails} -body {
    ::ranfet::extract::read [write_file cut.thresholds "ranfet-thresholds 1\nkit sky130 device \{nfet\n"]
} -returnCodes error -match glob -result {*the body is not a Tcl dict}

file delete -force -- $scratch
cleanupTests
