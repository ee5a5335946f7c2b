# ----------------------------------------------------------------------------
# table.tcl    device table files: header, packed values, loading
# ----------------------------------------------------------------------------

#   set header [::ranfet::table::header nfet_01v8 $corner ngspice-45]
#   set table  [::ranfet::table::load build/tables/tt/nfet_01v8.tbl]
#   set values [::ranfet::table::node $table 0 17 28 3 2]

package provide ranfet::table 1.0
package require ranfet::devices

# A table file is one line "ranfet-table N", a Tcl dict header of N
# bytes, and then the values as little-endian 4-byte floats in the order
# vsb, vds, vgs, l, quantity (the last varies fastest).
namespace eval ::ranfet::table {
    variable magic    ranfet-table
    variable order    {vsb vds vgs l}
    variable required {format kit device corner library ngspice finger axes order quantities}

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

proc ::ranfet::table::header {device corner ngspice} {
    variable order
    return [dict create \
        format      1 \
        kit         $::ranfet::devices::kit \
        device      $device \
        corner      $corner \
        library     $::ranfet::devices::library \
        ngspice     $ngspice \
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

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

# A table is written under a temporary name and renamed when complete,
# so a failed build never leaves a table that loads.
proc ::ranfet::table::open_for_writing {path header} {
    file mkdir [file dirname $path]
    file delete -- $path
    set chan [open $path.part wb]
    puts -nonewline $chan [preamble $header]
    return $chan
}

proc ::ranfet::table::finish {chan path header} {
    close $chan
    set expected [expr {[string length [preamble $header]] + 4 * [value_count $header]}]
    set actual [file size $path.part]
    if {$actual != $expected} {
        file delete -- $path.part
        error "table $path: $actual bytes written where $expected were due"
    }
    file rename -force -- $path.part $path
}

# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

# Returns a handle.  The file length must equal the preamble and the
# values that the header's axes demand.
proc ::ranfet::table::load {path} {
    variable magic
    variable required
    variable headers
    variable values
    variable strides
    variable paths
    variable next
    if {![file readable $path]} {
        error "table $path: file missing or unreadable"
    }
    set chan [open $path rb]
    set first [gets $chan]
    if {![regexp "^$magic (\\d+)\$" $first -> length] || $length > 100000} {
        close $chan
        error "table $path: not a Ranfet table (first line '[string range $first 0 40]')"
    }
    set text [read $chan $length]
    set data [read $chan]
    close $chan
    if {[string length $text] != $length} {
        error "table $path: the header is cut short"
    }
    if {[catch {dict size $text}]} {
        error "table $path: the header is not a Tcl dict"
    }
    foreach key $required {
        if {![dict exists $text $key]} {
            error "table $path: the header has no '$key'"
        }
    }
    set header $text
    if {[dict get $header format] != 1} {
        error "table $path: format [dict get $header format] is not format 1"
    }
    if {[catch {value_count $header} count] || ![string is integer -strict $count]} {
        error "table $path: the header's axes are garbled"
    }
    set expected [expr {4 * $count}]
    if {[string length $data] != $expected} {
        error "table $path: [string length $data] bytes of values where the header demands $expected"
    }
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
