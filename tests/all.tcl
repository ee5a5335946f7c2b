# ----------------------------------------------------------------------------
# all.tcl    tcltest runner for the tests/*.test files
# ----------------------------------------------------------------------------

# Usage: tclsh tests/all.tcl ?file.test ...?   (default: every file)
# Each file runs in its own tclsh, so a crash counts against that file.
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

set ran {}
foreach path $files {
    set name [file tail $path]
    if {![file readable $path]} {
        puts "$name: no such test file; counted as one failure"
        incr failed
        continue
    }
    set code [catch {exec [info nameofexecutable] $path -verbose bpe 2>@1} output]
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
