# ----------------------------------------------------------------------------
# figures.test    figures at lookup, gm/ID solve, export and report
# ----------------------------------------------------------------------------

# Needs the tables and extractions of build/tables (make tables).  One
# ngspice process at tt simulates the second-simulation points.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::lookup
package require ranfet::direct
package require ranfet::export
package require ranfet::report

set tables  [file join $root build tables]
set scratch [file join $root build runs figures]
set limit   2.0
set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
set tt      [lindex $corners [lsearch -index 1 $corners tt]]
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

proc percent {value reference} {
    return [expr {100.0 * ($value / $reference - 1.0)}]
}

# ----------------------------------------------------------------------------
# Second simulation at tt
# ----------------------------------------------------------------------------

# fT points between table nodes in VGS, VDS and VSB, one a device
set ft_points {
    {device nfet_01v8     l 0.5  vgs 0.8125 vds 0.925 vsb 0.1}
    {device pfet_01v8     l 2    vgs 1.0125 vds 0.925 vsb 0.1}
    {device pfet_01v8_lvt l 0.35 vgs 0.6125 vds 0.925 vsb 0.1}
}

# gm/ID solves between VGS nodes, at VDS = VDD/2 and VSB = 0
set solves {
    {device nfet_01v8     l 0.5  gm_id 12.3}
    {device pfet_01v8     l 2    gm_id 12.3}
    {device pfet_01v8_lvt l 0.5  gm_id 7.7}
}

set setup_error {}
set solved {}
set direct {}
if {[catch {
    set vds [::ranfet::devices::vds_half $tt]
    set points $ft_points
    foreach solve $solves {
        set result [::ranfet::lookup::at_gm_id [dict get $solve device] tt [dict get $solve l] \
            [dict get $solve gm_id] $vds 0.0]
        lappend solved $result
        lappend points [dict create device [dict get $solve device] l [dict get $solve l] \
            vgs [dict get $result vgs] vds $vds vsb 0.0]
    }
    set direct [::ranfet::direct::points $tt $points [file join $scratch direct]]
} message]} {
    set setup_error $message
}

proc needs_setup {} {
    global setup_error
    if {$setup_error ne ""} {error $setup_error}
}

# ----------------------------------------------------------------------------
# Figures against a hand calculation at a table node
# ----------------------------------------------------------------------------

# nfet_01v8 and pfet_01v8 at tt on nodes: L 0.5 and 2 um (length 4 and
# 8), VSB 0, VDS 0.9 V (node 17), VGS 0.8 and 1.0 V (nodes 32 and 40).
# The figures are formed here from the stored values by hand:
#   gm/ID, ID/W with W = 1 um, Cgg/ID, gm/gds, fT = gm/(2 pi Cgg) and
#   IC = ID/(IS W/L) with IS per square from the extraction file.
proc hand {device l l_index vgs vgs_index} {
    global tables
    set handle [::ranfet::lookup::table tt $device]
    set stored [::ranfet::table::node $handle 0 17 $vgs_index $l_index]
    foreach quantity $::ranfet::devices::quantities value $stored {
        set $quantity $value
    }
    set is [dict get [::ranfet::extract::read [::ranfet::extract::path $tables tt $device]] lengths $l is]
    set pi 3.14159265358979
    set expected [list $gm/$id $id/1.0 $cgg/$id $gm/$gds "$gm/(2 pi $cgg)" "$id/($is x 1/$l)"]
    set hand [list [expr {$gm / $id}] [expr {$id / 1.0}] [expr {$cgg / $id}] \
        [expr {$gm / $gds}] [expr {$gm / (2.0 * $pi * $cgg)}] [expr {$id / ($is * 1.0 / $l)}]]
    set figures [::ranfet::lookup::figures $device tt $l $vgs 0.9 0.0]
    set off {}
    foreach name {gm_id id_w cgg_id gm_gds ft ic} want $hand text $expected {
        set got [dict get $figures $name]
        if {abs($got / $want - 1.0) > 1e-6} {
            lappend off "$name lookup $got hand $want ($text)"
        }
    }
    return $off
}

test figures-hand-1 {every figure of nfet_01v8 at a node equals the hand calculation} -body {
    hand nfet_01v8 0.5 4 0.8 32
} -result {}

test figures-hand-2 {every figure of pfet_01v8 at a node equals the hand calculation} -body {
    hand pfet_01v8 2 8 1.0 40
} -result {}

# ----------------------------------------------------------------------------
# fT against a direct operating point
# ----------------------------------------------------------------------------

test figures-ft-1 "fT from the lookup within $limit % of gm/(2 pi (cgg + cgso + cgdo + cgbo)) of ngspice" -body {
    needs_setup
    set off {}
    foreach point $ft_points result [lrange $direct 0 [llength $ft_points]-1] {
        dict with point {
            set table [dict get [::ranfet::lookup::figures $device tt $l $vgs $vds $vsb] ft]
        }
        # the direct cgg is formed as cgg + cgso + cgdo + cgbo
        set ft [expr {[dict get $result gm] / (2.0 * acos(-1.0) * [dict get $result cgg])}]
        if {abs([percent $table $ft]) > $limit} {
            lappend off [format "%s: table %.4e direct %.4e Hz (%+.2f %%)" $point $table $ft [percent $table $ft]]
        }
    }
    set off
} -result {}

# ----------------------------------------------------------------------------
# Lookup by gm/ID
# ----------------------------------------------------------------------------

test figures-gmid-1 {a gm/ID taken at a node is solved to that node exactly} -body {
    set node [::ranfet::lookup::point nfet_01v8 tt 0.5 0.8 0.9 0.0]
    set target [expr {[dict get $node gm] / [dict get $node id]}]
    set result [::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 $target 0.9 0.0]
    list [dict get $result vgs] [expr {[dict get $result gm_id] / $target}]
} -match near -result {{0.8 1e-7} {1.0 1e-9}}

test figures-gmid-2 "gm/ID solved between nodes: ngspice at the solved VGS gives the gm/ID and ID within $limit %" -body {
    needs_setup
    set off {}
    set offset [llength $ft_points]
    foreach solve $solves result $solved sim [lrange $direct $offset end] {
        set ratio [expr {[dict get $sim gm] / [dict get $sim id]}]
        set e_ratio [percent [dict get $solve gm_id] $ratio]
        set e_id [percent [dict get $result id] [dict get $sim id]]
        if {abs($e_ratio) > $limit || abs($e_id) > $limit} {
            lappend off [format "%s: VGS %.5f, gm/ID %+.2f %%, ID %+.2f %%" $solve [dict get $result vgs] $e_ratio $e_id]
        }
    }
    set off
} -result {}

test figures-gmid-3 {a gm/ID just above the largest reachable value fails and gives the range} -body {
    set most 0.0
    foreach vgs [::ranfet::devices::nodes vgs] {
        set p [::ranfet::lookup::point nfet_01v8 tt 0.5 $vgs 0.9 0.0]
        set most [expr {max($most, [dict get $p gm] / [dict get $p id])}]
    }
    set inside [catch {::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 [expr {$most * (1 - 1e-6)}] 0.9 0.0}]
    set outside [catch {::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 [expr {$most * (1 + 1e-6)}] 0.9 0.0} message]
    list $inside $outside [string match {*out of reach of nfet_01v8 at tt*reachable range is * to * S/A (VGS 2 to 0 V)} $message]
} -result {0 1 1}

test figures-gmid-4 {a gm/ID just below the least reachable value fails} -body {
    set p [::ranfet::lookup::point nfet_01v8 tt 0.5 2.0 0.9 0.0]
    set least [expr {[dict get $p gm] / [dict get $p id]}]
    set inside [catch {::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 [expr {$least * (1 + 1e-6)}] 0.9 0.0}]
    set outside [catch {::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 [expr {$least * (1 - 1e-6)}] 0.9 0.0}]
    list $inside $outside
} -result {0 1}

test figures-gmid-5 {a gm/ID that is not a number above zero fails} -body {
    list [catch {::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 abc 0.9 0.0} one] $one \
        [catch {::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 -3 0.9 0.0}]
} -result {1 {lookup: gm/ID must be a number above zero, not 'abc'} 1}

# pfet_01v8 at L = 0.15 um, fs: gm/ID falls to 14.05 S/A at VSG 0.2 V,
# rises to 14.9 S/A at 0.4 V and falls after it, so 14.5 S/A is met
# three times.  The strong-inversion solution is the highest VGS.
test figures-gmid-6 {of several solutions the one at the highest VGS is taken} -body {
    set result [::ranfet::lookup::at_gm_id pfet_01v8 fs 0.15 14.5 0.9 0.0]
    set lower {}
    foreach vgs [::ranfet::devices::nodes vgs] {
        if {$vgs >= [dict get $result vgs]} break
        set p [::ranfet::lookup::point pfet_01v8 fs 0.15 $vgs 0.9 0.0]
        if {[dict get $p gm] / [dict get $p id] < 14.5} {lappend lower $vgs}
    }
    list [expr {[llength $lower] > 0}] [format %.6f [dict get $result gm_id]]
} -result {1 14.500000}

test figures-gmid-7 {the gm/ID solve refuses a length the device lacks, the kit nokit and an unknown device} -body {
    list [catch {::ranfet::lookup::at_gm_id pfet_01v8_lvt tt 0.15 10 0.9 0.0} one] \
        [string match {*no model bin below L = 0.35 um*} $one] \
        [catch {::ranfet::lookup::at_gm_id nfet_01v8 tt 0.5 10 0.9 0.0 nokit} two] \
        [string match {*kit 'nokit' has no tables*} $two] \
        [catch {::ranfet::lookup::at_gm_id nfet_x tt 0.5 10 0.9 0.0} three] $three
} -result {1 1 1 1 1 {device 'nfet_x' is not characterised; the devices are nfet_01v8, pfet_01v8, pfet_01v8_lvt}}

# ----------------------------------------------------------------------------
# Extraction against the tables
# ----------------------------------------------------------------------------

# The extraction comes from its own VGS sweep in 5 mV steps.  The table
# sweep, read at VT(IS), VDS = VDD/2 and VSB = 0, must give ID = IS W/L
# and gm/ID = (sqrt(5) - 1)/2 of the peak, and the extraction's
# tangent taken on the table's ID at VDS = 50 mV over its 25 mV VGS
# nodes must give VT(gm).
proc extraction_misses {corner} {
    global limit
    set vds [::ranfet::devices::vds_half $corner]
    set name [dict get $corner name]
    set off {}
    foreach device [::ranfet::devices::names] {
        foreach l [dict get $::ranfet::report::lengths $device] {
            set e [::ranfet::lookup::extraction $device $name $l]
            if {[catch {::ranfet::lookup::point $device $name $l [dict get $e vt_cc] $vds 0.0} p]} {
                lappend off [format "%s L %s: VT(IS) %.4f V cannot be read from the table: %s" \
                    $device $l [dict get $e vt_cc] $p]
                continue
            }
            set e_id [percent [dict get $p id] [expr {[dict get $e is] * 1.0 / $l}]]
            set ratio [expr {[dict get $p gm] / [dict get $p id] / [dict get $e gm_id_peak]}]
            set e_ratio [percent $ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]]
            set nodes [::ranfet::devices::nodes vgs]
            set ids [lmap vgs $nodes {
                dict get [::ranfet::lookup::point $device $name $l $vgs 0.05 0.0] id
            }]
            set vt [dict get [::ranfet::extract::max_gm $nodes $ids 0.05 \
                "$device L $l, table at VDS = 50 mV"] vt_gm]
            set e_vt [expr {1000.0 * ($vt - [dict get $e vt_gm])}]
            if {abs($e_id) > $limit || abs($e_ratio) > $limit || abs($e_vt) > 5.0} {
                lappend off [format "%s L %s: ID at VT(IS) %+.2f %%, gm/ID %+.2f %%, VT(gm) from the table %+.1f mV" \
                    $device $l $e_id $e_ratio $e_vt]
            }
        }
    }
    return $off
}

foreach corner $corners {
    set name [dict get $corner name]
    test figures-extraction-$name "at $name the table agrees with IS and VT(IS) within $limit % and with VT(gm) within 5 mV" -body {
        extraction_misses $corner
    } -result {}
}

# IS from the IC = 1 point is an inversion level only where the curve
# follows the EKV interpolation on to IC = 4, where ID is 4 IS; within a
# factor of 2 of that is asked at every corner and table length.
foreach device [::ranfet::devices::names] {
    test figures-ekv-$device "$device: ID at the gm/ID of IC = 4 within 2 to 8 times IS at every corner and length" -body {
        set off {}
        foreach corner $corners {
            set name [dict get $corner name]
            dict for {l values} [dict get [::ranfet::lookup::thresholds $name $device] lengths] {
                set ratio [dict get $values ic_4]
                if {$ratio < 2.0 || $ratio > 8.0} {
                    lappend off [format "%s L %s: %.3g" $name $l $ratio]
                }
            }
        }
        join $off {, }
    } -result {}
}

test figures-files-1 {an extraction file stands beside every table} -body {
    set missing {}
    foreach corner $corners {
        foreach device [::ranfet::devices::names] {
            set path [::ranfet::extract::path $tables [dict get $corner name] $device]
            if {[catch {::ranfet::extract::read $path}]} {lappend missing $path}
        }
    }
    set missing
} -result {}

test figures-files-2 {a table without its extraction file fails at the figures} -body {
    set copy [file join $scratch copy]
    file mkdir [file join $copy tt]
    file copy -force [::ranfet::table::path $tables tt nfet_01v8] [file join $copy tt]
    ::ranfet::lookup::folder $copy
    try {
        ::ranfet::lookup::figures nfet_01v8 tt 0.5 0.8 0.9 0.0
    } finally {
        ::ranfet::lookup::folder $tables
    }
} -returnCodes error -match glob -result {thresholds */copy/tt/nfet_01v8.thresholds: file missing or unreadable; rebuild with: make -B tables}

# ----------------------------------------------------------------------------
# Export
# ----------------------------------------------------------------------------

set export_path [file join $scratch nfet_01v8_tt.csv]

# Lines of a CSV export after its header comment lines, each split at
# the commas
proc export_lines {path} {
    set chan [open $path r]
    set lines {}
    while {[gets $chan line] >= 0} {
        if {[string index $line 0] ne "#"} {
            lappend lines [split $line ,]
        }
    }
    close $chan
    return $lines
}

test figures-export-1 {the export of one length reads back equal to the lookup at three nodes} -body {
    set rows [::ranfet::export::csv nfet_01v8 tt $export_path 0.5]
    set chan [open $export_path r]
    while {[gets $chan line] >= 0 && [string index $line 0] eq "#"} {}
    set header [split $line ,]
    set found {}
    while {[gets $chan line] >= 0} {
        set fields [split $line ,]
        set key [lrange $fields 0 3]
        if {$key in {{0.5 0.0 0.9 0.8} {0.5 0.4 0.05 0.3} {0.5 1.0 2.0 2.0}}} {
            dict set found $key $fields
        }
    }
    close $chan
    set off {}
    dict for {key fields} $found {
        lassign $key l vsb vds vgs
        set figures [::ranfet::lookup::figures nfet_01v8 tt $l $vgs $vds $vsb]
        foreach column [lrange $header 4 end] value [lrange $fields 4 end] {
            set name [lindex [split $column {[}] 0]
            set want [dict get $figures $name]
            if {abs($value - $want) > 1e-6 * abs($want)} {
                lappend off "$key $name: export $value lookup $want"
            }
        }
    }
    list $rows [dict size $found] [llength $header] $off
} -result {19440 3 23 {}}

test figures-export-2 {an export of a length the table lacks fails} -body {
    ::ranfet::export::csv nfet_01v8 tt [file join $scratch bad.csv] 0.6
} -returnCodes error -match glob -result {export: nfet_01v8 has no table length 0.6 um*}

# Nine significant digits give a 4-byte float back exactly: every
# stored value of the export, packed again as a 4-byte float, must
# equal the bytes of the table node it came from.
test figures-export-3 {every stored value of an export reads back to the bytes of the table} -body {
    set path [file join $scratch exact.csv]
    ::ranfet::export::csv pfet_01v8 tt $path {0.15 4}
    set handle [::ranfet::lookup::table tt pfet_01v8]
    set axes [dict get [::ranfet::table::header_of $handle] axes]
    set lines [lrange [export_lines $path] 1 end]
    set width [llength $::ranfet::devices::quantities]
    set rows 0
    set off {}
    foreach fields $lines {
        lassign $fields l vsb vds vgs
        set indices {}
        foreach {axis value} [list vsb $vsb vds $vds vgs $vgs] {
            lassign [dict get $axes $axis] first step
            lappend indices [expr {round(($value - $first) / $step)}]
        }
        set stored [::ranfet::table::node $handle {*}$indices [lsearch -exact [dict get $axes l] $l]]
        set exported [lrange $fields 4 [expr {3 + $width}]]
        if {[binary format r* $exported] ne [binary format r* $stored]} {
            lappend off "$l $vsb $vds $vgs"
            if {[llength $off] >= 5} break
        }
        incr rows
    }
    list $rows $off
} -result {38880 {}}

# The comment lines give the corner from the table's header and n, IS,
# fit_rms and fit_worst of each length from the extraction file.
test figures-export-4 {the comment lines of an export name the corner and each length's extraction} -body {
    set path [file join $scratch comments.csv]
    ::ranfet::export::csv nfet_01v8 ss_hot $path {0.5 2}
    set chan [open $path r]
    set comments {}
    while {[gets $chan line] >= 0 && [string index $line 0] eq "#"} {
        lappend comments $line
    }
    close $chan
    set extracted [dict get [::ranfet::lookup::thresholds ss_hot nfet_01v8] lengths]
    set off {}
    foreach l {0.5 2} line [lrange $comments 2 end] {
        if {![regexp {^# L (\S+) um: n (\S+), IS (\S+) A per square, fit_rms (\S+) %, fit_worst (\S+) %$} \
                $line -> length n is rms worst]} {
            lappend off "garbled: $line"
            continue
        }
        foreach field {n is fit_rms fit_worst} value [list $n $is $rms $worst] \
                tolerance {1e-8 1e-8 1e-3 1e-3} {
            set want [dict get $extracted $l $field]
            if {abs($value - $want) > $tolerance * abs($want)} {
                lappend off "L $l $field: export $value file $want"
            }
        }
    }
    list [lrange $comments 0 1] [llength $comments] $off
} -result {{{# device nfet_01v8, corner ss_hot, supply 1.62 V, temperature 125 C, one finger of W = 1 um} {# extraction at VDS 0.81 V, VSB 0 V}} 4 {}}

# The figures of the 1000th row are made to fail here, in this test's
# own interpreter; the files of the folder are listed at that moment.
test figures-export-5 {an export that fails while writing keeps the old file and leaves no temporary file} -body {
    set folder [file join $scratch failing]
    set path [file join $folder kept.csv]
    file mkdir $folder
    set chan [open $path w]
    puts $chan old
    close $chan
    set ::calls 0
    set ::during {}
    rename ::ranfet::lookup::form ::ranfet::lookup::form_kept
    proc ::ranfet::lookup::form {args} {
        if {[incr ::calls] == 1000} {
            set ::during [lsort [glob -nocomplain -directory [file join $::scratch failing] -tails *]]
            error "planted failure"
        }
        ::ranfet::lookup::form_kept {*}$args
    }
    try {
        set code [catch {::ranfet::export::csv nfet_01v8 tt $path 0.5} message]
    } finally {
        rename ::ranfet::lookup::form {}
        rename ::ranfet::lookup::form_kept ::ranfet::lookup::form
    }
    set chan [open $path r]
    set text [read -nonewline $chan]
    close $chan
    list $code $message $text [llength $::during] [string match kept.csv.*.part [lindex $::during 1]] \
        [glob -nocomplain -directory $folder -tails *]
} -result {1 {planted failure} old 2 1 kept.csv}

# ----------------------------------------------------------------------------
# Command and report
# ----------------------------------------------------------------------------

test figures-command-1 {ranfet lookup at a gm/ID prints every figure and the extraction} -body {
    set text [exec [info nameofexecutable] [file join $root bin ranfet] lookup --device nfet_01v8 \
        --corner tt --l 0.5 --gmid 10 --vds 0.9 --vsb 0 --tables $tables]
    lmap name {gm_id id_w cgg_id gm_gds ft ic n is vt_cc vt_gm fit_rms fit_worst} {
        regexp -line "^  $name +\\S+" $text
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test figures-command-2 {ranfet lookup with both --vgs and --gmid fails} -body {
    exec [info nameofexecutable] [file join $root bin ranfet] lookup --device nfet_01v8 \
        --corner tt --l 0.5 --vgs 0.8 --gmid 10 --vds 0.9 --vsb 0 --tables $tables
} -returnCodes error -result {ranfet: lookup needs one of --vgs and --gmid}

# doc/devices.md is generated; all but its line that names the commit
# must equal a report written now from the tables
test figures-report-1 {doc/devices.md matches a report from the tables} -body {
    set fresh [split [::ranfet::report::devices $corners "bin/ranfet report" test \
        [file join $scratch report]] \n]
    set chan [open [file join $root doc devices.md] r]
    set committed [split [read $chan] \n]
    close $chan
    set off {}
    foreach a $committed b $fresh {
        if {[string match {This file is generated by*} $a] && [string match {This file is generated by*} $b]} continue
        if {$a ne $b} {
            lappend off "doc: $a" "now: $b"
            if {[llength $off] >= 6} break
        }
    }
    join $off \n
} -result {}

file delete -force -- $scratch
cleanupTests
