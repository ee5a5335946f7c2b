# ----------------------------------------------------------------------------
# ftcheck.tcl    fT of the kit's devices from h21 against the tables
# ----------------------------------------------------------------------------

# signoff's command bench of the ft_agreement row, run once a corner from
# the project root with SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _DIR,
# _HEADER and _NETLIST set.  It reads build/tables and simulates single
# fingers of the kit's devices; only the bias of the cell's device
# classes comes from the extracted cell.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require ranfet::ftcheck
package require ranfet::sizes

set design [file join $root designs gilbert_mult]
source [file join $design rows.tcl]

# Device classes of the cell: sizes key, what it is, and its VGS, VDS
# and VSB from the node voltages at X = Y = 0 (vss is ground)
set classes {
    quad   "quad, xp to outp on s1"  {xp - s1}    {outp - s1}  {s1}
    ypair  "Y pair, yp to s1"        {yp - tail}  {s1 - tail}  {tail}
    tail   "tail finger"             {ibias}      {tail}       {0}
    mirror "reference finger"        {ibias}      {ibias}      {0}
}

# ----------------------------------------------------------------------------
# Operating points of the device classes
# ----------------------------------------------------------------------------

# Bias of each class from an op run of the extracted cell in signoff's
# header and netlist; the devices are renumbered there, so the bias
# comes from the labelled nets.
proc class_points {folder} {
    global root design classes env
    set sizes [gilbert_read_sizes [file join $design sizes.tcl] $::gilbert_limits]
    set chan [open [file join $design benches ftcheck op.sp] r]
    set template [read $chan]
    close $chan
    set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @BIAS@ [file join $design bias.spice] @HARNESS@ [file join $design harness.spice]] $template]
    set log [::ranfet::direct::run $deck $folder "ranfet: op done"]
    set nodes [dict create 0 0.0]
    foreach name {xp yp outp ibias s1 tail} {
        if {![regexp -line "^node_$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]
                || ![::ranfet::fit::is_number $value]} {
            error "run $folder: no voltage printed for node $name"
        }
        dict set nodes $name $value
    }

    set points {}
    foreach {key about gate drain bulk} $classes {
        set bias {}
        foreach expression [list $gate $drain $bulk] {
            lappend bias [expr [regsub -all {([a-z][a-z0-9]*)} $expression {[dict get $nodes \1]}]]
        }
        lassign $bias vgs vds vsb
        set device [regsub {^sky130_fd_pr__} [dict get $sizes $key device] {}]
        lappend points [dict create label $about device $device l [dict get $sizes $key l] \
            vgs [format %.6f $vgs] vds [format %.6f $vds] vsb [format %.6f $vsb]]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if {[catch {
    foreach key {CORNER PROCESS VDD TEMP DIR HEADER NETLIST} {
        if {![info exists env(SIGNOFF_$key)]} {
            error "SIGNOFF_$key is not set"
        }
    }
    set corner [dict create name $env(SIGNOFF_CORNER) process $env(SIGNOFF_PROCESS) \
        vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)]
    set folder $env(SIGNOFF_DIR)
    ::ranfet::lookup::folder [file join $root build tables]

    set points [concat [::ranfet::ftcheck::grid $corner] \
        [class_points [file join $folder op]]]
    set results [::ranfet::ftcheck::run $corner $points [file join $folder h21]]

    puts "ftcheck: fT of the kit's devices at [dict get $corner name], one finger of W 1 um each,"
    puts "ftcheck: simulated alone with the gate driven and the drain held; not the extracted cell."
    puts "ftcheck: the last four points are the device classes of gilbert_mult, biased as in the"
    puts "ftcheck: extracted cell at X and Y of 0 V."
    puts [format "%-44s %8s %8s %8s %10s %11s %11s %8s" point VGS VDS VSB "f0 (Hz)" "fT h21" "fT table" "error %"]
    foreach result $results {
        puts [format "%-44s %8.4f %8.4f %8.4f %10.3g %11.4g %11.4g %+8.2f" [dict get $result label] \
            [dict get $result vgs] [dict get $result vds] [dict get $result vsb] \
            [dict get $result f0] [dict get $result ft_y] [dict get $result ft_table] \
            [dict get $result error]]
    }
    set index [::ranfet::ftcheck::worst [lmap result $results {dict get $result error}]]
    set worst [lindex $results $index]
    puts [format "ftcheck: worst point %s, %+.2f %%" [dict get $worst label] [dict get $worst error]]
    puts [format "ft_error_pct = %.4g" [expr {abs([dict get $worst error])}]]
} message]} {
    puts stderr "ftcheck: $message"
    exit 1
}
