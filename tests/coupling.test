# ----------------------------------------------------------------------------
# coupling.test    input to output coupling of an extracted netlist
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set coupling_library 1
source [file join $root designs gilbert_mult study coupling.tcl]

proc ff {farads} {format %.4f [expr {$farads * 1e15}]}

set small [coupling_read [file join $cases coupling_small.spice]]

# C0 + C1: xp and outp pieces, 1.0 + 0.5 fF in either node order; C4
# joins two pieces of xp and is no coupling
test coupling-sum-1 {pieces of a net are summed, in either node order} -body {
    list [ff [coupling_between $small xp outp]] [ff [coupling_between $small outp xp]] \
         [ff [coupling_between $small xn outp]] [ff [coupling_between $small xp xp]]
} -result {1.5000 1.5000 0.2500 0.0000}

# (1.5 + 2.0) - (0.125 + 0.25) = 3.125 fF; with the outputs exchanged the
# sign turns
test coupling-imbalance-1 {the X imbalance of the hand-written netlist} -body {
    ff [coupling_x_imbalance $small]
} -result 3.1250

test coupling-imbalance-2 {outputs exchanged, the X imbalance changes sign} -body {
    set swapped [dict create nets [dict get $small nets] pairs {}]
    dict for {key value} [dict get $small pairs] {
        set key [lsort [string map {outp outn outn outp} $key]]
        dict set swapped pairs $key $value
    }
    ff [coupling_x_imbalance $swapped]
} -result -3.1250

test coupling-value-1 {SPICE suffixes scale the value} -body {
    list [spice_value 0.5f] [spice_value 2p] [spice_value 1e-15] [spice_value 3MEG]
} -result {5e-16 2e-12 1e-15 3000000.0}

test coupling-garbled-1 {an unreadable capacitor value fails, naming the line} -body {
    coupling_read [file join $cases coupling_garbled.spice]
} -returnCodes error -match glob -result {*coupling_garbled.spice line 4: '2.0x-15' is not a value}

test coupling-empty-1 {a netlist without coupling capacitors fails} -body {
    coupling_read [file join $cases coupling_nocap.spice]
} -returnCodes error -match glob -result {*holds no coupling capacitor}

test coupling-missing-1 {a missing netlist fails} -body {
    coupling_read [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*missing or unreadable}

test coupling-net-1 {a net the netlist lacks fails rather than reading zero} -body {
    coupling_between $small xp no_such_net
} -returnCodes error -match glob -result {*has no net no_such_net}

cleanupTests
