# ----------------------------------------------------------------------------
# export.tcl    a device table as CSV, with the figures
# ----------------------------------------------------------------------------

#   ::ranfet::export::csv nfet_01v8 tt build/export/tt/nfet_01v8.csv
#   ::ranfet::export::csv pfet_01v8 ss_hot pfet.csv {0.5 2}

package provide ranfet::export 1.0
package require ranfet::devices
package require ranfet::table
package require ranfet::lookup
package require ranfet::fit

namespace eval ::ranfet::export {
    # columns after the stored quantities, with their units
    variable figures {gm_id S/A id_w A/um cgg_id F/A gm_gds 1 ft Hz ic 1}

    # units of the stored quantities
    variable units {id A gm S gds S gmbs S cgg F cgs F cgd F css F cdd F cbs F cbd F vth V vdsat V}

    # Significant digits of the values: 9 give every 4-byte float of
    # the table back exactly.
    variable digits 9

    # what a path that is not a regular file is, by its lstat type
    variable kinds {
        directory        "a directory"
        link             "a symbolic link"
        characterSpecial "a character device"
        blockSpecial     "a block device"
        fifo             "a fifo"
        socket           "a socket"
    }
}

# Column names: a name and its unit in brackets
proc ::ranfet::export::columns {device} {
    variable figures
    variable units
    lassign [::ranfet::devices::axis_names $device] gate drain bulk
    set columns [list {l[um]} "$bulk\[V\]" "$drain\[V\]" "$gate\[V\]"]
    foreach quantity $::ranfet::devices::quantities {
        lappend columns "$quantity\[[dict get $units $quantity]\]"
    }
    dict for {figure unit} $figures {
        lappend columns "$figure\[$unit\]"
    }
    return $columns
}

# Table indices of the lengths asked, compared as numbers; every length
# of the table where none is asked
proc ::ranfet::export::indices {device all lengths} {
    set indices {}
    if {![llength $lengths]} {
        for {set k 0} {$k < [llength $all]} {incr k} {
            lappend indices $k
        }
        return $indices
    }
    foreach l $lengths {
        if {![::ranfet::fit::is_number $l]} {
            error "export: length '$l' is not a finite decimal number"
        }
        set index -1
        set k 0
        foreach length $all {
            if {abs($length - $l) <= 1e-9 * $length} {set index $k}
            incr k
        }
        if {$index < 0} {
            error "export: $device has no table length $l um; the lengths are [join $all {, }]"
        }
        if {$index in $indices} {
            error "export: length $l um is asked twice"
        }
        lappend indices $index
    }
    return $indices
}

# The path may be missing or a regular file.  A directory, a link or a
# device node is refused, judged without following links.  The design
# scripts check their outputs here too, each under its own name.
proc ::ranfet::export::target {path {command export}} {
    variable kinds
    if {$path eq "" || [string index $path end] eq "/"} {
        error "$command: the output '$path' names no file"
    }
    if {[catch {file lstat $path status}]} {
        return
    }
    if {$status(type) ne "file"} {
        set kind [expr {[dict exists $kinds $status(type)] ? [dict get $kinds $status(type)] : $status(type)}]
        error "$command: $path is $kind, not a regular file; it is left as it is"
    }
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

# ----------------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------------

# Writes every table node of the lengths given (all by default) as one
# CSV row: the axes, the stored quantities and the figures, after lines
# starting with # that give the corner and the extraction of each
# length.  For a PMOS the axes are VSG, VSD and VBS.  The file is
# written under a temporary name beside the target and renamed.
# Returns the row count.
proc ::ranfet::export::csv {device corner path {lengths {}}} {
    variable figures
    variable digits
    ::ranfet::devices::check $device
    target $path
    set handle [::ranfet::lookup::table $corner $device]
    set header [::ranfet::table::header_of $handle]
    set axes [dict get $header axes]
    set quantities [dict get $header quantities]
    set all [dict get $axes l]
    set indices [indices $device $all $lengths]

    # extraction of each length
    set thresholds [::ranfet::lookup::thresholds $corner $device]
    set extracted [dict get $thresholds lengths]
    set specific {}
    set notes {}
    foreach index $indices {
        set l [lindex $all $index]
        set row [lookup_length $extracted $l]
        lappend specific [dict get $row is]
        lappend notes [format "# L %s um: n %.*g, IS %.*g A per square, fit_rms %.4g %%, fit_worst %.4g %%" \
            $l $digits [dict get $row n] $digits [dict get $row is] \
            [dict get $row fit_rms] [dict get $row fit_worst]]
    }
    lassign [::ranfet::devices::axis_names $device] gate drain bulk
    set w $::ranfet::devices::finger_width
    set count [llength $all]
    set width [llength $quantities]

    # folder and temporary file
    set folder [file dirname $path]
    if {[catch {file mkdir $folder} message]} {
        error "export: cannot make the folder of $path: $message"
    }
    set temporary $path.[pid].part
    if {[catch {open $temporary {WRONLY CREAT EXCL}} chan]} {
        error "export: cannot open $temporary for writing: $chan"
    }

    try {
        puts $chan [format "# device %s, corner %s, supply %g V, temperature %g C, one finger of W = %g um" \
            $device $corner [dict get $header corner vdd] [dict get $header corner temp] $w]
        puts $chan [format "# extraction at %s %g V, %s 0 V" \
            [string toupper $drain] [dict get $thresholds vds_half] [string toupper $bulk]]
        puts $chan [join $notes \n]
        puts $chan [join [columns $device] ,]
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
                            lappend row [format %.*g $digits $value]
                        }
                        foreach {figure unit} $figures {
                            lappend row [format %.*g $digits [dict get $formed $figure]]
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
    } on error {message options} {
        catch {close $chan}
        file delete -- $temporary
        return -options $options $message
    }

    # the target may have changed while the file was written
    if {[catch {target $path} message]} {
        file delete -- $temporary
        error $message
    }
    file rename -force -- $temporary $path
    return $rows
}
