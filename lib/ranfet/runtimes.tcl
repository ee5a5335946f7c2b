# ----------------------------------------------------------------------------
# runtimes.tcl    bench, fault and check times of a signoff run
# ----------------------------------------------------------------------------

#   set benches [::ranfet::runtimes::benches build/signoff/gilbert_mult/spec]
#   set faults  [::ranfet::runtimes::faults build/signoff/gilbert_mult/faults]
#   puts [::ranfet::runtimes::report build/signoff/gilbert_mult]

package provide ranfet::runtimes 1.0
package require json
package require ranfet::fit

namespace eval ::ranfet::runtimes {}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

# signoff writes NAME.log.cmd just before it starts a tool and the tool
# writes NAME.log, so a run lasts from its first .cmd file to the last
# file written anywhere in its folder.  Tcl gives whole seconds.
proc ::ranfet::runtimes::files {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files $path]
        } else {
            lappend found $path
        }
    }
    return $found
}

proc ::ranfet::runtimes::span {folder} {
    if {![file isdirectory $folder]} {
        error "runtimes: $folder: no such run folder"
    }
    set commands [glob -nocomplain -directory $folder *.cmd]
    if {![llength $commands]} {
        error "runtimes: $folder holds no .cmd file, so its start is unknown"
    }
    set logs [lsearch -all -inline -regexp [files $folder] {\.log$}]
    if {![llength $logs]} {
        error "runtimes: $folder holds no .log file, so the run never ended"
    }
    set start [tcl::mathfunc::min {*}[lmap path $commands {file mtime $path}]]
    set end   [tcl::mathfunc::max {*}[lmap path [files $folder] {file mtime $path}]]
    return [expr {$end - $start}]
}

# ----------------------------------------------------------------------------
# Benches, faults and checks
# ----------------------------------------------------------------------------

# {bench {runs N total S longest S}} over the point folders of each bench
proc ::ranfet::runtimes::benches {spec} {
    if {![file isdirectory $spec]} {
        error "runtimes: $spec: no spec folder"
    }
    set result [dict create]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set times [lmap point [glob -nocomplain -type d -directory $bench *] {span $point}]
        if {![llength $times]} {
            error "runtimes: bench folder $bench holds no run"
        }
        dict set result [file tail $bench] [dict create runs [llength $times] \
            total [tcl::mathop::+ {*}$times] longest [tcl::mathfunc::max {*}$times]]
    }
    if {![dict size $result]} {
        error "runtimes: $spec holds no bench folder"
    }
    return $result
}

# {fault seconds}: one folder a fault, and the runs of the clean project
# that its check is compared with (clean-*, a folder or a log)
proc ::ranfet::runtimes::faults {folder} {
    if {![file isdirectory $folder]} {
        error "runtimes: $folder: no faults folder"
    }
    set result [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        set name [file tail $path]
        if {[file isdirectory $path]} {
            dict set result $name [span $path]
        } elseif {[string match *.log $name]} {
            if {![file exists $path.cmd]} {
                error "runtimes: $path has no $name.cmd, so its start is unknown"
            }
            dict set result [file rootname $name] [expr {[file mtime $path] - [file mtime $path.cmd]}]
        }
    }
    if {![dict size $result]} {
        error "runtimes: $folder holds no fault run"
    }
    return $result
}

# {check seconds} from signoff's report.json
proc ::ranfet::runtimes::checks {path} {
    if {[catch {::ranfet::fit::read_text $path report} text]} {
        error "runtimes: $text"
    }
    if {[catch {::json::json2dict $text} data] || ![dict exists $data checks]} {
        error "runtimes: $path is not a signoff report with checks"
    }
    set result [dict create]
    dict for {name check} [dict get $data checks] {
        if {![dict exists $check seconds] || ![string is double -strict [dict get $check seconds]]} {
            error "runtimes: check $name in $path has no time"
        }
        dict set result $name [dict get $check seconds]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Printed table
# ----------------------------------------------------------------------------

proc ::ranfet::runtimes::report {folder} {
    set lines [list "check        seconds"]
    dict for {name seconds} [checks [file join $folder report.json]] {
        lappend lines [format "%-12s %7.0f" $name $seconds]
    }

    lappend lines "" "bench        runs   total s   longest s"
    dict for {name times} [benches [file join $folder spec]] {
        dict with times {
            lappend lines [format "%-12s %4d %9d %11d" $name $runs $total $longest]
        }
    }

    lappend lines "" "fault                   seconds"
    dict for {name seconds} [faults [file join $folder faults]] {
        lappend lines [format "%-22s %9d" $name $seconds]
    }
    return [join $lines \n]
}
