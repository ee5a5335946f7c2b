# ----------------------------------------------------------------------------
# command.test    options, lookup output and export of bin/ranfet
# ----------------------------------------------------------------------------

# Needs the tables and extractions of build/tables (make tables).  No
# test here starts ngspice: every tables command given is refused while
# its options are read.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::lookup
package require ranfet::export

set tables  [file join $root build tables]
set command [file join $root bin ranfet]
set case_folder [file join $root tests cases]
set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_command_[pid]]
::ranfet::lookup::folder $tables
file delete -force -- $scratch
file mkdir $scratch

# -match near: expected is a list of {value tolerance} pairs, one for each
# number of the result; a failure prints each number that is off
proc match_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        puts "near: [llength $expected] numbers expected, [llength $actual] found"
        return 0
    }
    set ok 1
    foreach pair $expected value $actual {
        lassign $pair want tol
        if {![string is double -strict $value] || abs($value - $want) > $tol} {
            puts "near: expected $want within $tol, actual $value"
            set ok 0
        }
    }
    return $ok
}
customMatch near match_near

# Exit code and output of bin/ranfet, standard error after standard
# output
proc ranfet {args} {
    set code [catch {exec [info nameofexecutable] $::command {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "bin/ranfet did not run: $output"
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Each {arguments message} pair whose exit code is not 1 or whose
# output is not the message
proc refusals {pairs} {
    set off {}
    foreach {arguments message} $pairs {
        lassign [ranfet {*}$arguments] code output
        if {$code != 1 || $output ne $message} {
            lappend off "$arguments: exit $code, '$output'"
        }
    }
    return $off
}

# a lookup and an export whose every option is good
set lookup_good [list lookup --device nfet_01v8 --corner tt --l 1 --vgs 0.8 --vds 0.9 --vsb 0 --tables $tables]
set export_good [list export --device nfet_01v8 --corner tt --l 1 --output [file join $scratch good.csv] --tables $tables]

# tables commands that must stop at their options: a missing limits
# file and folders of the scratch folder stop any that would not
set never [file join $scratch never]
set tables_safe [list --limits [file join $never limits.toml] --tables [file join $never tables] \
    --runs [file join $never runs]]

# ----------------------------------------------------------------------------
# Option values
# ----------------------------------------------------------------------------

set bad_numbers {0.5V 1e nan inf -inf 0x1 {} * 1e999 1,5 {0.5 }}

test command-number-1 {a --vds that is not a finite decimal number is refused, naming the option} -body {
    set pairs {}
    foreach value $bad_numbers {
        set arguments [lreplace $lookup_good 10 10 $value]
        lappend pairs $arguments "ranfet: option --vds: '$value' is not a finite decimal number"
    }
    refusals $pairs
} -result {}

test command-number-2 {each number option of the lookup refuses 0.5V and nan, naming itself} -body {
    set pairs {}
    foreach value {0.5V nan} {
        foreach option {l vgs vds vsb} {
            set arguments [lreplace $lookup_good [lsearch -exact $lookup_good --$option]+1 \
                [lsearch -exact $lookup_good --$option]+1 $value]
            lappend pairs $arguments "ranfet: option --$option: '$value' is not a finite decimal number"
        }
        set arguments [list lookup --device nfet_01v8 --corner tt --l 1 --gmid $value --vds 0.9 --vsb 0 --tables $tables]
        lappend pairs $arguments "ranfet: option --gmid: '$value' is not a finite decimal number"
    }
    refusals $pairs
} -result {}

test command-number-3 {an export --l that is not a finite decimal number is refused and nothing is written} -body {
    set pairs {}
    foreach value $bad_numbers {
        set arguments [list export --device nfet_01v8 --corner tt --l 0.5 --l $value \
            --output [file join $scratch number.csv] --tables $tables]
        lappend pairs $arguments "ranfet: option --l: '$value' is not a finite decimal number"
    }
    list [refusals $pairs] [glob -nocomplain -directory $scratch number.csv*]
} -result {{} {}}

test command-number-4 {a --jobs that is not a whole number is refused before anything starts} -body {
    set pairs {}
    foreach value {2.5 1e1 -1 +2 two 0x2 {} { 2}} {
        lappend pairs [list tables --jobs $value {*}$tables_safe] \
            "ranfet: option --jobs: '$value' is not a whole number"
    }
    list [refusals $pairs] [file exists $never]
} -result {{} 0}

# 9e-1, .9, +0.9 and 0.90 are the decimal 0.9, and 08 is 8, not a bad
# octal number
test command-number-5 {numbers in any decimal form are taken as the same value} -body {
    set first [lindex [ranfet {*}$lookup_good] 1]
    set off {}
    foreach value {9e-1 .9 +0.9 0.90 0.9000000000} {
        lassign [ranfet {*}[lreplace $lookup_good 10 10 $value]] code output
        if {$code != 0 || $output ne $first} {
            lappend off "--vds $value: exit $code"
        }
    }
    lassign [ranfet lookup --device nfet_01v8 --corner tt --l 08 --vgs 0.8 --vds 0.9 --vsb 0 --tables $tables] code output
    list $off $code $output
} -result {{} 1 {ranfet: lookup: L 8.0 um is outside the measured lengths of nfet_01v8, 0.15 to 4 um}}

test command-text-1 {an empty device, corner, output or tables folder is refused, naming the option} -body {
    refusals [list \
        [lreplace $lookup_good 2 2 {}] "ranfet: option --device: the value is empty" \
        [lreplace $lookup_good 4 4 {}] "ranfet: option --corner: the value is empty" \
        [lreplace $lookup_good end end {}] "ranfet: option --tables: the value is empty" \
        [lreplace $export_good 8 8 {}] "ranfet: option --output: the value is empty"]
} -result {}

# ----------------------------------------------------------------------------
# Repeated options
# ----------------------------------------------------------------------------

test command-repeat-1 {each option of the lookup given twice is refused, naming it} -body {
    set pairs {}
    foreach option {device corner l vgs vds vsb tables} {
        set at [lsearch -exact $lookup_good --$option]
        lappend pairs [linsert $lookup_good 1 --$option [lindex $lookup_good $at+1]] \
            "ranfet: option --$option is given twice; it takes one value"
    }
    lappend pairs [list lookup --device nfet_01v8 --corner tt --l 1 --gmid 10 --gmid 12 --vds 0.9 --vsb 0] \
        "ranfet: option --gmid is given twice; it takes one value"
    lappend pairs [list lookup --device nfet_01v8 --corner tt --l 1 --vgs 0.8 --vds 0.9 --vsb 0 --kit sky130 --kit sky130] \
        "ranfet: option --kit is given twice; it takes one value"
    refusals $pairs
} -result {}

test command-repeat-2 {a single-valued option of export, report or tables given twice is refused} -body {
    set pairs {}
    foreach option {device corner output tables} {
        set at [lsearch -exact $export_good --$option]
        lappend pairs [linsert $export_good 1 --$option [lindex $export_good $at+1]] \
            "ranfet: option --$option is given twice; it takes one value"
    }
    foreach option {output limits tables} {
        lappend pairs [list report --$option [file join $never a] --$option [file join $never b] {*}$tables_safe] \
            "ranfet: option --$option is given twice; it takes one value"
    }
    foreach {option one two} {jobs 1 2 limits a b tables a b runs a b} {
        lappend pairs [list tables --$option $one --$option $two {*}$tables_safe] \
            "ranfet: option --$option is given twice; it takes one value"
    }
    list [refusals $pairs] [file exists $never]
} -result {{} 0}

test command-repeat-3 {a device or corner named twice to tables is refused before anything starts} -body {
    list [refusals [list \
        [list tables --device nfet_01v8 --device pfet_01v8 --device nfet_01v8 {*}$tables_safe] \
            "ranfet: option --device: 'nfet_01v8' is given twice" \
        [list tables --corner tt --corner ss_hot --corner tt {*}$tables_safe] \
            "ranfet: option --corner: 'tt' is given twice"]] \
        [file exists $never]
} -result {{} 0}

# Two devices and two corners pass the options; the missing limits file
# then stops the command.
test command-repeat-4 {distinct devices and corners given to tables pass the options} -body {
    lassign [ranfet tables --device nfet_01v8 --device pfet_01v8 --corner tt --corner ss_hot {*}$tables_safe] code output
    list $code [string match "ranfet: *[file join $never limits.toml]*" $output] [file exists [file join $never runs]]
} -result {1 1 0}

test command-repeat-5 {an export length given twice, as 2 and 2.0, is refused and nothing is written} -body {
    set path [file join $scratch twice.csv]
    list [ranfet export --device nfet_01v8 --corner tt --l 2 --l 0.5 --l 2.0 --output $path --tables $tables] \
        [glob -nocomplain -directory $scratch twice.csv*]
} -result {{1 {ranfet: option --l: '2.0' is given twice}} {}}

# ----------------------------------------------------------------------------
# Lengths as numbers
# ----------------------------------------------------------------------------

test command-length-1 {--l 1.0 and --l 1 give the same output, with the flicker corners} -body {
    lassign [ranfet {*}$lookup_good] code_1 one
    lassign [ranfet {*}[lreplace $lookup_good 6 6 1.0]] code_2 two
    list $code_1 $code_2 [expr {$one eq $two}] \
        [regexp -line {^flicker corners at this L \(VDS 0\.9 V, VSB 0 V\):$} $two] \
        [regexp -all -line {^  (5|10|15|20) S/A } $two]
} -result {0 0 1 1 4}

test command-length-2 {between the table lengths the lookup has no flicker section} -body {
    lassign [ranfet {*}[lreplace $lookup_good 6 6 1.2]] code output
    list $code [string match *flicker* $output] [regexp -line {^  l +1 1\.5$} $output]
} -result {0 0 1}

test command-length-3 {--l '*' is refused by the lookup and by the export} -body {
    refusals [list \
        [lreplace $lookup_good 6 6 *] "ranfet: option --l: '*' is not a finite decimal number" \
        [lreplace $export_good 6 6 *] "ranfet: option --l: '*' is not a finite decimal number"]
} -result {}

test command-length-4 {export --l 1.0 writes the rows of the table length 1 um} -body {
    set path [file join $scratch one.csv]
    lassign [ranfet {*}[lreplace [lreplace $export_good 6 6 1.0] 8 8 $path]] code output
    set chan [open $path r]
    set lengths {}
    while {[gets $chan line] >= 0} {
        if {[regexp {^([0-9.]+),} $line -> l]} {dict incr lengths $l}
    }
    close $chan
    list $code $output $lengths
} -result [list 0 "export: 19440 rows of nfet_01v8 at tt written to [file join $scratch one.csv]" {1 19440}]

# ----------------------------------------------------------------------------
# gm/ID out of reach
# ----------------------------------------------------------------------------

# Printed ends of the reachable range of a lookup at gm/ID, and the
# output of the lookups at each of them
proc reach {device l gm_id} {
    lassign [ranfet lookup --device $device --corner tt --l $l --gmid $gm_id --vds 0.9 --vsb 0 --tables $::tables] code output
    if {$code != 1 || ![regexp {the reachable range is (\S+) to (\S+) S/A} $output -> least most]} {
        error "no reachable range: exit $code, '$output'"
    }
    set solved {}
    foreach end [list $least $most] {
        lassign [ranfet lookup --device $device --corner tt --l $l --gmid $end --vds 0.9 --vsb 0 --tables $::tables] code output
        lappend solved $code [regexp -line "^  gm_id +(\\S+) S/A$" $output -> value] [expr {$code == 0 ? $value / $end : 0}]
    }
    return [list $least $most $solved]
}

test command-gmid-1 {each printed end of the reachable range of nfet_01v8, given back as --gmid, is solved} -body {
    lassign [reach nfet_01v8 0.5 100] least most solved
    set solved
} -match near -result {{0 0} {1 0} {1.0 1e-6} {0 0} {1 0} {1.0 1e-6}}

test command-gmid-2 {each printed end of the reachable range of pfet_01v8, given back as --gmid, is solved} -body {
    lassign [reach pfet_01v8 3 0.5] least most solved
    set solved
} -match near -result {{0 0} {1 0} {1.0 1e-6} {0 0} {1 0} {1.0 1e-6}}

# Significant digits of a decimal number without an exponent
proc digits {text} {
    return [string length [string trimleft [string map {. {} - {}} $text] 0]]
}

# The ends are the gm/ID at the last VGS node and the greatest over the
# nodes, printed in 4 digits: the least rounded up and the most rounded
# down, so each lies inside the range by less than a unit of its fourth
# digit.
test command-gmid-3 {the printed ends are rounded inwards at their fourth digit} -body {
    set ratios {}
    foreach vgs [::ranfet::devices::nodes vgs] {
        set p [::ranfet::lookup::point nfet_01v8 tt 0.5 $vgs 0.9 0.0]
        lappend ratios [expr {[dict get $p gm] / [dict get $p id]}]
    }
    set least [lindex $ratios end]
    set most [tcl::mathfunc::max {*}$ratios]
    lassign [reach nfet_01v8 0.5 100] printed_least printed_most
    set unit_least [expr {10.0 ** (floor(log10($least)) - 3)}]
    set unit_most [expr {10.0 ** (floor(log10($most)) - 3)}]
    list [expr {($printed_least - $least) / $unit_least}] [expr {($most - $printed_most) / $unit_most}] \
        [digits $printed_least] [digits $printed_most]
} -match near -result {{0.5 0.5} {0.5 0.5} {4 0} {4 0}}

test command-gmid-4 {an out-of-reach gm/ID of a PMOS names VSD, VBS and VSG} -body {
    lassign [ranfet lookup --device pfet_01v8 --corner tt --l 3 --gmid 100 --vds 0.9 --vsb 0 --tables $tables] code output
    list $code [string match {ranfet: lookup: gm/ID 100 S/A is out of reach of pfet_01v8 at tt, L 3 um, VSD 0.9 V, VBS 0 V; the reachable range is * to * S/A (VSG 2 to 0 V)} $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Lookup output
# ----------------------------------------------------------------------------

test command-pmos-1 {a PMOS lookup says VSG, VSD and VBS and never VGS, VDS or VSB} -body {
    lassign [ranfet lookup --device pfet_01v8 --corner tt --l 1 --vgs 1.0 --vds 0.9 --vsb 0.2 --tables $tables] code output
    list $code [lindex [split $output \n] 0] \
        [regexp -line {^extraction at this L \(VSD 0\.9 V, VBS 0 V\):$} $output] \
        [regexp -line {^flicker corners at this L \(VSD 0\.9 V, VBS 0 V\):$} $output] \
        [regexp -all -line {^  (vsg|vsd|vbs) } $output] [regexp -nocase {\m(vgs|vds|vsb)\M} $output]
} -result {0 {pfet_01v8 at tt, one finger of W = 1 um, L = 1 um, VSG 1 V, VSD 0.9 V, VBS 0.2 V} 1 1 3 0}

test command-pmos-2 {a PMOS lookup at a gm/ID gives the solved VSG} -body {
    lassign [ranfet lookup --device pfet_01v8_lvt --corner tt --l 0.5 --gmid 10 --vds 0.9 --vsb 0 --tables $tables] code output
    list $code [regexp {^pfet_01v8_lvt at tt, one finger of W = 1 um, L = 0.5 um, gm/ID 10 S/A at VSG [0-9.]+ V, VSD 0.9 V, VBS 0 V\n} $output]
} -result {0 1}

test command-pmos-3 {a PMOS point outside the table names VSG, VSD and VBS} -body {
    refusals [list \
        [list lookup --device pfet_01v8 --corner tt --l 1 --vgs 2.1 --vds 0.9 --vsb 0 --tables $tables] \
        {ranfet: lookup: VSG 2.1 is outside the measured range 0 to 2 V} \
        [list lookup --device pfet_01v8 --corner tt --l 1 --vgs 1 --vds 0.01 --vsb 0 --tables $tables] \
        {ranfet: lookup: VSD 0.01 is outside the measured range 0.05 to 2 V} \
        [list lookup --device pfet_01v8 --corner tt --l 1 --vgs 1 --vds 0.9 --vsb 1.2 --tables $tables] \
        {ranfet: lookup: VBS 1.2 is outside the measured range 0 to 1 V}]
} -result {}

test command-nmos-1 {an NMOS lookup says VGS, VDS and VSB and never VSG, VSD or VBS} -body {
    lassign [ranfet {*}$lookup_good] code output
    list $code [lindex [split $output \n] 0] [regexp -all -line {^  (vgs|vds|vsb) } $output] \
        [regexp -nocase {\m(vsg|vsd|vbs)\M} $output]
} -result {0 {nfet_01v8 at tt, one finger of W = 1 um, L = 1 um, VGS 0.8 V, VDS 0.9 V, VSB 0 V} 3 0}

# supply and temperature from the corners of the limits file, and the
# extraction at half the supply
test command-corner-1 {the lookup prints the corner's supply and temperature and the VDS of the extraction} -body {
    set lines {}
    foreach corner {tt ss_hot ff_cold} {
        lassign [ranfet {*}[lreplace $lookup_good 4 4 $corner]] code output
        lappend lines $code
        foreach line [split $output \n] {
            if {[string match "corner *" $line] || [string match "extraction *" $line]} {
                lappend lines $line
            }
        }
    }
    set lines
} -result {0 {corner tt: supply 1.8 V, temperature 27 C} {extraction at this L (VDS 0.9 V, VSB 0 V):} 0 {corner ss_hot: supply 1.62 V, temperature 125 C} {extraction at this L (VDS 0.81 V, VSB 0 V):} 0 {corner ff_cold: supply 1.98 V, temperature -40 C} {extraction at this L (VDS 0.99 V, VSB 0 V):}}

# Printed fit error lines of a lookup output: fit_rms, fit_worst and
# whether the note of an approximate IC stands
proc fit_lines {output} {
    set values {}
    foreach field {fit_rms fit_worst} {
        if {![regexp -line "^  $field +(\\S+) % \\(" $output -> value]} {
            error "no $field line in '$output'"
        }
        lappend values $value
    }
    lappend values [regexp -line {^  IC at this point is approximate: the EKV fit's worst error is over 20 %\.$} $output]
    return $values
}

test command-fit-1 {the lookup prints fit_rms and fit_worst of the extraction file at a table length} -body {
    set row [dict get [::ranfet::lookup::thresholds tt nfet_01v8] lengths 1]
    lassign [ranfet {*}$lookup_good] code output
    lassign [fit_lines $output] rms worst
    list $code [expr {$rms - [dict get $row fit_rms]}] [expr {$worst - [dict get $row fit_worst]}]
} -match near -result {{0 0} {0 0.0006} {0 0.0006}}

# A table length of each device at tt where the file's fit_worst is
# above 20 % and one where it is not; the test first checks that the
# file holds them so.
proc fit_case {device l} {
    set worst [dict get [::ranfet::lookup::thresholds tt $device] lengths $l fit_worst]
    lassign [ranfet lookup --device $device --corner tt --l $l --vgs 1.0 --vds 0.9 --vsb 0 --tables $::tables] code output
    return [list [expr {$worst > 20.0}] $code [lindex [fit_lines $output] 2]]
}

test command-fit-2 {pfet_01v8 at L = 1 um, tt, fit_worst over 20 %: IC is called approximate} -body {
    fit_case pfet_01v8 1
} -result {1 0 1}

test command-fit-3 {nfet_01v8 at L = 1 um, tt, fit_worst under 20 %: no such note} -body {
    fit_case nfet_01v8 1
} -result {0 0 0}

# tests/cases/thresholds_fit_edge.txt holds nfet_01v8 at tt with
# fit_worst 20 % at L = 0.5 um and 20.001 % at L = 1 um; the note stands
# above 20 % only.  The table and flicker file are copies of the built
# ones.
proc edge_folder {name thresholds} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder tt]
    foreach kind {tbl flicker} {
        file copy -force [file join $::tables tt nfet_01v8.$kind] [file join $folder tt]
    }
    file copy -force [file join $::case_folder $thresholds] [file join $folder tt nfet_01v8.thresholds]
    return $folder
}

test command-fit-4 {fit_worst of exactly 20 % gives no note, 20.001 % gives it} -body {
    set folder [edge_folder edge thresholds_fit_edge.txt]
    set result {}
    foreach l {0.5 1} {
        lassign [ranfet lookup --device nfet_01v8 --corner tt --l $l --vgs 0.8 --vds 0.9 --vsb 0 --tables $folder] code output
        lappend result $code {*}[fit_lines $output]
    }
    set result
} -result {0 3.654 20.000 0 0 5.373 20.001 1}

test command-fit-5 {an extraction file without fit_worst at a length fails, naming the file} -body {
    set folder [edge_folder missing thresholds_fit_missing.txt]
    lassign [ranfet lookup --device nfet_01v8 --corner tt --l 0.5 --vgs 0.8 --vds 0.9 --vsb 0 --tables $folder] code output
    list $code [string match "ranfet: *[file join $folder tt nfet_01v8.thresholds]*fit_worst*" $output]
} -result {1 1}

test command-fit-6 {an extraction file with a garbled fit_worst fails, naming the file} -body {
    set folder [edge_folder garbled thresholds_fit_garbled.txt]
    lassign [ranfet lookup --device nfet_01v8 --corner tt --l 0.5 --vgs 0.8 --vds 0.9 --vsb 0 --tables $folder] code output
    list $code [string match "ranfet: *[file join $folder tt nfet_01v8.thresholds]*fit_worst*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Export targets
# ----------------------------------------------------------------------------

# Files in the scratch folder whose name holds .part
proc leftovers {} {
    return [glob -nocomplain -directory $::scratch -tails *.part*]
}

test command-export-1 {export to a directory is refused and the directory is left empty} -body {
    set folder [file join $scratch folder]
    file mkdir $folder
    list [ranfet {*}[lreplace $export_good 8 8 $folder]] [glob -nocomplain -directory $folder *] [leftovers]
} -result [list [list 1 "ranfet: export: [file join $scratch folder] is a directory, not a regular file; it is left as it is"] {} {}]

test command-export-2 {export to a symlink is refused; the link and its file are left as they were} -body {
    set file [file join $scratch kept.txt]
    set link [file join $scratch link.csv]
    set chan [open $file w]
    puts $chan kept
    close $chan
    file link -symbolic $link $file
    set result [ranfet {*}[lreplace $export_good 8 8 $link]]
    set chan [open $file r]
    set text [read -nonewline $chan]
    close $chan
    list $result [file type $link] $text [leftovers]
} -result [list [list 1 "ranfet: export: [file join $scratch link.csv] is a symbolic link, not a regular file; it is left as it is"] link kept {}]

test command-export-3 {export to a dangling symlink is refused and creates no file} -body {
    set link [file join $scratch dangling.csv]
    exec ln -s [file join $scratch absent.csv] $link
    list [lindex [ranfet {*}[lreplace $export_good 8 8 $link]] 0] [file type $link] \
        [file exists [file join $scratch absent.csv]] [leftovers]
} -result {1 link 0 {}}

test command-export-4 {export to /dev/null, a device node, is refused} -body {
    list [file type /dev/null] [ranfet {*}[lreplace $export_good 8 8 /dev/null]] [file type /dev/null]
} -result {characterSpecial {1 {ranfet: export: /dev/null is a character device, not a regular file; it is left as it is}} characterSpecial}

test command-export-5 {export over a regular file replaces it and leaves no temporary file} -body {
    set path [file join $scratch replaced.csv]
    set chan [open $path w]
    puts $chan old
    close $chan
    lassign [ranfet {*}[lreplace $export_good 8 8 $path]] code output
    set chan [open $path r]
    set first [gets $chan]
    close $chan
    list $code [file type $path] $first [leftovers]
} -result {0 file {# device nfet_01v8, corner tt, supply 1.8 V, temperature 27 C, one finger of W = 1 um} {}}

test command-export-6 {export into a folder that does not yet exist makes it} -body {
    set path [file join $scratch made deeper nfet.csv]
    list [lindex [ranfet {*}[lreplace $export_good 8 8 $path]] 0] [file type $path]
} -result {0 file}

# Comment lines and the column header of an export
proc export_head {device} {
    set path [file join $::scratch head_$device.csv]
    lassign [ranfet export --device $device --corner tt --l 0.5 --output $path --tables $::tables] code output
    if {$code} {error $output}
    set chan [open $path r]
    set head {}
    while {[gets $chan line] >= 0} {
        lappend head $line
        if {[string index $line 0] ne "#"} break
    }
    close $chan
    return $head
}

test command-export-7 {a PMOS export names its axes vbs, vsd and vsg} -body {
    set head [export_head pfet_01v8]
    list [lrange $head 0 1] [join [lrange [split [lindex $head end] ,] 0 4]] [regexp -nocase {\m(vgs|vds|vsb)\M} [join $head]]
} -result {{{# device pfet_01v8, corner tt, supply 1.8 V, temperature 27 C, one finger of W = 1 um} {# extraction at VSD 0.9 V, VBS 0 V}} {l[um] vbs[V] vsd[V] vsg[V] id[A]} 0}

test command-export-8 {an NMOS export names its axes vsb, vds and vgs} -body {
    set head [export_head nfet_01v8]
    list [llength $head] [lindex $head 1] [join [lrange [split [lindex $head end] ,] 0 4]] \
        [regexp {^# L 0.5 um: n \S+, IS \S+ A per square, fit_rms \S+ %, fit_worst \S+ %$} [lindex $head 2]]
} -result {4 {# extraction at VDS 0.9 V, VSB 0 V} {l[um] vsb[V] vds[V] vgs[V] id[A]} 1}

# ----------------------------------------------------------------------------
# Extraction between the table lengths
# ----------------------------------------------------------------------------

# Relative difference of each field of the extraction at l from want,
# a dict of the fields
proc extraction_off {l want} {
    set got [::ranfet::lookup::extraction nfet_01v8 tt $l]
    lmap field $::ranfet::extract::fields {
        set w [dict get $want $field]
        expr {([dict get $got $field] - $w) / ($w == 0 ? 1.0 : abs($w))}
    }
}

set each_field [lrepeat [llength $::ranfet::extract::fields] {0 1e-12}]

# At the last table length, 4 um, the extraction is the file's row of
# 4 um itself: the fraction between 3 and 4 um is 1, so a lookup that
# read the 3 um row twice would return that row.
test command-extraction-1 {the extraction of nfet_01v8 at L = 4 um is the file's row of 4 um} -body {
    extraction_off 4 [dict get [::ranfet::lookup::thresholds tt nfet_01v8] lengths 4]
} -match near -result $each_field

# A length between two table lengths: IS is exp((1 - t) ln IS(low) +
# t ln IS(high)) with t the fraction in log L; the fit's rms and worst
# error are the greater of the two rows and its node count the lesser;
# every other field is (1 - t) x(low) + t x(high).
proc between_want {low_l high_l l} {
    set lengths [dict get [::ranfet::lookup::thresholds tt nfet_01v8] lengths]
    set low [dict get $lengths $low_l]
    set high [dict get $lengths $high_l]
    set t [expr {log(double($l) / $low_l) / log(double($high_l) / $low_l)}]
    set want {}
    foreach field $::ranfet::extract::fields {
        set a [dict get $low $field]
        set b [dict get $high $field]
        switch -- $field {
            is                  {dict set want $field [expr {exp((1.0 - $t) * log($a) + $t * log($b))}]}
            fit_rms - fit_worst {dict set want $field [expr {max($a, $b)}]}
            fit_nodes           {dict set want $field [expr {min($a, $b)}]}
            default             {dict set want $field [expr {(1.0 - $t) * $a + $t * $b}]}
        }
    }
    return [list $t $want]
}

# t = ln(0.6/0.5) / ln(0.75/0.5) = 0.18232 / 0.40547 = 0.44966.  At tt
# the rms of 0.75 um is above that of 0.5 um, and its node count below.
test command-extraction-2 {the extraction of nfet_01v8 at L = 0.6 um lies between the rows of 0.5 and 0.75 um} -body {
    lassign [between_want 0.5 0.75 0.6] t want
    set lengths [dict get [::ranfet::lookup::thresholds tt nfet_01v8] lengths]
    list $t [expr {[dict get $lengths 0.75 fit_rms] > [dict get $lengths 0.5 fit_rms]}] \
        [expr {[dict get $lengths 0.75 fit_nodes] < [dict get $lengths 0.5 fit_nodes]}] \
        {*}[extraction_off 0.6 $want]
} -match near -result [list {0.44966 1e-5} {1 0} {1 0} {*}$each_field]

# t = ln(1.2/1) / ln(1.5/1) = 0.18232 / 0.40547 = 0.44966.  At tt the
# rms of 1 um is above that of 1.5 um, and its node count below: the
# other order of the greater and the lesser.
test command-extraction-3 {the extraction of nfet_01v8 at L = 1.2 um takes the greater error of the lower row} -body {
    lassign [between_want 1 1.5 1.2] t want
    set lengths [dict get [::ranfet::lookup::thresholds tt nfet_01v8] lengths]
    list $t [expr {[dict get $lengths 1 fit_rms] > [dict get $lengths 1.5 fit_rms]}] \
        [expr {[dict get $lengths 1 fit_nodes] < [dict get $lengths 1.5 fit_nodes]}] \
        {*}[extraction_off 1.2 $want]
} -match near -result [list {0.44966 1e-5} {1 0} {1 0} {*}$each_field]

# ----------------------------------------------------------------------------
# Model bins between the table lengths
# ----------------------------------------------------------------------------

# Note lines of a lookup of nfet_01v8 or another device at L
proc bins_lines {l {device nfet_01v8} {how {--vgs 0.8}}} {
    lassign [ranfet lookup --device $device --corner tt --l $l {*}$how --vds 0.9 --vsb 0 --tables $::tables] code output
    list $code [regexp -all -inline -line {^note: .*$} $output]
}

# At W = 1 um ngspice takes bin 38 (L 0.25 to 0.5 um) at 0.5 um, 37
# (0.5 to 1 um) at 0.75 and 1 um; bins 33 and 32 of pfet_01v8_lvt at
# 1.5 and 2 um (lookup-bins-ngspice).
test command-bins-1 {a lookup between table lengths names the model bins of both, apart or the same} -body {
    list [bins_lines 0.6] [bins_lines 0.8] [bins_lines 1.7 pfet_01v8_lvt] [bins_lines 0.6 nfet_01v8 {--gmid 10}]
} -result [list \
    {0 {{note: L 0.6 um lies between the table lengths 0.5 and 0.75 um, which fall in the neighbouring model bins 38 and 37 of the kit (L 0.25 to 0.5 um and 0.5 to 1 um at W = 1 um).}}} \
    {0 {{note: L 0.8 um lies between the table lengths 0.75 and 1 um, which both fall in model bin 37 of the kit (L 0.5 to 1 um at W = 1 um).}}} \
    {0 {{note: L 1.7 um lies between the table lengths 1.5 and 2 um, which fall in the neighbouring model bins 33 and 32 of the kit (L 1 to 1.5 um and 1.5 to 2 um at W = 1 um).}}} \
    {0 {{note: L 0.6 um lies between the table lengths 0.5 and 0.75 um, which fall in the neighbouring model bins 38 and 37 of the kit (L 0.25 to 0.5 um and 0.5 to 1 um at W = 1 um).}}}]

test command-bins-2 {at the table lengths, the ends among them, there is no note} -body {
    lmap l {0.15 0.5 1.0 4} {bins_lines $l}
} -result {{0 {}} {0 {}} {0 {}} {0 {}}}

# Exit code and output of bin/ranfet with PDK_ROOT set to a folder
proc without_kit {args} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {}}]
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    try {
        ranfet {*}$args
    } finally {
        if {$saved eq {}} {unset ::env(PDK_ROOT)} else {set ::env(PDK_ROOT) $saved}
    }
}

test command-bins-3 {without the kit a lookup between table lengths fails naming PDK_ROOT; one at a table length runs} -body {
    list [without_kit {*}[lreplace $lookup_good 6 6 0.6]] [lindex [without_kit {*}$lookup_good] 0]
} -result [list [list 1 "ranfet: lookup: the kit file [file join $scratch nokit sky130A libs.tech combined sky130.lib.spice] is missing; set PDK_ROOT to the folder that holds sky130A"] 0]

# ----------------------------------------------------------------------------
# Help
# ----------------------------------------------------------------------------

# Exit code, standard output and standard error of bin/ranfet
proc streams {args} {
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] $::command {*}$args 2> $errors} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "bin/ranfet did not run: $output"
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set chan [open $errors r]
    set text [read -nonewline $chan]
    close $chan
    return [list $code $output $text]
}

test command-help-1 {--help and -h print the usage of every command on standard output and exit 0} -body {
    lmap option {--help -h} {
        lassign [streams $option] code output errors
        list $code [regexp -all -line {^  ranfet (tables|lookup|size|export|report|times) } $output] \
            [regexp -line {^`ranfet COMMAND --help` describes one command\.$} $output] $errors
    }
} -result {{0 6 1 {}} {0 6 1 {}}}

test command-help-2 {each command's --help prints its usage line and exits 0} -body {
    lmap name {tables lookup size export report times} {
        lassign [streams $name --help] code output errors
        list $name $code [string match "usage: ranfet $name *" [lindex [split $output \n] 0]] $errors
    }
} -result {{tables 0 1 {}} {lookup 0 1 {}} {size 0 1 {}} {export 0 1 {}} {report 0 1 {}} {times 0 1 {}}}

test command-help-3 {size --help, also after an option, gives the finger limit and the table lengths of every device} -body {
    lassign [streams size --help] code_1 one errors_1
    lassign [streams size --device nfet_01v8 --help] code_2 two errors_2
    list $code_1 $code_2 [expr {$one eq $two}] $errors_1 $errors_2 \
        [regexp -line {^A device holds at most 10000 fingers\.  The table lengths \(um\) are:$} $one] \
        [regexp -line {^  pfet_01v8_lvt +0\.35 0\.5 0\.75 1 1\.5 2 3 4$} $one]
} -result {0 0 1 {} {} 1 1}

test command-help-4 {no command, or an unknown one, prints the usage on standard error and exits 2} -body {
    lmap arguments {{} nocommand --nohelp} {
        lassign [streams {*}$arguments] code output errors
        list $code $output [string match "usage:\n  ranfet tables *" $errors]
    }
} -result {{2 {} 1} {2 {} 1} {2 {} 1}}

file delete -force -- $scratch
cleanupTests
