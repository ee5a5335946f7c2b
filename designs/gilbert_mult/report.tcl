# ----------------------------------------------------------------------------
# report.tcl    short build report of gilbert_mult
# ----------------------------------------------------------------------------

set design designs/gilbert_mult
set build  build/gilbert_mult
lappend auto_path [file normalize lib]
package require ranfet::sizes
source $design/rows.tcl
set sizes [gilbert_read_sizes $design/sizes.tcl $gilbert_limits]

puts "gilbert_mult build report"
puts ""
puts [format "%-8s %-26s %6s %6s %8s %8s" group device "w um" "l um" fingers "area um2"]
foreach group {mirror tail ypair quad} {
    set g [dict get $sizes $group]
    set area [expr {[dict get $g w] * [dict get $g l] * [dict get $g fingers]}]
    puts [format "%-8s %-26s %6.2f %6.2f %8d %8.2f" $group [dict get $g device] \
        [dict get $g w] [dict get $g l] [dict get $g fingers] $area]
}
puts ""
puts [format "VCMX %.3f V, VCMY %.3f V; highest input pin %.3f V (limit %.2f V)" \
    [dict get $sizes vcmx] [dict get $sizes vcmy] \
    [expr {max([dict get $sizes vcmx], [dict get $sizes vcmy]) + 0.075}] [expr {[gilbert_supply] - 0.15}]]
puts [format "reference %.1f uA, mirror ratio %g, tail %.1f uA" \
    [expr {[dict get $sizes iref] * 1e6}] [dict get $sizes ratio] \
    [expr {[dict get $sizes iref] * [dict get $sizes ratio] * 1e6}]]

set fingers 0
set rows [gilbert_rows $sizes]
foreach row $rows {incr fingers [llength [dict get $row gates]]}
puts "schematic: $fingers fingers in [llength $rows] rows, dummies included ($design/gilbert_mult.spice)"

set chan [open $build/gilbert_mult.lef]
set lef [read $chan]
close $chan
if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> width height]} {
    puts stderr "report: no SIZE in $build/gilbert_mult.lef"
    exit 1
}
puts [format "layout: %.2f um by %.2f um, %.1f um2 ($design/gilbert_mult.mag, $build/gilbert_mult.gds)" \
    $width $height [expr {$width * $height}]]

# device tables the sizing reads
set tables [lsort [glob -nocomplain build/tables/*/*.tbl]]
set bytes 0
foreach path $tables {incr bytes [file size $path]}
puts [format "device tables: %d under build/tables, %.1f MB" [llength $tables] [expr {$bytes / 1e6}]]
