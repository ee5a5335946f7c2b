# ----------------------------------------------------------------------------
# store.test    rebuilds cut off, failed or refused keep the old tables
# ----------------------------------------------------------------------------

# The old files are a build of corner tt on the small grid of the runner
# tests.  The rebuilds run bin/ranfet or make in processes of their own:
# with the stand-in simulator on PATH, or with the real ngspice and a
# kit whose model library is garbage.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::runner
package require ranfet::lookup

set fake    [file join $root tests cases fake_ngspice.tcl]
set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_store_[pid]]
source [file join $root tests cases runner_grid.tcl]

set tables [file join $scratch tables]
set runs   [file join $scratch runs]
set marker [file join $tables built]
set kept   {built tt}
set files  {nfet_01v8.flicker nfet_01v8.tbl nfet_01v8.thresholds pfet_01v8_lvt.flicker pfet_01v8_lvt.tbl pfet_01v8_lvt.thresholds}

# ----------------------------------------------------------------------------
# Old files and what is read back from them
# ----------------------------------------------------------------------------

# A good build of tt into scratch with its marker, the stand-in's bin
# folder and a kit whose model library is garbage
proc old_build {} {
    global scratch fake corner devices tables runs marker
    file delete -force $scratch
    ::ranfet::runner::build [list $corner] $devices -jobs 2 -ngspice $fake \
        -tables $tables -runs $runs -quiet 1 -marker $marker
    file mkdir [file join $scratch bin]
    set chan [open [file join $scratch bin ngspice] w]
    puts $chan "#!/bin/sh\nexec [info nameofexecutable] $fake \"\$@\""
    close $chan
    file attributes [file join $scratch bin ngspice] -permissions 0755
    set kit [file join $scratch pdk sky130A libs.tech]
    file mkdir [file join $kit magic] [file join $kit combined]
    close [open [file join $kit magic sky130A.magicrc] w]
    set chan [open [file join $kit combined sky130.lib.spice] w]
    puts $chan "this is no model library"
    close $chan
}

# Names and bytes of every file of the tables folder of tt
proc contents {} {
    global tables
    set result {}
    foreach path [lsort [glob -nocomplain -directory [file join $tables tt] *]] {
        set chan [open $path rb]
        dict set result [file tail $path] [read $chan]
        close $chan
    }
    return $result
}

# Values read back through the lookup: a table node, the lengths of the
# thresholds file and a flicker entry of pfet_01v8_lvt
proc read_back {} {
    global tables root
    ::ranfet::lookup::folder $tables
    try {
        set values [::ranfet::table::node [::ranfet::lookup::table tt pfet_01v8_lvt] 1 2 3 0 2]
        return [list [lindex $values 0] [lindex $values 25] \
            [dict keys [dict get [::ranfet::lookup::thresholds tt pfet_01v8_lvt] lengths]] \
            [dict get [::ranfet::lookup::flicker pfet_01v8_lvt tt 0.5 10] status]]
    } finally {
        ::ranfet::lookup::folder [file join $root build tables]
    }
}
set old_values {2101.0 2126.0 {0.35 0.5} found}

# make -q of the tables in scratch: 0 when make would do nothing
proc make_quiet {} {
    global root tables runs
    return [catch {exec make -q --no-print-directory -C $root tables \
        TABLES_DIR=$tables RUNS_DIR=$runs < /dev/null 2>@1}]
}

# ----------------------------------------------------------------------------
# Processes of their own, polled a bounded number of times
# ----------------------------------------------------------------------------

# bin/ranfet tables of tt in scratch in a process group of its own, with
# the stand-in first on PATH and its fault
proc start_tables {fault args} {
    global root scratch tables runs marker env
    set saved [list $env(PATH) [expr {[info exists env(RANFET_FAKE)] ? $env(RANFET_FAKE) : ""}]]
    set env(PATH) [file join $scratch bin]:$env(PATH)
    set env(RANFET_FAKE) $fault
    try {
        return [open |[list setsid [info nameofexecutable] [file join $root bin ranfet] tables \
            --corner tt --device nfet_01v8 --device pfet_01v8_lvt --tables $tables \
            --runs $runs --marker $marker {*}$args < /dev/null 2>@1] r]
    } finally {
        lassign $saved env(PATH) env(RANFET_FAKE)
    }
}

# Polls every 100 ms, at most count times, until the script is true;
# false where it never was
proc poll {count script} {
    for {set i 0} {$i < $count} {incr i} {
        if {[uplevel 1 [list expr $script]]} {return 1}
        after 100
    }
    return 0
}

# Output of a pipeline read until it ends, at most count polls; one
# still going is killed with its process group and fails the test
proc drain {pipe count} {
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
    error "still running after $count polls of 100 ms: [string trim $output]"
}

# Process id the hanging stand-in wrote, once it waits
proc stand_in {} {
    global runs
    set chan [open [file join $runs tt stand-in.pid] r]
    set id [string trim [read $chan]]
    close $chan
    return $id
}

proc alive {id} {
    return [expr {![catch {exec kill -0 $id}]}]
}

# ----------------------------------------------------------------------------
# An interrupted build
# ----------------------------------------------------------------------------

# The stand-in writes the raw files of the first VSB step and waits;
# the whole process group of bin/ranfet is then killed, as Ctrl-C does.
test store-interrupt-1 {a build killed with its process group keeps the old files and no marker} -body {
    old_build
    set before [contents]
    set fresh [make_quiet]
    set pipe [start_tables hang:0]
    set hanging [poll 600 {[file exists [file join $runs tt nfet_01v8_0.txt]]
        && [file exists [file join $runs tt stand-in.pid]]}]
    exec kill -TERM -- -[pid $pipe]
    drain $pipe 600
    set id [stand_in]
    set gone [poll 100 {![alive $id]}]
    set after [contents]
    set same [expr {[dict filter $after key *.tbl *.thresholds *.flicker] eq $before}]
    list $fresh $hanging $gone $same [file exists $marker] [make_quiet] [read_back]
} -result [list 0 1 1 1 0 1 $old_values]

test store-interrupt-2 {the temporaries it leaves are cleared at the next start} -body {
    old_build
    set pipe [start_tables hang:0]
    poll 600 {[file exists [file join $runs tt stand-in.pid]]}
    exec kill -TERM -- -[pid $pipe]
    drain $pipe 600
    set left [lsort [dict keys [contents]]]
    ::ranfet::runner::build [list $corner] $devices -jobs 2 -ngspice $fake \
        -tables $tables -runs $runs -quiet 1
    list [expr {[llength $left] > [llength $files]}] [lsort [dict keys [contents]]]
} -result [list 1 $files]

# Only bin/ranfet dies: its worker reads the end of its standard input,
# stops its stand-in and deletes its temporaries.
test store-interrupt-3 {a build whose own process is killed stops its workers and their ngspice} -body {
    old_build
    set before [contents]
    set pipe [start_tables hang:0]
    poll 600 {[file exists [file join $runs tt stand-in.pid]]}
    set id [stand_in]
    exec kill -KILL [pid $pipe]
    drain $pipe 600
    set gone [poll 600 {![alive $id]}]
    set cleared [poll 600 {[lsort [dict keys [contents]]] eq $::files}]
    list $gone $cleared [expr {[contents] eq $before}] [file exists $marker] [read_back]
} -result [list 1 1 1 0 $old_values]

# ----------------------------------------------------------------------------
# A failed build
# ----------------------------------------------------------------------------

# make with the real ngspice and a kit whose model library is garbage;
# the old marker is dated before the sources, as after an edit
test store-failed-1 {make with a broken kit fails, keeps the old files and leaves no marker} -body {
    old_build
    set before [contents]
    file mtime $marker [clock scan 2000-01-01 -gmt 1]
    set code [catch {exec make --no-print-directory -C $root tables TABLES_DIR=$tables \
        RUNS_DIR=$runs JOBS=1 PDK_ROOT=[file join $scratch pdk] < /dev/null 2>@1} output]
    list $code [string match "*ranfet: run $runs/*: ngspice printed*section definition*not found*" $output] \
        [expr {[contents] eq $before}] \
        [glob -nocomplain -tails -directory $tables *] [make_quiet] [read_back]
} -result [list 1 1 1 tt 1 $old_values]

test store-failed-2 {a stand-in that exits with an error keeps the old files and leaves no marker} -body {
    old_build
    set before [contents]
    set output [drain [start_tables exit] 600]
    list [string match "*ranfet: run $runs/tt: ngspice exited with an error*" $output] \
        [expr {[contents] eq $before}] [file exists $marker] [make_quiet] [read_back]
} -result [list 1 1 0 1 $old_values]

# ----------------------------------------------------------------------------
# A damaged file under the marker
# ----------------------------------------------------------------------------

# make tables alone does nothing while the marker is newer than the
# sources; the hint of the error must name a command that rebuilds
test store-damaged-1 {a damaged thresholds file is refused with a rebuild that make would run} -body {
    old_build
    set path [file join $tables tt pfet_01v8_lvt.thresholds]
    set chan [open $path rb]
    set bytes [read $chan]
    close $chan
    set chan [open $path wb]
    puts -nonewline $chan [string map {"kit sky130" "kit sky131"} $bytes]
    close $chan
    set code [catch {read_back} message]
    regexp {rebuild with: (.*)$} $message -> hint
    set dry [exec make -n --no-print-directory -C $root {*}[lrange $hint 1 end] \
        TABLES_DIR=$tables RUNS_DIR=$runs < /dev/null 2>@1]
    list $code [string match "thresholds $path: *the file is damaged; rebuild with: *" $message] \
        [lindex $hint 0] [make_quiet] [string match "*bin/ranfet tables *--tables $tables *" $dry]
} -result {1 1 make 0 1}

# ----------------------------------------------------------------------------
# Refused builds touch nothing
# ----------------------------------------------------------------------------

foreach {name arguments refused} {
    device {--device nfet_01v8} {*nfet_01v8*twice*}
    corner {--corner tt}        {*tt*twice*}
} {
    test store-repeat-$name "a repeated --$name is refused before anything starts" -body {
        old_build
        set before [contents]
        set stamps [lmap path [glob -directory [file join $tables tt] *] {file mtime $path}]
        set marked [file mtime $marker]
        after 1100
        set pipe [start_tables "" {*}$arguments]
        set output [drain $pipe 600]
        list [string match $refused $output] [string match "*$name*" $output] \
            [expr {[contents] eq $before}] \
            [expr {[lmap path [glob -directory [file join $tables tt] *] {file mtime $path}] eq $stamps}] \
            [expr {[file mtime $marker] == $marked}] [file exists [file join $runs tt stand-in.pid]]
    } -result {1 1 1 1 1 0}
}

file delete -force $scratch
cleanupTests
