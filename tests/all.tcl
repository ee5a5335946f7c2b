# ----------------------------------------------------------------------------
# all.tcl    tcltest runner for every tests/*.test file
# ----------------------------------------------------------------------------

# Each file runs in its own tclsh, so a crash counts against that file.
# A skipped test counts as failed, because nothing here may be skipped.

set here   [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set code [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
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
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
