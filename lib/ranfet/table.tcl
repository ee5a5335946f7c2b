# ----------------------------------------------------------------------------
# table.tcl    device table files: header, packed values, loading
# ----------------------------------------------------------------------------

#   set header [::ranfet::table::header nfet_01v8 $corner ngspice-45]
#   set table  [::ranfet::table::load build/tables/tt/nfet_01v8.tbl]
#   set values [::ranfet::table::node $table 0 17 28 3 2]

package provide ranfet::table 1.0
package require ranfet::devices

# A table file is one line "ranfet-table N", a Tcl dict header of N
# bytes, the values as little-endian 4-byte floats in the order vsb,
# vds, vgs, l, quantity (the last varies fastest), and a trailer line
# "ranfet-crc32 XXXXXXXX" with the CRC-32 of every byte in front of it
# in 8 lower-case hex digits.
namespace eval ::ranfet::table {
    variable magic    ranfet-table
    variable format   2
    variable order    {vsb vds vgs l}
    variable required {format kit device corner library ngspice commit finger axes order quantities}

    # trailer bytes, newline included
    variable trailer_length 22

    # A damaged file stays in place while the build marker is newer than
    # the sources, and make tables alone then does nothing.
    variable rebuild "rebuild with: make -B tables"

    # loaded tables: header, values and strides by handle
    variable headers
    variable values
    variable strides
    variable paths
    array set headers {}
    array set values  {}
    array set strides {}
    array set paths   {}
    variable next 0
}

proc ::ranfet::table::path {folder corner device} {
    return [file join $folder $corner $device.tbl]
}

# Name a new file is written under until every file of its corner is
# complete; the runner uses it for the files beside a table too
proc ::ranfet::table::temporary {path} {
    return $path.new
}

# Header of a table; commit names the source the build ran from
proc ::ranfet::table::header {device corner ngspice {commit unknown}} {
    variable format
    variable order
    return [dict create \
        format      $format \
        kit         $::ranfet::devices::kit \
        device      $device \
        corner      $corner \
        library     $::ranfet::devices::library \
        ngspice     $ngspice \
        commit      $commit \
        finger      [::ranfet::devices::finger] \
        axes        [dict create \
                        vsb [::ranfet::devices::axis vsb] \
                        vds [::ranfet::devices::axis vds] \
                        vgs [::ranfet::devices::axis vgs] \
                        l   [::ranfet::devices::lengths $device]] \
        order       $order \
        quantities  $::ranfet::devices::quantities]
}

# Node counts of the axes in stored order, then the quantity count
proc ::ranfet::table::shape {header} {
    set shape {}
    foreach axis [dict get $header order] {
        if {$axis eq "l"} {
            lappend shape [llength [dict get $header axes l]]
        } else {
            lappend shape [lindex [dict get $header axes $axis] 2]
        }
    }
    lappend shape [llength [dict get $header quantities]]
    return $shape
}

proc ::ranfet::table::value_count {header} {
    set count 1
    foreach n [shape $header] {set count [expr {$count * $n}]}
    return $count
}

# Bytes of the file in front of the values
proc ::ranfet::table::preamble {header} {
    set text "$header\n"
    return "[set ::ranfet::table::magic] [string length $text]\n$text"
}

proc ::ranfet::table::trailer {crc} {
    return [format "ranfet-crc32 %08x\n" $crc]
}

# Error of a damaged file of a kind (table, thresholds, flicker), with
# the way to rebuild it
proc ::ranfet::table::damaged {kind path message} {
    variable rebuild
    error "$kind $path: $message; $rebuild"
}

# The trailer line tail must hold crc, the CRC-32 of every byte in
# front of it
proc ::ranfet::table::check {kind path crc tail} {
    if {![regexp {^ranfet-crc32 ([0-9a-f]{8})\n$} $tail -> written]} {
        damaged $kind $path "the trailer is not a CRC-32 line (last line '[string trim [string range $tail 0 40]]')"
    }
    set crc [format %08x $crc]
    if {$crc ne $written} {
        damaged $kind $path "the header and values give CRC-32 $crc where the trailer holds $written; the file is damaged"
    }
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

# A table is written under its temporary name.  finish checks its
# length and appends the trailer; commit renames it over the old table
# once the runner has every file of the corner complete.
proc ::ranfet::table::open_for_writing {path header} {
    file mkdir [file dirname $path]
    set chan [open [temporary $path] wb]
    puts -nonewline $chan [preamble $header]
    return $chan
}

proc ::ranfet::table::finish {chan path header} {
    close $chan
    set temporary [temporary $path]
    set expected [expr {[string length [preamble $header]] + 4 * [value_count $header]}]
    set actual [file size $temporary]
    if {$actual != $expected} {
        file delete -- $temporary
        error "table $path: $actual bytes written where $expected were due"
    }
    set chan [open $temporary rb]
    set bytes [read $chan]
    close $chan
    set chan [open $temporary ab]
    puts -nonewline $chan [trailer [zlib crc32 $bytes]]
    close $chan
}

proc ::ranfet::table::commit {path} {
    file rename -force -- [temporary $path] $path
}

# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

# Equal lists of numbers, each within 1e-9 relative (1e-9 near zero)
proc ::ranfet::table::same_numbers {got due} {
    if {[llength $got] != [llength $due]} {
        return 0
    }
    foreach a $got b $due {
        if {![string is double -strict $a] || ![string is double -strict $b]
                || abs($a - $b) > 1e-9 * max(1.0, abs($b))} {
            return 0
        }
    }
    return 1
}

# The header's grid must be the one the deck sweeps for its device:
# the stored order, the quantities, the lengths and the voltage axes
proc ::ranfet::table::check_grid {path header} {
    variable order
    if {[dict get $header order] ne $order} {
        damaged table $path "the header's order {[dict get $header order]} is not {$order}"
    }
    if {[dict get $header quantities] ne $::ranfet::devices::quantities} {
        damaged table $path "the header's quantities {[dict get $header quantities]} are not {$::ranfet::devices::quantities}"
    }
    set device [dict get $header device]
    if {[catch {::ranfet::devices::lengths $device} lengths]} {
        damaged table $path $lengths
    }
    set got [dict get $header axes l]
    if {![same_numbers $got $lengths]} {
        damaged table $path "the header's lengths of $device, {$got} um, are not the deck's, {$lengths} um"
    }
    foreach axis {vgs vds vsb} {
        set got [dict get $header axes $axis]
        set due [::ranfet::devices::axis $axis]
        if {![same_numbers $got $due]} {
            damaged table $path "the header's [string toupper $axis] axis (first, step, count) {$got} is not the deck's {$due}"
        }
    }
}

# Returns a handle.  The file length must equal the preamble, the
# values that the header's axes demand and the trailer; the grid must
# be the deck's, and the checksum must hold.
proc ::ranfet::table::load {path} {
    variable magic
    variable format
    variable required
    variable trailer_length
    variable headers
    variable values
    variable strides
    variable paths
    variable next
    if {![file readable $path]} {
        damaged table $path "file missing or unreadable"
    }
    set chan [open $path rb]
    try {
        set first [gets $chan]
        if {![regexp "^$magic (\\d+)\$" $first -> length] || $length > 100000} {
            damaged table $path "not a Ranfet table (first line '[string range $first 0 40]')"
        }
        set text [read $chan $length]
        if {[string length $text] != $length} {
            damaged table $path "the header is cut short"
        }
        if {[catch {dict size $text}]} {
            damaged table $path "the header is not a Tcl dict"
        }
        foreach key $required {
            if {![dict exists $text $key]} {
                damaged table $path "the header has no '$key'"
            }
        }
        set header $text
        if {[dict get $header format] ne $format} {
            damaged table $path "format [dict get $header format] is not format $format"
        }
        if {[catch {value_count $header} count] || ![string is integer -strict $count]} {
            damaged table $path "the header's axes are garbled"
        }

        # values and trailer
        set expected [expr {4 * $count}]
        set data [read $chan $expected]
        set tail [read $chan]
    } finally {
        close $chan
    }
    set actual [expr {[string length $data] + [string length $tail]}]
    if {$actual != $expected + $trailer_length} {
        damaged table $path "$actual bytes after the header where its axes demand $expected of values and $trailer_length of trailer"
    }
    check_grid $path $header
    check table $path [zlib crc32 $data [zlib crc32 "$first\n$text"]] $tail

    set handle table[incr next]
    set headers($handle) $header
    set values($handle)  $data
    set strides($handle) [node_strides $header]
    set paths($handle)   $path
    return $handle
}

# Float offsets of one step along each axis in stored order
proc ::ranfet::table::node_strides {header} {
    set shape [shape $header]
    set strides {}
    set stride 1
    for {set i [expr {[llength $shape] - 1}]} {$i >= 0} {incr i -1} {
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * [lindex $shape $i]}]
    }
    return [lrange $strides 0 end-1]
}

proc ::ranfet::table::header_of {handle} {
    variable headers
    return $headers($handle)
}

proc ::ranfet::table::unload {handle} {
    variable headers
    variable values
    variable strides
    variable paths
    unset headers($handle) values($handle) strides($handle) paths($handle)
}

# Quantities of count consecutive L nodes from node (vsb vds vgs l):
# a flat list, the quantities of each length in turn.
proc ::ranfet::table::node {handle vsb vds vgs l {count 1}} {
    return [nodes $handle [list $vsb $vds $vgs $l] $count]
}

# Values of count consecutive L nodes at each of a list of nodes
# {vsb vds vgs l ...}: one flat list, node after node
proc ::ranfet::table::nodes {handle nodes {count 1}} {
    variable values
    variable strides
    variable paths
    lassign $strides($handle) s_vsb s_vds s_vgs s_l
    set width [expr {$count * $s_l}]
    set all {}
    foreach {vsb vds vgs l} $nodes {
        set offset [expr {4 * ($vsb * $s_vsb + $vds * $s_vds + $vgs * $s_vgs + $l * $s_l)}]
        if {[binary scan $values($handle) @${offset}r$width found] != 1
                || [llength $found] != $width} {
            error "table $paths($handle): no values at node vsb $vsb, vds $vds, vgs $vgs, l $l"
        }
        lappend all {*}$found
    }
    return $all
}
