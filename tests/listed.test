# ----------------------------------------------------------------------------
# listed.test    the test runner's count of failures and listed misses
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root    [file dirname [file dirname [file normalize [info script]]]]
set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_listed_[pid]]

# A copy of the runner beside its own tests/ and signoff/pending
proc run_suite {pending files} {
    global root scratch
    file delete -force $scratch
    file mkdir [file join $scratch tests] [file join $scratch signoff]
    file copy [file join $root tests all.tcl] [file join $scratch tests]
    set chan [open [file join $scratch signoff pending] w]
    puts $chan $pending
    close $chan
    dict for {name body} $files {
        set chan [open [file join $scratch tests $name] w]
        puts $chan "package require tcltest\nnamespace import ::tcltest::*\n$body\ncleanupTests"
        close $chan
    }
    set code [catch {exec [info nameofexecutable] [file join $scratch tests all.tcl]} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

set two {
    a.test {
        test a-pass-1 {} -body {expr 1} -result 1
        test a-miss-1 {} -body {expr 1} -result 2
    }
}

test listed-miss-1 {a failing test listed in pending does not fail the run} -body {
    run_suite "tests:a-miss-1   reason" $two
} -result {0 {1 passed, 0 failed, 1 listed misses}}

test listed-miss-2 {a failing test not listed fails the run} -body {
    run_suite "# nothing listed" $two
} -result {1 {1 passed, 1 failed, 0 listed misses}}

test listed-miss-3 {a listed test that passes fails the run} -body {
    run_suite "tests:a-miss-1   reason\ntests:a-pass-1   reason" $two
} -result {1 {1 passed, 1 failed, 1 listed misses}}

test listed-skip-1 {a skipped test counts as failed} -body {
    run_suite "" {b.test {test b-skip-1 {} -constraints nothere -body {expr 1} -result 1}}
} -result {1 {0 passed, 1 failed, 0 listed misses}}

test listed-crash-1 {a file that stops before its summary counts as failed} -body {
    run_suite "" {c.test {exit 3}}
} -result {1 {0 passed, 1 failed, 0 listed misses}}

file delete -force $scratch
cleanupTests
