# ----------------------------------------------------------------------------
# runtimes.test    bench, fault and check times of a signoff run
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set out   [file join $root build tests runtimes]
lappend auto_path [file join $root lib]
package require ranfet::runtimes

# A file with its modification time t0 + offset seconds
set t0 1766700000
proc touch {path offset {text x}} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts $chan $text
    close $chan
    file mtime $path [expr {$::t0 + $offset}]
}

# A run folder of signoff: NAME.log.cmd at start, NAME.log at end
proc run_folder {folder start end {log run}} {
    touch $folder/$log.log.cmd $start
    touch $folder/$log.log $end
}

proc fresh {} {
    file delete -force $::out
    file mkdir $::out
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

test runtimes-span-1 {from the .cmd file to the last file, post script included} -body {
    fresh
    run_folder $out/a 0 12
    touch $out/a/post.log.cmd 12
    touch $out/a/post.log 13
    ::ranfet::runtimes::span $out/a
} -result 13

test runtimes-span-2 {a file in a subfolder counts, as in a fault's copy run} -body {
    fresh
    run_folder $out/a 0 5 patch
    touch $out/a/run/spec/dc/tt/run.log 250
    ::ranfet::runtimes::span $out/a
} -result 250

test runtimes-span-3 {a run without a .cmd file fails} -body {
    fresh
    touch $out/a/run.log 5
    ::ranfet::runtimes::span $out/a
} -returnCodes error -match glob -result {runtimes: */a holds no .cmd file, so its start is unknown}

test runtimes-span-4 {a run that wrote no log fails} -body {
    fresh
    touch $out/a/run.log.cmd 0
    ::ranfet::runtimes::span $out/a
} -returnCodes error -match glob -result {runtimes: */a holds no .log file, so the run never ended}

# ----------------------------------------------------------------------------
# Benches, faults and checks
# ----------------------------------------------------------------------------

# dc: runs of 12 and 30 s, offset: 9 and 5 s, in both orders of folders
test runtimes-benches-1 {runs, total and longest of each bench} -body {
    fresh
    run_folder $out/spec/dc/ff 0 12
    run_folder $out/spec/dc/tt 0 30
    run_folder $out/spec/offset/tt_sample_1 0 9
    run_folder $out/spec/offset/tt_sample_2 0 5
    ::ranfet::runtimes::benches $out/spec
} -result {dc {runs 2 total 42 longest 30} offset {runs 2 total 14 longest 9}}

test runtimes-benches-2 {a bench folder without runs fails} -body {
    fresh
    run_folder $out/spec/dc/tt 0 12
    file mkdir $out/spec/tran
    ::ranfet::runtimes::benches $out/spec
} -returnCodes error -match glob -result {runtimes: bench folder */spec/tran holds no run}

test runtimes-benches-3 {a missing spec folder fails} -body {
    fresh
    ::ranfet::runtimes::benches $out/spec
} -returnCodes error -match glob -result {runtimes: */spec: no spec folder}

test runtimes-faults-1 {a fault folder and a clean command's log} -body {
    fresh
    run_folder $out/faults/gate_cut 0 4 patch
    touch $out/faults/gate_cut/run/report.json 95
    run_folder $out/faults/clean-1a2b3c4d 10 70 clean-1a2b3c4d
    file rename $out/faults/clean-1a2b3c4d/clean-1a2b3c4d.log $out/faults/clean-1a2b3c4d.log
    file rename $out/faults/clean-1a2b3c4d/clean-1a2b3c4d.log.cmd $out/faults/clean-1a2b3c4d.log.cmd
    file delete $out/faults/clean-1a2b3c4d
    ::ranfet::runtimes::faults $out/faults
} -result {clean-1a2b3c4d 60 gate_cut 95}

test runtimes-faults-2 {a clean command's log without its .cmd fails} -body {
    fresh
    touch $out/faults/clean-1a2b3c4d.log 5
    ::ranfet::runtimes::faults $out/faults
} -returnCodes error -match glob -result {runtimes: */clean-1a2b3c4d.log has no clean-1a2b3c4d.log.cmd, so its start is unknown}

test runtimes-checks-1 {seconds of each check from report.json} -body {
    ::ranfet::runtimes::checks $cases/runtimes_report.json
} -result {drc 12.5 spec 1520.2 faults 301.0}

test runtimes-checks-2 {a report that is not JSON fails} -body {
    ::ranfet::runtimes::checks $cases/runtimes_garbled.json
} -returnCodes error -match glob -result {runtimes: */runtimes_garbled.json is not a signoff report with checks}

test runtimes-checks-3 {a check without its time fails} -body {
    ::ranfet::runtimes::checks $cases/runtimes_notime.json
} -returnCodes error -match glob -result {runtimes: check lvs in */runtimes_notime.json has no time}

test runtimes-report-1 {the printed table} -body {
    fresh
    file copy $cases/runtimes_report.json $out/report.json
    run_folder $out/spec/dc/tt 0 12
    run_folder $out/faults/half_tail 0 80 patch
    ::ranfet::runtimes::report $out
} -result {check        seconds
drc               12
spec            1520
faults           301

bench        runs   total s   longest s
dc              1        12          12

fault                   seconds
half_tail                     80}

test runtimes-report-2 {a run without faults folder fails} -body {
    fresh
    file copy $cases/runtimes_report.json $out/report.json
    run_folder $out/spec/dc/tt 0 12
    ::ranfet::runtimes::report $out
} -returnCodes error -match glob -result {runtimes: */faults: no faults folder}

cleanupTests
