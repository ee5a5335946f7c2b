# ----------------------------------------------------------------------------
# runner.test    corner runs and their reduction to tables
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::runner
package require ranfet::lookup

set fake    [file join $root tests cases fake_ngspice.tcl]
set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_runner_[pid]]
source [file join $root tests cases runner_grid.tcl]

# A build of corner tt into scratch, emptied first unless fresh is 0
proc build {fault {fresh 1} args} {
    global fake scratch corner devices env
    if {$fresh} {
        file delete -force $scratch
    }
    set env(RANFET_FAKE) $fault
    try {
        ::ranfet::runner::build [list $corner] $devices -jobs 2 -ngspice $fake \
            -tables [file join $scratch tables] -runs [file join $scratch runs] -quiet 1 {*}$args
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

# The stand-in's curve at half the supply is the charge-based EKV curve
# with n UT = 1.3 x 25.9 mV and IS = 1 uA at every length.  At 27 C,
# UT = 25.865 mV, so n = 1.3 x 25.9 / 25.865 = 1.30176; IS per square is
# 1 uA x L / W, 0.35 and 0.5 uA; VT(IS) is at q = (sqrt(5) - 1)/2,
# 0.4 + 33.67 mV x (2 (0.618034 - 1) + ln 0.618034) = 0.358076 V.
proc thresholds_near {expected actual} {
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
customMatch thresholds_near thresholds_near

test runner-thresholds-1 {every length of the extraction holds n, IS and VT(IS) of the curves} -body {
    build ""
    set data [::ranfet::extract::read [file join $scratch tables tt pfet_01v8_lvt.thresholds]]
    if {[dict keys [dict get $data lengths]] ne {0.35 0.5} || [dict get $data device] ne "pfet_01v8_lvt"} {
        error "lengths [dict keys [dict get $data lengths]] of [dict get $data device]"
    }
    set result [list [dict get $data vds_half]]
    foreach l {0.35 0.5} {
        foreach field {n is vt_cc fit_rms} {
            lappend result [dict get $data lengths $l $field]
        }
    }
    set result
} -match thresholds_near -result {{0.9 1e-9} {1.30176 1e-4} {0.35e-6 0.35e-9} {0.358076 1e-4} {0 0.01} {1.30176 1e-4} {0.5e-6 0.5e-9} {0.358076 1e-4} {0 0.01}}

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
# What a build returns and writes
# ----------------------------------------------------------------------------

test runner-report-1 {build returns its seconds and peak memory by corner name} -body {
    set report [build ""]
    list [dict keys $report] [lsort [dict keys [dict get $report tt]]]
} -result {tt {memory seconds}}

test runner-flicker-6 {the flicker file names its own device and corner} -body {
    build ""
    set data [::ranfet::flicker::read_file [file join $scratch tables tt nfet_01v8.flicker]]
    list [dict get $data device] [dict get $data corner name] [dict get $data gm_id]
} -result {nfet_01v8 tt {5 10 15 20}}

test runner-marker-1 {a good build writes the marker last, naming what it built} -body {
    build "" 1 -marker [file join $scratch tables built]
    set chan [open [file join $scratch tables built] r]
    set text [read $chan]
    close $chan
    list $text [file exists [file join $scratch tables built.part]]
} -result [list "ranfet-built 1\ncorners tt\ndevices {nfet_01v8 pfet_01v8_lvt}\nngspice ngspice-45\n" 0]

test runner-marker-2 {a failed build deletes the old marker and writes none} -body {
    file delete -force $scratch
    file mkdir [file join $scratch tables]
    set chan [open [file join $scratch tables built] w]
    puts $chan old
    close $chan
    list [catch {build short:pfet_01v8_lvt 0 -marker [file join $scratch tables built]}] \
        [glob -nocomplain -tails -directory [file join $scratch tables] built*]
} -result {1 {}}

# ----------------------------------------------------------------------------
# Builds refused before anything starts
# ----------------------------------------------------------------------------

test runner-repeat-1 {a device named twice is refused and nothing is touched} -body {
    file delete -force $scratch
    list [catch {::ranfet::runner::build [list $corner] {nfet_01v8 pfet_01v8_lvt nfet_01v8} \
        -ngspice $fake -tables [file join $scratch tables] -runs [file join $scratch runs] \
        -quiet 1} message] $message [file exists $scratch]
} -result {1 {runner: device nfet_01v8 is named twice; name each device once} 0}

test runner-repeat-2 {a corner named twice is refused and the old marker stays} -body {
    file delete -force $scratch
    file mkdir [file join $scratch tables]
    set chan [open [file join $scratch tables built] w]
    puts $chan old
    close $chan
    list [catch {::ranfet::runner::build [list $corner $corner] $devices \
        -ngspice $fake -tables [file join $scratch tables] -runs [file join $scratch runs] \
        -quiet 1 -marker [file join $scratch tables built]} message] $message \
        [glob -tails -directory $scratch *] [glob -tails -directory [file join $scratch tables] *]
} -result {1 {runner: corner tt is named twice; name each corner once} tables built}

# ----------------------------------------------------------------------------
# Rebuilds keep the old files until the new ones are complete
# ----------------------------------------------------------------------------

# bytes of every file of the tables folder of tt, by name
proc contents {} {
    global scratch
    set result {}
    foreach name [leftovers] {
        set chan [open [file join $scratch tables tt $name] rb]
        dict set result $name [read $chan]
        close $chan
    }
    return $result
}

foreach {name fault message} {
    short    short:pfet_01v8_lvt {*pfet_01v8_lvt_0.txt has 11 rows where the sweep demands 12*}
    exit     exit                {run */runs/tt: ngspice exited with an error*}
    curves   nocurves            {run */runs/tt: the extraction curves were not written*}
    flicker  noflicker           {run */runs/tt: the flicker corners were not written*}
    noise    nonoise:q0p35_10    {*gm/ID 10: noise */noise_q0p35_10.txt: not written, and no reason given*}
} {
    test runner-keep-$name "a failed rebuild ($fault) keeps every old file as it was and leaves no temporary" -body {
        build ""
        set before [contents]
        set code [catch {build $fault 0} got]
        list $code [string match $message $got] [leftovers] [expr {[contents] eq $before}]
    } -result [list 1 1 {nfet_01v8.flicker nfet_01v8.tbl nfet_01v8.thresholds pfet_01v8_lvt.flicker pfet_01v8_lvt.tbl pfet_01v8_lvt.thresholds} 1]
}

test runner-keep-load {the files kept by a failed rebuild load and give the old values} -body {
    build ""
    catch {build short:pfet_01v8_lvt 0}
    ::ranfet::lookup::folder [file join $scratch tables]
    set table [::ranfet::lookup::table tt pfet_01v8_lvt]
    set values [::ranfet::table::node $table 1 2 3 0 2]
    set thresholds [::ranfet::lookup::thresholds tt pfet_01v8_lvt]
    set flicker [::ranfet::lookup::flicker pfet_01v8_lvt tt 0.5 10]
    list [lindex $values 0] [lindex $values 25] [dict keys [dict get $thresholds lengths]] \
        [dict get $flicker status] [dict get $flicker vgs]
} -cleanup {
    ::ranfet::lookup::folder [file join $root build tables]
} -result {2101.0 2126.0 {0.35 0.5} found 0.8}

test runner-keep-replace {a good rebuild replaces every old file} -body {
    build ""
    foreach name [leftovers] {
        set chan [open [file join $scratch tables tt $name] w]
        puts $chan "old file"
        close $chan
    }
    build "" 0
    set loaded {}
    foreach device $devices {
        ::ranfet::table::unload [::ranfet::table::load [file join $scratch tables tt $device.tbl]]
        lappend loaded [dict get [::ranfet::extract::read [file join $scratch tables tt $device.thresholds]] device] \
            [dict get [::ranfet::flicker::read_file [file join $scratch tables tt $device.flicker]] device]
    }
    list $loaded [leftovers]
} -result {{nfet_01v8 nfet_01v8 pfet_01v8_lvt pfet_01v8_lvt} {nfet_01v8.flicker nfet_01v8.tbl nfet_01v8.thresholds pfet_01v8_lvt.flicker pfet_01v8_lvt.tbl pfet_01v8_lvt.thresholds}}

# Temporaries as an interrupted run leaves them: a table and a
# thresholds file being written, and a folder at a flicker file's name
proc plant_temporaries {} {
    global scratch
    set folder [file join $scratch tables tt]
    foreach name {nfet_01v8.tbl.new pfet_01v8_lvt.thresholds.new.part nfet_01v8.flicker.new} {
        set chan [open [file join $folder $name] w]
        puts $chan "cut off"
        close $chan
    }
    file mkdir [file join $folder pfet_01v8_lvt.flicker.new.part inner]
}

test runner-stale-1 {temporaries of an interrupted run are cleared at the next start} -body {
    build ""
    plant_temporaries
    build "" 0
    leftovers
} -result {nfet_01v8.flicker nfet_01v8.tbl nfet_01v8.thresholds pfet_01v8_lvt.flicker pfet_01v8_lvt.tbl pfet_01v8_lvt.thresholds}

test runner-stale-2 {a next start that fails clears them too and keeps the old files} -body {
    build ""
    set before [contents]
    plant_temporaries
    catch {build exit 0}
    list [leftovers] [expr {[contents] eq $before}]
} -result {{nfet_01v8.flicker nfet_01v8.tbl nfet_01v8.thresholds pfet_01v8_lvt.flicker pfet_01v8_lvt.tbl pfet_01v8_lvt.thresholds} 1}

# ----------------------------------------------------------------------------
# Errors in the event handlers end the build
# ----------------------------------------------------------------------------

# Output of runner_build.tcl in a process group of its own, read until
# it ends and polled every 100 ms at most count times.  A build still
# going then is killed with its group, and the test fails.
proc bounded {fault count quiet args} {
    global root scratch env
    set env(RANFET_FAKE) $fault
    try {
        set pipe [open |[list setsid [info nameofexecutable] \
            [file join $root tests cases runner_build.tcl] [file join $scratch tables] \
            [file join $scratch runs] $quiet {*}$args 2>@1] r]
    } finally {
        unset env(RANFET_FAKE)
    }
    set group [pid $pipe]
    fconfigure $pipe -blocking 0
    set output ""
    for {set i 0} {$i < $count} {incr i} {
        append output [read $pipe]
        if {[eof $pipe]} {
            fconfigure $pipe -blocking 1
            catch {close $pipe}
            return $output
        }
        after 100
    }
    catch {exec kill -KILL -- -$group}
    catch {close $pipe}
    error "the build still ran after $count polls of 100 ms: [string trim $output]"
}

foreach {name file} {
    thresholds nfet_01v8.thresholds.new.part
    flicker    pfet_01v8_lvt.flicker.new.part
} {
    test runner-writer-$name "a folder at the temporary name of a $name file ends the build with the error of its open" -body {
        build ""
        set before [contents]
        set output [bounded mkdir:[file join $scratch tables tt $file] 600 1]
        list [string match "build: failed run */runs/tt: couldn't open \"*/tables/tt/$file\": illegal operation on a directory*" \
            [lindex [split [string trim $output] \n] end]] [leftovers] [expr {[contents] eq $before}]
    } -result [list 1 {nfet_01v8.flicker nfet_01v8.tbl nfet_01v8.thresholds pfet_01v8_lvt.flicker pfet_01v8_lvt.tbl pfet_01v8_lvt.thresholds} 1]
}

test runner-writer-folder {a tables folder that is a file fails the build, naming it} -body {
    file delete -force $scratch
    file mkdir $scratch
    set chan [open [file join $scratch tables] w]
    close $chan
    lindex [split [string trim [bounded "" 600 1]] \n] end
} -match glob -result {build: failed run */runs/tt, device nfet_01v8: can't create directory "*/tables*"*}

# Corner ss waits for ever after its first raw files, and corner tt
# then fails; that must stop ss and its stand-in.
test runner-stop-1 {a failed corner stops the corner still running, and its ngspice} -body {
    file delete -force $scratch
    set output [bounded tt=exitafter:[file join $scratch runs ss stand-in.pid],ss=hang:0 600 0 ss]
    set chan [open [file join $scratch runs ss stand-in.pid] r]
    set stand_in [string trim [read $chan]]
    close $chan
    list [lindex [split [string trim $output] \n] end] \
        [regexp -line {^tables: ss +stopped at [\d.]+ s: another corner failed$} $output] \
        [catch {exec kill -0 $stand_in}] \
        [glob -nocomplain -tails -directory [file join $scratch tables ss] *]
} -match glob -result {{build: failed run */runs/tt: ngspice exited with an error*} 1 1 {}}

# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

test runner-progress-1 {a build prints a line a corner and device with the time since the start} -body {
    file delete -force $scratch
    set output [bounded "" 600 0]
    set lines [regexp -all -inline -line {^tables: tt +(\S+) +(\d+) lengths  in place at +([\d.]+) s$} $output]
    regexp -line {^tables: tt +([\d.]+) s  2 tables  ngspice peak \S+ MB$} $output -> seconds
    set result {}
    foreach {line device lengths elapsed} $lines {
        lappend result $device $lengths [expr {$elapsed >= $seconds}]
    }
    set result
} -result {nfet_01v8 1 1 pfet_01v8_lvt 2 1}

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
