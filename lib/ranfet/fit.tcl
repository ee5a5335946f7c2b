# ----------------------------------------------------------------------------
# fit.tcl    product-surface fit and multiplier figures
# ----------------------------------------------------------------------------

#   set table   [::ranfet::fit::read_table dcgrid.txt]
#   set surface [::ranfet::fit::surface_figures $xs $ys $vouts]
#   set feed    [::ranfet::fit::feedthrough_figures $xs $ys $vouts [dict get $surface full_scale]]

package provide ranfet::fit 1.0

namespace eval ::ranfet::fit {
    variable full_scale_input 0.15
}

# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

# A SPICE value with an optional scale suffix, as a number
proc ::ranfet::fit::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> number suffix]} {
        error "'$text' is not a value"
    }
    set scale 1.0
    if {$suffix ne ""} {set scale [dict get $scales [string tolower $suffix]]}
    return [expr {double($number) * $scale}]
}

# Text of a file written by ngspice.  ngspice ends every line of wrdata
# and of print > file with a newline, so a file without one at its end
# was cut while it was written, and its last number may be cut short.
proc ::ranfet::fit::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path: file missing or unreadable"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {$text eq ""} {
        error "$what $path: file is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "$what $path: the last line is incomplete (no newline at the end of the file)"
    }
    return $text
}

# A decimal number as ngspice writes it, finite.  ngspice writes nan as
# nan or -nan and infinity as inf, and Tcl would read 0x10 or 1e999 too.
proc ::ranfet::fit::is_number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }

    # scan reads a leading zero as decimal, where double() takes 08 for
    # a bad octal number
    scan $value %g number
    return [expr {abs($number) <= 1.7976931348623157e308}]
}

# Reads a table written with wr_singlescale and wr_vecnames.  Returns a
# dict of column name to list of values.  Every row must hold one number
# per header name, and at least one row must be present.  Lines that
# start with # are comments, which ngspice never writes.
proc ::ranfet::fit::read_table {path} {
    set text [read_text $path table]

    # lines that hold data, with their numbers in the file
    set numbered {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend numbered $number $line
    }
    if {[llength $numbered] < 4} {
        error "table $path: no data rows"
    }
    set names [lindex $numbered 1]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "table $path: header line holds a number ($name)"
        }
    }
    set table [dict create]
    foreach name $names {dict set table $name {}}
    foreach {row line} [lrange $numbered 2 end] {
        if {[catch {llength $line} count] || $count != [llength $names]} {
            error "table $path: line $row has a field count other than [llength $names]"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                error "table $path: line $row: '$value' is not a finite number"
            }
            dict lappend table $name [expr {double($value)}]
        }
    }
    return $table
}

# Reads the value of a scalar written by print NAME > file, which ngspice
# writes as the one line "NAME = value".
proc ::ranfet::fit::read_print {path name} {
    set text [read_text $path "printed value"]
    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set line
    }]
    if {[llength $lines] != 1
            || ![regexp {^(\S+)\s*=\s*(\S+)$} [lindex $lines 0] -> found value]
            || $found ne $name} {
        error "printed value $path: expected the one line '$name = value'"
    }
    if {![is_number $value]} {
        error "printed value $path: $name '$value' is not a finite number"
    }
    return [expr {double($value)}]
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
# Least-squares fit of v = K x y + a x + b y + c
# ----------------------------------------------------------------------------

# Returns a dict with k, a, b, c and the residuals, in the order of the
# points.  The normal equations are solved by elimination, which needs no
# pivoting on their symmetric positive matrix.  Each pivot is the part of
# its term that the earlier terms cannot reproduce, so a pivot below 1e-9
# of its diagonal means the point set cannot tell that term apart.
proc ::ranfet::fit::bilinear_fit {xs ys vs} {
    set n [llength $xs]
    if {$n < 4 || [llength $ys] != $n || [llength $vs] != $n} {
        error "four-term fit needs equal lists of four or more points"
    }
    set names {"x y" x y 1}

    # normal equations
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set rhs    [lrepeat 4 0.0]
    foreach x $xs y $ys v $vs {
        set terms [list [expr {$x * $y}] $x $y 1.0]
        for {set i 0} {$i < 4} {incr i} {
            set ti [lindex $terms $i]
            lset rhs $i [expr {[lindex $rhs $i] + $ti * $v}]
            for {set j 0} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $ti * [lindex $terms $j]}]
            }
        }
    }

    # forward elimination
    set diagonal [lmap i {0 1 2 3} {lindex $matrix $i $i}]
    for {set p 0} {$p < 4} {incr p} {
        set pivot [lindex $matrix $p $p]
        if {$pivot <= 1e-9 * [lindex $diagonal $p]} {
            error "four-term fit is singular: the points do not separate the [lindex $names $p] term"
        }
        for {set i [expr {$p + 1}]} {$i < 4} {incr i} {
            set factor [expr {[lindex $matrix $i $p] / $pivot}]
            for {set j $p} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $p $j]}]
            }
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $rhs $p]}]
        }
    }

    # back substitution
    set coef [lrepeat 4 0.0]
    for {set i 3} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $coef $j]}]
        }
        lset coef $i [expr {$sum / [lindex $matrix $i $i]}]
    }

    lassign $coef k a b c
    set residuals [lmap x $xs y $ys v $vs {expr {$v - ($k * $x * $y + $a * $x + $b * $y + $c)}}]
    return [dict create k $k a $a b $b c $c residuals $residuals]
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

# Feedthrough and input offsets from the four-term fit.  a x is the output
# left at Y = 0 and b y the output left at X = 0, given at 150 mV in
# percent of full_scale, which comes from the K x y + c fit.  Written as
# K4 (x + b/K4) (y + a/K4) + const, the fit holds b/K4 as the X input
# offset and a/K4 as the Y input offset.
proc ::ranfet::fit::feedthrough_figures {xs ys vs full_scale} {
    variable full_scale_input
    set fit [bilinear_fit $xs $ys $vs]
    set k [dict get $fit k]
    set a [dict get $fit a]
    set b [dict get $fit b]
    # as in surface_figures, below 1 uV there is no product to refer to
    if {abs($k) * $full_scale_input * $full_scale_input < 1e-6} {
        error "four-term fit finds no product: K = $k V^-1"
    }
    if {$full_scale <= 0.0} {
        error "full scale $full_scale V is not positive"
    }
    return [dict create \
        k          $k \
        a          $a \
        b          $b \
        feed_x_pct [expr {100.0 * $a * $full_scale_input / $full_scale}] \
        feed_y_pct [expr {100.0 * $b * $full_scale_input / $full_scale}] \
        vos_x      [expr {$b / $k}] \
        vos_y      [expr {$a / $k}]]
}
