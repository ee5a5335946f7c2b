# ----------------------------------------------------------------------------
# sizes.tcl    checked reader of a cell's sizes file
# ----------------------------------------------------------------------------

#   set supply [::ranfet::sizes::supply signoff/gilbert_mult.limits.toml]   ;# 1.62
#   set sizes  [::ranfet::sizes::read designs/gilbert_mult/sizes.tcl [gilbert_size_fields] $supply]

package provide ranfet::sizes 1.0
package require ranfet::devices
package require ranfet::corners
package require ranfet::fit

namespace eval ::ranfet::sizes {

    # kit prefix of a device name in a sizes file and a netlist
    variable prefix ${::ranfet::devices::kit}_fd_pr__

    # keys of a device group, in the order of the sizes file
    variable group_keys {device w l fingers}

    # kinds a field can be declared as
    variable kinds {group voltage current count}

    # relative tolerance of a length or width against the tables
    variable tolerance 1e-9
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

# Lowest supply (V) of the corners of a limits file: the upper rail that
# a voltage of the sizes file must stay under at every corner
proc ::ranfet::sizes::supply {limits} {
    set corners [::ranfet::corners::read $limits]
    tcl::mathfunc::min {*}[lmap corner $corners {dict get $corner vdd}]
}

# ----------------------------------------------------------------------------
# Fields
# ----------------------------------------------------------------------------

# A list of key and value pairs with no key given twice, as a dict
proc ::ranfet::sizes::pairs {value name what} {
    if {[catch {llength $value} count] || $count % 2} {
        error "$name: $what is not a list of names and values"
    }
    set result {}
    foreach {key item} $value {
        if {[dict exists $result $key]} {
            error "$name: '$key' is given twice in $what"
        }
        dict set result $key $item
    }
    return $result
}

proc ::ranfet::sizes::number {value name field unit} {
    if {![::ranfet::fit::is_number $value]} {
        error "$name: $field '$value' is not a number ($unit)"
    }
}

# A whole number of 1 or more, written without a sign or leading zero
proc ::ranfet::sizes::whole {value name field} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$name: $field '$value' is not a whole number of 1 or more"
    }
}

# A device group: a kit device that the tables hold, of the declared
# polarity, in fingers of whole reference widths on a table length
proc ::ranfet::sizes::group {value name field polarity} {
    variable prefix
    variable group_keys
    variable tolerance
    set group [pairs $value $name $field]
    foreach key $group_keys {
        if {![dict exists $group $key]} {
            error "$name: $field has no $key; a group gives [join $group_keys {, }]"
        }
    }
    dict for {key item} $group {
        if {$key ni $group_keys} {
            error "$name: $field has the unknown key '$key'; a group gives [join $group_keys {, }]"
        }
    }

    # device
    set device [dict get $group device]
    set kit_names [lmap table [::ranfet::devices::names] {string cat $prefix $table}]
    if {$device ni $kit_names} {
        error "$name: $field device '$device' is not a kit device of the tables; the devices are [join $kit_names {, }]"
    }
    set table [string range $device [string length $prefix] end]
    if {$polarity ne {} && [::ranfet::devices::polarity $table] ne $polarity} {
        error "$name: $field device $device is not of the $polarity-channel polarity that the cell needs there"
    }

    # width in reference fingers
    set w [dict get $group w]
    number $w $name "$field w" um
    set reference $::ranfet::devices::finger_width
    set count [expr {$w / $reference}]
    if {round($count) < 1 || abs($count - round($count)) > $tolerance * $count} {
        error "$name: $field w $w um is not a whole number of the tables' $reference um fingers"
    }

    # length on the tables
    set l [dict get $group l]
    number $l $name "$field l" um
    if {[catch {::ranfet::devices::table_length $table $l} reason]} {
        error "$name: $field l $reason"
    }

    whole [dict get $group fingers] $name "$field fingers"
}

# Voltage strictly between the rails of 0 V and the supply
proc ::ranfet::sizes::voltage {value name field supply} {
    number $value $name $field V
    if {$value <= 0 || $value >= $supply} {
        error "$name: $field $value V is not inside the rails of 0 and $supply V (the lowest supply of the corners)"
    }
}

proc ::ranfet::sizes::current {value name field} {
    number $value $name $field A
    if {$value <= 0} {
        error "$name: $field $value A is not above zero"
    }
}

# ----------------------------------------------------------------------------
# Checks and reader
# ----------------------------------------------------------------------------

# Checks every field of a sizes dict against the declared fields, a
# dict of field and kind: group (with the polarity n or p that the cell
# needs, if any), voltage, current or count.  Every message starts with
# the name given and names the field.
proc ::ranfet::sizes::check {sizes fields supply name} {
    variable kinds
    set given [pairs $sizes $name sizes]
    dict for {field kind} $fields {
        if {[lindex $kind 0] ni $kinds} {
            error "$name: field $field is declared of the unknown kind '$kind'; the kinds are [join $kinds {, }]"
        }
        if {![dict exists $given $field]} {
            error "$name: field $field is missing"
        }
    }
    dict for {field value} $given {
        if {![dict exists $fields $field]} {
            error "$name: unknown field '$field'; the fields are [join [dict keys $fields] {, }]"
        }
        lassign [dict get $fields $field] kind polarity
        switch -- $kind {
            group   {group $value $name $field $polarity}
            voltage {voltage $value $name $field $supply}
            current {current $value $name $field}
            count   {whole $value $name $field}
        }
    }
    return $given
}

# The sizes dict that a file sets, checked
proc ::ranfet::sizes::read {path fields supply} {
    check [load $path] $fields $supply $path
}

# The sizes dict that a file sets, unchecked.  The file is sourced in a
# safe interpreter of its own, so it can neither run a command nor
# change this one.
proc ::ranfet::sizes::load {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable regular file"
    }
    set child [interp create -safe]
    try {
        if {[catch {interp invokehidden $child source $path} message options]} {
            set where ""
            if {[regexp {\(file ".*" line (\d+)\)} [dict get $options -errorinfo] -> line]} {
                set where " at line $line"
            }
            error "$path: garbled$where: $message"
        }
        if {![$child eval {info exists sizes}]} {
            error "$path: sets no variable sizes"
        }
        if {[$child eval {array exists sizes}]} {
            error "$path: sets sizes as an array, not as a list of names and values"
        }
        set sizes [$child eval {set sizes}]
    } finally {
        interp delete $child
    }
    return $sizes
}
