# ----------------------------------------------------------------------------
# options.tcl    command-line options of the tools and design scripts
# ----------------------------------------------------------------------------

#   set given [::ranfet::options::parse $argv {study flag jobs text sizes text}]
#   dict exists $given study        ;# 1 where --study was given
#   set given [::ranfet::options::parse $argv {l decimal corner text} {corner}]
#   dict get $given corner          ;# every --corner, in the order given

package provide ranfet::options 1.0
package require ranfet::fit

namespace eval ::ranfet::options {

    # kinds of an option: a finite decimal number, a whole number, a
    # text, or a flag that takes no value
    variable kinds {decimal whole text flag}
}

# An option value checked against its kind and written plainly: a
# finite decimal number as a double, a whole number without leading
# zeros, a text as given.  Tcl itself would read 010 as octal 8.
proc ::ranfet::options::value {key kind value} {
    switch -- $kind {
        decimal {
            if {![::ranfet::fit::is_number $value]} {
                error "option --$key: '$value' is not a finite decimal number"
            }
            return [scan $value %g]
        }
        whole {
            if {![regexp {^[0-9]+$} $value]} {
                error "option --$key: '$value' is not a whole number"
            }
            set value [string trimleft $value 0]
            return [expr {$value eq "" ? 0 : $value}]
        }
        text {
            if {$value eq ""} {
                error "option --$key: the value is empty"
            }
            return $value
        }
        default {
            error "option --$key is declared of the unknown kind '$kind'"
        }
    }
}

# Options of the form --name value, or --name alone for a flag, as a
# dict by name.  spec gives each allowed name its kind.  A name in
# repeated collects a list in which no value may stand twice (numbers
# within a part in 1e9); any other name is given once.
proc ::ranfet::options::parse {arguments spec {repeated {}}} {
    set allowed [dict keys $spec]
    set result {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {![regexp {^--([a-z]+)$} $name -> key] || $key ni $allowed} {
            error "unknown option '$name'; the options are --[join $allowed {, --}]"
        }
        set kind [dict get $spec $key]
        if {$kind eq "flag"} {
            if {[dict exists $result $key]} {
                error "option $name is given twice"
            }
            dict set result $key 1
            continue
        }
        if {![llength $arguments]} {
            error "option $name needs a value"
        }
        set arguments [lassign $arguments given]
        set value [value $key $kind $given]
        if {$key ni $repeated} {
            if {[dict exists $result $key]} {
                error "option $name is given twice; it takes one value"
            }
            dict set result $key $value
            continue
        }
        if {[dict exists $result $key]} {
            foreach earlier [dict get $result $key] {
                if {$kind in {decimal whole}
                        ? abs($earlier - $value) <= 1e-9 * max(abs($earlier), abs($value))
                        : $earlier eq $value} {
                    error "option $name: '$given' is given twice"
                }
            }
        }
        dict lappend result $key $value
    }
    return $result
}
