# ----------------------------------------------------------------------------
# size.tcl    tool sizing and sizing study of gilbert_mult
# ----------------------------------------------------------------------------

# Usage, from the project root:
#   tclsh designs/gilbert_mult/size.tcl ?--study? ?--jobs N? ?--tables DIR? ?--sizes FILE?
# Sizes the kept point from the device tables and writes sizes.tcl beside
# this script (or FILE).  With --study it also runs every point tried on the
# schematic at every corner and both crossings and prints the sizing
# study as markdown (make size-study keeps it as doc/gilbert_mult_sizing.md).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ranfet::devices
package require ranfet::lookup
package require ranfet::size
package require ranfet::corners
package require ranfet::fit
package require ranfet::report
package require ranfet::sizes
package require ranfet::export
package require ranfet::runner
package require ranfet::options
source [file join $here rows.tcl]
set predict_library 1
source [file join $here predict.tcl]

# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

# Every group is sized at tt from gm/ID and L; the tail from the tail
# current.  The reference current is the bench's 10 uA.
set device   nfet_01v8
set iref     10e-6
set corner   tt

# margin on the mismatch term of the estimates, and the samples of the
# study's Monte Carlo on the schematic (seeds 1 to samples)
set margin   1.3
set samples  40

# the offset bench with more samples at the row's worst corner, run once
# outside CI: signoff sim signoff/gilbert_mult.toml offset --corner
# ff_cold --samples 300 --out build/signoff/mc300
set wide_corner ff_cold
set wide_run    [file join $root build signoff mc300]

# bias of the first sizing pass (V); the second pass takes each device's
# VDS and VSB from the predicted operating point at balance
set guesses {
    tail  {vds 0.25 vsb 0.0}
    ypair {vds 0.25 vsb 0.25}
    quad  {vds 1.0  vsb 0.55}
}

# Points tried, in the order they were tried.  Each gives gm/ID (S/A)
# and L (um) of the tail, the Y pair and the quad, the tail current (A),
# the input common modes (V) and why it was kept or left; the reasons
# quote the study's own figures (section 2 of its record).  An attempt
# at the row under mismatch gives its number, lever and why it fails,
# for its record.
set points {
    first {
        tail  {gm_id 12 l 1 current 100e-6}
        ypair {gm_id 8  l 0.5}
        quad  {gm_id 10 l 2}
        vcmx 1.39  vcmy 1.15
        why "left: full scale 34.9 mV at ss_hot, under the 40 mV budget, and the on Y device in triode at ss_hot; the quad's VGS at 12 fingers leaves s1 too low"
    }
    quad_12 {
        tail  {gm_id 12 l 1 current 100e-6}
        ypair {gm_id 8  l 0.5}
        quad  {gm_id 12 l 2}
        vcmx 1.39  vcmy 1.15
        why "left for ypair_area_current_quad: full scale 43.3 mV at ss_hot and nonlinearity 4.94 % FS at ff_cold, but the Y pair of 2 um2 a device leaves the nonlinearity under mismatch at 11.56 % FS at ff_cold (signoff, drawn cell of commit 52e6a85)"
    }
    tail_14 {
        tail  {gm_id 14 l 1 current 100e-6}
        ypair {gm_id 8  l 0.5}
        quad  {gm_id 12 l 2}
        vcmx 1.39  vcmy 1.12
        why "left: the wider tail buys margin for a lower VCMY, but the nonlinearity at ff_cold rises to 5.09 % FS"
    }
    vcmy_1135 {
        tail  {gm_id 12 l 1 current 100e-6}
        ypair {gm_id 8  l 0.5}
        quad  {gm_id 12 l 2}
        vcmx 1.39  vcmy 1.135
        why "left: the tail and the on Y device share the margin more evenly at ss_hot, but the nonlinearity at ff_cold is 5.01 % FS"
    }
    ypair_10 {
        tail  {gm_id 14 l 1 current 100e-6}
        ypair {gm_id 10 l 0.5}
        quad  {gm_id 12 l 2}
        vcmx 1.39  vcmy 1.12
        why "left: full scale 59.9 mV at ss_hot, but the nonlinearity at ff_cold is 8.58 % FS"
    }
    ypair_long {
        tail  {gm_id 14 l 1 current 100e-6}
        ypair {gm_id 8  l 1}
        quad  {gm_id 12 l 2}
        vcmx 1.39  vcmy 1.12
        why "left: four times the Y pair's area lowers the mismatch estimate, but the nonlinearity at ff_cold is 5.26 % FS"
    }
    ypair_short {
        tail  {gm_id 12 l 1 current 100e-6}
        ypair {gm_id 8  l 0.35}
        quad  {gm_id 12 l 2}
        vcmx 1.39  vcmy 1.15
        why "left: the Y pair at 4 fingers of 0.35 um reaches 9.05 S/A, and the nonlinearity at ff_cold is 6.41 % FS"
    }
    quad_14 {
        tail  {gm_id 14 l 1 current 100e-6}
        ypair {gm_id 8  l 0.5}
        quad  {gm_id 14 l 2}
        vcmx 1.39  vcmy 1.12
        why "left: nonlinearity 7.65 % FS at ff_cold"
    }
    quad_11_7 {
        tail  {gm_id 12 l 1 current 100e-6}
        ypair {gm_id 8  l 0.5}
        quad  {gm_id 11.7 l 2}
        vcmx 1.39  vcmy 1.15
        why "left: the quad rounds to 16 fingers a device, and the full scale falls to 37.0 mV at ss_hot"
    }
    quad_long {
        tail  {gm_id 12 l 1 current 100e-6}
        ypair {gm_id 8  l 0.5}
        quad  {gm_id 12 l 3}
        vcmx 1.39  vcmy 1.15
        why "left: nonlinearity 3.27 % FS at ff_cold, but the quad's source capacitance puts the Y bandwidth at 150 MHz at ss_hot"
    }
    ypair_area {
        tail  {gm_id 12   l 1 current 100e-6}
        ypair {gm_id 7.5  l 2}
        quad  {gm_id 12   l 2}
        vcmx 1.39  vcmy 1.08
        attempt {
            number 1
            lever  "the Y pair's area: 14 fingers of 1/2 um a device in A B B A order (28 um2 against 2 um2) at about the gm/ID of quad_12's Y pair, with VCMY lowered from 1.15 to 1.08 V for the longer device's VDSAT; tail and quad as in quad_12"
            fails  "the larger Y pair takes the X feedthrough of its offset down and the row to about 4 % FS at tt, ss_hot, sf and fs, but a Y device of 2 um length is less linear at ff_cold than one of 0.5 um at the same gm/ID: the nominal nonlinearity there rises to the 5 % limit, and the row under mismatch stays above 7 % FS"
        }
        why "left: attempt 1, the row under mismatch about 4 % FS at four corners but above 7 % at ff_cold, where the nominal nonlinearity reaches the 5 % limit"
    }
    ypair_area_current {
        tail  {gm_id 13.5 l 1 current 110e-6}
        ypair {gm_id 7.5  l 2}
        quad  {gm_id 12   l 2}
        vcmx 1.39  vcmy 1.06
        attempt {
            number 2
            lever  "the current left under the supply row: a tail of 110 uA (ratio 11) with a Y pair of 16 fingers of 1/2 um a device, which lowers the quad's gm/ID at ff_cold at the same 20 quad fingers; VCMY 1.06 V"
            fails  "the quad's lower gm/ID takes the nominal nonlinearity at ff_cold down to about 4.5 % FS, but the offsets of the Y pair and the quad still add about 2 % FS there, so the row stays above 6.5 % FS at ff_cold; the offset row comes to within a few tenths of its 5 % limit at ss_hot, and a Y pair of fewer fingers at a lower gm/ID puts it over (current_ypair_12)"
        }
        why "left: attempt 2, the row under mismatch above 6.5 % FS at ff_cold and the offset near its limit at ss_hot"
    }
    current_ypair_12 {
        tail  {gm_id 13.5 l 1 current 110e-6}
        ypair {gm_id 6.25 l 2}
        quad  {gm_id 12   l 2}
        vcmx 1.39  vcmy 1.07
        monte 1
        why "left: a Y pair of 12 fingers at the lower gm/ID with 20 quad fingers puts the offset over 5 % FS and the full scale under 40 mV at ss_hot"
    }
    quad_24_ypair_10 {
        tail  {gm_id 13.5 l 1 current 110e-6}
        ypair {gm_id 5.75 l 2}
        quad  {gm_id 12.75 l 2}
        vcmx 1.39  vcmy 1.07
        monte 1
        why "left: a Y pair of 10 fingers at the lower gm/ID puts the full scale at ss_hot under 40 mV, and the offset within a tenth of its 5 % limit"
    }
    quad_24_ypair_16 {
        tail  {gm_id 13.5 l 1 current 110e-6}
        ypair {gm_id 7.5  l 2}
        quad  {gm_id 12.75 l 2}
        vcmx 1.39  vcmy 1.07
        monte 1
        why "left: a Y pair of 16 fingers at the higher gm/ID puts the nominal nonlinearity at ff_cold over 5 % FS"
    }
    ypair_area_current_quad {
        tail  {gm_id 13.5 l 1 current 110e-6}
        ypair {gm_id 6.25 l 2}
        quad  {gm_id 12.75 l 2}
        vcmx 1.39  vcmy 1.07
        attempt {
            number 3
            lever  "the quad's area: 24 fingers of 1/2 um a device, which holds the offset row while the Y pair goes to 12 fingers of 1/2 um at a lower gm/ID, with the tail of attempt 2"
            fails  "the row is met at tt, ss_hot, sf and fs on the extracted cell but not at ff_cold, where the nominal nonlinearity of about 4.6 % FS leaves under 0.4 % FS for the offsets; every way found to lower it costs another row: fewer quad fingers or a lower quad gm/ID put the full scale at ss_hot under 40 mV (first, quad_11_7), a longer quad puts the Y bandwidth under 200 MHz (quad_long; this point keeps 206.6 MHz at ss_hot after extraction), a Y pair of more fingers at a higher gm/ID raises the nominal nonlinearity at ff_cold over 5 % FS (quad_24_ypair_16), and one of fewer fingers at a lower gm/ID puts the full scale at ss_hot under 40 mV (quad_24_ypair_10)"
        }
        why "kept: attempt 3, every binding row but the row under mismatch met after extraction, and that row met at four of the five corners; the best of the three attempts at ff_cold"
    }
}
set kept ypair_area_current_quad

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# A finger count rounded to the nearest count that the layout draws
proc round_fingers {group count} {
    set rules [gilbert_finger_rules]
    set step  [dict get $rules $group step]
    set least [dict get $rules $group least]
    set rounded [expr {max($least, $step * round(double($count) / $step))}]
    return [expr {int($rounded)}]
}

# Sizes dict of a point from per-group finger counts
proc point_sizes {point fingers} {
    global device iref
    set l_tail [dict get $point tail l]
    set sizes {}
    dict set sizes mirror [dict create device sky130_fd_pr__$device w $::ranfet::devices::finger_width \
        l $l_tail fingers [dict get $fingers mirror]]
    foreach group {tail ypair quad} {
        dict set sizes $group [dict create device sky130_fd_pr__$device w $::ranfet::devices::finger_width \
            l [dict get $point $group l] fingers [dict get $fingers $group]]
    }
    dict set sizes vcmx  [dict get $point vcmx]
    dict set sizes vcmy  [dict get $point vcmy]
    dict set sizes iref  $iref
    dict set sizes ratio [expr {[dict get $fingers tail] / [dict get $fingers mirror]}]
    return $sizes
}

# Each group's L is held to a table length, because neighbouring
# lengths fall in different model bins of the kit and a lookup between
# them does not follow the model
proc check_lengths {point} {
    global device
    foreach group {tail ypair quad} {
        if {[catch {::ranfet::devices::table_length $device [dict get $point $group l]} reason]} {
            error "size: $group l $reason"
        }
    }
}

# A point's sizes through the checks of a sizes file, before a file is
# written from them
proc check_point_sizes {name sizes} {
    gilbert_check_sizes $sizes "size: point $name"
}

# One pass of the sizer over the three groups at the given biases.
# The tail is rounded through the mirror: its finger count is the
# mirror's times the current ratio.
proc size_pass {point biases} {
    global device corner iref
    check_lengths $point
    set current [dict get $point tail current]
    set ratio [expr {$current / $iref}]
    if {abs($ratio - round($ratio)) > 1e-9} {
        error "size: the tail current [dict get $point tail current] A is not a whole multiple of the reference $iref A"
    }
    set ratio [expr {int(round($ratio))}]
    set shares [dict create tail $current ypair [expr {$current / 2.0}] quad [expr {$current / 4.0}]]
    set sized {}
    set fingers {}
    foreach group {tail ypair quad} {
        set result [::ranfet::size::size $device $corner [dict get $point $group gm_id] \
            [dict get $point $group l] [dict get $shares $group] \
            [dict get $biases $group vds] [dict get $biases $group vsb]]
        dict set sized $group $result
        if {$group eq "tail"} {
            set mirror [round_fingers mirror [expr {double([dict get $result fingers]) / $ratio}]]
            dict set fingers mirror $mirror
            dict set fingers tail [expr {$mirror * $ratio}]
        } else {
            dict set fingers $group [round_fingers $group [dict get $result fingers]]
        }
    }
    return [dict create sizes [point_sizes $point $fingers] sized $sized shares $shares]
}

# Both passes; the record holds what the sizer gave and each group at
# its drawn fingers, solved again at the predicted bias
proc size_point {point} {
    global guesses device corner
    set first [size_pass $point $guesses]
    set balance [::gilbert::predict::operating [dict get $first sizes] $corner 0.0 0.0]
    set biases {}
    foreach {group name} {tail tail ypair ya quad q1a} {
        set d [dict get $balance devices $name]
        dict set biases $group [dict create vds [dict get $d vds] vsb [dict get $d vsb]]
    }
    set second [size_pass $point $biases]
    set sizes [dict get $second sizes]
    set drawn {}
    foreach group {tail ypair quad} {
        dict set drawn $group [::ranfet::size::operate $device $corner [dict get $point $group l] \
            [dict get $sizes $group fingers] [dict get $second shares $group] \
            [dict get $biases $group vds] [dict get $biases $group vsb]]
    }
    return [dict create sizes $sizes sized [dict get $second sized] drawn $drawn biases $biases]
}

# Text of the generated sizes file
proc sizes_text {sizes} {
    set lines {}
    lappend lines "# [string repeat - 76]"
    lappend lines "# sizes.tcl    device sizes and bias of gilbert_mult"
    lappend lines "# [string repeat - 76]"
    lappend lines ""
    lappend lines "# Generated by designs/gilbert_mult/size.tcl from the device tables; edit"
    lappend lines "# the design choices there, not this file.  Widths and lengths in um, per"
    lappend lines "# finger.  fingers counts the active fingers of one device; the dummies at"
    lappend lines "# the row ends come on top."
    lappend lines ""
    lappend lines "set sizes \{"
    foreach group {mirror tail ypair quad} {
        set g [dict get $sizes $group]
        lappend lines [format "    %-6s \{device %s  w %s  l %s  fingers %d\}" $group \
            [dict get $g device] [dict get $g w] [dict get $g l] [dict get $g fingers]]
    }
    foreach key {vcmx vcmy iref ratio} {
        lappend lines [format "    %-6s %s" $key [dict get $sizes $key]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

# Threshold mismatch slope of the device (V um) from the kit's model
# parameters, as its Monte Carlo models apply it to each finger
proc mismatch_slope {pdk device} {
    set path [file join $pdk sky130A libs.tech combined continuous models_global.spice]
    if {![file readable $path]} {
        error "size: the kit's matching constants $path are missing or unreadable"
    }
    set chan [open $path]
    set text [read $chan]
    close $chan
    if {![regexp -line "^\\+\\s*sw_mm_vth0_sky130_fd_pr__${device}\\s*=\\s*(\\S+)" $text -> value]
            || ![::ranfet::fit::is_number $value]} {
        error "size: $path gives no threshold mismatch slope for $device"
    }
    return $value
}

# Geometry terms of the threshold mismatch, from the delvto expression of
# the device's subcircuit in the kit's FET models: three factors of the
# form (a b / l + c), (a b / w + c) and (a b / (w l) + c), as a list of
# the nine numbers
proc mismatch_geometry {pdk device} {
    set path [file join $pdk sky130A libs.tech combined continuous models_fet.spice]
    if {![file readable $path]} {
        error "size: the kit's FET models $path are missing or unreadable"
    }
    set chan [open $path]
    set text [read $chan]
    close $chan
    set start [string first ".subckt  sky130_fd_pr__${device}  " $text]
    if {$start < 0} {
        error "size: $path has no subcircuit sky130_fd_pr__$device"
    }
    set end [string first ".ends" $text $start]
    set section [string range $text $start $end]
    set n {([0-9.eE+-]+)}
    set pattern "delvto = \\{swx_vth\\*\\($n\\*$n/l\\+$n\\)\\*\\($n\\*$n/w\\+$n\\)\\*\\($n\\*$n/\\(w\\*l\\)\\+$n\\)\\}"
    if {![regexp $pattern $section -> a1 b1 c1 a2 b2 c2 a3 b3 c3]} {
        error "size: $path gives no threshold mismatch geometry for $device"
    }
    foreach v [list $a1 $b1 $c1 $a2 $b2 $c2 $a3 $b3 $c3] {
        if {![::ranfet::fit::is_number $v]} {
            error "size: $path gives a garbled threshold mismatch geometry for $device"
        }
    }
    return [list $a1 $b1 $c1 $a2 $b2 $c2 $a3 $b3 $c3]
}

# Threshold sigma (V) of a device of fingers of w by l um, each finger
# drawn on its own as the kit's Monte Carlo models do
proc vth_sigma {slope geometry w l fingers} {
    lassign $geometry a1 b1 c1 a2 b2 c2 a3 b3 c3
    set factor [expr {($a1 * $b1 / $l + $c1) * ($a2 * $b2 / $w + $c2) * ($a3 * $b3 / ($w * $l) + $c3)}]
    return [expr {$slope * $factor / sqrt($fingers * $w * $l)}]
}

# Slope of the least-squares line through (xs, vs)
proc fitted_slope {xs vs} {
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set mv [expr {[tcl::mathop::+ {*}$vs] / double($n)}]
    set sxx 0.0
    set sxv 0.0
    foreach x $xs v $vs {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxv [expr {$sxv + ($x - $mx) * ($v - $mv)}]
    }
    return [expr {$sxv / $sxx}]
}

# r: slope of the Y pair's current difference at Y = 0 over its fitted
# slope across the grid, both at X = 0
proc split_ratio {table} {
    set xs [::ranfet::fit::column $table xin]
    set ys [::ranfet::fit::column $table yin]
    set a  [::ranfet::fit::column $table y1_id]
    set b  [::ranfet::fit::column $table y2_id]
    set points {}
    foreach x $xs y $ys ia $a ib $b {
        if {abs($x) < 1e-6} {
            lappend points [list $y [expr {abs($ia) - abs($ib)}]]
        }
    }
    set points [lsort -real -index 0 $points]
    set centre [expr {[llength $points] / 2}]
    lassign [lindex $points $centre-1] y_low d_low
    lassign [lindex $points $centre+1] y_high d_high
    set local [expr {($d_high - $d_low) / ($y_high - $y_low)}]
    set fitted [fitted_slope [lmap p $points {lindex $p 0}] [lmap p $points {lindex $p 1}]]
    return [expr {$local / $fitted}]
}

# Value of a column at X = Y = 0
proc at_balance {table column} {
    foreach x [::ranfet::fit::column $table xin] y [::ranfet::fit::column $table yin] \
            v [::ranfet::fit::column $table $column] {
        if {abs($x) < 1e-6 && abs($y) < 1e-6} {return $v}
    }
    error "size: no point at balance in the grid"
}

# A measure from an ngspice log, which must be a number
proc log_measure {text name log} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![::ranfet::fit::is_number $value]} {
        error "size: $log has no value of the measure $name"
    }
    return $value
}

# Schematic figures of one run folder
proc schematic_figures {folder sizes probes kit} {
    set log [file join $folder ngspice.log]
    set table [headroom_corner [file tail $folder] $folder]
    set chan [open $log]
    set text [read $chan]
    close $chan
    set surface [::ranfet::fit::surface_figures [::ranfet::fit::column $table xin] \
        [::ranfet::fit::column $table yin] [::ranfet::fit::column $table vout]]
    set full_scale [dict get $surface full_scale]
    set margins {}
    foreach {key inst about} $probes {
        dict set margins $key [headroom_margins $table $key]
    }

    # Pelgrom with the kit's geometry terms, each finger drawn on its own
    set q [dict get $sizes quad]
    set y [dict get $sizes ypair]
    set sigma_q [vth_sigma [dict get $kit slope] [dict get $kit geometry] \
        [dict get $q w] [dict get $q l] [dict get $q fingers]]
    set sigma_y [vth_sigma [dict get $kit slope] [dict get $kit geometry] \
        [dict get $y w] [dict get $y l] [dict get $y fingers]]
    set gm_q [expr {abs([at_balance $table q1_gm]) * [dict get $q fingers]}]
    set load [dict get [::gilbert::predict::harness [file join [file dirname $folder] harness.spice]] load]
    set r [split_ratio $table]
    set s_x [expr {100.0 * $r * sqrt(2.0) * $sigma_y / $::ranfet::fit::full_scale_input}]
    set s_y [expr {100.0 * $sigma_q / $::ranfet::fit::full_scale_input}]
    set nonlin [dict get $surface nonlin_pct]
    set spread [expr {2.6 * sqrt($s_x ** 2 + $s_y ** 2)}]
    set offset [expr {100.0 * 3.0 * $load * 2.0 * $gm_q * $sigma_q / $full_scale}]
    return [dict create \
        full_scale $full_scale nonlin $nonlin r $r s_x $s_x s_y $s_y \
        mismatch [expr {$nonlin + $spread}] \
        mismatch_budget [expr {$nonlin + $::margin * $spread}] \
        offset $offset offset_budget [expr {$::margin * $offset}] \
        bw_x [log_measure $text bw_x $log] bw_y [log_measure $text bw_y $log] \
        margins $margins]
}

# Values of a row at a corner from signoff's last figures, or nothing
proc signoff_value {values row corner} {
    set found {}
    foreach line $values {
        if {[regexp "^$row,\"$corner, 3sigma of \\d+ samples\",(\[^,\]+)," $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 2} {return ""}
    return [format %.2f [tcl::mathfunc::max {*}$found]]
}

# Mean plus three sample sigma of a list, as signoff forms a 3sigma row
proc upper_3sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "size: 3 sigma of $n samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $mean) ** 2}]
    }
    return [expr {$mean + 3.0 * sqrt($sum / ($n - 1))}]
}

# Rows of one corner's Monte Carlo: mean + 3 sigma of the nonlinearity
# and of the offset over the sample folders, each read as the dc bench
# reads its grid
proc monte_figures {folders} {
    set nonlins {}
    set offsets {}
    foreach dir $folders {
        set table [headroom_corner [file tail $dir] $dir]
        set surface [::ranfet::fit::surface_figures [::ranfet::fit::column $table xin] \
            [::ranfet::fit::column $table yin] [::ranfet::fit::column $table vout]]
        lappend nonlins [dict get $surface nonlin_pct]
        lappend offsets [dict get $surface offset_pct]
    }
    return [dict create nonlin [upper_3sigma $nonlins] offset [upper_3sigma $offsets] \
        samples [llength $folders]]
}

# Rows under mismatch from the offset bench's sample folders of a signoff
# run (each holds the post.log of the dc post): the samples, and mean
# plus and minus 3 sigma of the nonlinearity and the offset
proc bench_samples {folders} {
    if {![llength $folders]} {
        error "size: no sample folders of the offset bench"
    }
    set nonlins {}
    set offsets {}
    foreach dir $folders {
        set log [file join $dir post.log]
        if {[catch {open $log} chan]} {
            error "size: $log is missing or unreadable"
        }
        set text [read $chan]
        close $chan
        lappend nonlins [log_measure $text nonlin_pct_fs $log]
        lappend offsets [log_measure $text offset_pct_fs $log]
    }
    set negated [lmap v $offsets {expr {-$v}}]
    return [dict create samples [llength $folders] nonlin [upper_3sigma $nonlins] \
        offset [upper_3sigma $offsets] offset_low [expr {-[upper_3sigma $negated]}]]
}

set headroom_library 1
source [file join $here study headroom.tcl]

# ----------------------------------------------------------------------------
# Record figures
# ----------------------------------------------------------------------------

proc mv {v} {format %.1f [expr {$v * 1e3}]}
proc mhz {v} {format %.0f [expr {$v / 1e6}]}
proc row {cells} {return "| [join $cells { | }] |"}

# worst of every point over the corners and crossings, against the
# budgets of the specification
proc worst {record key pick} {
    set values {}
    dict for {c figures} [dict get $record schematic] {
        lappend values [dict get $figures $key]
    }
    tcl::mathfunc::$pick {*}$values
}

# least VDS - VDSAT over the probes
proc least_margin {record} {
    set least Inf
    dict for {c figures} [dict get $record schematic] {
        dict for {key m} [dict get $figures margins] {
            set least [expr {min($least, [dict get $m least])}]
        }
    }
    return $least
}

# greatest Monte Carlo figure, or a dash
proc monte_worst {record key} {
    if {![dict exists $record monte]} {return "-"}
    set values {}
    dict for {c figures} [dict get $record monte] {lappend values [dict get $figures $key]}
    format %.2f [tcl::mathfunc::max {*}$values]
}

# ----------------------------------------------------------------------------
# Attempt record text
# ----------------------------------------------------------------------------

# One record for each attempt at the row under mismatch, for the row's
# out_of_reach list; written only with --attempts
proc attempt_text {name point record} {
    global corners table_corners kept samples values values_path commit
    set attempt [dict get $point attempt]
    set sizes [dict get $record sizes]
    foreach c $table_corners {
        foreach part {schematic monte} {
            if {![dict exists $record $part $c]} {
                error "size: the attempt record of point $name has no $part figures at $c"
            }
        }
    }
    if {![dict exists $record schematic ss_hot full_scale]} {
        error "size: the attempt record of point $name has no full scale at ss_hot"
    }
    set lines {}
    lappend lines "# gilbert_mult nonlinearity under mismatch: attempt [dict get $attempt number]"
    lappend lines ""
    lappend lines "Generated by designs/gilbert_mult/size.tcl --study --attempts (make"
    lappend lines "size-study) from the device tables of commit $commit; edit the script,"
    lappend lines "not this file. Point $name of the sizing study (doc/gilbert_mult_sizing.md)."
    lappend lines ""
    lappend lines "Lever: [dict get $attempt lever]"
    lappend lines ""
    set parts {}
    foreach group {mirror tail ypair quad} {
        set g [dict get $sizes $group]
        lappend parts [format "%s %d fingers of %g/%g um" $group [dict get $g fingers] [dict get $g w] [dict get $g l]]
    }
    lappend lines "Point: [join $parts {, }] (fingers a device), ratio [dict get $sizes ratio],"
    lappend lines "VCMX [dict get $sizes vcmx] V, VCMY [dict get $sizes vcmy] V."
    lappend lines ""
    set drawn [expr {$name eq $kept && [llength $values]}]
    if {$drawn} {
        set written [clock format [file mtime $values_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        lappend lines "This point is the drawn cell; signoff's figures come from the run that ended $written."
    } else {
        lappend lines "This point is not drawn; its row is measured on the schematic only."
    }
    lappend lines ""
    lappend lines [row {corner {FS (mV)} {NL (% FS)} {NL under mismatch, estimate / budget (% FS)} {NL under mismatch, Monte Carlo (% FS)} {NL under mismatch, signoff (% FS)} {offset, Monte Carlo (% FS)} {offset, signoff (% FS)}}]
    lappend lines [row {--- --- --- --- --- --- --- ---}]
    foreach c $table_corners {
        set s [dict get $record schematic $c]
        set m [dict get $record monte $c]
        set nl_signoff "-"; set off_signoff "-"
        if {$drawn} {
            set nl_signoff  [signoff_value $values nonlinearity_mismatch $c]
            set off_signoff [signoff_value $values offset_3sigma $c]
        }
        lappend lines [row [list $c [mv [dict get $s full_scale]] [format %.2f [dict get $s nonlin]] \
            "[format %.2f [dict get $s mismatch]] / [format %.2f [dict get $s mismatch_budget]]" \
            [format %.2f [dict get $m nonlin]] $nl_signoff \
            [format %.2f [dict get $m offset]] $off_signoff]]
    }
    lappend lines ""
    lappend lines "The Monte Carlo takes $samples fixed seeds a corner on the schematic with the"
    lappend lines "kit's mismatch models; each figure is mean plus 3 sigma of the samples."
    lappend lines "The other binding rows at this point, from the schematic over the five"
    lappend lines "corners and both crossings: full scale [mv [dict get $record schematic ss_hot full_scale]] mV at ss_hot,"
    lappend lines "largest nonlinearity [format %.2f [worst $record nonlin max]] % FS, least bandwidths"
    lappend lines "[mhz [worst $record bw_x min]] MHz from X and [mhz [worst $record bw_y min]] MHz from Y, least VDS - VDSAT"
    lappend lines "[mv [least_margin $record]] mV, area [format %.1f [gilbert_area $sizes]] um2 from the layout plan."
    lappend lines ""
    lappend lines "Why it fails: [dict get $attempt fails]"
    return [join $lines \n]\n
}

# the tests source this file for the procedures alone
if {[info exists size_library]} return

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

set usage "usage: tclsh designs/gilbert_mult/size.tcl ?--study? ?--jobs N? ?--tables DIR? ?--sizes FILE? ?--attempts DIR?"
if {"--help" in $argv || "-h" in $argv} {
    puts $usage
    puts ""
    puts "Sizes the kept point of gilbert_mult from the device tables and writes the"
    puts "sizes file. With --study it also runs every point tried on the schematic at"
    puts "every corner and both crossings and prints the sizing study as markdown."
    puts ""
    puts "  --study          run and print the sizing study"
    puts "  --jobs N         ngspice runs at once (all cores; make size-study passes JOBS)"
    puts "  --tables DIR     device tables (build/tables)"
    puts "  --sizes FILE     sizes file written (designs/gilbert_mult/sizes.tcl)"
    puts "  --attempts DIR   with --study, write the attempt records into DIR"
    exit 0
}

if {[catch {::ranfet::options::parse $argv {study flag jobs text tables text sizes text attempts text}} given]} {
    puts stderr "size: $given"
    exit 2
}
set given [dict merge [dict create study 0 jobs [::ranfet::runner::cores] attempts "" \
    tables [file join $root build tables] sizes [file join $here sizes.tcl]] $given]
set study        [dict get $given study]
set tables       [dict get $given tables]
set sizes_path   [dict get $given sizes]
set attempts_dir [dict get $given attempts]
if {[catch {::ranfet::runner::jobs [dict get $given jobs] size} jobs]} {
    puts stderr "$jobs (make size-study passes JOBS as --jobs)"
    exit 2
}
if {$attempts_dir ne "" && !$study} {
    puts stderr "size: --attempts needs --study"
    exit 2
}
if {$attempts_dir ne "" && ![catch {file lstat $attempts_dir status}] && $status(type) ne "directory"} {
    puts stderr "size: --attempts $attempts_dir is of type $status(type), not a folder; the attempt records go into a folder, which is made if missing"
    exit 2
}

# kept point into the sizes file, through a temporary name
if {[catch {
    ::ranfet::export::target $sizes_path size
    ::ranfet::lookup::folder $tables
    set record [size_point [dict get $points $kept]]
    check_point_sizes $kept [dict get $record sizes]
    set temporary $sizes_path.[pid].part
    set chan [open $temporary w]
    puts -nonewline $chan [sizes_text [dict get $record sizes]]
    close $chan
    ::ranfet::export::target $sizes_path size
    file rename -force $temporary $sizes_path
} message]} {
    catch {file delete $temporary}
    puts stderr [expr {[string match "size: *" $message] ? $message : "size: $message"}]
    exit 1
}
puts stderr "size: point $kept written to $sizes_path"
if {!$study} return

set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set lib    [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set slope  [mismatch_slope $pdk $device]
set kit    [dict create slope $slope geometry [mismatch_geometry $pdk $device]]
set out    [file join $root build study sizing]

set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]
set crossings {{name ss_cold process ss vdd 1.62 temp -40} {name ff_hot process ff vdd 1.62 temp 125}}
set table_corners [lmap c $corners {dict get $c name}]

set chan [open [file join $here study sizing.sp]]
set template [read $chan]
close $chan
set chan [open [file join $here study monte.sp]]
set monte_template [read $chan]
close $chan

# points whose row under mismatch is also simulated, sample by sample:
# the attempts at it, the kept point and those marked monte
proc monte_point {name point} {
    expr {[dict exists $point attempt] || [dict exists $point monte] || $name eq $::kept}
}

# every point: sizes, schematic, decks
set results {}
set folders {}
set monte_folders {}
foreach {name point} $points {
    puts stderr "size: sizing point $name"
    set record [size_point $point]
    check_point_sizes $name [dict get $record sizes]
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    set sizes_file [file join $folder sizes.tcl]
    set chan [open $sizes_file w]
    puts -nonewline $chan [sizes_text [dict get $record sizes]]
    close $chan
    exec tclsh [file join $here netlist.tcl] $folder $sizes_file
    set probes [headroom_probes [dict get $record sizes]]
    dict set record probes $probes
    foreach entry [concat $corners $crossings] {
        set dir [file join $folder [dict get $entry name]]
        file mkdir $dir
        set deck [headroom_deck $template $entry $folder $probes]
        set chan [open [file join $dir sizing.sp] w]
        puts -nonewline $chan $deck
        close $chan
        lappend folders $dir
    }
    if {[monte_point $name $point]} {
        foreach entry $corners {
            for {set seed 1} {$seed <= $samples} {incr seed} {
                set dir [file join $folder monte [dict get $entry name] $seed]
                file mkdir $dir
                set deck [string map [list @SEED@ $seed] [headroom_deck $monte_template $entry $folder {}]]
                set chan [open [file join $dir monte.sp] w]
                puts -nonewline $chan $deck
                close $chan
                lappend monte_folders $dir
            }
        }
    }
    puts stderr "size: predicting point $name from the tables"
    foreach c $table_corners {
        dict set record predicted $c [::gilbert::predict::corner [dict get $record sizes] $c]
    }
    dict set results $name $record
}
puts stderr "size: running [llength $folders] schematic decks"
set statuses [::headroom::run $folders sizing.sp -jobs $jobs -label size]
puts stderr "size: running [llength $monte_folders] mismatch samples"
set monte_statuses [::headroom::run $monte_folders monte.sp -jobs $jobs -label size]
set failures {}
foreach {name point} $points {
    foreach entry [concat $corners $crossings] {
        set dir [file join $out $name [dict get $entry name]]
        if {[dict get $statuses $dir] ne "ok"} {
            lappend failures "size: point $name at [dict get $entry name]: [dict get $statuses $dir] (log [file join $dir ngspice.log])"
            continue
        }
        if {[catch {schematic_figures $dir [dict get $results $name sizes] \
                [dict get $results $name probes] $kit} figures]} {
            lappend failures "size: point $name at [dict get $entry name]: $figures"
            continue
        }
        dict set results $name schematic [dict get $entry name] $figures
    }
    if {![monte_point $name $point]} continue
    foreach entry $corners {
        set c [dict get $entry name]
        set dirs [lmap seed [lsort -integer [glob -nocomplain -tails -directory [file join $out $name monte $c] *]] {
            file join $out $name monte $c $seed}]
        set bad [lmap dir $dirs {expr {[dict get $monte_statuses $dir] eq "ok" ? [continue] : $dir}}]
        if {[llength $bad]} {
            lappend failures "size: point $name at $c: [llength $bad] mismatch samples failed, first [lindex $bad 0]: [dict get $monte_statuses [lindex $bad 0]]"
            continue
        }
        if {[catch {monte_figures $dirs} figures]} {
            lappend failures "size: point $name at $c, mismatch samples: $figures"
            continue
        }
        dict set results $name monte $c $figures
    }
}
if {[llength $failures]} {
    foreach line $failures {puts stderr $line}
    exit 1
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

set values {}
set values_path [file join $root build signoff gilbert_mult spec values.csv]
if {[file readable $values_path]} {
    set chan [open $values_path]
    set values [split [read $chan] \n]
    close $chan
}
set commit [::ranfet::report::built_from $corners]

puts "# gilbert_mult sizing study"
puts ""
puts "Generated by designs/gilbert_mult/size.tcl --study (make size-study) from"
puts "the device tables of commit $commit; edit the script, not this file."
puts ""
puts "## 1 Points tried"
puts ""
puts "Each point sizes the tail, the Y pair and the quad of nfet_01v8 with the"
puts "sizer at $corner, from the gm/ID and L below and the tail current, in whole"
puts "fingers of $::ranfet::devices::finger_width um. The reference carries [expr {$iref * 1e6}] uA. Point $kept is kept and"
puts "written to designs/gilbert_mult/sizes.tcl."
puts ""
puts [row {point {tail gm/ID, L, current} {Y pair gm/ID, L} {quad gm/ID, L} {VCMX, VCMY} why}]
puts [row {--- --- --- --- --- ---}]
foreach {name point} $points {
    puts [row [list $name \
        [format "%g S/A, %g um, %g uA" [dict get $point tail gm_id] [dict get $point tail l] [expr {[dict get $point tail current] * 1e6}]] \
        [format "%g S/A, %g um" [dict get $point ypair gm_id] [dict get $point ypair l]] \
        [format "%g S/A, %g um" [dict get $point quad gm_id] [dict get $point quad l]] \
        [format "%g V, %g V" [dict get $point vcmx] [dict get $point vcmy]] \
        [dict get $point why]]]
}

puts ""
puts "Each point's worst figure over the five corners and both crossings is"
puts "given below against its limit (full scale at ss_hot; nonlinearity, the"
puts "budgets and the bandwidths from the schematic; the Monte Carlo over the"
puts "five corners, for the points that have one; area from the layout plan of"
puts "designs/gilbert_mult/rows.tcl). A budget is the estimate with the $margin"
puts "margin on its mismatch term (section 2)."
puts ""
puts [row {point {FS at ss_hot (mV), at least 40} {NL (% FS), at most 5} {offset budget / Monte Carlo (% FS), at most 5} {NL under mismatch, budget / Monte Carlo (% FS), at most 5} {bw X, bw Y (MHz), at least 200} {least VDS - VDSAT (mV)} {area (um2), at most 3000}}]
puts [row {--- --- --- --- --- --- --- ---}]
foreach {name point} $points {
    set record [dict get $results $name]
    puts [row [list $name [mv [dict get $record schematic ss_hot full_scale]] \
        [format %.2f [worst $record nonlin max]] \
        "[format %.2f [worst $record offset_budget max]] / [monte_worst $record offset]" \
        "[format %.2f [worst $record mismatch_budget max]] / [monte_worst $record nonlin]" \
        "[mhz [worst $record bw_x min]], [mhz [worst $record bw_y min]]" \
        [mv [least_margin $record]] [format %.1f [gilbert_area [dict get $record sizes]]]]]
}

set section 2
foreach {name point} $points {
    set record [dict get $results $name]
    set sizes [dict get $record sizes]
    puts ""
    puts "## $section Point $name[expr {$name eq $kept ? " (kept)" : ""}]"
    incr section
    puts ""
    puts "### Sizes at $corner"
    puts ""
    puts "The sizer's fingers are rounded to counts that the layout draws, and each"
    puts "group is solved again at its drawn fingers and at the VDS and VSB of the"
    puts "predicted operating point at balance (X = Y = 0)."
    puts ""
    puts [row {group current {VDS, VSB} {sizer fingers} {drawn fingers} VGS {gm/ID asked} {gm/ID drawn} gm fT gm/gds IC {table nodes}}]
    puts [row {--- --- --- --- --- --- --- --- --- --- --- --- ---}]
    foreach group {tail ypair quad} {
        set sized [dict get $record sized $group]
        set drawn [dict get $record drawn $group]
        set nodes [dict get $drawn nodes]
        puts [row [list $group \
            [format "%.1f uA" [expr {[dict get $drawn id] * 1e6}]] \
            [format "%.3f V, %.3f V" [dict get $record biases $group vds] [dict get $record biases $group vsb]] \
            [dict get $sized fingers] [dict get $sizes $group fingers] \
            [format "%.4f V" [dict get $drawn vgs]] \
            [dict get $point $group gm_id] [format %.2f [dict get $drawn gm_id]] \
            [format "%.1f uS" [expr {[dict get $drawn gm] * 1e6}]] \
            [format "%.2f GHz" [expr {[dict get $drawn ft] / 1e9}]] \
            [format %.1f [dict get $drawn gain]] [format %.2f [dict get $drawn ic]] \
            "L [dict get $nodes l], VGS [dict get $nodes vgs], VDS [dict get $nodes vds], VSB [dict get $nodes vsb]"]]
    }
    puts ""
    puts [format "Reference %d fingers and tail %d fingers (ratio %d), Y pair %d fingers a device, quad %d fingers a device; gate area %.1f um2." \
        [dict get $sizes mirror fingers] [dict get $sizes tail fingers] [dict get $sizes ratio] \
        [dict get $sizes ypair fingers] [dict get $sizes quad fingers] \
        [tcl::mathop::+ {*}[lmap g {mirror tail ypair ypair quad quad quad quad} {
            expr {[dict get $sizes $g fingers] * [dict get $sizes $g w] * [dict get $sizes $g l]}}]]]

    puts ""
    puts "### Figures by corner and crossing"
    puts ""
    puts "FS, NL and r come from the schematic over the 13 by 13 grid. The estimate"
    puts "of the nonlinearity under mismatch is NL + 2.6 sqrt(s_x^2 + s_y^2), its"
    puts "budget NL + $margin x 2.6 sqrt(s_x^2 + s_y^2); the offset estimate is 3 sigma"
    puts "from the quad's gm at balance, its budget $margin times that. The threshold"
    puts "sigma of each device is the kit's slope ([format %.3f [expr {$slope * 1e3}]] mV um, global model"
    puts "parameters) times the geometry terms of the delvto expression in the"
    puts "kit's nfet_01v8 subcircuit, over the root of the fingers' gate area."
    puts "Bandwidths are given from the schematic and, at the five corners, as"
    puts "predicted from the tables."
    puts ""
    puts [row {corner {FS (mV)} {NL (% FS)} r {s_x (% FS)} {s_y (% FS)} {NL under mismatch, estimate / budget (% FS)} {offset, estimate / budget (% FS)} {bw X, schematic / tables (MHz)} {bw Y, schematic / tables (MHz)}}]
    puts [row {--- --- --- --- --- --- --- --- --- ---}]
    foreach entry [concat $corners $crossings] {
        set c [dict get $entry name]
        set s [dict get $record schematic $c]
        set px "-"; set py "-"
        if {[dict exists $record predicted $c]} {
            set px [mhz [dict get $record predicted $c bw_x]]
            set py [mhz [dict get $record predicted $c bw_y]]
        }
        puts [row [list $c [mv [dict get $s full_scale]] [format %.2f [dict get $s nonlin]] \
            [format %.2f [dict get $s r]] [format %.2f [dict get $s s_x]] [format %.2f [dict get $s s_y]] \
            "[format %.2f [dict get $s mismatch]] / [format %.2f [dict get $s mismatch_budget]]" \
            "[format %.2f [dict get $s offset]] / [format %.2f [dict get $s offset_budget]]" \
            "[mhz [dict get $s bw_x]] / $px" "[mhz [dict get $s bw_y]] / $py"]]
    }
    if {[dict exists $record monte]} {
        puts ""
        puts "The rows under mismatch from the estimates above (no margin), from the study's"
        puts "Monte Carlo on the schematic ($samples fixed seeds a corner, the kit's"
        puts "mismatch models, each sample's grid read as the dc bench reads it) and,"
        puts "for the kept point, from signoff on the extracted cell. Each is mean"
        puts "plus 3 sigma of the samples."
        if {$name eq $kept} {
            puts ""
            if {[llength $values]} {
                set written [clock format [file mtime $values_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
                puts "Signoff's figures are those of build/signoff/gilbert_mult/spec/values.csv"
                puts "of the run that ended $written."
            } else {
                puts "No signoff figures were found in build/signoff to print beside them."
            }
        }
        puts ""
        puts [row {corner {offset, estimate / Monte Carlo / signoff (% FS)} {NL under mismatch, estimate / Monte Carlo / signoff (% FS)}}]
        puts [row {--- --- ---}]
        foreach c $table_corners {
            set s [dict get $record schematic $c]
            set m [dict get $record monte $c]
            set off_signoff "-"; set nl_signoff "-"
            if {$name eq $kept && [llength $values]} {
                set off_signoff [signoff_value $values offset_3sigma $c]
                set nl_signoff  [signoff_value $values nonlinearity_mismatch $c]
            }
            puts [row [list $c \
                "[format %.2f [dict get $s offset]] / [format %.2f [dict get $m offset]] / $off_signoff" \
                "[format %.2f [dict get $s mismatch]] / [format %.2f [dict get $m nonlin]] / $nl_signoff"]]
        }
        if {$name eq $kept} {
            puts ""
            set folders [lsort -dictionary [glob -nocomplain -types d \
                -directory [file join $wide_run spec offset] ${wide_corner}_sample_*]]
            if {[llength $folders]} {
                set wide [bench_samples $folders]
                set last [tcl::mathfunc::max {*}[lmap f $folders {file mtime [file join $f post.log]}]]
                set written [clock format $last -format "%Y-%m-%d %H:%M UTC" -gmt 1]
                puts "The offset bench run once outside CI with [dict get $wide samples] samples at $wide_corner on"
                puts "the extracted cell (signoff sim, build/signoff/mc300, last sample"
                puts "written $written) gives a nonlinearity under mismatch of"
                puts "[format %.2f [dict get $wide nonlin]] % FS and an offset of [format %.2f [dict get $wide offset]] % FS, mean plus 3 sigma"
                if {[llength $values]} {
                    puts "(mean minus 3 sigma [format %.2f [dict get $wide offset_low]] % FS), against"
                    puts "[signoff_value $values nonlinearity_mismatch $wide_corner] and [signoff_value $values offset_3sigma $wide_corner] % FS from signoff's 40 samples above."
                } else {
                    puts "(mean minus 3 sigma [format %.2f [dict get $wide offset_low]] % FS)."
                }
            } else {
                puts "The offset bench with more samples at $wide_corner was not found in build/signoff/mc300."
            }
        }
    }

    puts ""
    puts "### Predicted from the tables"
    puts ""
    puts [row {corner {Y split at +150 mV} {gm_x (uS)} {gm_y (uS)} {supply (uA)} {poles X (MHz)} {poles Y (MHz)} {bw X (MHz)} {bw Y (MHz)}}]
    puts [row {--- --- --- --- --- --- --- --- ---}]
    foreach c $table_corners {
        set p [dict get $record predicted $c]
        puts [row [list $c [format %.3f [dict get $p split]] \
            [format %.1f [expr {[dict get $p gm_x] * 1e6}]] [format %.1f [expr {[dict get $p gm_y] * 1e6}]] \
            [format %.1f [expr {[dict get $p idd] * 1e6}]] \
            [join [lmap f [dict get $p poles_x] {mhz $f}] {, }] [join [lmap f [dict get $p poles_y] {mhz $f}] {, }] \
            [mhz [dict get $p bw_x]] [mhz [dict get $p bw_y]]]]
    }

    puts ""
    puts "### Headroom"
    puts ""
    puts "VDS - VDSAT in mV of one finger of each device on the schematic: the least"
    puts "over the grid and where it falls, then at the four grid corners."
    puts ""
    set heads [lmap {x y} {-0.15 -0.15 -0.15 0.15 0.15 -0.15 0.15 0.15} {grid_name $x $y}]
    puts [row [concat corner device least at $heads]]
    puts [row {--- --- --- --- --- --- --- ---}]
    foreach entry [concat $corners $crossings] {
        set c [dict get $entry name]
        foreach {key inst about} [dict get $record probes] {
            set m [dict get $record schematic $c margins $key]
            puts [row [concat [list $c $about [mv [dict get $m least]] [grid_name [dict get $m x] [dict get $m y]]] \
                [lmap v [dict get $m margins] {mv $v}]]]
        }
    }
}

# ----------------------------------------------------------------------------
# Attempt records
# ----------------------------------------------------------------------------

if {$attempts_dir ne ""} {
    file mkdir $attempts_dir
    foreach {name point} $points {
        if {![dict exists $point attempt]} continue
        set path [file join $attempts_dir attempt_[dict get $point attempt number].md]
        set chan [open $path.part w]
        puts -nonewline $chan [attempt_text $name $point [dict get $results $name]]
        close $chan
        file rename -force $path.part $path
        puts stderr "size: attempt record $path written"
    }
}
