# ----------------------------------------------------------------------------
# direct.tcl    direct ngspice runs beside the tables
# ----------------------------------------------------------------------------

#   set values [::ranfet::direct::points $corner $points build/runs/direct_tt]
#   dict get [lindex $values 0] gm
#   set spectrum [::ranfet::direct::noise $corner {nfet_01v8} n4 $bias build/runs/e1]

package provide ranfet::direct 1.0
package require ranfet::devices
package require ranfet::deck
package require ranfet::fit
package require ranfet::flicker

namespace eval ::ranfet::direct {
    variable ngspice ngspice

    # runs in flight, their output and their exit errors by index
    variable pending 0
    variable logs
    array set logs {}
    variable codes {}
}

# Runs ngspice in batch on each deck text in its own folder, at most
# jobs at a time.  runs: a list of {text folder marker}.  A non-zero
# exit, a printed error or a missing end marker fails, naming the
# folder.  Returns the printed logs in the order of the runs.
proc ::ranfet::direct::run_all {runs {jobs 1}} {
    variable ngspice
    variable pending
    variable logs
    array unset logs
    set pending 0
    set queue {}
    set index 0
    foreach run $runs {
        lassign $run text folder marker
        file delete -force -- $folder
        file mkdir $folder
        set chan [open [file join $folder deck.sp] w]
        puts -nonewline $chan $text
        close $chan
        lappend queue $index $folder
        incr index
    }
    while {[llength $queue] || $pending > 0} {
        while {[llength $queue] && $pending < $jobs} {
            set queue [lassign $queue index folder]
            set pipe [open |[list sh -c {cd "$1" && exec "$0" -b deck.sp 2>&1} $ngspice $folder] r]
            fconfigure $pipe -blocking 0
            set logs($index) {}
            fileevent $pipe readable [list ::ranfet::direct::readable $pipe $index]
            incr pending
        }
        vwait ::ranfet::direct::pending
    }

    set results {}
    set failures {}
    set index 0
    foreach run $runs {
        lassign $run text folder marker
        set log $logs($index)
        set chan [open [file join $folder ngspice.txt] w]
        puts -nonewline $chan $log
        close $chan
        if {[dict exists $::ranfet::direct::codes $index]} {
            lappend failures "run $folder: ngspice exited with an error: [dict get $::ranfet::direct::codes $index]"
        } elseif {[regexp -nocase -line {^.*(error|bail out).*$} $log line]} {
            lappend failures "run $folder: ngspice printed '$line'"
        } elseif {[string first $marker $log] < 0} {
            lappend failures "run $folder: ngspice stopped before '$marker'"
        }
        lappend results $log
        incr index
    }
    set ::ranfet::direct::codes {}
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

proc ::ranfet::direct::readable {pipe index} {
    variable logs
    variable pending
    variable codes
    append logs($index) [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            dict set codes $index [lindex [split $message \n] end]
        }
        incr pending -1
    }
}

proc ::ranfet::direct::run {text folder marker} {
    return [lindex [run_all [list [list $text $folder $marker]]] 0]
}

# Stored quantities of each point, from one ngspice process at the
# corner; a list of dicts in the order of the points.
proc ::ranfet::direct::points {corner points folder} {
    return [lindex [points_at [list $corner $points] $folder] 0]
}

# The same for several corners at once, one process a corner, at most
# jobs at a time.  corner_points: corner, points, corner, points ...
# Each run has its own folder under folder.
proc ::ranfet::direct::points_at {corner_points folder {jobs 1}} {
    return [runs_at ::ranfet::deck::points "ranfet: points done" \
        $::ranfet::devices::quantities $corner_points $folder $jobs]
}

# Cgg, Cgs, Cgd, Css and Cdd of each point from the terminal currents of
# an ac run, one process a corner; the same form as points_at
proc ::ranfet::direct::capacitances_at {corner_points folder {jobs 1}} {
    return [runs_at ::ranfet::deck::ac_points "ranfet: ac points done" \
        {cgg cgs cgd css cdd} $corner_points $folder $jobs]
}

proc ::ranfet::direct::runs_at {writer marker quantities corner_points folder jobs} {
    set runs {}
    set counts {}
    foreach {corner points} $corner_points {
        lappend runs [list [$writer $corner $points] \
            [file join $folder [dict get $corner name]] $marker]
        lappend counts [llength $points]
    }
    set results {}
    foreach log [run_all $runs $jobs] run $runs count $counts {
        lappend results [parse_points $log [lindex $run 1] $count $quantities]
    }
    return $results
}

proc ::ranfet::direct::parse_points {log folder count quantities} {
    set printed {}
    foreach line [split $log \n] {
        if {[regexp {^pt(\d+)_(\w+) = (\S+)$} [string trim $line] -> k quantity value]} {
            if {![::ranfet::fit::is_number $value]} {
                error "run $folder: point $k $quantity is '$value'"
            }
            dict set printed $k $quantity $value
        }
    }
    set results {}
    for {set k 0} {$k < $count} {incr k} {
        foreach quantity $quantities {
            if {![dict exists $printed $k $quantity]} {
                error "run $folder: point $k printed no $quantity"
            }
        }
        lappend results [dict get $printed $k]
    }
    return $results
}

# Drain-current noise spectrum of one instance: a list of frequency and
# density (A2/Hz) pairs, read by the flicker reader, which squares the
# amplitude that ngspice writes
proc ::ranfet::direct::noise {corner devices name bias folder {lengths {}} {band {10 1 1e10}}} {
    run [::ranfet::deck::noise $corner $devices $name $bias noise.txt $lengths $band] \
        $folder "ranfet: noise done"
    return [::ranfet::flicker::read [file join $folder noise.txt]]
}
