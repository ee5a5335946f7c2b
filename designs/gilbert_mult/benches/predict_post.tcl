# ----------------------------------------------------------------------------
# predict_post.tcl    predicted cell quantities against the predict bench
# ----------------------------------------------------------------------------

# Usage: tclsh predict_post.tcl ?RUN_FOLDER?
# Runs from the project root with SIGNOFF_CORNER set.  The prediction is
# PREDICT_JSON where that is set, else build/gilbert_mult/predict.json.
# Sourced by a test, it defines the procs and runs nothing.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require ranfet::fit
package require ranfet::corners
package require json

namespace eval ::predict {
    variable quantities {gm_x gm_y idd bw_x bw_y}

    # limit row of each quantity in the limits file
    variable rows {
        gm_x  predicted_gm_x
        gm_y  predicted_gm_y
        idd   predicted_current
        bw_x  predicted_bandwidth_x
        bw_y  predicted_bandwidth_y
    }

    # printed scale and unit of each quantity
    variable units {
        gm_x  {1e6  ua_v}
        gm_y  {1e6  ua_v}
        idd   {1e6  ua}
        bw_x  {1e-6 mhz}
        bw_y  {1e-6 mhz}
    }
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# The five quantities of one corner of predict.json, as a dict.  Python's
# json module reads the file, because tcllib's json accepts text after the
# closing brace and reads the string "1e-3" as a number.  Python hands each
# quantity over as a pair of its kind and its value.
proc ::predict::read_prediction {path corner} {
    variable quantities
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set script {import json, math, sys
def constant(word):
    raise ValueError(f"{word} is not a JSON number")
try:
    with open(sys.argv[1], encoding="utf-8") as f:
        data = json.load(f, parse_constant=constant)
except (OSError, UnicodeDecodeError, ValueError) as error:
    sys.exit(f"not valid JSON: {error}")
corners = data.get("corners") if isinstance(data, dict) else None
if not isinstance(corners, dict):
    sys.exit("no 'corners' object")
entry = corners.get(sys.argv[2])
if not isinstance(entry, dict):
    sys.exit(f"no entry for corner {sys.argv[2]} (corners: {' '.join(corners) or 'none'})")
found = {}
for name in sys.argv[3:]:
    value = entry.get(name)
    number = None
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        try:
            number = float(value)
        except OverflowError:
            pass
    if name not in entry:
        found[name] = ["missing", ""]
    elif number is not None and math.isfinite(number):
        found[name] = ["number", repr(number)]
    else:
        found[name] = ["other", json.dumps(value)]
json.dump(found, sys.stdout)}
    # python3 writes its complaint last, on stderr
    if {[catch {exec python3 -c $script $path $corner {*}$quantities} text]} {
        error "$path: [lindex [split [string trim $text] \n] end]"
    }
    set prediction [dict create]
    dict for {name pair} [::json::json2dict $text] {
        lassign $pair kind value
        switch -- $kind {
            missing {error "$path: corner $corner has no $name"}
            other   {error "$path: corner $corner: $name $value is not a finite number"}
        }
        if {$value == 0.0} {
            error "$path: corner $corner: $name is zero"
        }
        dict set prediction $name $value
    }
    return $prediction
}

# The five quantities the deck wrote to measured.txt, one line
# "name = value" each, as a dict.
proc ::predict::read_measured {path} {
    variable quantities
    set text [::ranfet::fit::read_text $path "measured values"]
    set measured [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "measured values $path: line '$line' is not 'name = value'"
        }
        if {$name ni $quantities} {
            error "measured values $path: unknown name '$name'"
        }
        if {[dict exists $measured $name]} {
            error "measured values $path: $name appears twice"
        }
        if {![::ranfet::fit::is_number $value]} {
            error "measured values $path: $name '$value' is not a finite number"
        }
        dict set measured $name [expr {double($value)}]
    }
    foreach name $quantities {
        if {![dict exists $measured $name]} {
            error "measured values $path: no value of $name"
        }
    }
    return $measured
}

# Largest error in percent that each quantity may have: the max of its
# row in the limits file
proc ::predict::read_limits {path} {
    variable rows
    set data [::ranfet::corners::toml $path]
    set specs [expr {[dict exists $data spec] ? [dict get $data spec] : {}}]
    set limits [dict create]
    dict for {name row} $rows {
        set found [lmap spec $specs {
            if {![dict exists $spec name] || [dict get $spec name] ne $row} continue
            set spec
        }]
        if {[llength $found] != 1} {
            error "$path: [llength $found] rows named $row, one expected"
        }
        set spec [lindex $found 0]
        if {![dict exists $spec figure] || [dict get $spec figure] ne "predict.${name}_error_pct"} {
            error "$path: row $row does not judge predict.${name}_error_pct"
        }
        if {![dict exists $spec max] || ![string is double -strict [dict get $spec max]]} {
            error "$path: row $row has no numeric max"
        }
        dict set limits $name [dict get $spec max]
    }
    return $limits
}

# ----------------------------------------------------------------------------
# Errors and misses
# ----------------------------------------------------------------------------

# abs(predicted / simulated - 1) in percent; a sign mismatch gives more
# than 100 %.
proc ::predict::error_pct {predicted simulated} {
    if {$simulated == 0.0} {
        error "simulated value is zero"
    }
    return [expr {abs(double($predicted) / $simulated - 1.0) * 100.0}]
}

# Error of each quantity, as a dict.
proc ::predict::errors {prediction measured} {
    variable quantities
    set errors [dict create]
    foreach name $quantities {
        if {[catch {error_pct [dict get $prediction $name] [dict get $measured $name]} pct]} {
            error "$name: $pct"
        }
        dict set errors $name $pct
    }
    return $errors
}

# One line for each error above its limit.  The line holds no "name ="
# so that signoff reads it neither as a figure nor as an error.
proc ::predict::misses {errors limits} {
    set lines {}
    dict for {name pct} $errors {
        set limit [dict get $limits $name]
        if {$pct > $limit} {
            lappend lines [format "predict_post: miss: %s_error_pct %.4f above its limit of %g" $name $pct $limit]
        }
    }
    return $lines
}

# Printed lines: simulated, predicted and error of each quantity.
proc ::predict::figures {prediction measured errors} {
    variable units
    set lines {}
    dict for {name unit} $units {
        lassign $unit scale suffix
        lappend lines [format "%s_simulated_%s = %.6g" $name $suffix [expr {[dict get $measured $name] * $scale}]]
        lappend lines [format "%s_predicted_%s = %.6g" $name $suffix [expr {[dict get $prediction $name] * $scale}]]
        lappend lines [format "%s_error_pct = %.4f" $name [dict get $errors $name]]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

set dir [::ranfet::fit::run_folder predict_post $argv]

if {[catch {
    if {![info exists env(SIGNOFF_CORNER)] || $env(SIGNOFF_CORNER) eq ""} {
        error "SIGNOFF_CORNER is not set"
    }
    set corner $env(SIGNOFF_CORNER)
    if {[info exists env(PREDICT_JSON)]} {
        set json $env(PREDICT_JSON)
    } else {
        set json [file join $root build gilbert_mult predict.json]
    }
    set measured   [::predict::read_measured [file join $dir measured.txt]]
    set prediction [::predict::read_prediction $json $corner]
    set limits     [::predict::read_limits [file join $root signoff gilbert_mult.limits.toml]]
    set errors     [::predict::errors $prediction $measured]
} message]} {
    puts stderr "predict_post: $message"
    exit 1
}

# Figures
puts [join [::predict::figures $prediction $measured $errors] \n]
foreach line [::predict::misses $errors $limits] {
    puts $line
}
