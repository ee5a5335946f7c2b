# ----------------------------------------------------------------------------
# headroom.tcl    VDS - VDSAT of every device class over the grid
# ----------------------------------------------------------------------------

# Run from the project root:
#   tclsh designs/gilbert_mult/study/headroom.tcl ?--jobs N?
# The netlist names either end of a finger its drain, so abs(VDS) is used.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::fit
package require ranfet::runner
package require ranfet::sizes
package require ranfet::options

set pdk      [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set lib      [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set design   [file join $root designs gilbert_mult]
set out      [file join $root build study headroom]
set model    msky130_fd_pr__nfet_01v8
set count    13
set span     0.15

# Device classes: key, gate, the two contacts (either order), what it is
set classes {
    q1    xp     {outp s1}    "quad, xp to outp on s1"
    q2    xn     {outn s1}    "quad, xn to outn on s1"
    q4    xp     {outn s2}    "quad, xp to outn on s2"
    q3    xn     {outp s2}    "quad, xn to outp on s2"
    y1    yp     {s1 tail}    "Y pair, yp to s1"
    y2    yn     {s2 tail}    "Y pair, yn to s2"
    tail  ibias  {tail vss}   "tail finger"
    ref   ibias  {ibias vss}  "reference finger"
}

# One finger stands for each class: the first of the rows that the
# netlist writer makes from the sizes, as key, instance and description
proc headroom_probes {sizes} {
    set probes {}
    foreach {key gate contacts about} $::classes {
        set found {}
        foreach row [gilbert_rows $sizes] {
            set gates [dict get $row gates]
            set nets [dict get $row contacts]
            for {set i 0} {$i < [llength $gates] && $found eq {}} {incr i} {
                set pair [lsort [lrange $nets $i $i+1]]
                if {[lindex $gates $i] eq $gate && $pair eq [lsort $contacts]} {
                    set found [dict get $row tag]_$i
                }
            }
            if {$found ne {}} break
        }
        if {$found eq {}} {
            error "headroom: no finger of the $about in the rows"
        }
        lappend probes $key $found $about
    }
    return $probes
}

source [file join $design rows.tcl]

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

# Index of the least value of a list; the first wins a tie.
proc headroom_least {values} {
    if {[llength $values] == 0} {
        error "headroom: least of an empty list"
    }
    set best 0
    set low [lindex $values 0]
    set i 0
    foreach value $values {
        if {$value < $low} {
            set low $value
            set best $i
        }
        incr i
    }
    return $best
}

# Margins of one device class, abs(VDS) - VDSAT in V.  Returns the least
# over every point of the table with its X and Y, the margins at the four
# grid corners in the order (-,-) (-,+) (+,-) (+,+) of X and Y, and gm/ID
# at balance.
proc headroom_margins {table key} {
    set xs    [::ranfet::fit::column $table xin]
    set ys    [::ranfet::fit::column $table yin]
    set vds   [::ranfet::fit::column $table ${key}_vds]
    set vdsat [::ranfet::fit::column $table ${key}_vdsat]
    set ids   [::ranfet::fit::column $table ${key}_id]
    set gms   [::ranfet::fit::column $table ${key}_gm]
    foreach list [list $ys $vds $vdsat $ids $gms] {
        if {[llength $list] != [llength $xs]} {
            error "headroom: the columns of $key differ in length"
        }
    }
    set all [lmap d $vds s $vdsat {expr {abs($d) - $s}}]
    set low [headroom_least $all]

    set margins {}
    foreach {gx gy} {-0.15 -0.15 -0.15 0.15 0.15 -0.15 0.15 0.15} {
        set found 0
        foreach x $xs y $ys m $all {
            if {abs($x - $gx) < 1e-6 && abs($y - $gy) < 1e-6} {
                lappend margins $m
                set found 1
                break
            }
        }
        if {!$found} {error "headroom: no point at X = $gx, Y = $gy"}
    }

    set ratio {}
    foreach x $xs y $ys i $ids g $gms {
        if {abs($x) < 1e-6 && abs($y) < 1e-6} {
            if {$i == 0} {error "headroom: $key carries no current at balance"}
            set ratio [expr {abs($g) / abs($i)}]
            break
        }
    }
    if {$ratio eq {}} {error "headroom: no point at balance"}

    return [dict create least [lindex $all $low] x [lindex $xs $low] y [lindex $ys $low] \
        margins $margins gm_id $ratio]
}

# Key of the device class with the least margin, from a list of key and
# margins dict pairs; the first wins a tie.
proc headroom_weakest {results} {
    if {[llength $results] == 0} {
        error "headroom: no device to compare"
    }
    set keys  [lmap {key m} $results {set key}]
    set least [lmap {key m} $results {dict get $m least}]
    return [lindex $keys [headroom_least $least]]
}

# A negative margin puts the device in triode.
proc headroom_flag {margin} {
    expr {$margin < 0 ? "TRIODE" : ""}
}

proc grid_name {x y} {
    format "X%+d Y%+d" [expr {round($x * 1e3)}] [expr {round($y * 1e3)}]
}

# One table row: margins in mV, where the least falls, gm/ID in 1/V.
proc headroom_row {key about m} {
    set cells [lmap v [dict get $m margins] {format %.1f [expr {$v * 1e3}]}]
    set least [dict get $m least]
    string trimright [format "  %-5s %-24s %8.1f  %-10s %12s %12s %12s %12s %7.2f  %s" \
        $key $about [expr {$least * 1e3}] [grid_name [dict get $m x] [dict get $m y]] \
        {*}$cells [dict get $m gm_id] [headroom_flag $least]]
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

# The full grid of X and Y, or an error.
proc headroom_grid {table} {
    set xs [::ranfet::fit::column $table xin]
    set ys [::ranfet::fit::column $table yin]
    ::ranfet::fit::check_grid $xs $ys $::count $::span
}

# First line of an ngspice log that reports an error, or nothing.
proc headroom_log_error {text} {
    if {[regexp -nocase -line {^.*(\merror\M|\mfatal\M|\maborted\M).*$} $text line]} {
        return [string trim $line]
    }
    return ""
}

# Points of one finished run, read after its log is searched for errors.
# Every error names the corner and the log.
proc headroom_corner {name dir} {
    set log [file join $dir ngspice.log]
    set failed [catch {
        set chan [open $log]
        set text [read $chan]
        close $chan
        set line [headroom_log_error $text]
        if {$line ne ""} {
            error "ngspice reports '$line'"
        }
        set table [::ranfet::fit::read_table [file join $dir points.txt]]
        headroom_grid $table
    } message]
    if {$failed} {
        error "headroom: corner $name failed: $message (log $log)"
    }
    return $table
}

# Deck of one corner from a template: the kit, corner, design files of a
# netlist folder and the probes of the device classes
proc headroom_deck {template corner folder probes} {
    global lib model
    set saves {}; set lets {}; set columns {}
    foreach {key inst about} $probes {
        foreach q {vds vdsat id gm} {
            set probe "@m.xdut.x[string tolower $inst].$model\[$q\]"
            lappend saves $probe
            lappend lets "let ${key}_$q = $probe"
            lappend columns ${key}_$q
        }
    }
    string map [list @LIB@ $lib @PROCESS@ [dict get $corner process] \
        @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
        @NETLIST@ [file join $folder gilbert_mult.spice] @BIAS@ [file join $folder bias.spice] \
        @HARNESS@ [file join $folder harness.spice] \
        @SAVES@ [join $saves] @LETS@ [join $lets \n] @COLUMNS@ [join $columns]] $template
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

namespace eval ::headroom {
    variable waiting {}
    variable running 0
    variable finished 0
    variable total 0
    variable jobs 1
    variable label headroom
    variable start 0
    variable deck {}
    variable output
    variable status
}

# Runs the deck of the given name in every folder with ngspice, at most
# -jobs at once (never more than cores), writes each run's output to
# ngspice.log beside its deck, and returns a dict of folder and status:
# ok, or what failed.  A line on stderr that starts with -label counts
# the runs done and the seconds since the start as each one ends.
proc ::headroom::run {folders name args} {
    variable waiting $folders
    variable running 0
    variable finished 0
    variable total [llength $folders]
    variable deck $name
    variable jobs
    variable label
    variable start
    variable status
    variable output
    set options [dict create -jobs 1 -label headroom]
    if {[llength $args] % 2} {
        error "headroom: options of run come in pairs, -jobs N -label TEXT"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "headroom: run has no option '$option'; the options are -jobs N and -label TEXT"
        }
        dict set options $option $value
    }
    set label [dict get $options -label]
    set jobs [::ranfet::runner::jobs [dict get $options -jobs] $label]
    set start [clock milliseconds]
    array unset status
    array set status {}
    array unset output
    launch
    if {$running > 0} {vwait ::headroom::done}
    return [array get status]
}

proc ::headroom::launch {} {
    variable waiting
    variable running
    variable jobs
    variable deck
    variable output
    variable status
    while {$running < $jobs && [llength $waiting] > 0} {
        set waiting [lassign $waiting folder]
        set here [pwd]
        cd $folder
        set failed [catch {open |[list ngspice -b $deck 2>@1] r} chan]
        cd $here
        if {$failed} {
            set status($folder) "ngspice did not start ($chan)"
            progress
            continue
        }
        fconfigure $chan -blocking 0
        set output($folder) ""
        fileevent $chan readable [list ::headroom::collect $folder $chan]
        incr running
    }
    if {$running == 0} {set ::headroom::done 1}
}

# Runs done of the runs, and seconds since the start
proc ::headroom::progress {} {
    variable finished
    variable total
    variable label
    variable start
    incr finished
    puts stderr [format "%s: %d of %d runs done at %.1f s" $label $finished $total \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    flush stderr
}

proc ::headroom::collect {folder chan} {
    variable output
    append output($folder) [read $chan]
    if {[eof $chan]} {finish $folder $chan}
}

# The log is written and the status set once the run has ended.
proc ::headroom::finish {folder chan} {
    variable output
    variable status
    variable running
    fconfigure $chan -blocking 1
    set failed [catch {
        append output($folder) [read $chan]
        close $chan
    } message options]
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log $output($folder)
    close $log

    if {$failed} {
        set code [dict get $options -errorcode]
        set status($folder) [expr {[lindex $code 0] eq "CHILDSTATUS"
            ? "ngspice exited with code [lindex $code 2]" : "ngspice failed ($message)"}]
        set line [headroom_log_error $output($folder)]
        if {$line ne ""} {append status($folder) ", reporting '$line'"}
    }
    if {![info exists status($folder)]} {
        set status($folder) ok
    }
    incr running -1
    progress
    launch
}

# the tests source this file for the procedures alone
if {[info exists headroom_library]} return

if {[catch {gilbert_read_sizes [file join $design sizes.tcl] \
        [file join $root signoff gilbert_mult.limits.toml]} sizes]} {
    puts stderr "headroom: $sizes"
    exit 1
}
set devices [headroom_probes $sizes]

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

# make study passes JOBS as --jobs
if {[catch {::ranfet::options::parse $argv {jobs text}} given]} {
    puts stderr "headroom: $given"
    exit 2
}
set given [dict merge [dict create jobs [::ranfet::runner::cores]] $given]
if {[catch {::ranfet::runner::jobs [dict get $given jobs] headroom} jobs]} {
    puts stderr "$jobs (make study passes JOBS as --jobs)"
    exit 2
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
lappend corners {name ss_cold process ss vdd 1.62 temp -40} {name ff_hot process ff vdd 1.62 temp 125}

set chan [open [file join $design study headroom.sp]]
set template [read $chan]
close $chan

foreach corner $corners {
    set name [dict get $corner name]
    set dir [file join $out $name]
    file mkdir $dir
    set deck [headroom_deck $template $corner $design $devices]
    set chan [open [file join $dir headroom.sp] w]
    puts -nonewline $chan $deck
    close $chan
    file delete -force [file join $dir points.txt] [file join $dir ngspice.log]
}

# ----------------------------------------------------------------------------
# Runs, one ngspice process a corner
# ----------------------------------------------------------------------------

set statuses [::headroom::run [lmap corner $corners {file join $out [dict get $corner name]}] headroom.sp -jobs $jobs]

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

set failures {}
set summary {}
foreach corner $corners {
    set name [dict get $corner name]
    set dir [file join $out $name]
    set title [format "%s: %s, %.2f V, %g C" $name [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temp]]
    if {[dict get $statuses $dir] ne "ok"} {
        lappend failures "headroom: corner $name failed: [dict get $statuses $dir] (log [file join $dir ngspice.log])"
        lappend summary $title {}
        continue
    }
    if {[catch {
        set table [headroom_corner $name $dir]
        set results [lmap {key inst about} $devices {list $key [headroom_margins $table $key]}]
        set results [concat {*}$results]
    } message]} {
        if {![string match "headroom: corner*" $message]} {
            set message "headroom: corner $name failed: $message (log [file join $dir ngspice.log])"
        }
        lappend failures $message
        lappend summary $title {}
        continue
    }

    puts ""
    puts "$title"
    puts "  VDS - VDSAT in mV: least over the $count by $count grid and where, then at the grid corners; gm/ID at balance in 1/V"
    set heads [lmap {x y} {-0.15 -0.15 -0.15 0.15 0.15 -0.15 0.15 0.15} {grid_name $x $y}]
    puts [format "  %-5s %-24s %8s  %-10s %12s %12s %12s %12s %7s" \
        device class least at {*}$heads gm/ID]
    foreach {key inst about} $devices {
        puts [headroom_row $key $about [dict get $results $key]]
    }
    set weakest [headroom_weakest $results]
    lappend summary $title [list $weakest [dict get $results $weakest]]
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

puts ""
puts "Least VDS - VDSAT of any device over the grid, in mV"
array set abouts [concat {*}[lmap {key inst about} $devices {list $key $about}]]
foreach {title pick} $summary {
    if {$pick eq {}} {
        puts [format "  %-28s  FAILED" $title]
        continue
    }
    lassign $pick key m
    puts [string trimright [format "  %-28s  %-5s %-24s %8.1f  %-10s  %s" $title $key $abouts($key) \
        [expr {[dict get $m least] * 1e3}] [grid_name [dict get $m x] [dict get $m y]] \
        [headroom_flag [dict get $m least]]]]
}

if {[llength $failures] > 0} {
    foreach line $failures {puts stderr $line}
    exit 1
}
