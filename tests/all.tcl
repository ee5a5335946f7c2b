# ----------------------------------------------------------------------------
# all.tcl    tcltest runner for the tests/*.test files
# ----------------------------------------------------------------------------

# Usage: tclsh tests/all.tcl ?file.test ...?   (default: every file)
# Each file runs in its own tclsh, so a crash counts against that file,
# and as many files run at once as there are cores (TEST_JOBS=N sets
# another count); their outputs are printed in the order of the files.
# A skipped test counts as failed, because nothing here may be skipped.
# A failed test listed in signoff/pending as tests:<name> is a listed
# miss and does not fail the run; a listed test that passes does, so
# the list stays true.

set here    [file dirname [file normalize [info script]]]
set pending [file join [file dirname $here] signoff pending]
set passed  0
set failed  0
set missed  {}

# listed misses
set listed {}
set chan [open $pending r]
foreach line [split [read $chan] \n] {
    if {[regexp {^tests:(\S+)} $line -> name]} {
        lappend listed $name
    }
}
close $chan

if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
} else {
    set files [lsort [glob -directory $here *.test]]
}

# ----------------------------------------------------------------------------
# Test files at once
# ----------------------------------------------------------------------------

if {[info exists env(TEST_JOBS)]} {
    set jobs $env(TEST_JOBS)
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "TEST_JOBS '$jobs' is not a whole number of 1 or more"
    exit 1
}

set waiting [lmap path $files {expr {[file readable $path] ? $path : [continue]}}]
set running 0
array set outputs {}

# scratch folder of tcltest's makeFile and makeDirectory, one a test
# file, so that files made by one do not show in another's check of
# files left behind
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary ranfet_tests_[pid]]
file delete -force -- $scratch

proc start_next {} {
    global waiting running outputs scratch
    set path [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set folder [file join $scratch [file rootname [file tail $path]]]
    file mkdir $folder
    set chan [open |[list [info nameofexecutable] $path -verbose bpe -tmpdir $folder 2>@1] r]
    fconfigure $chan -blocking 0
    set outputs($path) ""
    fileevent $chan readable [list take_output $chan $path]
    incr running
}

proc take_output {chan path} {
    global outputs running
    append outputs($path) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set code [catch {close $chan}]
    set outputs($path) [list $code $outputs($path)]
    incr running -1
    set ::finished $path
}

while {[llength $waiting] || $running} {
    while {[llength $waiting] && $running < $jobs} {start_next}
    vwait ::finished
}

file delete -force -- $scratch

# ----------------------------------------------------------------------------
# Results in the order of the files
# ----------------------------------------------------------------------------

set ran {}
foreach path $files {
    set name [file tail $path]
    if {![file readable $path]} {
        puts "$name: no such test file; counted as one failure"
        incr failed
        continue
    }
    lassign $outputs($path) code output
    set output [string trimright $output \n]
    puts [regsub -all -line {^\+\+\+\+ \S+ PASSED\n} $output {}]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        puts "$name: no tcltest summary (exit code $code); counted as one failure"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "$name: no test ran; counted as one failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip skipped; counted as failures"
    }
    set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    foreach {line test} $failures {
        if {$test in $listed} {
            lappend missed $test
            incr fail -1
        }
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    lappend ran $output
}

# a listed test that ran and passed
set ran [join $ran \n]
foreach test $listed {
    if {[regexp -line "^\\+\\+\\+\\+ $test PASSED\$" $ran]} {
        puts "$test passed but is listed in signoff/pending as a miss; remove its row"
        incr failed
    }
}

if {[llength $missed]} {
    puts "listed misses (signoff/pending): [join $missed {, }]"
}
puts "$passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
