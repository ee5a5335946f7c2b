# ----------------------------------------------------------------------------
# corners.tcl    corner list from the locked limits file
# ----------------------------------------------------------------------------

package provide ranfet::corners 1.0
package require json

namespace eval ::ranfet::corners {
    variable processes {tt ss ff sf fs}
}

# Whole TOML file as a dict.  Python's tomllib reads the TOML and hands
# it over as JSON.
proc ::ranfet::corners::toml {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as f:
    data = tomllib.load(f)
json.dump(data, sys.stdout)}

    # Tcl adds its own last line to the error; Python's last line names
    # the cause
    if {[catch {exec python3 -c $script $path} text]} {
        set lines [lsearch -all -inline -not [split [string trim $text] \n] "child process exited abnormally"]
        error "$path: not valid TOML: [lindex $lines end]"
    }
    return [::json::json2dict $text]
}

# Returns a list of dicts {name process vdd temp}, in the file's order.
proc ::ranfet::corners::read {path} {
    variable processes
    if {[catch {toml $path} data]} {
        error "corners: $data"
    }
    set list [expr {[dict exists $data corner] ? [dict get $data corner] : {}}]
    set corners {}
    foreach corner $list {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corners: a corner of $path has no '$key'"
            }
        }
        set process [dict get $corner process]
        if {$process ni $processes} {
            error "corners: corner [dict get $corner name] has process '$process', not one of $processes"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corners: corner [dict get $corner name] has a $key that is not a number"
            }
        }
        lappend corners [dict create name [dict get $corner name] process $process \
            vdd [dict get $corner vdd] temp [dict get $corner temp]]
    }
    if {[llength $corners] == 0} {
        error "corners: $path holds no corner"
    }
    return $corners
}
