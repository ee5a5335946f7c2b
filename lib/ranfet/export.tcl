# ----------------------------------------------------------------------------
# export.tcl    a device table as CSV, with the figures
# ----------------------------------------------------------------------------

#   ::ranfet::export::csv nfet_01v8 tt build/export/tt/nfet_01v8.csv
#   ::ranfet::export::csv pfet_01v8 ss_hot pfet.csv {0.5 2}

package provide ranfet::export 1.0
package require ranfet::devices
package require ranfet::table
package require ranfet::lookup

namespace eval ::ranfet::export {
    # columns after the stored quantities, with their units
    variable figures {gm_id S/A id_w A/um cgg_id F/A gm_gds 1 ft Hz ic 1}

    # units of the stored quantities
    variable units {id A gm S gds S gmbs S cgg F cgs F cgd F css F cdd F cbs F cbd F vth V vdsat V}
}

# Column names: a name and its unit in brackets
proc ::ranfet::export::columns {} {
    variable figures
    variable units
    set columns {l[um] vsb[V] vds[V] vgs[V]}
    foreach quantity $::ranfet::devices::quantities {
        lappend columns "$quantity\[[dict get $units $quantity]\]"
    }
    dict for {figure unit} $figures {
        lappend columns "$figure\[$unit\]"
    }
    return $columns
}

# Writes every table node of the lengths given (all by default) as one
# CSV row: the axes, the stored quantities and the figures.  For a PMOS
# the axes are VSG, VSD and VBS.  Returns the row count.
proc ::ranfet::export::csv {device corner path {lengths {}}} {
    set handle [::ranfet::lookup::table $corner $device]
    set header [::ranfet::table::header_of $handle]
    set axes [dict get $header axes]
    set quantities [dict get $header quantities]
    set all [dict get $axes l]
    if {![llength $lengths]} {set lengths $all}
    set indices {}
    foreach l $lengths {
        set index [lsearch -real $all $l]
        if {$index < 0} {
            error "export: $device has no table length $l um; the lengths are [join $all {, }]"
        }
        lappend indices $index
    }
    set extracted [dict get [::ranfet::lookup::thresholds $corner $device] lengths]
    set specific {}
    foreach index $indices {
        lappend specific [dict get [lookup_length $extracted [lindex $all $index]] is]
    }
    set w $::ranfet::devices::finger_width
    set count [llength $all]
    set width [llength $quantities]
    variable figures

    file mkdir [file dirname $path]
    set chan [open $path.part w]
    puts $chan [join [columns] ,]
    set rows 0
    set i_vsb 0
    foreach vsb [::ranfet::devices::series {*}[dict get $axes vsb]] {
        set i_vds 0
        foreach vds [::ranfet::devices::series {*}[dict get $axes vds]] {
            set i_vgs 0
            foreach vgs [::ranfet::devices::series {*}[dict get $axes vgs]] {
                set values [::ranfet::table::node $handle $i_vsb $i_vds $i_vgs 0 $count]
                foreach index $indices is $specific {
                    set l [lindex $all $index]
                    set stored [lrange $values [expr {$index * $width}] \
                        [expr {($index + 1) * $width - 1}]]
                    set point {}
                    foreach quantity $quantities value $stored {
                        dict set point $quantity $value
                    }
                    set formed [::ranfet::lookup::form $point $is $l $w]
                    set row [list $l $vsb $vds $vgs]
                    foreach value $stored {
                        lappend row [format %.7g $value]
                    }
                    foreach {figure unit} $figures {
                        lappend row [format %.7g [dict get $formed $figure]]
                    }
                    puts $chan [join $row ,]
                    incr rows
                }
                incr i_vgs
            }
            incr i_vds
        }
        incr i_vsb
    }
    close $chan
    file rename -force -- $path.part $path
    return $rows
}

# Extraction of a table length; the file's keys may be written as
# 1 or 1.0
proc ::ranfet::export::lookup_length {extracted l} {
    dict for {key values} $extracted {
        if {abs($key - $l) < 1e-9} {
            return $values
        }
    }
    error "export: the extraction has no length $l um"
}
