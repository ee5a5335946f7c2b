# ----------------------------------------------------------------------------
# flicker.test    noise reader, thermal floor and flicker corner
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::flicker
package require ranfet::direct

set scratch [file join $root build runs flicker]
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

# A/f + B on 5 points a decade from 1 Hz to 1 THz
proc synthetic {a b} {
    set spectrum {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {10.0 ** ($i / 5.0)}]
        lappend spectrum $f [expr {$a / $f + $b}]
    }
    return $spectrum
}

# ----------------------------------------------------------------------------
# The reader on an ngspice noise run
# ----------------------------------------------------------------------------

# 4 k T / R = 4 x 1.380649e-23 J/K x 300.15 K / 1000 ohm = 1.6576e-23 A2/Hz;
# read as an amplitude it would be 4.07e-12
test flicker-resistor-1 {a 1 kOhm resistor at 27 C reads 4kT/R at every frequency} -body {
    set chan [open [file join $root tests cases resistor_noise.sp] r]
    set deck [read $chan]
    close $chan
    ::ranfet::direct::run $deck [file join $scratch resistor] "ranfet: resistor done"
    set spectrum [::ranfet::flicker::read [file join $scratch resistor noise.txt]]
    set densities [lmap {f s} $spectrum {set s}]
    list [llength $densities] [tcl::mathfunc::min {*}$densities] [tcl::mathfunc::max {*}$densities] \
        [lindex [::ranfet::flicker::floor $spectrum] 0]
} -match near -result {{46 0} {1.6576e-23 0.008e-23} {1.6576e-23 0.008e-23} {1.6576e-23 0.008e-23}}

test flicker-resistor-2 {a flat spectrum never reaches twice its floor and gives no corner} -body {
    ::ranfet::flicker::corner [::ranfet::flicker::read [file join $scratch resistor noise.txt]]
} -returnCodes error -match glob -result {spectrum: the density never reaches twice the floor (3.315e-23 A2/Hz) below 1 Hz}

# ----------------------------------------------------------------------------
# Synthetic spectra
# ----------------------------------------------------------------------------

# A/f + B is 2B at f = A/B.  The floor is the median over the flat
# decades, which start where A/f is 5 % of B, so it sits a little above
# B and the corner a little below A/B.
test flicker-synthetic-1 {A/f + B gives a corner at A/B and a floor at B} -body {
    set found [::ranfet::flicker::corner [synthetic 1e-19 1e-24]]
    list [expr {[dict get $found corner] / 1e5}] [expr {[dict get $found floor] / 1e-24}]
} -match near -result {{1.0 0.01} {1.0 0.01}}

test flicker-synthetic-2 {a corner a hundred times higher with the same floor} -body {
    set found [::ranfet::flicker::corner [synthetic 1e-17 1e-24]]
    list [expr {[dict get $found corner] / 1e7}] [expr {[dict get $found floor] / 1e-24}]
} -match near -result {{1.0 0.01} {1.0 0.01}}

test flicker-synthetic-3 {the corner falls between grid points, interpolated in log-log} -body {
    # A/B = 3e5 Hz lies between the points 2.51e5 and 3.98e5 Hz, where
    # the curve bends: 2 % is the reach of the log-log line there
    dict get [::ranfet::flicker::corner [synthetic 3e-19 1e-24]] corner
} -match near -result {{3e5 6e3}}

# ----------------------------------------------------------------------------
# Spectra that must fail
# ----------------------------------------------------------------------------

test flicker-fail-1 {a spectrum with no flat decade fails} -body {
    ::ranfet::flicker::corner [synthetic 1e-19 0.0]
} -returnCodes error -match glob -result {spectrum: no flat decade *}

# a slope of 0.049 decade/decade counts as flat, 0.051 does not
proc sloped {slope} {
    set spectrum {}
    for {set i 0} {$i <= 20} {incr i} {
        set f [expr {10.0 ** ($i / 5.0)}]
        lappend spectrum $f [expr {1e-24 * $f ** (-$slope)}]
    }
    return $spectrum
}

test flicker-fail-2 {a slope just inside the flat limit passes, just outside fails} -body {
    list [catch {::ranfet::flicker::floor [sloped 0.049]}] [catch {::ranfet::flicker::floor [sloped 0.051]}]
} -result {0 1}

test flicker-fail-3 {a spectrum that rises to 1.9 times its floor at low frequency gives no corner} -body {
    set spectrum {}
    foreach {f s} [synthetic 0.9e-24 1e-24] {
        lappend spectrum $f [expr {min($s, 1.9e-24)}]
    }
    ::ranfet::flicker::corner $spectrum
} -returnCodes error -match glob -result {spectrum: the density never reaches twice the floor*}

test flicker-fail-4 {a density that is not a number fails} -body {
    ::ranfet::flicker::corner [lreplace [synthetic 1e-19 1e-24] 5 5 nan]
} -returnCodes error -match glob -result {spectrum: '* nan' is not a pair of numbers}

test flicker-fail-5 {frequencies that do not rise fail} -body {
    set spectrum [synthetic 1e-19 1e-24]
    ::ranfet::flicker::corner [lreplace $spectrum 4 4 [lindex $spectrum 2]]
} -returnCodes error -match glob -result {spectrum: frequencies do not rise at *}

test flicker-fail-6 {a density of zero fails} -body {
    ::ranfet::flicker::corner [lreplace [synthetic 1e-19 1e-24] 3 3 0.0]
} -returnCodes error -match glob -result {spectrum: density 0.0 at * Hz; both must be above zero}

test flicker-fail-7 {less than a decade fails} -body {
    ::ranfet::flicker::corner [lrange [synthetic 1e-19 1e-24] 0 9]
} -returnCodes error -result {spectrum: the spectrum spans less than a decade}

test flicker-fail-8 {a missing noise file fails} -body {
    ::ranfet::flicker::read [file join $scratch none.txt]
} -returnCodes error -match glob -result {table */none.txt: file missing or unreadable}

test flicker-fail-9 {a noise file without onoise_spectrum fails} -body {
    set path [file join $scratch other.txt]
    set chan [open $path w]
    puts $chan " frequency inoise_spectrum\n 1 2\n 10 3"
    close $chan
    ::ranfet::flicker::read $path
} -returnCodes error -match glob -result {noise */other.txt: no onoise_spectrum column}

# ----------------------------------------------------------------------------
# Entries of the table run
# ----------------------------------------------------------------------------

proc write_spectrum {name spectrum} {
    global scratch
    set path [file join $scratch $name]
    set chan [open $path w]
    puts $chan " frequency onoise_spectrum"
    foreach {f s} $spectrum {
        puts $chan " $f [expr {sqrt($s)}]"
    }
    close $chan
    return $path
}

test flicker-entry-1 {a spectrum of the band gives a found entry with its VGS} -body {
    set entry [::ranfet::flicker::entry [write_spectrum good.txt [synthetic 1e-19 1e-24]] 0.81 ""]
    list [dict get $entry status] [dict get $entry vgs] [format %.3g [dict get $entry corner]]
} -result {found 0.81 1e+05}

test flicker-entry-2 {a spectrum cut short of the band fails} -body {
    ::ranfet::flicker::entry [write_spectrum cut.txt [lrange [synthetic 1e-19 1e-24] 0 end-2]] 0.81 ""
} -returnCodes error -match glob -result {noise */cut.txt: 60 frequencies where the band demands 61}

test flicker-entry-3 {a spectrum without a VGS fails} -body {
    ::ranfet::flicker::entry [write_spectrum good.txt [synthetic 1e-19 1e-24]] "" ""
} -returnCodes error -match glob -result {noise */good.txt: no VGS printed for it}

# ----------------------------------------------------------------------------
# Files beside a table
# ----------------------------------------------------------------------------

set hint        "rebuild with: make -B tables"
set file_corner {name tt process tt vdd 1.8 temp 27}
set entries {}
foreach gm_id $::ranfet::devices::flicker_gm_id {
    dict set entries $gm_id {status found vgs 0.5 corner 1.46e5 floor 1e-24 flat {1e8 1e12}}
}
set good [file join $scratch files tt nfet_01v8.flicker]
::ranfet::flicker::write $good [::ranfet::flicker::header nfet_01v8 $file_corner ngspice-45] \
    [dict create 0.5 $entries 1 $entries]
set chan [open $good rb]
set good_bytes [read $chan]
close $chan

proc flicker_file {name bytes} {
    set path [file join $::scratch files $name]
    set chan [open $path wb]
    puts -nonewline $chan $bytes
    close $chan
    return $path
}

test flicker-file-1 {a written file reads back with its trailer} -body {
    set data [::ranfet::flicker::read_file $good]
    list [dict keys [dict get $data lengths]] [dict get $data lengths 1 10 corner] \
        [string range $good_bytes 0 [string first \n $good_bytes]-1] \
        [expr {[string range $good_bytes end-21 end] eq [format "ranfet-crc32 %08x\n" [zlib crc32 [string range $good_bytes 0 end-22]]]}]
} -result {{0.5 1} 1.46e5 {ranfet-flicker 2} 1}

test flicker-file-2 {one character changed fails, naming the file and the rebuild} -body {
    if {[string first 1.46e5 $good_bytes] < 0} {error "no corner 1.46e5 in the good file"}
    ::ranfet::flicker::read_file [flicker_file changed.flicker [string map {1.46e5 9.46e5} $good_bytes]]
} -returnCodes error -match glob \
    -result "flicker [file join $scratch files changed.flicker]: the header and values give CRC-32 * where the trailer holds *; the file is damaged; $hint"

test flicker-file-3 {a file without its trailer fails} -body {
    ::ranfet::flicker::read_file [flicker_file bare.flicker [string range $good_bytes 0 end-22]]
} -returnCodes error \
    -result "flicker [file join $scratch files bare.flicker]: the trailer is not a CRC-32 line (last line '\}'); $hint"

test flicker-file-4 {a trailer with a wrong CRC-32 fails} -body {
    set wrong [format %08x [expr {([scan [string range $good_bytes end-8 end-1] %x] ^ 1)}]]
    set path [flicker_file wrong.flicker "[string range $good_bytes 0 end-9]$wrong\n"]
    list [catch {::ranfet::flicker::read_file $path} message] \
        [string match "flicker $path: the header and values give CRC-32 * where the trailer holds $wrong; the file is damaged; $hint" $message]
} -result {1 1}

test flicker-file-5 {a sealed file with an entry that has no reason fails} -body {
    set bytes [string range $good_bytes 0 end-22]
    set bytes [string map {"status found vgs 0.5 corner 1.46e5 floor 1e-24 flat {1e8 1e12}" "status failed"} $bytes]
    ::ranfet::flicker::read_file [flicker_file noreason.flicker $bytes[::ranfet::table::trailer [zlib crc32 $bytes]]]
} -returnCodes error -match glob -result "flicker *noreason.flicker: length 0.5, gm/ID 5 gives no reason; $hint"

test flicker-file-6 {a missing file fails} -body {
    ::ranfet::flicker::read_file [file join $scratch files none.flicker]
} -returnCodes error -result "flicker [file join $scratch files none.flicker]: file missing or unreadable; $hint"

# ----------------------------------------------------------------------------
# Flicker corners of the tables
# ----------------------------------------------------------------------------

# Needs the tables of build/tables (make tables).
package require ranfet::corners
package require ranfet::lookup
set tables  [file join $root build tables]
set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
::ranfet::lookup::folder $tables

test flicker-tables-1 {every length of every device holds a corner at 10 S/A at every corner} -body {
    set off {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach device [::ranfet::devices::names] {
            foreach l [::ranfet::devices::lengths $device] {
                set entry [::ranfet::lookup::flicker $device $name $l 10]
                if {[dict get $entry status] ne "found"} {
                    lappend off "$name $device L $l: [dict get $entry reason]"
                }
            }
        }
    }
    set off
} -result {}

test flicker-tables-2 {a length off the table and a gm/ID off the list are refused} -body {
    list [catch {::ranfet::lookup::flicker nfet_01v8 tt 0.6 10} one] \
        [string match {*table lengths only*} $one] \
        [catch {::ranfet::lookup::flicker nfet_01v8 tt 0.5 12} two] \
        [string match {*gm/ID 5, 10, 15, 20 S/A only*} $two]
} -result {1 1 1 1}

# nfet_01v8 at L = 0.5 um, tt, 10 S/A: the device alone in a deck of its
# own at the VGS of the table run gives the same corner, and that VGS
# gives 10 S/A in the table
test flicker-second-1 {the corner of the table run agrees with a run of the device alone within 1 %} -body {
    set entry [::ranfet::lookup::flicker nfet_01v8 tt 0.5 10]
    set tt [lindex $corners [lsearch -index 1 $corners tt]]
    set vds [::ranfet::devices::vds_half $tt]
    set spectrum [::ranfet::direct::noise $tt {nfet_01v8} n0p5 \
        [dict create vgs [dict get $entry vgs] vds $vds vsb 0] [file join $scratch alone] \
        {0.5} $::ranfet::devices::flicker_band]
    set alone [::ranfet::flicker::corner $spectrum]
    set solved [::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 10 $vds 0.0]
    list [expr {[dict get $alone corner] / [dict get $entry corner]}] \
        [expr {1000.0 * ([dict get $solved vgs] - [dict get $entry vgs])}]
} -match near -result {{1.0 0.01} {0.0 2.0}}

file delete -force -- $scratch
cleanupTests
