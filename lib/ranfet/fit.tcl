# ----------------------------------------------------------------------------
# fit.tcl    product-surface fit and multiplier figures
# ----------------------------------------------------------------------------

package provide ranfet::fit 1.0

namespace eval ::ranfet::fit {
    variable full_scale_input 0.15
}

# ----------------------------------------------------------------------------
# Reading an ngspice wrdata table
# ----------------------------------------------------------------------------

# Reads a table written with wr_singlescale and wr_vecnames.  Returns a
# dict of column name to list of values.  Every row must hold one number
# per header name, and at least one row must be present.  Lines that
# start with # are comments, which ngspice never writes.
proc ::ranfet::fit::read_table {path} {
    if {![file readable $path]} {
        error "table $path: file missing or unreadable"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set line
    }]
    if {[llength $lines] < 2} {
        error "table $path: no data rows"
    }
    set names [lindex $lines 0]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "table $path: header line holds a number ($name)"
        }
    }
    set table [dict create]
    foreach name $names {dict set table $name {}}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[catch {llength $line} count] || $count != [llength $names]} {
            error "table $path: line $row has a field count other than [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "table $path: line $row: '$value' is not a finite number"
            }
            dict lappend table $name [expr {double($value)}]
        }
    }
    return $table
}

# Returns one column, or an error naming the missing column.
proc ::ranfet::fit::column {table name} {
    if {![dict exists $table $name]} {
        error "table has no column '$name' (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Run folder of a bench: the one named on the command line (the tests), or
# SIGNOFF_DIR, where signoff runs the deck.  Exits when there is neither.
proc ::ranfet::fit::run_folder {tool argv} {
    global env
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    puts stderr "$tool: no run folder given and SIGNOFF_DIR is not set"
    exit 2
}

# ----------------------------------------------------------------------------
# Grid checks
# ----------------------------------------------------------------------------

# Checks that xs and ys form a full square grid of count by count points
# from -span to +span.  Returns nothing, or raises an error.
proc ::ranfet::fit::check_grid {xs ys count span} {
    set total [expr {$count * $count}]
    if {[llength $xs] != $total || [llength $ys] != $total} {
        error "grid holds [llength $xs] points, $total expected"
    }
    set step [expr {2.0 * $span / ($count - 1)}]
    set seen [dict create]
    foreach x $xs y $ys {
        set i [expr {($x + $span) / $step}]
        set j [expr {($y + $span) / $step}]
        set ir [expr {round($i)}]
        set jr [expr {round($j)}]
        if {abs($i - $ir) > 1e-3 || abs($j - $jr) > 1e-3
                || $ir < 0 || $ir >= $count || $jr < 0 || $jr >= $count} {
            error "grid point ($x, $y) is off the $count by $count grid of +/-$span"
        }
        if {[dict exists $seen $ir,$jr]} {
            error "grid point ($x, $y) appears twice"
        }
        dict set seen $ir,$jr 1
    }
}

# ----------------------------------------------------------------------------
# Least-squares fit of v = K x y + c
# ----------------------------------------------------------------------------

# Returns a dict with k, c and the residuals, in the order of the points.
proc ::ranfet::fit::product_fit {xs ys vs} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n || [llength $vs] != $n} {
        error "product fit needs equal lists of two or more points"
    }
    set su 0.0; set sv 0.0; set suu 0.0; set suv 0.0
    foreach x $xs y $ys v $vs {
        set u [expr {$x * $y}]
        set su  [expr {$su + $u}]
        set sv  [expr {$sv + $v}]
        set suu [expr {$suu + $u * $u}]
        set suv [expr {$suv + $u * $v}]
    }
    set det [expr {$n * $suu - $su * $su}]
    if {$det <= 0.0} {
        error "product fit is singular: the points hold no spread in x y"
    }
    set k [expr {($n * $suv - $su * $sv) / $det}]
    set c [expr {($sv - $k * $su) / $n}]
    set residuals [lmap x $xs y $ys v $vs {expr {$v - ($k * $x * $y + $c)}}]
    return [dict create k $k c $c residuals $residuals]
}

# Index of the largest magnitude in a list; the first wins a tie.
proc ::ranfet::fit::worst_index {values} {
    if {[llength $values] == 0} {
        error "worst point of an empty list"
    }
    set best 0
    set top [expr {abs([lindex $values 0])}]
    set i 0
    foreach value $values {
        if {abs($value) > $top} {
            set top [expr {abs($value)}]
            set best $i
        }
        incr i
    }
    return $best
}

# Largest value of a list, for the supply current.
proc ::ranfet::fit::greatest {values} {
    if {[llength $values] == 0} {
        error "greatest of an empty list"
    }
    set top [lindex $values 0]
    foreach value $values {
        if {$value > $top} {set top $value}
    }
    return $top
}

# ----------------------------------------------------------------------------
# Multiplier figures
# ----------------------------------------------------------------------------

# Full scale, nonlinearity and offset of a product surface.  vs is the
# differential output voltage; FS = abs(K) times the full-scale input
# squared.  The offset is the value at x = y = 0, which must be a point.
proc ::ranfet::fit::surface_figures {xs ys vs} {
    variable full_scale_input
    set fit [product_fit $xs $ys $vs]
    set k [dict get $fit k]
    set full_scale [expr {abs($k) * $full_scale_input * $full_scale_input}]
    # below 1 uV the output does not follow the product at all
    if {$full_scale < 1e-6} {
        error "full scale is zero: the output does not follow the product"
    }
    set residuals [dict get $fit residuals]
    set worst [worst_index $residuals]
    set origin -1
    set i 0
    foreach x $xs y $ys {
        if {abs($x) < 1e-9 && abs($y) < 1e-9} {set origin $i}
        incr i
    }
    if {$origin < 0} {
        error "the grid has no point at x = y = 0"
    }
    return [dict create \
        k            $k \
        c            [dict get $fit c] \
        full_scale   $full_scale \
        nonlin_pct   [expr {100.0 * abs([lindex $residuals $worst]) / $full_scale}] \
        worst_x      [lindex $xs $worst] \
        worst_y      [lindex $ys $worst] \
        offset_pct   [expr {100.0 * [lindex $vs $origin] / $full_scale}]]
}
