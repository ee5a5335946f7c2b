# ----------------------------------------------------------------------------
# headroom.test    margins of the headroom study
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set headroom_library 1
source [file join $root designs gilbert_mult study headroom.tcl]

set cases  [file join $root tests cases]
set points [::ranfet::fit::read_table [file join $cases headroom_points.txt]]

proc mv {values} {lmap v $values {format %.0f [expr {$v * 1e3}]}}

# Numbers agree within 0.01 (mV or 1/V), other words exactly, so a
# failure prints the expected and the actual values side by side.
proc match_numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($e - $a) > 0.01} {return 0}
        } elseif {[llength $e] > 1 || [llength $a] > 1} {
            if {![match_numbers $e $a]} {return 0}
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch numbers match_numbers

# least in mV, where, the four grid corners in mV, gm/ID
proc summary {m} {
    list [expr {[dict get $m least] * 1e3}] [grid_name [dict get $m x] [dict get $m y]] \
        [lmap v [dict get $m margins] {expr {$v * 1e3}}] [dict get $m gm_id]
}

# sets the VDS of one point so that its margin is the one given
proc plant {table key x y margin} {
    set vds [dict get $table ${key}_vds]
    set i 0
    foreach px [dict get $table xin] py [dict get $table yin] s [dict get $table ${key}_vdsat] {
        if {abs($px - $x) < 1e-6 && abs($py - $y) < 1e-6} {
            lset vds $i [expr {$s + $margin}]
        }
        incr i
    }
    dict set table ${key}_vds $vds
    return $table
}

# ----------------------------------------------------------------------------
# Hand-written 3 by 3 table
# ----------------------------------------------------------------------------

# q1 at (-,-) 0.50 - 0.20, (-,+) |-0.30| - 0.20, (+,-) 0.35 - 0.20,
# (+,+) 0.60 - 0.20; gm/ID at balance 250 uS / 25 uA
test margins-1 {margins at the four grid corners, reverse mode taken as abs(VDS)} -body {
    set m [headroom_margins $points q1]
    list [mv [dict get $m margins]] [mv [dict get $m least]] [format %.2f [dict get $m gm_id]]
} -result {{300 100 150 400} 100 10.00}

test margins-2 {the least is found with the smaller margin in the other order} -body {
    set t $points
    # swap the VDS of the (-,+) and (+,+) corners: rows 6 and 8
    set vds [dict get $t q1_vds]
    set a [lindex $vds 6]; lset vds 6 [lindex $vds 8]; lset vds 8 $a
    dict set t q1_vds $vds
    set m [headroom_margins $t q1]
    list [mv [dict get $m margins]] [mv [dict get $m least]]
} -result {{300 400 150 100} 100}

test margins-missing-1 {a table without a grid corner fails} -body {
    set t [dict create]
    dict for {k v} $points {dict set t $k [lreplace $v 8 8]}
    headroom_margins $t q1
} -returnCodes error -match glob -result {*no point at X = 0.15, Y = 0.15*}

test margins-column-1 {a table without the device fails} -body {
    headroom_margins $points q9
} -returnCodes error -match glob -result {*no column 'q9_vds'*}

test margins-grid-1 {the hand-written 3 by 3 table is not the full grid} -body {
    headroom_grid $points
} -returnCodes error -match glob -result {*grid holds 9 points, 169 expected*}

# ----------------------------------------------------------------------------
# Planted 13 by 13 grid
# ----------------------------------------------------------------------------

set planted [::ranfet::fit::read_table [file join $cases headroom_planted.txt]]

# y1: abs(VDS) - VDSAT = 0.15 + abs(X) - 0.5 Y in V
# least at X = 0, Y = +0.15: 0.15 + 0 - 0.075 = 75 mV
# grid corners: (-,-) 0.15 + 0.15 + 0.075 = 375, (-,+) 0.15 + 0.15 - 0.075
# = 225, (+,-) 375, (+,+) 225 mV; gm/ID at balance 250 uS / 20 uA = 12.5
test planted-1 {the least at X = 0, Y = +150 mV is reported there, not at a grid corner} -body {
    headroom_grid $planted
    summary [headroom_margins $planted y1]
} -match numbers -result {75.0 {X+0 Y+150} {375.0 225.0 375.0 225.0} 12.5}

# tail: VDS -0.32 V (named in reverse), VDSAT 0.20 V: 120 mV at every
# point, so the first point of the sweep (X = Y = -150 mV) is reported;
# gm/ID 1.28 mS / 80 uA = 16
test planted-2 {a tie over the grid goes to the first point, abs(VDS) of a reversed finger} -body {
    summary [headroom_margins $planted tail]
} -match numbers -result {120.0 {X-150 Y-150} {120.0 120.0 120.0 120.0} 16.0}

# ----------------------------------------------------------------------------
# Least picks, unequal values in both orders
# ----------------------------------------------------------------------------

test least-1 {least of a list, smaller value last and first} -body {
    list [headroom_least {0.3 0.2 0.1}] [headroom_least {0.1 0.2 0.3}] \
         [headroom_least {0.01 -0.02}] [headroom_least {-0.02 0.01}]
} -result {2 0 1 0}

# X = 0, Y = -150 mV is point 78 of the sweep, before X = 0, Y = +150 mV
# (point 90, 75 mV); 70 mV planted there is the least, 80 mV is not
test least-2 {a smaller margin planted before the least is reported} -body {
    set m [headroom_margins [plant $planted y1 0.0 -0.15 0.070] y1]
    list [expr {[dict get $m least] * 1e3}] [grid_name [dict get $m x] [dict get $m y]]
} -match numbers -result {70.0 {X+0 Y-150}}

test least-3 {a larger margin planted before the least leaves it in place} -body {
    set m [headroom_margins [plant $planted y1 0.0 -0.15 0.080] y1]
    list [expr {[dict get $m least] * 1e3}] [grid_name [dict get $m x] [dict get $m y]]
} -match numbers -result {75.0 {X+0 Y+150}}

# X = +150 mV, Y = 0 (point 162) comes after the least at point 90
test least-4 {a smaller margin planted after the least is reported} -body {
    set m [headroom_margins [plant $planted y1 0.15 0.0 0.074] y1]
    list [expr {[dict get $m least] * 1e3}] [grid_name [dict get $m x] [dict get $m y]]
} -match numbers -result {74.0 {X+150 Y+0}}

test weakest-1 {the device with the least margin, first and last} -body {
    set y1   [dict create least 0.050]
    set tail [dict create least 0.120]
    list [headroom_weakest [list y1 $y1 tail $tail]] [headroom_weakest [list tail $tail y1 $y1]]
} -result {y1 y1}

# y1 75 mV against tail 120 mV; with 0.1 V added to every VDS of y1 its
# least is 175 mV, and the tail is the weaker, in either order
test weakest-2 {the weakest device of the planted grid, then with y1 raised} -body {
    set first [headroom_weakest [list y1 [headroom_margins $planted y1] \
        tail [headroom_margins $planted tail]]]
    set t $planted
    dict set t y1_vds [lmap v [dict get $t y1_vds] {expr {$v + 0.1}}]
    set m [headroom_margins $t y1]
    set tail [headroom_margins $t tail]
    list $first [headroom_weakest [list y1 $m tail $tail]] [headroom_weakest [list tail $tail y1 $m]] \
        [expr {[dict get $m least] * 1e3}] [grid_name [dict get $m x] [dict get $m y]]
} -match numbers -result {y1 tail tail 175.0 {X+0 Y+150}}

# ----------------------------------------------------------------------------
# Triode
# ----------------------------------------------------------------------------

test triode-1 {a margin just below zero is flagged, one just above and zero are not} -body {
    list [headroom_flag -0.0001] [headroom_flag 0.0001] [headroom_flag 0.0]
} -result {TRIODE {} {}}

# VDS 0.20 V against VDSAT 0.25 V at X = 0, Y = +150 mV: -50 mV
test triode-2 {a negative least is printed as negative and flagged} -body {
    set m [headroom_margins [plant $planted y1 0.0 0.15 -0.050] y1]
    set row [headroom_row y1 "Y pair, yp to s1" $m]
    list [expr {[dict get $m least] * 1e3}] [regexp {  -50\.0  X\+0 Y\+150 } $row] \
        [string match {*  TRIODE} $row]
} -match numbers -result {-50.0 1 1}

test triode-3 {a positive least carries no flag} -body {
    string match *TRIODE* [headroom_row y1 "Y pair, yp to s1" [headroom_margins $planted y1]]
} -result 0

# ----------------------------------------------------------------------------
# Missing, short and garbled input
# ----------------------------------------------------------------------------

proc read_case {name} {
    set table [::ranfet::fit::read_table [file join $::cases $name]]
    headroom_grid $table
    return $table
}

test input-missing-1 {a missing points file fails} -body {
    read_case headroom_no_such_file.txt
} -returnCodes error -match glob -result {*missing or unreadable*}

test input-short-1 {a grid without the point that holds the least fails} -body {
    read_case headroom_short.txt
} -returnCodes error -match glob -result {*grid holds 168 points, 169 expected*}

test input-twice-1 {a grid with one point twice and one missing fails} -body {
    read_case headroom_twice.txt
} -returnCodes error -match glob -result {*appears twice*}

test input-garbled-1 {a garbled number fails} -body {
    read_case headroom_garbled.txt
} -returnCodes error -match glob -result {*'2.5e-0x1' is not a finite number*}

test input-nan-1 {nan fails} -body {
    read_case headroom_nan.txt
} -returnCodes error -match glob -result {*'nan' is not a finite number*}

test input-cut-1 {a file cut inside its last number fails} -body {
    read_case headroom_cut.txt
} -returnCodes error -match glob -result {*headroom_cut.txt*incomplete*}

test input-cut-2 {a file cut halfway through a row fails} -body {
    read_case headroom_cutrow.txt
} -returnCodes error -match glob -result {*headroom_cutrow.txt*}

test input-column-1 {a table without VDSAT of the device fails} -body {
    headroom_margins [read_case headroom_nocolumn.txt] y1
} -returnCodes error -match glob -result {*no column 'y1_vdsat'*}

test input-column-2 {a table without the Y column fails the grid check} -body {
    headroom_grid [dict remove $planted yin]
} -returnCodes error -match glob -result {*no column 'yin'*}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

# a run folder holding the cases given as its points file and log; a
# missing case leaves its file out
proc run_corner {points log} {
    set dir [makeDirectory headroom_run]
    foreach {name file} [list points.txt $points ngspice.log $log] {
        file delete [file join $dir $name]
        if {[file exists [file join $::cases $file]]} {
            file copy [file join $::cases $file] [file join $dir $name]
        }
    }
    set code [catch {headroom_corner ss_hot $dir} result]
    removeDirectory headroom_run
    if {$code} {return -code error $result}
    return $result
}

test corner-1 {a clean run folder gives its table} -body {
    summary [headroom_margins [run_corner headroom_planted.txt headroom_log_clean.txt] y1]
} -match numbers -result {75.0 {X+0 Y+150} {375.0 225.0 375.0 225.0} 12.5}

test corner-2 {an ngspice error in the log fails, naming the corner and the log} -body {
    run_corner headroom_planted.txt headroom_log_error.txt
} -returnCodes error -match glob -result {headroom: corner ss_hot failed: ngspice reports 'Error: circuit not parsed.' (log */ngspice.log)}

test corner-3 {a missing points file fails, naming the corner and the log} -body {
    run_corner headroom_no_such_file.txt headroom_log_clean.txt
} -returnCodes error -match glob -result {headroom: corner ss_hot failed: *points.txt: file missing or unreadable (log */ngspice.log)}

test corner-4 {a short points file fails, naming the corner and the log} -body {
    run_corner headroom_short.txt headroom_log_clean.txt
} -returnCodes error -match glob -result {headroom: corner ss_hot failed: grid holds 168 points, 169 expected (log */ngspice.log)}

test corner-5 {a cut points file fails, naming the corner and the log} -body {
    run_corner headroom_cut.txt headroom_log_clean.txt
} -returnCodes error -match glob -result {headroom: corner ss_hot failed: *incomplete* (log */ngspice.log)}

test corner-6 {a missing log fails} -body {
    run_corner headroom_planted.txt headroom_no_such_file.txt
} -returnCodes error -match glob -result {headroom: corner ss_hot failed: * (log */ngspice.log)}

# ----------------------------------------------------------------------------
# Runs at once
# ----------------------------------------------------------------------------

set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_headroom_[pid]]
file delete -force -- $scratch
file mkdir [file join $scratch bin]
file link -symbolic [file join $scratch bin ngspice] [file join $cases headroom_ngspice.sh]

# Runs the stand-in in count folders at most jobs at once, the decks of
# the folders in garbled holding the word garbled.  Returns the statuses
# in folder order and the most runs that overlapped in time.
proc stand_in_runs {name count jobs {garbled {}}} {
    global scratch env
    set folders {}
    for {set i 1} {$i <= $count} {incr i} {
        set folder [file join $scratch $name run_$i]
        file mkdir $folder
        set chan [open [file join $folder stand_in.sp] w]
        puts $chan [expr {$i in $garbled ? "garbled deck" : "good deck"}]
        close $chan
        lappend folders $folder
    }
    set log [file join $scratch $name times.txt]
    set saved $env(PATH)
    set env(PATH) [file join $scratch bin]:$env(PATH)
    set env(HEADROOM_STAND_IN_LOG) $log
    try {
        set statuses [::headroom::run $folders stand_in.sp -jobs $jobs -label stand-in]
    } finally {
        set env(PATH) $saved
        unset env(HEADROOM_STAND_IN_LOG)
    }

    # starts count up and ends down, in time order
    set chan [open $log]
    set events [lsort -integer -index 1 [split [string trim [read $chan]] \n]]
    close $chan
    set at_once 0
    set most 0
    foreach event $events {
        incr at_once [expr {[lindex $event 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $at_once)}]
    }
    return [list [lmap folder $folders {dict get $statuses $folder}] $most [llength $events]]
}

test runs-jobs-1 {one job runs the stand-ins one after the other} -body {
    stand_in_runs one 4 1
} -errorOutput * -match glob -result {{ok ok ok ok} 1 8}

test runs-jobs-2 {two jobs run two stand-ins at once and never three} -body {
    stand_in_runs two 5 2
} -errorOutput * -match glob -result [list {ok ok ok ok ok} [expr {min(2, [::ranfet::runner::cores])}] 10]

test runs-jobs-3 {more jobs than runs start every run at once} -body {
    stand_in_runs three 3 3
} -errorOutput * -match glob -result [list {ok ok ok} [expr {min(3, [::ranfet::runner::cores])}] 6]

test runs-progress-1 {a line counts the runs done and the seconds as each ends} -body {
    lindex [stand_in_runs progress 3 2] 0
} -match regexp -result {ok ok ok} -errorOutput \
    {^stand-in: 1 of 3 runs done at \d+\.\d s\nstand-in: 2 of 3 runs done at \d+\.\d s\nstand-in: 3 of 3 runs done at \d+\.\d s\n$}

test runs-garbled-1 {a stand-in that fails fails its own run alone, and counts as done} -body {
    lindex [stand_in_runs garbled 3 2 {2}] 0
} -match glob -result {ok {ngspice exited with code 1, reporting 'Error: stand-in deck stand_in.sp is garbled'} ok} \
    -errorOutput "*stand-in: 3 of 3 runs done at *"

test runs-missing-1 {a missing ngspice fails every run with its reason} -body {
    set folder [file join $scratch missing run_1]
    file mkdir $folder
    set saved $env(PATH)
    set env(PATH) [file join $scratch nothing]
    try {
        dict get [::headroom::run [list $folder] stand_in.sp -jobs 1] $folder
    } finally {
        set env(PATH) $saved
    }
} -match glob -result {ngspice did not start (*ngspice*)} -errorOutput "headroom: 1 of 1 runs done at *"

foreach {name jobs} {zero 0 negative -1 word x empty {} fraction 1.5} {
    test runs-jobs-$name "a job count of '$jobs' is refused before any run starts" -body {
        set folder [file join $scratch refused_$name]
        file mkdir $folder
        ::headroom::run [list $folder] stand_in.sp -jobs $jobs -label stand-in
    } -returnCodes error -result "stand-in: --jobs must be a whole number of 1 or more, not '$jobs'"
}

test runs-option-1 {an unknown option of run is refused} -body {
    ::headroom::run {} stand_in.sp -cores 2
} -returnCodes error -result {headroom: run has no option '-cores'; the options are -jobs N and -label TEXT}

# ----------------------------------------------------------------------------
# Job counts of the commands
# ----------------------------------------------------------------------------

set headroom_script [file join $root designs gilbert_mult study headroom.tcl]
set size_script     [file join $root designs gilbert_mult size.tcl]

# exit code and output of a script, which must stop at its options
proc script {path args} {
    if {![catch {exec [info nameofexecutable] $path {*}$args < /dev/null 2>@1} output options]} {
        return [list 0 [string trim $output]]
    }
    set code [dict get $options -errorcode]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}] [string trim $output]]
}

foreach {name jobs} {zero 0 negative -1 word x} {
    test options-headroom-$name "headroom.tcl --jobs $jobs fails, naming --jobs and JOBS" -body {
        script $headroom_script --jobs $jobs
    } -result [list 2 "headroom: --jobs must be a whole number of 1 or more, not '$jobs' (make study passes JOBS as --jobs)"]

    test options-size-$name "size.tcl --study --jobs $jobs fails before it writes, naming --jobs and JOBS" -body {
        set sizes [file join $scratch sizes_$name.tcl]
        list {*}[script $size_script --study --jobs $jobs --sizes $sizes] [file exists $sizes]
    } -result [list 2 "size: --jobs must be a whole number of 1 or more, not '$jobs' (make size-study passes JOBS as --jobs)" 0]
}

test options-headroom-missing {headroom.tcl --jobs without a count fails} -body {
    script $headroom_script --jobs
} -result {2 {headroom: option --jobs needs a value}}

test options-headroom-twice {headroom.tcl --jobs given twice fails} -body {
    script $headroom_script --jobs 1 --jobs 2
} -result {2 {headroom: option --jobs is given twice; it takes one value}}

test options-headroom-unknown {headroom.tcl with an unknown option fails} -body {
    script $headroom_script --cores 2
} -result {2 {headroom: unknown option '--cores'; the options are --jobs}}

# make -n prints the commands without running them
foreach {target script} {study headroom.tcl size-study size.tcl} {
    test options-make-$target "make $target passes JOBS to $script as --jobs" -body {
        set text [exec make -n --no-print-directory -C $root $target JOBS=3 < /dev/null 2>@1]
        regexp -line -inline "^tclsh \\S+/$script .*--jobs \\S+" $text
    } -match glob -result "*$script*--jobs 3*"
}

file delete -force -- $scratch

cleanupTests
