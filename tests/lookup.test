# ----------------------------------------------------------------------------
# lookup.test    table files, stencils and interpolated lookups
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::table
package require ranfet::lookup

set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_lookup_[pid]]
file delete -force -- $scratch
file mkdir $scratch
set quantities $::ranfet::devices::quantities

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

# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------

# Small grid: vsb 0 to 1, vds 0.05 to 0.4, vgs 0 to 0.275 V.  A table
# loads only on the deck's grid, so the deck's grid is made this one.
set small_axes {vsb {0.0 0.2 6} vds {0.05 0.05 8} vgs {0.0 0.025 12} l {0.5 1 2 4}}
set kit_lengths [concat {*}[lmap device [::ranfet::devices::names] {
    list $device [::ranfet::devices::lengths $device]
}]]
proc use_grid {axes} {
    set ::ranfet::devices::axes [dict remove $axes l]
    dict set ::ranfet::devices::devices nfet_01v8 lengths [dict get $axes l]
}
use_grid $small_axes

proc corner {name} {
    return [dict create name $name process tt vdd 1.8 temp 27]
}

proc small_header {corner_name {axes {}}} {
    if {$axes eq {}} {set axes $::small_axes}
    set header [::ranfet::table::header nfet_01v8 [corner $corner_name] ngspice-test]
    dict set header axes $axes
    return $header
}

# Closed-form surface, quantities in stored order.  ln(id), ln(gm) and
# ln(gds) are linear in every voltage and id L is constant in L; gmbs
# crosses zero linearly at VSB 0.5 V for L 4 um; capacitances are L
# times a polynomial of degree 3 at most; cbs and vth are linear in ln L.
proc surface {l vgs vds vsb} {
    set id   [expr {1e-6 * exp(10.0 * $vgs + 0.5 * $vds - 0.3 * $vsb) / $l}]
    set gm   [expr {10.0 * $id}]
    set gds  [expr {2e-8 * exp(8.0 * $vgs - 2.0 * $vds - 0.3 * $vsb) / $l}]
    if {$l == 4} {
        set gmbs [expr {5e-8 * (0.5 - $vsb) * (1.0 + 2.0 * $vgs) * (1.0 + $vds)}]
    } else {
        set gmbs [expr {2e-7 * exp(10.0 * $vgs + 0.5 * $vds - 0.6 * $vsb) / $l}]
    }
    set cgg  [expr {$l * (2e-15 + 1e-15 * $vgs + 0.2e-15 * $vds)}]
    set cgs  [expr {$l * (1.2e-15 + 0.8e-15 * $vgs - 0.1e-15 * $vsb)}]
    set cgd  [expr {$l * (0.5e-15 + 0.3e-15 * (0.4 - $vds) ** 2)}]
    set css  [expr {$l * (1.5e-15 + 0.2e-15 * $vsb ** 3)}]
    set cdd  [expr {$l * (0.8e-15 + 0.1e-15 * $vds)}]
    set cbs  [expr {0.3e-15 * (1.0 + 0.5 * log($l)) - 0.05e-15 * $vsb}]
    set cbd  [expr {0.3e-15 + 0.05e-15 * $vds}]
    set vth  [expr {0.45 + 0.1 * $vsb + 0.02 * log($l)}]
    set vdsat [expr {0.05 + 0.5 * $vgs + 0.02 * $vds * $vsb}]
    return [list $id $gm $gds $gmbs $cgg $cgs $cgd $css $cdd $cbs $cbd $vth $vdsat]
}

# Writes a table of the header's axes; values_of gets l vgs vds vsb
proc write_table {path header values_of} {
    set chan [::ranfet::table::open_for_writing $path $header]
    set axes [dict get $header axes]
    lassign [dict get $axes vsb] vsb_first vsb_step vsb_count
    lassign [dict get $axes vds] vds_first vds_step vds_count
    lassign [dict get $axes vgs] vgs_first vgs_step vgs_count
    for {set i 0} {$i < $vsb_count} {incr i} {
        for {set j 0} {$j < $vds_count} {incr j} {
            for {set k 0} {$k < $vgs_count} {incr k} {
                foreach l [dict get $axes l] {
                    set values [{*}$values_of $l [expr {$vgs_first + $k * $vgs_step}] \
                        [expr {$vds_first + $j * $vds_step}] [expr {$vsb_first + $i * $vsb_step}]]
                    puts -nonewline $chan [binary format r* $values]
                }
            }
        }
    }
    ::ranfet::table::finish $chan $path $header
    ::ranfet::table::commit $path
}

set tables [file join $scratch tables]
write_table [::ranfet::table::path $tables tt nfet_01v8] [small_header tt] surface
# a table of corner tt under the folder of corner ff
write_table [::ranfet::table::path $tables ff nfet_01v8] [small_header tt] surface
::ranfet::lookup::folder $tables

# the 13 quantities of a lookup, in stored order
proc looked_up {l vgs vds vsb} {
    set point [::ranfet::lookup::point nfet_01v8 tt $l $vgs $vds $vsb]
    return [lmap quantity $::quantities {dict get $point $quantity}]
}

# the closed form, each within 1e-5 relative
proc expected {l vgs vds vsb} {
    return [lmap value [surface $l $vgs $vds $vsb] {list $value [expr {1e-5 * abs($value)}]}]
}

# ----------------------------------------------------------------------------
# Exact interpolation of the synthetic surface
# ----------------------------------------------------------------------------

test lookup-node-1 {on a node the lookup gives the node's values} -body {
    looked_up 1 0.1 0.2 0.4
} -match near -result [expected 1 0.1 0.2 0.4]

test lookup-vgs-1 {midway between two VGS nodes} -body {
    looked_up 1 0.1125 0.2 0.4
} -match near -result [expected 1 0.1125 0.2 0.4]

test lookup-vds-1 {midway in an inner VDS interval} -body {
    looked_up 1 0.1 0.225 0.4
} -match near -result [expected 1 0.1 0.225 0.4]

test lookup-vds-2 {midway in the first VDS interval} -body {
    looked_up 1 0.1 0.075 0.4
} -match near -result [expected 1 0.1 0.075 0.4]

test lookup-vds-3 {midway in the last VDS interval} -body {
    looked_up 1 0.1 0.375 0.4
} -match near -result [expected 1 0.1 0.375 0.4]

test lookup-vsb-1 {midway in an inner VSB interval} -body {
    looked_up 1 0.1 0.2 0.5
} -match near -result [expected 1 0.1 0.2 0.5]

test lookup-vsb-2 {midway in the first and the last VSB interval} -body {
    concat [looked_up 1 0.1 0.2 0.1] [looked_up 1 0.1 0.2 0.9]
} -match near -result [concat [expected 1 0.1 0.2 0.1] [expected 1 0.1 0.2 0.9]]

test lookup-length-1 {midway in log(L): sqrt(0.5 * 1) and sqrt(1 * 2)} -body {
    concat [looked_up [expr {sqrt(0.5)}] 0.1 0.2 0.4] [looked_up [expr {sqrt(2.0)}] 0.1 0.2 0.4]
} -match near -result [concat [expected [expr {sqrt(0.5)}] 0.1 0.2 0.4] \
    [expected [expr {sqrt(2.0)}] 0.1 0.2 0.4]]

test lookup-length-2 {the most length, 4 um} -body {
    looked_up 4 0.1125 0.225 0.4
} -match near -result [expected 4 0.1125 0.225 0.4]

test lookup-all-1 {midway on all four axes} -body {
    looked_up [expr {sqrt(2.0)}] 0.1125 0.225 0.5
} -match near -result [expected [expr {sqrt(2.0)}] 0.1125 0.225 0.5]

test lookup-all-2 {the nodes of a point midway on all four axes} -body {
    dict get [::ranfet::lookup::point nfet_01v8 tt [expr {sqrt(2.0)}] 0.1125 0.225 0.5] nodes
} -result {l {1 2} vgs {0.1 0.125} vds {0.15 0.2 0.25 0.3} vsb {0.2 0.4 0.6 0.8}}

# at L 4 um the VSB stencil 0 to 0.6 and 0.4 to 1 V holds gmbs of both signs:
# 5e-8 * (0.5 - 0.3) * (1 + 0.225) * (1 + 0.225) =  1.500625e-8
# 5e-8 * (0.5 - 0.7) * (1 + 0.225) * (1 + 0.225) = -1.500625e-8
test lookup-gmbs-1 {gmbs through zero is summed as it is} -body {
    list [dict get [::ranfet::lookup::point nfet_01v8 tt 4 0.1125 0.225 0.3] gmbs] \
         [dict get [::ranfet::lookup::point nfet_01v8 tt 4 0.1125 0.225 0.7] gmbs]
} -match near -result {{1.500625e-8 1.5e-13} {-1.500625e-8 1.5e-13}}

test lookup-gmbs-2 {the rest of that point follows the surface too} -body {
    looked_up 4 0.1125 0.225 0.7
} -match near -result [expected 4 0.1125 0.225 0.7]

# a hair (5e-10 V) outside an end is still on the end node
test lookup-edge-1 {a hair below the first VGS node reads that node} -body {
    looked_up 0.5 -5e-10 0.05 0.0
} -match near -result [expected 0.5 0.0 0.05 0.0]

test lookup-edge-2 {a hair above the last VGS node reads that node} -body {
    looked_up 4 0.2750000005 0.4 1.0
} -match near -result [expected 4 0.275 0.4 1.0]

# ----------------------------------------------------------------------------
# Stencils
# ----------------------------------------------------------------------------

# inner, x = 1.5 from node 2: -1/16 9/16 9/16 -1/16
test lookup-stencil-1 {midway in an inner interval} -body {
    ::ranfet::lookup::stencil_4 VDS 0.225 {0.05 0.05 8}
} -match near -result {{2 0} {-0.0625 1e-12} {3 0} {0.5625 1e-12}
    {4 0} {0.5625 1e-12} {5 0} {-0.0625 1e-12}}

# first, x = 0.5 from node 0: 5/16 15/16 -5/16 1/16
test lookup-stencil-2 {the first interval shifts the stencil inwards} -body {
    set stencil [::ranfet::lookup::stencil_4 VDS 0.075 {0.05 0.05 8}]
    lappend stencil [tcl::mathop::+ {*}[lmap {index weight} $stencil {set weight}]]
} -match near -result {{0 0} {0.3125 1e-12} {1 0} {0.9375 1e-12}
    {2 0} {-0.3125 1e-12} {3 0} {0.0625 1e-12} {1.0 1e-12}}

# last, x = 2.5 from node 4: 1/16 -5/16 15/16 5/16
test lookup-stencil-3 {the last interval shifts the stencil inwards} -body {
    set stencil [::ranfet::lookup::stencil_4 VDS 0.375 {0.05 0.05 8}]
    lappend stencil [tcl::mathop::+ {*}[lmap {index weight} $stencil {set weight}]]
} -match near -result {{4 0} {0.0625 1e-12} {5 0} {-0.3125 1e-12}
    {6 0} {0.9375 1e-12} {7 0} {0.3125 1e-12} {1.0 1e-12}}

test lookup-stencil-4 {on a node its weight is 1} -body {
    concat [::ranfet::lookup::stencil_4 VDS 0.2 {0.05 0.05 8}] \
           [::ranfet::lookup::stencil_4 VSB 1.0 {0.0 0.2 6}]
} -match near -result {{2 0} {0 1e-12} {3 0} {1 1e-12} {4 0} {0 1e-12} {5 0} {0 1e-12}
    {2 0} {0 1e-12} {3 0} {0 1e-12} {4 0} {0 1e-12} {5 0} {1 1e-12}}

# ----------------------------------------------------------------------------
# Refused lookups
# ----------------------------------------------------------------------------

foreach {name arguments message} {
    vgs-1 {1 -0.001 0.2 0.4} {*VGS -0.001 is outside the measured range 0 to 0.275 V*}
    vgs-2 {1 0.276 0.2 0.4}  {*VGS 0.276 is outside the measured range 0 to 0.275 V*}
    vgs-3 {1 abc 0.2 0.4}    {*VGS abc is outside the measured range 0 to 0.275 V*}
    vds-1 {1 0.1 0.049 0.4}  {*VDS 0.049 is outside the measured range 0.05 to 0.4 V*}
    vds-2 {1 0.1 0.401 0.4}  {*VDS 0.401 is outside the measured range 0.05 to 0.4 V*}
    vsb-1 {1 0.1 0.2 -0.001} {*VSB -0.001 is outside the measured range 0 to 1 V*}
    vsb-2 {1 0.1 0.2 1.001}  {*VSB 1.001 is outside the measured range 0 to 1 V*}
    l-1   {0.499 0.1 0.2 0.4} {*L 0.499 um is outside the measured lengths of nfet_01v8, 0.5 to 4 um*}
    l-2   {4.001 0.1 0.2 0.4} {*L 4.001 um is outside the measured lengths of nfet_01v8, 0.5 to 4 um*}
    l-3   {abc 0.1 0.2 0.4}   {*L abc um is outside the measured lengths of nfet_01v8, 0.5 to 4 um*}
} {
    test lookup-range-$name "$arguments is refused with the range" -body {
        ::ranfet::lookup::point nfet_01v8 tt {*}$arguments
    } -returnCodes error -match glob -result $message
}

test lookup-refuse-1 {an unknown device} -body {
    ::ranfet::lookup::point nfet_99v9 tt 1 0.1 0.2 0.4
} -returnCodes error -match glob \
    -result {*'nfet_99v9' is not characterised; the devices are nfet_01v8, pfet_01v8, pfet_01v8_lvt*}

test lookup-refuse-2 {an unknown kit} -body {
    ::ranfet::lookup::point nfet_01v8 tt 1 0.1 0.2 0.4 nokit
} -returnCodes error -match glob -result {*kit 'nokit' has no tables; the kit is sky130*}

test lookup-refuse-3 {pfet_01v8_lvt below 0.35 um} -body {
    ::ranfet::lookup::point pfet_01v8_lvt tt 0.3 0.1 0.2 0.4
} -returnCodes error -match glob -result {*no model bin below L = 0.35 um (asked 0.3 um)*0.35 to 4 um*}

test lookup-refuse-4 {a corner without a table} -body {
    ::ranfet::lookup::point nfet_01v8 ss 1 0.1 0.2 0.4
} -returnCodes error -match glob -result {*no table of nfet_01v8 at corner 'ss'*(corners built: ff, tt)*}

test lookup-refuse-5 {a table of another corner in the folder} -body {
    ::ranfet::lookup::point nfet_01v8 ff 1 0.1 0.2 0.4
} -returnCodes error -match glob -result {*ff/nfet_01v8.tbl holds nfet_01v8 at tt, not nfet_01v8 at ff*}

# ----------------------------------------------------------------------------
# Table files that do not load
# ----------------------------------------------------------------------------

# Small table bytes: 6 * 8 * 12 * 4 nodes * 13 quantities * 4 = 119808,
# then a trailer of 22
set good [file join $tables tt nfet_01v8.tbl]
set chan [open $good rb]
set good_bytes [read $chan]
close $chan
set good_values [string range $good_bytes end-119829 end-22]

proc bad_table {name bytes} {
    set path [file join $::scratch bad lookup_$name.tbl]
    file mkdir [file dirname $path]
    set chan [open $path wb]
    puts -nonewline $chan $bytes
    close $chan
    return $path
}

# preamble of any header text
proc preamble {text} {
    return "ranfet-table [string length "$text\n"]\n$text\n"
}

# a table of any header text and values with a true trailer
proc sealed {text values} {
    set bytes "[preamble $text]$values"
    return "$bytes[format "ranfet-crc32 %08x\n" [zlib crc32 $bytes]]"
}

set bad_header [small_header tt]
dict unset bad_header library
set bad_axes [small_header tt {vsb {0.0 0.2 x} vds {0.05 0.05 8} vgs {0.0 0.025 12} l {0.5 1 2 4}}]

foreach {name bytes message} [list \
    cut     [string range $good_bytes 0 end-4] {119826 bytes after the header where its axes demand 119808 of values and 22 of trailer} \
    extra   "$good_bytes\0\0\0\0"              {119834 bytes after the header where its axes demand 119808 of values and 22 of trailer} \
    garbled "[preamble "format 1 kit \{sky130"]$good_values" {the header is not a Tcl dict} \
    nokey   "[preamble $bad_header]$good_values" {the header has no 'library'} \
    magic   "ranfet-tabel [string range $good_bytes 13 end]" {not a Ranfet table*} \
    axes    "[preamble $bad_axes]$good_values" {the header's axes are garbled} \
] {
    set path [bad_table $name $bytes]
    test lookup-load-$name "a table that fails: $name" -body {
        ::ranfet::table::load $path
    } -returnCodes error -match glob -result "table $path: $message; rebuild with: make -B tables"
}

test lookup-load-missing {a missing table file} -body {
    ::ranfet::table::load [file join $scratch bad lookup_missing.tbl]
} -returnCodes error -match glob -result "table [file join $scratch bad lookup_missing.tbl]: file missing*"

test lookup-write-1 {too few values fail in finish and leave no file} -body {
    set path [file join $scratch short nfet_01v8.tbl]
    set header [small_header tt]
    set chan [::ranfet::table::open_for_writing $path $header]
    puts -nonewline $chan [string range $good_values 0 end-4]
    set code [catch {::ranfet::table::finish $chan $path $header} message]
    list $code [string match "table $path: * bytes written where * were due" $message] \
        [file exists $path] [file exists $path.new]
} -result {1 1 0 0}

test lookup-write-2 {a table is written under its temporary name until it is committed} -body {
    set path [file join $scratch written nfet_01v8.tbl]
    set header [small_header tt]
    set chan [::ranfet::table::open_for_writing $path $header]
    puts -nonewline $chan $good_values
    ::ranfet::table::finish $chan $path $header
    set before [list [file exists $path] [file size $path.new]]
    ::ranfet::table::commit $path
    list {*}$before [file exists $path.new] [file size $path] [expr {[file size $path] == [string length $good_bytes]}]
} -result [list 0 [string length $good_bytes] 0 [string length $good_bytes] 1]

# ----------------------------------------------------------------------------
# Damaged tables and tables of another grid
# ----------------------------------------------------------------------------

# CRC-32 check value of "123456789" is cbf43926
test lookup-crc-1 {zlib crc32 gives tcllib's crc::crc32} -setup {
    package require crc32
} -body {
    set bytes ""
    for {set i 0} {$i < 256} {incr i} {
        append bytes [binary format c $i]
    }
    list [format %08x [zlib crc32 123456789]] [format %08x [crc::crc32 123456789]] \
        [expr {[zlib crc32 $bytes] == [crc::crc32 $bytes]}] \
        [expr {[zlib crc32 $bytes [zlib crc32 123456789]] == [crc::crc32 "123456789$bytes"]}]
} -result {cbf43926 cbf43926 1 1}

test lookup-crc-2 {the trailer holds tcllib's CRC-32 of every byte in front of it} -setup {
    package require crc32
} -body {
    set header [small_header tt {vsb {0.0 0.2 2} vds {0.05 0.05 2} vgs {0.0 0.025 2} l {0.5 1}}]
    set path [file join $scratch crc tt nfet_01v8.tbl]
    write_table $path $header [list apply {{l vgs vds vsb} {lrepeat 13 [expr {$l + $vgs + $vds + $vsb}]}}]
    set chan [open $path rb]
    set bytes [read $chan]
    close $chan
    set front [string range $bytes 0 end-22]
    list [expr {[string length $front] == [string length [preamble $header]] + 2 * 2 * 2 * 2 * 13 * 4}] \
        [expr {[string range $bytes end-21 end] eq [format "ranfet-crc32 %08x\n" [crc::crc32 $front]]}]
} -result {1 1}

# The good table's header text with one change, of the same length
# where the change keeps it
proc changed {from to} {
    set text [string range [preamble [small_header tt]] 0 end-1]
    set text [string range $text [string first \n $text]+1 end]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the header"
    }
    return [string map [list $from $to] $text]
}

set flipped $good_bytes
set offset [expr {[string length $good_bytes] - 22 - 119808 + 4 * 1000 + 3}]
set flipped [string replace $flipped $offset $offset \
    [binary format c [expr {[scan [string index $flipped $offset] %c] ^ 0x40}]]]
set header_text [changed ngspice-test ngspice-tesT]

foreach {name bytes message} [list \
    vgs-step   "[preamble [changed {vgs {0.0 0.025 12}} {vgs {0.0 0.035 12}}]]$good_values[string range $good_bytes end-21 end]" \
        {the header's VGS axis (first, step, count) {0.0 0.035 12} is not the deck's {0.0 0.025 12}} \
    vds-step   "[preamble [changed {vds {0.05 0.05 8}} {vds {0.05 1.05 8}}]]$good_values[string range $good_bytes end-21 end]" \
        {the header's VDS axis (first, step, count) {0.05 1.05 8} is not the deck's {0.05 0.05 8}} \
    resealed   [sealed [changed {vgs {0.0 0.025 12}} {vgs {0.0 0.035 12}}] $good_values] \
        {the header's VGS axis (first, step, count) {0.0 0.035 12} is not the deck's {0.0 0.025 12}} \
    step-past  [sealed [changed {vgs {0.0 0.025 12}} {vgs {0.0 0.025000002 12}}] $good_values] \
        {the header's VGS axis (first, step, count) {0.0 0.025000002 12} is not the deck's {0.0 0.025 12}} \
    vsb-first  [sealed [changed {vsb {0.0 0.2 6}} {vsb {0.1 0.2 6}}] $good_values] \
        {the header's VSB axis (first, step, count) {0.1 0.2 6} is not the deck's {0.0 0.2 6}} \
    lengths    [sealed [changed {l {0.5 1 2 4}} {l {0.5 1 2 5}}] $good_values] \
        {the header's lengths of nfet_01v8, {0.5 1 2 5} um, are not the deck's, {0.5 1 2 4} um} \
    length-past [sealed [changed {l {0.5 1 2 4}} {l {0.5 1.000000002 2 4}}] $good_values] \
        {the header's lengths of nfet_01v8, {0.5 1.000000002 2 4} um, are not the deck's, {0.5 1 2 4} um} \
    device     [sealed [changed {device nfet_01v8} {device nfet_99v9}] $good_values] \
        {device 'nfet_99v9' is not characterised*} \
    quantities [sealed [changed "quantities \{id gm" "quantities \{gm id"] $good_values] \
        {the header's quantities {gm id gds*} are not {id gm gds*}} \
    byte       $flipped \
        {the header and values give CRC-32 * where the trailer holds *; the file is damaged} \
    header     "[preamble $header_text]$good_values[string range $good_bytes end-21 end]" \
        {the header and values give CRC-32 * where the trailer holds *; the file is damaged} \
    trailer    "[string range $good_bytes 0 end-9]zzzzzzzz\n" \
        {the trailer is not a CRC-32 line (last line 'ranfet-crc32 zzzzzzzz')} \
    format-1   "[preamble [changed {format 2} {format 1}]]$good_values" \
        {format 1 is not format 2} \
] {
    set path [bad_table $name $bytes]
    test lookup-damaged-$name "a damaged table or one of another grid is refused: $name" -body {
        ::ranfet::table::load $path
    } -returnCodes error -match glob -result "table $path: $message; rebuild with: make -B tables"
}

# the same numbers written otherwise, and a step just inside 1e-9
foreach {name text} [list \
    written  [changed {l {0.5 1 2 4}} {l {0.50 1.0 2 4e0}}] \
    inside   [changed {vgs {0.0 0.025 12}} {vgs {0 0.0250000005 12}}] \
] {
    set path [bad_table $name [sealed $text $good_values]]
    test lookup-damaged-$name "a grid equal in numbers loads: $name" -body {
        set handle [::ranfet::table::load $path]
        set values [::ranfet::table::node $handle 2 3 4 1]
        ::ranfet::table::unload $handle
        expr {$values eq [lmap value [surface 1 0.1 0.2 0.4] {binary scan [binary format r $value] r back; set back}]}
    } -result 1
}

# the values of node (vsb 0.4, vds 0.2, vgs 0.1, l 1) in the good table
test lookup-damaged-good {the good table loads with its values} -body {
    set handle [::ranfet::table::load $good]
    set values [::ranfet::table::node $handle 2 3 4 1]
    ::ranfet::table::unload $handle
    expr {$values eq [lmap value [surface 1 0.1 0.2 0.4] {binary scan [binary format r $value] r back; set back}]}
} -result 1

test lookup-damaged-lookup {a lookup of a damaged table fails, naming the file} -body {
    set copy [file join $scratch flipped]
    file mkdir [file join $copy tt]
    set chan [open [file join $copy tt nfet_01v8.tbl] wb]
    puts -nonewline $chan $flipped
    close $chan
    ::ranfet::lookup::folder $copy
    ::ranfet::lookup::point nfet_01v8 tt 1 0.1 0.2 0.4
} -cleanup {
    ::ranfet::lookup::folder $tables
} -returnCodes error -match glob -result "table [file join $scratch flipped tt nfet_01v8.tbl]: the header and values give CRC-32 *; the file is damaged; rebuild with: make -B tables"

# ----------------------------------------------------------------------------
# Files beside a table
# ----------------------------------------------------------------------------

# Thresholds of lengths, every field 1.5
proc thresholds_of {lengths} {
    set result {}
    foreach l $lengths {
        dict set result $l [dict create {*}[concat {*}[lmap field $::ranfet::extract::fields {list $field 1.5}]]]
    }
    return $result
}

# Flicker entries of lengths, each gm/ID found at 1 MHz
proc flicker_of {lengths} {
    set result {}
    foreach l $lengths {
        foreach gm_id $::ranfet::devices::flicker_gm_id {
            dict set result $l $gm_id {status found vgs 0.5 corner 1e6 floor 1e-24 flat {1e8 1e12}}
        }
    }
    return $result
}

# A folder with the good table of tt and files of the lengths given
# beside it; the lookup is pointed at it
proc beside_folder {name threshold_lengths flicker_lengths} {
    set folder [file join $::scratch beside $name]
    file mkdir [file join $folder tt]
    file copy -force $::good [file join $folder tt]
    ::ranfet::extract::write [::ranfet::extract::path $folder tt nfet_01v8] \
        [::ranfet::extract::header nfet_01v8 [corner tt] ngspice-test] [thresholds_of $threshold_lengths]
    ::ranfet::flicker::write [::ranfet::flicker::path $folder tt nfet_01v8] \
        [::ranfet::flicker::header nfet_01v8 [corner tt] ngspice-test] [flicker_of $flicker_lengths]
    ::ranfet::lookup::folder $folder
    return $folder
}

test lookup-beside-good {files of the table's lengths are read} -body {
    beside_folder good {0.5 1 2 4} {0.5 1 2 4}
    list [dict keys [dict get [::ranfet::lookup::thresholds tt nfet_01v8] lengths]] \
        [dict get [::ranfet::lookup::flicker nfet_01v8 tt 2 10] corner]
} -cleanup {
    ::ranfet::lookup::folder $tables
} -result {{0.5 1 2 4} 1e6}

test lookup-beside-written {lengths written otherwise but equal in number are read} -body {
    beside_folder written {4.0 2 1.0000000005 0.50} {0.5 1.0 2 4}
    list [dict get [::ranfet::lookup::extraction nfet_01v8 tt 4] n] \
        [dict get [::ranfet::lookup::flicker nfet_01v8 tt 2 10] status]
} -cleanup {
    ::ranfet::lookup::folder $tables
} -result {1.5 found}

foreach {name kind threshold_lengths flicker_lengths message} {
    thresholds-missing thresholds {0.5 1 4}        {0.5 1 2 4}   {lacks L = 2 um, where its table holds L = 0.5, 1, 2, 4 um}
    flicker-missing    flicker    {0.5 1 2 4}      {0.5 2 4}     {lacks L = 1 um, where its table holds L = 0.5, 1, 2, 4 um}
    thresholds-extra   thresholds {0.5 1 2 3 4}    {0.5 1 2 4}   {holds L = 3 um, where its table holds L = 0.5, 1, 2, 4 um}
    flicker-extra      flicker    {0.5 1 2 4}      {0.5 1 2 4 8} {holds L = 8 um, where its table holds L = 0.5, 1, 2, 4 um}
    thresholds-past    thresholds {0.5 1.000000002 2 4} {0.5 1 2 4} {lacks L = 1 um and holds L = 1.000000002 um, where its table holds L = 0.5, 1, 2, 4 um}
    thresholds-twice   thresholds {0.5 1 1.0 2 4}  {0.5 1 2 4}   {holds a length twice, where its table holds L = 0.5, 1, 2, 4 um}
} {
    test lookup-beside-$name "a $kind file without exactly the table's lengths is refused, naming it" -body {
        set folder [beside_folder $name $threshold_lengths $flicker_lengths]
        if {$kind eq "thresholds"} {
            ::ranfet::lookup::extraction nfet_01v8 tt 1
        } else {
            ::ranfet::lookup::flicker nfet_01v8 tt 4 10
        }
    } -cleanup {
        ::ranfet::lookup::folder $tables
    } -returnCodes error -match glob \
        -result "lookup: [file join $scratch beside $name tt nfet_01v8.$kind] $message"
}

# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

# value = 10000 vsb + 1000 vds + 100 vgs + 10 l + quantity (node indices)
proc indexed {l vgs vds vsb} {
    set i [expr {round($vsb / 0.2)}]
    set j [expr {round(($vds - 0.05) / 0.05)}]
    set k [expr {round($vgs / 0.025)}]
    set m [lsearch -exact {0.5 1} $l]
    return [lmap q [lsearch -all $::quantities *] {expr {10000 * $i + 1000 * $j + 100 * $k + 10 * $m + $q}}]
}

set tiny [small_header tt {vsb {0.0 0.2 2} vds {0.05 0.05 2} vgs {0.0 0.025 2} l {0.5 1}}]
write_table [file join $scratch tiny tt nfet_01v8.tbl] $tiny indexed

test lookup-round-1 {node values come back in quantity order, L nodes side by side} -setup {
    use_grid [dict get $tiny axes]
} -body {
    set handle [::ranfet::table::load [file join $scratch tiny tt nfet_01v8.tbl]]
    set result [list [dict get [::ranfet::table::header_of $handle] quantities] \
        [::ranfet::table::node $handle 1 0 1 0 2] [::ranfet::table::node $handle 0 1 0 1]]
    ::ranfet::table::unload $handle
    set result
} -cleanup {
    use_grid $small_axes
} -result [list $quantities [concat \
    {10100.0 10101.0 10102.0 10103.0 10104.0 10105.0 10106.0 10107.0 10108.0 10109.0 10110.0 10111.0 10112.0} \
    {10110.0 10111.0 10112.0 10113.0 10114.0 10115.0 10116.0 10117.0 10118.0 10119.0 10120.0 10121.0 10122.0}] \
    {1010.0 1011.0 1012.0 1013.0 1014.0 1015.0 1016.0 1017.0 1018.0 1019.0 1020.0 1021.0 1022.0}]

# ----------------------------------------------------------------------------
# Commit of the tables
# ----------------------------------------------------------------------------

# Three corners of nfet_01v8 alone, two built from one commit and one
# from another
package require ranfet::report
set commits [file join $scratch commits]
foreach {name commit} {a abc1234 b def5678 c abc1234} {
    set header [::ranfet::table::header nfet_01v8 [corner $name] ngspice-test $commit]
    dict set header axes $small_axes
    write_table [::ranfet::table::path $commits $name nfet_01v8] $header surface
}

test lookup-commit-1 {the report names one commit, or each commit with its corners} -setup {
    set saved $::ranfet::devices::devices
    set ::ranfet::devices::devices [dict filter $saved key nfet_01v8]
    ::ranfet::lookup::folder $commits
} -body {
    list [::ranfet::report::built_from [list [corner a] [corner c]]] \
        [::ranfet::report::built_from [list [corner a] [corner b] [corner c]]]
} -cleanup {
    set ::ranfet::devices::devices $saved
    ::ranfet::lookup::folder $tables
} -result {abc1234 {abc1234 (a, c); def5678 (b)}}

# ----------------------------------------------------------------------------
# Model bins of the kit
# ----------------------------------------------------------------------------

# tests/cases/kit_bins holds a model library whose section tt gives
# nfet_01v8 ten bins; W = 1 um lies on a bound of all of them.
set kit_root [file join $root tests cases kit_bins]
set kit_library [file join $kit_root $::ranfet::devices::library]

# Bin numbers of a list of bins
proc numbers {bins} {
    lmap bin $bins {dict get $bin number}
}

# Number of the bin that a bins list gives at L and W = 1 um
proc bin_at {bins l} {
    dict get [::ranfet::lookup::model_bin $bins $l 1.0] number
}

test lookup-bins-read {the ten cards of the device's model are read in order, in um, other models left out} -body {
    set bins [::ranfet::lookup::kit_bins $kit_library tt nfet_01v8]
    list [expr {[numbers $bins] eq {1 2 3 4 5 6 7 8 9 10}}] {*}[lmap bound {lmin lmax wmin wmax} {
        dict get [lindex $bins 7] $bound
    }] {*}[lmap bound {lmin lmax wmin wmax} {
        dict get [lindex $bins end] $bound
    }]
} -match near -result {{1 0} {0.9 1e-12} {1.5 1e-12} {0.5 1e-12} {1.0 1e-12} {1.5 1e-12} {5.0 1e-12} {0.5 1e-12} {1.0 1e-12}}

test lookup-bins-nested {a section that names another section of the library reads the same bins} -body {
    numbers [::ranfet::lookup::kit_bins $kit_library ss nfet_01v8]
} -result {1 2 3 4 5 6 7 8 9 10}

# Cards 1 to 5 and 6 to 10 both hold W = 1 um on a bound; the later
# ones are taken, and of 9 and 10, which both hold L = 2 um, card 10.
test lookup-bins-last {of the bins that hold a size the last defined is taken} -body {
    set bins [::ranfet::lookup::kit_bins $kit_library tt nfet_01v8]
    lmap l {0.5 1 2 4} {bin_at $bins $l}
} -result {6 8 10 10}

test lookup-bins-order {two bins that both hold L 0.6 um give the later, in either order} -body {
    set bins [::ranfet::lookup::kit_bins $kit_library tt nfet_01v8]
    set pair [lrange $bins 5 6]
    list [bin_at $pair 0.6] [bin_at [lreverse $pair] 0.6]
} -result {7 6}

# The margin of 1 nm: 0.9 nm outside the least bound is inside the
# bin, 1.1 nm outside is in none
test lookup-bins-margin {L 0.9 nm below the least bound lies in the first bin; 1.1 nm below lies in none} -body {
    set bins [lrange [::ranfet::lookup::kit_bins $kit_library tt nfet_01v8] 5 5]
    list [bin_at $bins 0.2991] [catch {bin_at $bins 0.2989} message] $message
} -result {6 1 {lookup: no model bin of the kit holds L = 0.2989 um, W = 1.0 um}}

foreach {name section message} {
    section nokit   {lookup: the kit file @KIT@ has no section 'nokit'}
    subckt  sf      {lookup: no subcircuit sky130_fd_pr__nfet_01v8 in @KIT@, section sf, or the files it includes}
    garbled fs      {lookup: model card nbin.1 of @FOLDER@/continuous/garbled.spice has no number for lmax}
    include ff      {lookup: the kit file @FOLDER@/continuous/absent.spice is missing; set PDK_ROOT to the folder that holds sky130A}
    loop    ll      {lookup: the kit file @KIT@ includes itself (section ll)}
} {
    test lookup-bins-$name "a kit that fails to give the bins is refused, naming the file: $name" -body {
        ::ranfet::lookup::kit_bins $kit_library $section nfet_01v8
    } -returnCodes error -result [string map [list @KIT@ $kit_library @FOLDER@ [file dirname $kit_library]] $message]
}

test lookup-bins-kit {a missing model library names PDK_ROOT} -body {
    ::ranfet::lookup::kit_bins [file join $scratch nokit sky130.lib.spice] tt nfet_01v8
} -returnCodes error -result "lookup: the kit file [file join $scratch nokit sky130.lib.spice] is missing; set PDK_ROOT to the folder that holds sky130A"

# Notes of the synthetic table (lengths 0.5, 1, 2 and 4 um) with the
# kit of the test cases
proc bins_notes {lengths} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {}}]
    set ::env(PDK_ROOT) $::kit_root
    ::ranfet::lookup::folder $::tables
    try {
        lmap l $lengths {::ranfet::lookup::bins_note nfet_01v8 tt $l}
    } finally {
        if {$saved eq {}} {unset ::env(PDK_ROOT)} else {set ::env(PDK_ROOT) $saved}
        ::ranfet::lookup::folder $::tables
    }
}

test lookup-bins-note {between the table lengths the note names both bins and how far apart they are} -body {
    bins_notes {0.7 1.5 3}
} -result [list \
    {L 0.7 um lies between the table lengths 0.5 and 1 um, which fall in model bins 6 and 8 of the kit, 2 bins apart in L (L 0.3 to 0.6 um and 0.9 to 1.5 um at W = 1 um)} \
    {L 1.5 um lies between the table lengths 1 and 2 um, which fall in the neighbouring model bins 8 and 10 of the kit (L 0.9 to 1.5 um and 1.5 to 5 um at W = 1 um)} \
    {L 3 um lies between the table lengths 2 and 4 um, which both fall in model bin 10 of the kit (L 1.5 to 5 um at W = 1 um)}]

test lookup-bins-none {at a table length, within 1e-9 of one, or at the ends there is no note} -body {
    bins_notes {0.5 1.0000000005 2 4 3.9999999995}
} -result {{} {} {} {} {}}

# One ngspice process names the bin of every table length of the
# kit's devices, and of L 0.99, 1.1 and 2 nm past a bound, by showmod.
test lookup-bins-ngspice {the bin read from the kit is the one ngspice takes at every table length} -body {
    set library [file join [::ranfet::deck::pdk_root] $::ranfet::devices::library]
    set instances {}
    set expected {}
    set lines [list "* model bins of the table lengths" ".lib \"$library\" tt"]
    dict for {device lengths} $kit_lengths {
        set bins [::ranfet::lookup::kit_bins $library tt $device]
        if {$device eq "nfet_01v8"} {lappend lengths 4.00099 4.0011 4.002 0.1491}
        foreach l $lengths {
            set name x[llength $instances]
            lappend instances $name
            lappend lines "$name d g 0 0 sky130_fd_pr__$device l=$l w=1"
            dict set expected $name [list $device $l [bin_at $bins $l]]
        }
    }
    lappend lines "vd d 0 0.9" "vg g 0 0.9" ".control" "set num_threads=1" "op" "showmod all : lmin" ".endc" ".end"
    set folder [file join $scratch ngspice_bins]
    file mkdir $folder
    set chan [open [file join $folder bins.sp] w]
    puts $chan [join $lines \n]
    close $chan
    set output [exec sh -c {cd "$0" && exec ngspice -b bins.sp 2>&1} $folder]
    set taken {}
    foreach {- name number} [regexp -all -inline {\m(x[0-9]+):[a-z_]+\.([0-9]+)} $output] {
        dict set taken $name $number
    }
    set off {}
    dict for {name entry} $expected {
        lassign $entry device l number
        if {![dict exists $taken $name] || [dict get $taken $name] != $number} {
            lappend off "$device L $l um: read $number, ngspice [expr {[dict exists $taken $name] ? [dict get $taken $name] : {none}}]"
        }
    }
    list [dict size $taken] $off
} -result {34 {}}

file delete -force -- $scratch
cleanupTests
