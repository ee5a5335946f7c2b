# ----------------------------------------------------------------------------
# runner.test    corner runs and their reduction to tables
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::runner

set fake    [file join $root tests cases fake_ngspice.tcl]
set scratch [file join /tmp ranfet_runner_[pid]]
set corner  {name tt process tt vdd 1.8 temp 27}

# A small grid keeps the stand-in's files short: 2 VSB steps, 3 VDS
# and 4 VGS nodes, two lengths of pfet_01v8_lvt and one of nfet_01v8
set ::ranfet::devices::axes {vsb {0.0 0.2 2} vds {0.05 0.05 3} vgs {0.0 0.025 4}}
dict set ::ranfet::devices::devices pfet_01v8_lvt lengths {0.35 0.5}
dict set ::ranfet::devices::devices nfet_01v8 lengths {1}
set devices {nfet_01v8 pfet_01v8_lvt}

proc build {fault} {
    global fake scratch corner devices env
    file delete -force $scratch
    set env(RANFET_FAKE) $fault
    try {
        ::ranfet::runner::build [list $corner] $devices -jobs 2 -ngspice $fake \
            -tables [file join $scratch tables] -runs [file join $scratch runs] -quiet 1
    } finally {
        unset env(RANFET_FAKE)
    }
}

proc leftovers {} {
    global scratch
    return [lsort [lmap path [glob -nocomplain -directory [file join $scratch tables tt] *] {
        file tail $path
    }]]
}

# ----------------------------------------------------------------------------
# A clean run
# ----------------------------------------------------------------------------

test runner-good-1 {a clean run writes a table and an extraction a device and deletes the raw files} -body {
    build ""
    list [leftovers] [lsort [lmap path [glob -directory [file join $scratch runs tt] *] {file tail $path}]]
} -result {{nfet_01v8.flicker nfet_01v8.tbl nfet_01v8.thresholds pfet_01v8_lvt.flicker pfet_01v8_lvt.tbl pfet_01v8_lvt.thresholds} {corner.sp ngspice.txt}}

# The stand-in's spectra are 1e-18/f + 1e-24 A2/Hz: a floor near 1e-24
# and a corner at 1 MHz
test runner-flicker-1 {every length and gm/ID holds the corner of its spectrum and its VGS} -body {
    build ""
    set data [::ranfet::flicker::read_file [file join $scratch tables tt pfet_01v8_lvt.flicker]]
    set result {}
    foreach l {0.35 0.5} {
        foreach gm_id {5 10 15 20} {
            set entry [dict get $data lengths $l $gm_id]
            lappend result [dict get $entry status] [dict get $entry vgs] \
                [format %.2f [expr {[dict get $entry corner] / 1e6}]]
        }
    }
    lsort -unique $result
} -result {0.8 1.00 found}

test runner-flicker-2 {a gm/ID the curve does not hold is kept with its reason} -body {
    build unreached:q0p5_20
    set data [::ranfet::flicker::read_file [file join $scratch tables tt pfet_01v8_lvt.flicker]]
    list [dict get $data lengths 0.5 20] [dict get $data lengths 0.5 15 status]
} -result {{status unreached reason {above the peak of gm/ID on the curve}} found}

test runner-flicker-3 {a spectrum without a flat decade is kept as failed with its reason} -body {
    build noflat:n1_10
    set entry [dict get [::ranfet::flicker::read_file [file join $scratch tables tt nfet_01v8.flicker]] lengths 1 10]
    list [dict get $entry status] [string match {*no flat decade*} [dict get $entry reason]]
} -result {failed 1}

# The stand-in's curves have gm/ID = 1/(1.3 x 25.9 mV) on their
# plateau; at 27 C, UT = 25.865 mV, so n = 1.3 x 25.9 / 25.865 = 1.3018.
test runner-thresholds-1 {every length of the extraction holds n from the curves} -body {
    build ""
    set data [::ranfet::extract::read [file join $scratch tables tt pfet_01v8_lvt.thresholds]]
    list [dict keys [dict get $data lengths]] \
        {*}[lmap l {0.35 0.5} {format %.4f [dict get $data lengths $l n]}] \
        [dict get $data device] [dict get $data vds_half]
} -result {{0.35 0.5} 1.3018 1.3018 pfet_01v8_lvt 0.9}

# The stand-in writes 1000 step + 100 row + column; the raw columns of
# pfet_01v8_lvt are v(d), then 13 quantities of L = 0.35 and 13 of
# L = 0.5.  Node (vsb 1, vds 2, vgs 3) is row 2 * 4 + 3 = 11 of step 1.
test runner-order-1 {values land at their vsb, vds, vgs, length and quantity} -body {
    build ""
    set table [::ranfet::table::load [file join $scratch tables tt pfet_01v8_lvt.tbl]]
    set values [::ranfet::table::node $table 1 2 3 0 2]
    list [lindex $values 0] [lindex $values 12] [lindex $values 13] [lindex $values 25] [llength $values]
} -result {2101.0 2113.0 2114.0 2126.0 26}

test runner-header-1 {the header carries the corner, the kit version and the finger} -body {
    build ""
    set table [::ranfet::table::load [file join $scratch tables tt nfet_01v8.tbl]]
    set header [::ranfet::table::header_of $table]
    list [dict get $header corner] [dict get $header ngspice] [dict get $header finger] \
        [dict get $header axes l]
} -result {{name tt process tt vdd 1.8 temp 27} ngspice-45 {w 1.0 ad 0.145 as 0.145 pd 1.29 ps 1.29} 1}

# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

test runner-short-1 {one row too few for one device fails, naming the run and the device} -body {
    build short:pfet_01v8_lvt
} -returnCodes error -match glob -result {run */runs/tt, device pfet_01v8_lvt, VSB step 0: pfet_01v8_lvt_0.txt has 11 rows where the sweep demands 12*}

test runner-short-2 {a failed run leaves no table that loads} -body {
    catch {build short:pfet_01v8_lvt}
    leftovers
} -result {}

test runner-exit-1 {ngspice exiting non-zero fails} -body {
    build exit
} -returnCodes error -match glob -result {run */runs/tt: ngspice exited with an error*}

test runner-error-1 {an error printed by ngspice fails} -body {
    build error
} -returnCodes error -match glob -result {run */runs/tt: ngspice printed 'Error: stand-in failure'*}

test runner-nan-1 {a nan in a raw file fails} -body {
    build nan:nfet_01v8
} -returnCodes error -match glob -result {*device nfet_01v8, VSB step 0: nfet_01v8_0.txt holds nan or inf*}

test runner-order-2 {rows out of sweep order fail} -body {
    build swap:nfet_01v8
} -returnCodes error -match glob -result {*device nfet_01v8, VSB step 0: row 1 of nfet_01v8_0.txt is at VGS 0.025*}

test runner-steps-1 {a run that stops after one VSB step fails} -body {
    build stop:1
} -returnCodes error -match glob -result {run */runs/tt, device nfet_01v8: 1 of 2 VSB steps written*}

test runner-curves-1 {an extraction curve one row short fails, naming the device and the file} -body {
    build curveshort:nfet_01v8
} -returnCodes error -match glob -result {run */runs/tt, device nfet_01v8, extraction curves: nfet_01v8_curve_half.txt has 560 rows where the curve demands 561*}

test runner-curves-2 {a nan in an extraction curve fails} -body {
    build curvenan:pfet_01v8_lvt
} -returnCodes error -match glob -result {*device pfet_01v8_lvt, extraction curves: table *pfet_01v8_lvt_curve_half.txt: line 5: 'nan' is not a finite number*}

test runner-curves-3 {a run without its extraction curves fails and leaves no extraction} -body {
    list [catch {build nocurves} message] $message [leftovers]
} -match glob -result {1 {run */runs/tt: the extraction curves were not written*} {}}

test runner-flicker-4 {a noise file missing without a reason fails the run} -body {
    list [catch {build nonoise:q0p35_10} message] $message [leftovers]
} -match glob -result {1 {run */runs/tt, device pfet_01v8_lvt, L = 0.35 um, gm/ID 10: noise */noise_q0p35_10.txt: not written, and no reason given*} {}}

test runner-flicker-5 {a run that never finishes its flicker points fails} -body {
    build noflicker
} -returnCodes error -match glob -result {run */runs/tt: the flicker corners were not written*}

test runner-jobs-1 {a job count below 1 fails} -body {
    ::ranfet::runner::build [list $corner] $devices -jobs 0 -ngspice $fake
} -returnCodes error -result {runner: --jobs must be a whole number of 1 or more, not '0'}

test runner-jobs-2 {one job stays one; more jobs than cores are capped at the cores} -body {
    list [::ranfet::runner::jobs 1] [expr {[::ranfet::runner::jobs 100000] == [::ranfet::runner::cores]}]
} -result {1 1}

test runner-ngspice-1 {a missing simulator fails} -body {
    ::ranfet::runner::build [list $corner] $devices -ngspice /nonexistent/ngspice \
        -tables [file join $scratch tables] -runs [file join $scratch runs] -quiet 1
} -returnCodes error -match glob -result {runner: '/nonexistent/ngspice -v' failed*}

# ----------------------------------------------------------------------------
# Reduction of one raw file
# ----------------------------------------------------------------------------

proc reduce {text} {
    global scratch devices
    file delete -force $scratch
    file mkdir $scratch
    set chan [open [file join $scratch nfet_01v8_0.txt] w]
    puts -nonewline $chan $text
    close $chan
    set out [open [file join $scratch out.bin] wb]
    try {
        ::ranfet::runner::reduce_step $scratch nfet_01v8 0 [::ranfet::deck::instances $devices] $out
    } finally {
        close $out
    }
}

test runner-reduce-1 {a raw file cut inside its last line fails} -body {
    reduce " v-sweep v(d)\n 0.0 0.05 1"
} -returnCodes error -match glob -result {*nfet_01v8_0.txt is incomplete}

test runner-reduce-2 {a raw file with other columns fails} -body {
    reduce " v-sweep v(d) n1_id\n 0.0 0.05 1\n"
} -returnCodes error -match glob -result {*the columns of nfet_01v8_0.txt are not the ones the deck wrote}

test runner-reduce-3 {a missing raw file fails} -body {
    file delete -force $scratch
    file mkdir $scratch
    ::ranfet::runner::reduce_step $scratch nfet_01v8 0 [::ranfet::deck::instances $devices] stdout
} -returnCodes error -match glob -result {*raw file nfet_01v8_0.txt was not written}

file delete -force $scratch
cleanupTests
