# ----------------------------------------------------------------------------
# corners.test    corner list from the limits file
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ranfet corners.tcl]
set cases [file join $root tests cases]

test corners-locked-1 {the five corners of the locked limits file, in order} -body {
    lmap c [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]] {
        list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp]
    }
} -result {{tt tt 1.8 27} {ss_hot ss 1.62 125} {ff_cold ff 1.98 -40} {sf sf 1.8 27} {fs fs 1.8 27}}

test corners-missing-1 {a missing file fails} -body {
    ::ranfet::corners::read [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {*missing or unreadable*}

test corners-garbled-1 {a garbled file fails} -body {
    ::ranfet::corners::read [file join $cases corners_garbled.toml]
} -returnCodes error -match glob -result {*not valid TOML*}

test corners-process-1 {a process other than tt, ss, ff, sf and fs fails} -body {
    ::ranfet::corners::read [file join $cases corners_badprocess.toml]
} -returnCodes error -match glob -result {*slow_mm has process 'ss_mm'*}

cleanupTests
