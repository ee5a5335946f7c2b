# ----------------------------------------------------------------------------
# design_options.test    options and outputs of the design scripts
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root   [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
set size_library 1
source [file join $design size.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    ranfet_design_options_[pid]]
file delete -force -- $scratch
file mkdir $scratch

# Exit code, standard output and standard error of a design script
proc run_script {name args} {
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] [file join $::design $name] {*}$args 2> $errors} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set output [regsub {\n?child process exited abnormally$} $output {}]
    set chan [open $errors]
    set text [string trim [read $chan]]
    close $chan
    list $code $output $text
}

# An old output in a file of the scratch folder
proc old_file {name} {
    set path [file join $::scratch $name]
    set chan [open $path w]
    puts $chan old
    close $chan
    return $path
}

# ----------------------------------------------------------------------------
# Help
# ----------------------------------------------------------------------------

test help-size-1 {size.tcl --help prints its usage on standard output and exits 0} -body {
    lassign [run_script size.tcl --help] code output errors
    list $code [string match "usage: tclsh designs/gilbert_mult/size.tcl ?--study? *--sizes FILE*" $output] $errors
} -result {0 1 {}}

test help-predict-1 {predict.tcl --help prints its usage on standard output and exits 0} -body {
    lassign [run_script predict.tcl --help] code output errors
    list $code [string match "usage: tclsh designs/gilbert_mult/predict.tcl ?--sizes FILE? *--output FILE*" $output] $errors
} -result {0 1 {}}

test help-others-1 {the netlist writer and the study scripts print their usage with --help and exit 0} -body {
    lmap name {netlist.tcl study/solver.tcl study/coupling.tcl} {
        lassign [run_script $name --help] code output errors
        list $code [string match "usage: tclsh designs/gilbert_mult/$name*" $output] $errors
    }
} -result {{0 1 {}} {0 1 {}} {0 1 {}}}

# ----------------------------------------------------------------------------
# Options given twice
# ----------------------------------------------------------------------------

test twice-size-1 {size.tcl refuses each option given twice} -body {
    lmap options {{--study --study} {--tables a --tables b} {--sizes a --sizes b} {--study --attempts a --attempts b}} {
        lassign [run_script size.tcl {*}$options] code output errors
        list $code $errors
    }
} -result {{2 {size: option --study is given twice}} {2 {size: option --tables is given twice; it takes one value}} {2 {size: option --sizes is given twice; it takes one value}} {2 {size: option --attempts is given twice; it takes one value}}}

test twice-predict-1 {predict.tcl refuses each option given twice and leaves the old output} -body {
    set output [old_file twice.json]
    set out [lmap options [list "--output $output --output $output" {--sizes a --sizes b} {--tables a --tables b}] {
        lassign [run_script predict.tcl {*}$options] code text errors
        list $code $errors
    }]
    lappend out [string trim [read [set chan [open $output]]]][close $chan]
} -result {{2 {predict: option --output is given twice; it takes one value}} {2 {predict: option --sizes is given twice; it takes one value}} {2 {predict: option --tables is given twice; it takes one value}} old}

test twice-study-1 {the solver study refuses --jobs or --reuse given twice} -body {
    lmap options {{--jobs 1 --jobs 2} {--reuse --reuse}} {
        lassign [run_script study/solver.tcl {*}$options] code output errors
        list $code $errors
    }
} -result {{2 {solver: option --jobs is given twice; it takes one value}} {2 {solver: option --reuse is given twice}}}

test twice-arguments-1 {the netlist writer and the coupling study refuse more arguments than they take} -body {
    list [run_script netlist.tcl a b c] [run_script study/coupling.tcl a b]
} -result {{2 {} {usage: tclsh designs/gilbert_mult/netlist.tcl ?folder? ?sizes?}} {2 {} {usage: tclsh designs/gilbert_mult/study/coupling.tcl ?netlist?}}}

test twice-predict-2 {an option without its value is refused, naming the option} -body {
    run_script predict.tcl --sizes
} -result {2 {} {predict: option --sizes needs a value}}

# ----------------------------------------------------------------------------
# Outputs that are no regular file
# ----------------------------------------------------------------------------

test output-size-1 {size.tcl --sizes refuses a folder and leaves nothing in it} -body {
    set folder [file join $scratch size_folder]
    file mkdir $folder
    lassign [run_script size.tcl --sizes $folder] code output errors
    list $code [string map [list $folder FOLDER] $errors] [glob -nocomplain -directory $folder *]
} -result {1 {size: FOLDER is a directory, not a regular file; it is left as it is} {}}

test output-size-2 {size.tcl --sizes refuses a link and a device node and leaves both} -body {
    set link [file join $scratch size_link.tcl]
    exec ln -s [file join $scratch nowhere.tcl] $link
    set out {}
    foreach path [list $link /dev/null] {
        lassign [run_script size.tcl --sizes $path] code output errors
        lappend out $code [string map [list $path PATH] $errors]
    }
    file lstat $link status
    lappend out $status(type) [file type /dev/null]
} -result {1 {size: PATH is a symbolic link, not a regular file; it is left as it is} 1 {size: PATH is a character device, not a regular file; it is left as it is} link characterSpecial}

test output-size-3 {size.tcl --sizes refuses a path that ends in a slash} -body {
    lassign [run_script size.tcl --sizes $scratch/] code output errors
    list $code [string map [list $scratch SCRATCH] $errors]
} -result {1 {size: the output 'SCRATCH/' names no file}}

test output-size-4 {size.tcl --attempts refuses a regular file and a link before anything is written} -body {
    set file [old_file attempts.txt]
    set link [file join $scratch attempts_link]
    file mkdir [file join $scratch attempts_real]
    exec ln -s [file join $scratch attempts_real] $link
    set sizes [old_file attempts_sizes.tcl]
    set out {}
    foreach path [list $file $link] {
        lassign [run_script size.tcl --study --attempts $path --sizes $sizes] code output errors
        lappend out $code [string map [list $path PATH] $errors]
    }
    set chan [open $sizes]
    lappend out [string trim [read $chan]]
    close $chan
    set out
} -result {2 {size: --attempts PATH is of type file, not a folder; the attempt records go into a folder, which is made if missing} 2 {size: --attempts PATH is of type link, not a folder; the attempt records go into a folder, which is made if missing} old}

test output-predict-1 {predict.tcl --output refuses a folder and leaves nothing in it} -body {
    set folder [file join $scratch predict_folder]
    file mkdir $folder
    lassign [run_script predict.tcl --output $folder] code output errors
    list $code [string map [list $folder FOLDER] $errors] [glob -nocomplain -directory $folder *]
} -result {1 {predict: FOLDER is a directory, not a regular file; it is left as it is} {}}

test output-predict-2 {predict.tcl --output refuses a link and a device node and leaves both} -body {
    set link [file join $scratch predict_link.json]
    file link -symbolic $link [old_file predict_target.json]
    set out {}
    foreach path [list $link /dev/null] {
        lassign [run_script predict.tcl --output $path] code output errors
        lappend out $code [string map [list $path PATH] $errors]
    }
    file lstat $link status
    set chan [open $link]
    lappend out $status(type) [string trim [read $chan]] [file type /dev/null]
    close $chan
    set out
} -result {1 {predict: PATH is a symbolic link, not a regular file; it is left as it is} 1 {predict: PATH is a character device, not a regular file; it is left as it is} link old characterSpecial}

# ----------------------------------------------------------------------------
# Table lengths in the design scripts
# ----------------------------------------------------------------------------

test lengths-size-1 {every point of the study keeps each group on a table length} -body {
    set out {}
    foreach {name point} $points {
        lappend out [check_lengths $point]
    }
    lsort -unique $out
} -result {{}}

test lengths-size-2 {a point with the Y pair at L = 0.6 um is refused before sizing, naming the nearest lengths} -body {
    set point [dict get $points $kept]
    dict set point ypair l 0.6
    size_pass $point $guesses
} -returnCodes error -result {size: ypair l 0.6 um is not a table length of nfet_01v8; the nearest are 0.5 and 0.75 um}

test lengths-size-3 {a point's sizes go through the sizes file's checks before they are written} -body {
    set sizes [::ranfet::sizes::read [file join $design sizes.tcl] [gilbert_size_fields] 1.62]
    set high [dict replace $sizes vcmx 1.62]
    list [check_point_sizes kept $sizes] [catch {check_point_sizes kept $high} message] $message
} -result {{} 1 {size: point kept: vcmx 1.62 V is not inside the rails of 0 and 1.62 V (the lowest supply of the corners)}}

test lengths-predict-1 {the predictor refuses a group off the table lengths, in either direction of the nearest} -body {
    source [file join $root tests cases predict_sizes.tcl]
    lmap l {0.6 0.45} {
        set moved $sizes
        dict set moved ypair l $l
        catch {::gilbert::predict::device $moved tt ypair 0.8 0.5 0.0} message
        set message
    }
} -result {{predict: ypair l 0.6 um is not a table length of nfet_01v8; the nearest are 0.5 and 0.75 um} {predict: ypair l 0.45 um is not a table length of nfet_01v8; the nearest are 0.35 and 0.5 um}}

cleanupTests
file delete -force -- $scratch
