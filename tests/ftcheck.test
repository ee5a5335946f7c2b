# ----------------------------------------------------------------------------
# ftcheck.test    f0 pick, worst point and fT from h21
# ----------------------------------------------------------------------------

# The run cases need the tables of build/tables (make tables).

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::ftcheck

set tables  [file join $root build tables]
set scratch [file join $root build runs ftcheck]
set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
set tt      [lindex $corners [lsearch -index 1 $corners tt]]
::ranfet::lookup::folder $tables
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

# 10 points a decade from 1 kHz to 1 THz
proc sweep {} {
    set freqs {}
    for {set i 0} {$i <= 90} {incr i} {
        lappend freqs [expr {1e3 * 10.0 ** ($i / 10.0)}]
    }
    return $freqs
}

# h21 = h0 / (1 + j f/fp)
proc single_pole {h0 fp} {
    lmap f [sweep] {
        set x [expr {$f / $fp}]
        list [expr {$h0 / (1.0 + $x * $x)}] [expr {-$h0 * $x / (1.0 + $x * $x)}]
    }
}

# h21 = -j k f^(-slope/20): |h21| falls slope dB/dec everywhere
proc power_law {k slope} {
    lmap f [sweep] {
        list 0.0 [expr {-$k * $f ** (-$slope / 20.0)}]
    }
}

# ----------------------------------------------------------------------------
# f0 pick
# ----------------------------------------------------------------------------

# h0 = 1000, fp = 1 MHz: fT = h0 fp = 1 GHz.  |h21| is above 1 up to
# fp sqrt(h0^2 - 1) = 0.9999995 GHz, so the last pair with |h21| above 1
# at both ends is 10^8.8 to 10^8.9 Hz, whose slope lies nearest
# -20 dB/dec.  There x = 630.957 and -imag(h21) f0 = h0 fp x^2/(1 + x^2)
# = 1 GHz x (1 - 1/398108) = 1 GHz - 2511.9 Hz = 0.99999749 GHz.
test ftcheck-pick-1 {an ideal single pole gives its fT from the last point above 1} -body {
    set found [::ranfet::ftcheck::pick [sweep] [single_pole 1000.0 1e6]]
    list [dict get $found f0] [dict get $found ft]
} -match near -result {{6.30957e8 1e3} {0.99999749e9 10.0}}

test ftcheck-pick-2 {a slope 0.49 dB from -20 dB/dec counts, at the lowest frequency of equal slopes} -body {
    # 1e8 A/A at 1 kHz falling 20.49 dB/dec: fT = 1e8 x 1 kHz
    set found [::ranfet::ftcheck::pick [sweep] [power_law [expr {1e8 * 1e3 ** (20.49 / 20.0)}] 20.49]]
    list [dict get $found f0] [dict get $found ft] [dict get $found slope]
} -match near -result {{1e3 1e-6} {1e11 1e3} {-20.49 1e-6}}

test ftcheck-pick-3 {a slope 0.51 dB from -20 dB/dec everywhere fails} -body {
    ::ranfet::ftcheck::pick [sweep] [power_law [expr {1e8 * 1e3 ** (20.51 / 20.0)}] 20.51]
} -returnCodes error -result {sweep: no point where |h21| is above 1 and its slope is within 0.5 dB of -20 dB/dec}

test ftcheck-pick-4 {a sweep with no -20 dB/dec region fails} -body {
    ::ranfet::ftcheck::pick [sweep] [lrepeat 91 {-0.35 -50.0}]
} -returnCodes error -match glob -result {sweep: no point where |h21| is above 1*}

test ftcheck-pick-5 {-20 dB/dec with |h21| below 1 everywhere fails} -body {
    ::ranfet::ftcheck::pick [sweep] [power_law 100.0 20.0]
} -returnCodes error -match glob -result {sweep: no point where |h21| is above 1*}

test ftcheck-pick-6 {a value that is not a number fails} -body {
    ::ranfet::ftcheck::pick [sweep] [lreplace [single_pole 1000.0 1e6] 3 3 {nan -5}]
} -returnCodes error -match glob -result {sweep: '*' 'nan -5' is not a frequency and a {re im} pair}

test ftcheck-pick-7 {frequencies that do not rise fail} -body {
    set freqs [sweep]
    ::ranfet::ftcheck::pick [lreplace $freqs 5 5 [lindex $freqs 4]] [single_pole 1000.0 1e6]
} -returnCodes error -match glob -result {sweep: frequencies do not rise above zero at *}

test ftcheck-pick-8 {lists of unequal length fail} -body {
    ::ranfet::ftcheck::pick [lrange [sweep] 0 end-1] [single_pole 1000.0 1e6]
} -returnCodes error -match glob -result {sweep: h21 needs two frequencies or more*}

# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

test ftcheck-worst-1 {the error of largest magnitude is taken, first or second, either sign} -body {
    list [::ranfet::ftcheck::worst {3.0 -5.0}] [::ranfet::ftcheck::worst {-5.0 3.0}] \
        [::ranfet::ftcheck::worst {-3.0 5.0}] [::ranfet::ftcheck::worst {5.0 -3.0 1.0}]
} -result {1 0 1 0}

test ftcheck-worst-2 {no point, or an error that is not a number, fails} -body {
    list [catch {::ranfet::ftcheck::worst {}} one] $one \
        [catch {::ranfet::ftcheck::worst {1.0 abc}} two] $two
} -result {1 {ftcheck: no point to compare} 1 {ftcheck: error 'abc' is not a number}}

# ----------------------------------------------------------------------------
# fT from h21 against the table and an operating point
# ----------------------------------------------------------------------------

# One point a device at tt, gm/ID = 10 S/A.  fT from h21 must agree with
# the table within 2 % and with gm/(2 pi (cgg + cgso + cgdo + cgbo)) of
# a direct operating point within 2 %, a second simulation of its own.
test ftcheck-run-1 {fT from h21 agrees with the table and with a direct operating point at tt} -body {
    set points {}
    foreach {device l} {nfet_01v8 0.5 pfet_01v8 2 pfet_01v8_lvt 0.35} {
        set solved [::ranfet::lookup::at_gm_id $device tt $l 10 0.9 0.0]
        lappend points [dict create label "$device L $l" device $device l $l \
            vgs [dict get $solved vgs] vds 0.9 vsb 0.0]
    }
    set results [::ranfet::ftcheck::run $tt $points [file join $scratch h21]]
    set direct [::ranfet::direct::points $tt $points [file join $scratch op]]
    set off {}
    foreach result $results op $direct {
        set ft_op [expr {[dict get $op gm] / (2.0 * acos(-1.0) * [dict get $op cgg])}]
        set e_op [expr {100.0 * ([dict get $result ft_y] / $ft_op - 1.0)}]
        if {abs([dict get $result error]) > 2.0 || abs($e_op) > 2.0} {
            lappend off [format "%s: table %+.2f %%, operating point %+.2f %%" \
                [dict get $result label] [dict get $result error] $e_op]
        }
    }
    list [llength $results] $off
} -result {3 {}}

file delete -force -- $scratch
cleanupTests
