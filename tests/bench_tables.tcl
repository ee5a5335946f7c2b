# ----------------------------------------------------------------------------
# bench_tables.tcl    build time, disk, memory and lookup rate of the tables
# ----------------------------------------------------------------------------

# Usage: tclsh tests/bench_tables.tcl   (make bench-tables)
# Builds the whole set with --jobs 2 into build/bench, pinned to two
# cores with taskset where it exists, samples the disk in use every
# 0.25 s, times lookups in this tclsh, and times one ngspice process a
# point on a fixed subset of the grid.  A benchmark: it prints figures
# against the budget and fails only when a run fails.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::lookup
package require ranfet::direct

set bench  [file join $root build bench]
set tables [file join $bench tables]
set runs   [file join $bench runs]
set budget {build 75.0 disk 300.0 memory 200.0 lookup 0.5}

# du exits non-zero when a file it lists is deleted before it reads it,
# which the runner does to every raw file; its total still counts
proc bytes_in {folder} {
    if {![file exists $folder]} {return 0}
    catch {exec du -sb $folder 2>/dev/null} text
    if {![regexp -line {^(\d+)\s+\S+$} [lindex [split [string trim $text] \n] end] -> bytes]} {
        error "du -sb $folder printed no total: [string range $text 0 200]"
    }
    return $bytes
}

proc verdict {value limit} {
    return [expr {$value <= $limit ? "within" : "MISS"}]
}

# ----------------------------------------------------------------------------
# Build with two jobs
# ----------------------------------------------------------------------------

file delete -force $bench
file mkdir $bench
set command [list [info nameofexecutable] [file join $root bin ranfet] tables --jobs 2 \
    --tables $tables --runs $runs]
set pinned "not pinned (no taskset)"
if {![catch {exec which taskset}]} {
    set command [linsert $command 0 taskset -c 0,1]
    set pinned "pinned to cores 0 and 1"
}
set start [clock milliseconds]
set pipe [open |[concat $command [list 2>@1]] r]
fconfigure $pipe -blocking 0
set output {}
set peak_disk 0
while {1} {
    append output [read $pipe]
    if {[eof $pipe]} break
    set peak_disk [expr {max($peak_disk, [bytes_in $bench])}]
    after 250
}
fconfigure $pipe -blocking 1
if {[catch {close $pipe} message]} {
    puts $output
    puts "bench-tables: the build failed: $message"
    exit 1
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set size [bytes_in $tables]
set memory 0
foreach {line value} [regexp -all -inline -line {ngspice peak (\d+) MB} $output] {
    set memory [expr {max($memory, $value)}]
}
set corner_times [regexp -all -inline -line {^tables: (\S+)\s+(\S+) s} $output]

# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------

::ranfet::lookup::folder $tables
::ranfet::lookup::point nfet_01v8 tt 0.5 0.7 0.9 0.0
set count 2000
set lookup_start [clock microseconds]
for {set i 0} {$i < $count} {incr i} {
    set l   [lindex {0.15 0.5 1 2.83 4} [expr {$i % 5}]]
    set vgs [expr {0.3 + 0.0007 * $i}]
    set vds [expr {0.1 + 0.0009 * $i}]
    set vsb [expr {0.0004 * $i}]
    ::ranfet::lookup::point nfet_01v8 tt $l $vgs $vds $vsb
}
set per_lookup [expr {([clock microseconds] - $lookup_start) / 1000.0 / $count}]

# ----------------------------------------------------------------------------
# One ngspice process a point
# ----------------------------------------------------------------------------

# a fixed subset of table nodes at tt, one process each
set corner [lindex [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]] 0]
set subset {
    {device nfet_01v8     l 0.5  vgs 0.7  vds 0.9  vsb 0.0}
    {device nfet_01v8     l 2    vgs 0.5  vds 0.2  vsb 0.4}
    {device pfet_01v8     l 0.15 vgs 0.9  vds 1.5  vsb 0.2}
    {device pfet_01v8_lvt l 1    vgs 0.45 vds 0.05 vsb 1.0}
}
set point_start [clock milliseconds]
set k 0
foreach point $subset {
    ::ranfet::direct::points $corner [list $point] [file join $bench point_[incr k]]
}
set per_point [expr {([clock milliseconds] - $point_start) / 1000.0 / [llength $subset]}]
set grid 0
foreach device [::ranfet::devices::names] {
    set nodes [llength [::ranfet::devices::lengths $device]]
    foreach axis {vsb vds vgs} {
        set nodes [expr {$nodes * [lindex [::ranfet::devices::axis $axis] 2]}]
    }
    incr grid $nodes
}
set corners [regexp -all -line {^tables: \S+\s+\S+ s} $output]
set points_total [expr {$grid * $corners}]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

puts "== bench-tables ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [exec nproc] cores, build $pinned)"
puts [format "build of the set, --jobs 2     %7.1f s     budget %4.0f s    %s" $seconds \
    [dict get $budget build] [verdict $seconds [dict get $budget build]]]
foreach {line name time} $corner_times {
    puts [format "  corner %-8s               %7.1f s     (plan's floor: 15.3 s a corner on one core)" $name $time]
}
puts [format "tables on disk                 %7.1f MB" [expr {$size / 1e6}]]
puts [format "most disk in use (0.25 s)      %7.1f MB    budget %4.0f MB   %s" [expr {$peak_disk / 1e6}] \
    [dict get $budget disk] [verdict [expr {$peak_disk / 1e6}] [dict get $budget disk]]]
puts [format "peak memory of one ngspice     %7.0f MB    budget %4.0f MB   %s" $memory \
    [dict get $budget memory] [verdict $memory [dict get $budget memory]]]
puts [format "one lookup in tclsh            %7.3f ms    budget %4.1f ms   %s (mean of %d)" $per_lookup \
    [dict get $budget lookup] [verdict $per_lookup [dict get $budget lookup]] $count]
puts [format "one ngspice process a point    %7.2f s     (mean of %d points at tt)" $per_point [llength $subset]]
puts [format "  the set's %d points that way   %7.0f h; the table build is %.0f times faster" \
    $points_total [expr {$per_point * $points_total / 3600.0}] [expr {$per_point * $points_total / $seconds}]]
file delete -force $bench
