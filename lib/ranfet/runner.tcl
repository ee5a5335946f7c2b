# ----------------------------------------------------------------------------
# runner.tcl    one ngspice process a corner, reduced to tables
# ----------------------------------------------------------------------------

#   ::ranfet::runner::build $corners {nfet_01v8 pfet_01v8 pfet_01v8_lvt} \
#       -jobs 2 -tables build/tables -runs build/runs -marker build/tables/built
#   ::ranfet::runner::reduce_step build/runs/tt nfet_01v8 0 $records $chan

package provide ranfet::runner 1.0
package require ranfet::devices
package require ranfet::deck
package require ranfet::table
package require ranfet::extract
package require ranfet::flicker
package require ranfet::fit

namespace eval ::ranfet::runner {
    variable ngspice ngspice

    # commit of the source a build runs from, kept in every table header
    variable commit unknown
    variable worker_script [file join [file dirname [file normalize [info script]]] worker.tcl]

    # state of the run in this process, and of the workers, by corner
    variable runs
    array set runs {}
    variable workers
    array set workers {}
    variable waiting 0
}

# Version word of the ngspice on PATH, such as ngspice-45
proc ::ranfet::runner::version {ngspice} {
    if {[catch {exec $ngspice -v 2>@1} text] && ![regexp {ngspice-\d+} $text]} {
        error "runner: '$ngspice -v' failed: [lindex [split $text \n] 0]"
    }
    if {![regexp {ngspice-\d+} $text word]} {
        error "runner: '$ngspice -v' printed no ngspice version"
    }
    return $word
}

# ----------------------------------------------------------------------------
# Reduction of one raw file
# ----------------------------------------------------------------------------

# Reads the raw file of one device and VSB step, checks its header, its
# row count and the VGS and VDS of every row, and appends the values to
# the table channel.  The file is deleted once it is reduced.
proc ::ranfet::runner::reduce_step {folder device step records chan} {
    set path [file join $folder [::ranfet::deck::step_file $device $step]]
    set where "run $folder, device $device, VSB step $step"
    if {![file readable $path]} {
        error "$where: raw file [file tail $path] was not written"
    }
    set raw [open $path rb]
    set text [read $raw]
    close $raw

    set columns [::ranfet::deck::columns $records $device]
    set width [llength $columns]
    set vgs_nodes [::ranfet::devices::nodes vgs]
    set vds_nodes [::ranfet::devices::nodes vds]
    set rows [expr {[llength $vgs_nodes] * [llength $vds_nodes]}]

    if {[string index $text end] ne "\n"} {
        error "$where: the last line of [file tail $path] is incomplete"
    }
    set cut [string first \n $text]
    set names [string range $text 0 $cut-1]
    if {[lrange $names 1 end] ne $columns} {
        error "$where: the columns of [file tail $path] are not the ones the deck wrote"
    }
    set body [string range $text $cut+1 end]
    if {[regexp -nocase {nan|inf} $body]} {
        error "$where: [file tail $path] holds nan or inf"
    }
    set count [regexp -all \n $body]
    if {$count != $rows} {
        error "$where: [file tail $path] has $count rows where the sweep demands $rows"
    }

    # every row is the VGS scale and one value a column
    if {[catch {binary format r* $body} packed]} {
        error "$where: [file tail $path] holds a value that is not a number"
    }
    set row_bytes [expr {4 * ($width + 1)}]
    if {[string length $packed] != $rows * $row_bytes} {
        error "$where: [file tail $path] holds [expr {[string length $packed] / 4}] values where the sweep demands [expr {$rows * ($width + 1)}]"
    }

    # axes of every row, then the values without the VGS and VDS columns
    set row 0
    foreach vds $vds_nodes {
        foreach vgs $vgs_nodes {
            binary scan $packed @[expr {$row * $row_bytes}]r2 axes
            lassign $axes got_vgs got_vds
            if {abs($got_vgs - $vgs) > 1e-6 || abs($got_vds - $vds) > 1e-6} {
                error "$where: row [expr {$row + 1}] of [file tail $path] is at VGS $got_vgs, VDS $got_vds where VGS $vgs, VDS $vds is due"
            }
            puts -nonewline $chan [string range $packed [expr {$row * $row_bytes + 8}] \
                [expr {($row + 1) * $row_bytes - 1}]]
            incr row
        }
    }
    file delete -- $path
}

# Reads the two extraction curves of one device of a run, checks their
# columns, rows and VGS, and returns the figures of every length by L.
# The files are deleted once they are read.
proc ::ranfet::runner::reduce_curves {run device} {
    foreach key {folder corner records} {set $key [dict get $run $key]}
    set where "run $folder, device $device, extraction curves"
    set nodes [::ranfet::devices::curve_nodes]
    set curves {}
    foreach kind {half linear} {
        set columns [concat v-sweep [::ranfet::deck::curve_columns $records $device $kind]]
        set path [file join $folder [::ranfet::deck::curve_file $device $kind]]
        if {[catch {::ranfet::fit::read_table $path} table]} {
            error "$where: $table"
        }
        if {[dict keys $table] ne $columns} {
            error "$where: the columns of [file tail $path] are not the ones the deck wrote"
        }
        set scale [dict get $table v-sweep]
        if {[llength $scale] != [llength $nodes]} {
            error "$where: [file tail $path] has [llength $scale] rows where the curve demands [llength $nodes]"
        }
        foreach got $scale due $nodes {
            if {abs($got - $due) > 1e-6} {
                error "$where: a row of [file tail $path] is at VGS $got where VGS $due is due"
            }
        }
        dict set curves $kind $table
    }

    set ut [::ranfet::extract::ut [dict get $corner temp]]
    set w $::ranfet::devices::finger_width
    set lengths {}
    foreach record $records {
        if {[dict get $record device] ne $device} continue
        set name [dict get $record name]
        set l [dict get $record l]
        set half [dict get $curves half]
        set half [list $nodes [dict get $half ${name}_id] [dict get $half ${name}_gm]]
        set linear [list $nodes [dict get $curves linear ${name}_id]]
        dict set lengths $l [::ranfet::extract::length $l $w $ut \
            $::ranfet::devices::vds_linear $half $linear "$where, L = $l um"]
    }
    foreach kind {half linear} {
        file delete -- [file join $folder [::ranfet::deck::curve_file $device $kind]]
    }
    return $lengths
}

# Flicker entries of one device of a run by L and gm/ID, from its noise
# files and the lines the control script printed; the files are deleted
# once read
proc ::ranfet::runner::reduce_flicker {run device} {
    foreach key {folder records printed} {set $key [dict get $run $key]}
    set lengths {}
    foreach record $records {
        if {[dict get $record device] ne $device} continue
        set name [dict get $record name]
        set entries {}
        foreach gm_id $::ranfet::devices::flicker_gm_id {
            set key ${name}_$gm_id
            set vgs [expr {[dict exists $printed vgs $key] ? [dict get $printed vgs $key] : ""}]
            set unreached [expr {[dict exists $printed unreached $key] ? [dict get $printed unreached $key] : ""}]
            set path [file join $folder [::ranfet::deck::flicker_file $name $gm_id]]
            if {[catch {::ranfet::flicker::entry $path $vgs $unreached} entry]} {
                error "run $folder, device $device, L = [dict get $record l] um, gm/ID $gm_id: $entry"
            }
            dict set entries $gm_id $entry
            file delete -- $path
        }
        dict set lengths [dict get $record l] $entries
    }
    return $lengths
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Peak resident memory of a process in MB, or "" where /proc has none
proc ::ranfet::runner::peak_memory {pid} {
    set status /proc/$pid/status
    if {[catch {open $status r} chan]} {return ""}
    set text [read $chan]
    close $chan
    if {[regexp {VmHWM:\s+(\d+)\s+kB} $text -> kb]} {
        return [expr {$kb / 1024.0}]
    }
    return ""
}

# Deletes the temporary files of a corner's folder, complete or not
proc ::ranfet::runner::clear {folder} {
    foreach path [glob -nocomplain -directory $folder *.new *.new.part] {
        file delete -force -- $path
    }
}

# The old table, thresholds and flicker files of the corner stay in
# place while the run writes its own under temporary names.
proc ::ranfet::runner::start {corner devices tables_folder runs_folder version} {
    variable runs
    variable ngspice
    variable commit
    set name [dict get $corner name]
    set folder [file join $runs_folder $name]
    file delete -force -- $folder
    file mkdir $folder
    set chan [open [file join $folder corner.sp] w]
    puts -nonewline $chan [::ranfet::deck::sweep $corner $devices]
    close $chan

    # temporaries of an earlier run that was cut off
    set corner_folder [file join $tables_folder $name]
    clear $corner_folder

    set records [::ranfet::deck::instances $devices]
    set outputs {}
    foreach device $devices {
        set header [::ranfet::table::header $device $corner $version $commit]
        set path [::ranfet::table::path $tables_folder $name $device]
        if {[catch {::ranfet::table::open_for_writing $path $header} chan]} {
            dict for {opened output} $outputs {catch {close [dict get $output chan]}}
            clear $corner_folder
            error "run $folder, device $device: $chan"
        }
        dict set outputs $device [dict create path $path header $header chan $chan]
    }

    set command [list sh -c {cd "$1" && exec "$0" -b corner.sp 2>&1} $ngspice $folder]
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0 -buffering line
    set runs($name) [dict create folder $folder devices $devices records $records \
        corner $corner version $version tables $tables_folder \
        outputs $outputs pipe $pipe pid [lindex [pid $pipe] 0] step 0 \
        extracted {} printed {vgs {} unreached {}} flicker {} \
        errors {} log {} start [clock milliseconds] memory ""]
    fileevent $pipe readable [list ::ranfet::runner::readable $name]
}

proc ::ranfet::runner::fail {name message} {
    variable runs
    dict lappend runs($name) errors $message
}

# File event of the ngspice pipe.  An error raised while its lines are
# taken fails the run and stops its ngspice; left to the event loop, it
# would leave the run waiting for ever.
proc ::ranfet::runner::readable {name} {
    variable runs
    if {[dict exists $runs($name) done]} return
    if {[catch {take_lines $name} message]} {
        abort $name "run [dict get $runs($name) folder]: $message"
    }
}

proc ::ranfet::runner::take_lines {name} {
    variable runs
    set pipe [dict get $runs($name) pipe]
    while {[gets $pipe line] >= 0} {
        dict lappend runs($name) log $line
        if {[regexp -nocase {error|bail out} $line]} {
            fail $name "run [dict get $runs($name) folder]: ngspice printed '$line'"
        }
        if {[regexp {^ranfet: step (\d+) written} $line -> step]} {
            step_done $name $step
        }
        if {[regexp {^ranfet: curves written} $line]} {
            reduce_devices $name extracted ::ranfet::runner::reduce_curves
        }
        if {[regexp {^vg_(\w+_\d+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set runs($name) printed vgs $key $value
        }
        if {[regexp {^ranfet: flicker (\w+) (\d+) unreached (above|below)$} $line -> instance gm_id side]} {
            dict set runs($name) printed unreached ${instance}_$gm_id \
                [expr {$side eq "above" ? "above the peak of gm/ID on the curve" : "below the least gm/ID on the curve"}]
        }
        if {[regexp {^ranfet: flicker written} $line]} {
            reduce_devices $name flicker ::ranfet::runner::reduce_flicker
        }
    }
    if {[eof $pipe]} {
        finish $name
    }
}

proc ::ranfet::runner::step_done {name step} {
    variable runs
    set run $runs($name)
    if {[llength [dict get $run errors]]} return
    set memory [peak_memory [dict get $run pid]]
    if {$memory ne ""} {dict set runs($name) memory $memory}
    if {$step != [dict get $run step]} {
        fail $name "run [dict get $run folder]: VSB step $step written where step [dict get $run step] was due"
        return
    }
    foreach device [dict get $run devices] {
        set chan [dict get $run outputs $device chan]
        if {[catch {reduce_step [dict get $run folder] $device $step \
                [dict get $run records] $chan} message]} {
            fail $name $message
            return
        }
    }
    dict incr runs($name) step
}

# Runs a reducer on every device of a run and keeps what it returns
# under key, by device; the first failure fails the run
proc ::ranfet::runner::reduce_devices {name key reducer} {
    variable runs
    set run $runs($name)
    if {[llength [dict get $run errors]]} return
    foreach device [dict get $run devices] {
        if {[catch {$reducer $run $device} result]} {
            fail $name $result
            return
        }
        dict set runs($name) $key $device $result
    }
}

# Fails a run that is still going, stops its ngspice and ends it
proc ::ranfet::runner::abort {name message} {
    variable runs
    if {[dict exists $runs($name) done]} return
    fail $name $message
    dict set runs($name) stopped 1
    catch {exec kill -KILL [dict get $runs($name) pid]}
    finish $name
}

# Stops every run of this process that is still going
proc ::ranfet::runner::stop {message} {
    variable runs
    foreach name [array names runs] {
        abort $name "run [dict get $runs($name) folder]: $message"
    }
}

# End of a run: its files are completed and put in place, or its
# temporaries are deleted.  Each step is caught, so that the run always
# ends and lowers the waiting count once.
proc ::ranfet::runner::finish {name} {
    variable runs
    variable waiting
    if {[dict exists $runs($name) done]} return
    set folder [dict get $runs($name) folder]
    catch {fileevent [dict get $runs($name) pipe] readable {}}
    if {[catch {
        set log [open [file join $folder ngspice.txt] w]
        puts $log [join [dict get $runs($name) log] \n]
        close $log
    } message]} {
        fail $name "run $folder: the ngspice log was not written: $message"
    }
    if {[catch {conclude $name} message]} {
        fail $name "run $folder: $message"
    }
    if {[llength [dict get $runs($name) errors]]} {
        discard $name
    }
    dict set runs($name) seconds [expr {([clock milliseconds] - [dict get $runs($name) start]) / 1000.0}]
    dict set runs($name) done 1
    incr waiting -1
}

# Closes ngspice's pipe, checks that every part of the run came in, and
# writes the new table, thresholds and flicker files of every device
# under their temporary names; only when all of them are complete are
# they renamed over the old ones.
proc ::ranfet::runner::conclude {name} {
    variable runs
    set run $runs($name)
    set folder [dict get $run folder]
    set pipe [dict get $run pipe]
    fconfigure $pipe -blocking 1
    set code [catch {close $pipe} message]
    dict set runs($name) closed 1
    if {[dict exists $run stopped]} return
    if {$code} {
        fail $name "run $folder: ngspice exited with an error: [lindex [split $message \n] 0]"
    }
    set run $runs($name)
    set steps [llength [::ranfet::devices::nodes vsb]]
    if {![llength [dict get $run errors]] && [dict get $run step] != $steps} {
        set device [lindex [dict get $run devices] 0]
        fail $name "run $folder, device $device: [dict get $run step] of $steps VSB steps written"
    }
    set run $runs($name)
    if {![llength [dict get $run errors]] && [dict size [dict get $run extracted]] != [llength [dict get $run devices]]} {
        fail $name "run $folder: the extraction curves were not written"
    }
    set run $runs($name)
    if {![llength [dict get $run errors]] && [dict size [dict get $run flicker]] != [llength [dict get $run devices]]} {
        fail $name "run $folder: the flicker corners were not written"
    }
    set run $runs($name)
    if {[llength [dict get $run errors]]} return

    # new files under their temporary names
    set corner [dict get $run corner]
    set version [dict get $run version]
    set tables [dict get $run tables]
    set paths {}
    dict for {device output} [dict get $run outputs] {
        dict set runs($name) outputs $device chan {}
        ::ranfet::table::finish [dict get $output chan] [dict get $output path] [dict get $output header]
        lappend paths [dict get $output path]
    }
    dict for {device lengths} [dict get $run extracted] {
        set path [::ranfet::extract::path $tables [dict get $corner name] $device]
        ::ranfet::extract::write [::ranfet::table::temporary $path] \
            [::ranfet::extract::header $device $corner $version] $lengths
        lappend paths $path
    }
    dict for {device lengths} [dict get $run flicker] {
        set path [::ranfet::flicker::path $tables [dict get $corner name] $device]
        ::ranfet::flicker::write [::ranfet::table::temporary $path] \
            [::ranfet::flicker::header $device $corner $version] $lengths
        lappend paths $path
    }

    # every one complete, then all renamed
    foreach path $paths {
        if {![file isfile [::ranfet::table::temporary $path]]} {
            error "[::ranfet::table::temporary $path] is missing after it was written"
        }
        if {[file isdirectory $path]} {
            error "$path is a directory; the new file cannot replace it"
        }
    }
    foreach path $paths {
        ::ranfet::table::commit $path
    }
}

# Closes a failed run's table channels, stops its ngspice where its
# pipe is still open, and deletes the corner's temporaries
proc ::ranfet::runner::discard {name} {
    variable runs
    set run $runs($name)
    dict for {device output} [dict get $run outputs] {
        if {[dict get $output chan] ne ""} {
            catch {close [dict get $output chan]}
        }
    }
    if {![dict exists $run closed]} {
        catch {exec kill -KILL [dict get $run pid]}
        catch {fconfigure [dict get $run pipe] -blocking 1}
        catch {close [dict get $run pipe]}
    }
    if {[catch {clear [file join [dict get $run tables] [dict get $run corner name]]} message]} {
        fail $name "run [dict get $run folder]: its temporary files were not all deleted: $message"
    }
}

# One corner in this process: the ngspice run and its reduction.
# Returns a dict of seconds and peak memory (MB); fails naming the run.
proc ::ranfet::runner::run_corner {corner devices tables_folder runs_folder version} {
    variable runs
    variable waiting
    set name [dict get $corner name]
    array unset runs
    set waiting 1
    start $corner $devices $tables_folder $runs_folder $version
    while {$waiting > 0} {
        vwait ::ranfet::runner::waiting
    }
    set run $runs($name)
    if {[llength [dict get $run errors]]} {
        error [join [dict get $run errors] \n]
    }
    return [dict create seconds [dict get $run seconds] memory [dict get $run memory]]
}

# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------

# Each corner runs in a worker process of its own (worker.tcl), which
# reduces its raw files while its ngspice goes on with the next step.
# The worker gets this process's grid and devices.
# The worker's last line is "ranfet-worker: ok DICT" or
# "ranfet-worker: failed MESSAGE" with the message's lines joined by |.
# Its standard input is a pipe from this process: when this process
# closes it, or ends, the worker stops its ngspice and its run fails.
proc ::ranfet::runner::spawn {corner devices tables_folder runs_folder version} {
    variable ngspice
    variable commit
    variable workers
    variable waiting
    variable worker_script
    set script $worker_script
    set arguments [list $corner $devices [file normalize $tables_folder] \
        [file normalize $runs_folder] $version $ngspice \
        $::ranfet::devices::axes $::ranfet::devices::devices $::ranfet::devices::curve \
        $::ranfet::devices::flicker_gm_id $::ranfet::devices::flicker_band $commit]
    set pipe [open |[list [info nameofexecutable] $script $arguments 2>@1] r+]
    fconfigure $pipe -blocking 0
    set name [dict get $corner name]
    set workers($name) [dict create pipe $pipe output {}]
    fileevent $pipe readable [list ::ranfet::runner::worker_readable $name]
    incr waiting
}

# File event of a worker's pipe; an error raised while it is read ends
# the worker with that error
proc ::ranfet::runner::worker_readable {name} {
    variable workers
    if {[dict exists $workers($name) done]} return
    if {[catch {worker_take $name} message]} {
        worker_end $name [list "worker of corner $name: $message"]
    }
}

proc ::ranfet::runner::worker_take {name} {
    variable workers
    set pipe [dict get $workers($name) pipe]
    dict append workers($name) output [read $pipe]
    if {![eof $pipe]} return
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    set code [catch {close $pipe} message]
    dict set workers($name) closed 1
    set output [dict get $workers($name) output]
    if {[regexp -line {^ranfet-worker: ok (.*)$} $output -> result]} {
        dict set workers($name) result $result
        worker_end $name {}
    } elseif {[regexp -line {^ranfet-worker: failed (.*)$} $output -> text]} {
        worker_end $name [split $text |]
    } else {
        worker_end $name [list "worker of corner $name ended without a result: [string trim [string range $output end-300 end]] [expr {$code ? $message : {}}]"]
    }
}

# Marks a worker done with its errors (none for a result), closing its
# pipe where it is still open
proc ::ranfet::runner::worker_end {name errors} {
    variable workers
    variable waiting
    if {[dict exists $workers($name) done]} return
    if {![dict exists $workers($name) closed]} {
        set pipe [dict get $workers($name) pipe]
        catch {fileevent $pipe readable {}}
        catch {close $pipe write}
        catch {fconfigure $pipe -blocking 1}
        catch {close $pipe}
        dict set workers($name) closed 1
    }
    if {[llength $errors]} {
        dict set workers($name) errors $errors
    }
    dict set workers($name) done 1
    incr waiting -1
}

# Closes the pipe to a worker that is still going, which makes it stop
# its ngspice and fail; it is read to its end as any other
proc ::ranfet::runner::stop_worker {name} {
    variable workers
    if {[dict exists $workers($name) done] || [dict exists $workers($name) stopped]} return
    dict set workers($name) stopped 1
    catch {close [dict get $workers($name) pipe] write}
}

# Cores of this machine, 1 where nproc is missing
proc ::ranfet::runner::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Processes at a time for a requested count: never more than the
# machine has cores.  The error names the command that was given it.
proc ::ranfet::runner::jobs {requested {command runner}} {
    if {![string is integer -strict $requested] || $requested < 1} {
        error "$command: --jobs must be a whole number of 1 or more, not '$requested'"
    }
    return [expr {min($requested, [cores])}]
}

# A device or corner named twice would have two workers write the same
# files
proc ::ranfet::runner::once {kind names} {
    set seen {}
    foreach name $names {
        if {$name in $seen} {
            error "runner: $kind $name is named twice; name each $kind once"
        }
        lappend seen $name
    }
}

# The marker of a complete build: a first line "ranfet-built 1" and the
# corners, devices and ngspice version of the build as Tcl dict lines.
# Written under a temporary name and renamed.
proc ::ranfet::runner::mark {path corners devices version} {
    file mkdir [file dirname $path]
    set chan [open $path.part w]
    puts $chan "ranfet-built 1"
    puts $chan [list corners [lmap corner $corners {dict get $corner name}]]
    puts $chan [list devices $devices]
    puts $chan [list ngspice $version]
    close $chan
    file rename -force -- $path.part $path
}

# Builds the tables of the devices at every corner, at most jobs ngspice
# processes at a time.  Prints a line a corner and device with the time
# since the start, and a line a corner.  The first corner that fails
# stops the others; the build fails naming every run that failed.
# -marker names a file that is deleted before the first corner starts
# and written once every corner is in place.  Returns a dict by corner
# of seconds and peak memory.
proc ::ranfet::runner::build {corners devices args} {
    variable workers
    variable waiting
    variable ngspice
    variable commit
    set options [dict merge {-jobs 1 -tables build/tables -runs build/runs -ngspice ngspice -quiet 0 -marker {} -commit unknown} $args]
    set jobs [jobs [dict get $options -jobs]]
    set ngspice [dict get $options -ngspice]
    set commit [dict get $options -commit]
    once device $devices
    once corner [lmap corner $corners {dict get $corner name}]
    foreach device $devices {::ranfet::devices::check $device}
    ::ranfet::deck::library
    set version [version $ngspice]
    set quiet [dict get $options -quiet]
    set marker [dict get $options -marker]
    if {$marker ne ""} {
        file delete -- $marker
    }

    array unset workers
    set start [clock milliseconds]
    set queue $corners
    set waiting 0
    set failed {}
    set report {}
    try {
        while {[llength $queue] || $waiting > 0} {
            while {[llength $queue] && $waiting < $jobs && ![llength $failed]} {
                set queue [lassign $queue corner]
                spawn $corner $devices [dict get $options -tables] [dict get $options -runs] $version
            }
            if {$waiting == 0} break
            vwait ::ranfet::runner::waiting
            foreach name [array names workers] {
                set worker $workers($name)
                if {![dict exists $worker done] || [dict exists $worker reported]} continue
                dict set workers($name) reported 1
                set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
                if {[dict exists $worker errors] && [dict exists $worker stopped]} {
                    if {!$quiet} {
                        puts [format "tables: %-8s stopped at %.1f s: another corner failed" $name $elapsed]
                        flush stdout
                    }
                    continue
                }
                if {[dict exists $worker errors]} {
                    lappend failed {*}[dict get $worker errors]
                    if {!$quiet} {
                        puts [format "tables: %-8s failed at %.1f s" $name $elapsed]
                        flush stdout
                    }
                    foreach other [array names workers] {
                        stop_worker $other
                    }
                    continue
                }
                set result [dict get $worker result]
                dict set report $name $result
                if {!$quiet} {
                    foreach device $devices {
                        puts [format "tables: %-8s %-14s %3d lengths  in place at %6.1f s" $name $device \
                            [llength [::ranfet::devices::lengths $device]] $elapsed]
                    }
                    set memory [dict get $result memory]
                    puts [format "tables: %-8s %5.1f s  %d tables  ngspice peak %s MB" $name \
                        [dict get $result seconds] [llength $devices] \
                        [expr {$memory eq "" ? "unread" : [format %.0f $memory]}]]
                    flush stdout
                }
            }
        }
    } finally {
        # workers left by an error of this loop
        foreach name [array names workers] {
            if {![dict exists $workers($name) done]} {
                worker_end $name [list "worker of corner $name: stopped, the build ended"]
            }
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    if {$marker ne ""} {
        mark $marker $corners $devices $version
    }
    return $report
}
