# ----------------------------------------------------------------------------
# size_design.test    design script and sizing study of gilbert_mult
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
set size_library 1
source [file join $design size.tcl]

set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_size_design_[pid]]
file delete -force -- $scratch
file mkdir $scratch
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# -match near: expected is a list of {value tolerance} pairs, one for each
# number of the result; a failure prints each number that is off
proc match_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        puts "near: [llength $expected] numbers expected, [llength $actual] found"
        return 0
    }
    set ok 1
    foreach pair $expected value $actual {
        lassign $pair want tol
        if {![string is double -strict $value] || abs($value - $want) > $tol} {
            puts "near: expected $want within $tol, actual $value"
            set ok 0
        }
    }
    return $ok
}
customMatch near match_near

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

test size-fresh-1 {the committed sizes file is what the design script gives from the tables} -body {
    set chan [open [file join $design sizes.tcl]]
    set committed [read $chan]
    close $chan
    expr {$committed eq [sizes_text [dict get [size_point [dict get $points $kept]] sizes]]}
} -result 1

test size-text-1 {the written sizes file reads back as the same dict and passes the row checks} -body {
    set sizes [dict get [size_point [dict get $points $kept]] sizes]
    set path [file join $scratch sizes.tcl]
    set chan [open $path w]
    puts -nonewline $chan [sizes_text $sizes]
    close $chan
    set back [apply {{path} {source $path; return $sizes}} $path]
    gilbert_check_sizes $back
    expr {[dict get $back quad fingers] == [dict get $sizes quad fingers]
        && [dict get $back ratio] == [dict get $sizes tail fingers] / [dict get $sizes mirror fingers]}
} -result 1

test size-current-1 {a tail current that is no whole multiple of the reference fails} -body {
    size_pass [dict replace [dict get $points $kept] tail {gm_id 12 l 1 current 95e-6}] $guesses
} -returnCodes error -match glob -result {size: the tail current 95e-6 A is not a whole multiple of the reference*}

# ----------------------------------------------------------------------------
# Study figures
# ----------------------------------------------------------------------------

test size-slope-1 {the kit's threshold mismatch slope of nfet_01v8 is read as 3.356 mV um} -body {
    expr {[mismatch_slope $pdk nfet_01v8] * 1e3}
} -match near -result {{3.356 1e-9}}

test size-slope-2 {a device the kit gives no slope fails, naming it} -body {
    mismatch_slope $pdk nokit_fet
} -returnCodes error -match glob -result {size: * gives no threshold mismatch slope for nokit_fet}

test size-slope-3 {a missing kit fails} -body {
    mismatch_slope [file join $scratch nokit] nfet_01v8
} -returnCodes error -match glob -result {size: the kit's matching constants * are missing or unreadable}

# the kit's nfet_01v8 at w = 1, l = 0.5: (0.008 x 8 / 0.5 + 0.992)
# (0.035 x 7 / 1 + 0.965) (0.001 x 56 / 0.5 + 0.999) = 1.505627
test size-geometry-1 {the kit's mismatch geometry of nfet_01v8 gives 1.505627 at 1/0.5 um} -body {
    set g [mismatch_geometry $pdk nfet_01v8]
    expr {[vth_sigma 1.0 $g 1.0 0.5 1] * sqrt(0.5)}
} -match near -result {{1.505627 1e-6}}

# 4/2 um against 1/2 um: the factors are (1.024)(1.02625)(1.006) =
# 1.057181 and (1.024)(1.21)(1.027) = 1.272509, the areas 8 and 2 um2, so
# twice the wide sigma over the narrow one is 1.057181 / 1.272509 = 0.830798
test size-geometry-2 {the sigma falls as the root of the fingers, and a wider finger has the smaller factor} -body {
    set g [mismatch_geometry $pdk nfet_01v8]
    set one  [vth_sigma 3.356e-3 $g 1.0 2.0 1]
    set four [vth_sigma 3.356e-3 $g 1.0 2.0 4]
    set wide [vth_sigma 3.356e-3 $g 4.0 2.0 1]
    list [expr {$one / $four}] [expr {$wide < $one / 2.0}] [expr {$wide * 2.0 / $one}]
} -match near -result {{2.0 1e-12} {1 0} {0.830798 1e-6}}

test size-geometry-3 {a device the kit has no subcircuit for fails, naming it} -body {
    mismatch_geometry $pdk nokit_fet
} -returnCodes error -match glob -result {size: * has no subcircuit sky130_fd_pr__nokit_fet}

test size-geometry-4 {a missing kit fails} -body {
    mismatch_geometry [file join $scratch nokit] nfet_01v8
} -returnCodes error -match glob -result {size: the kit's FET models * are missing or unreadable}

test size-geometry-5 {a subcircuit whose delvto has another form fails} -body {
    set kit [file join $scratch garbled_kit]
    file mkdir [file join $kit sky130A libs.tech combined continuous]
    set chan [open [file join $kit sky130A libs.tech combined continuous models_fet.spice] w]
    puts $chan ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n+ delvto = {swx_vth*(0.008*8/l+0.992)}\n.ends"
    close $chan
    mismatch_geometry $kit nfet_01v8
} -returnCodes error -match glob -result {size: * gives no threshold mismatch geometry for nfet_01v8}

test size-fitted-1 {the fitted slope of a line is its slope} -body {
    fitted_slope {-2 -1 0 1 2} {-3.0 -1.0 1.0 3.0 5.0}
} -match near -result {{2.0 1e-12}}

# A tanh split: slope 1/w at zero against a smaller fitted slope
proc split_table {width} {
    set table [dict create xin {} yin {} y1_id {} y2_id {}]
    foreach x {-0.025 0.0 0.025} {
        foreach y {-0.15 -0.125 -0.1 -0.075 -0.05 -0.025 0.0 0.025 0.05 0.075 0.1 0.125 0.15} {
            dict lappend table xin $x
            dict lappend table yin $y
            set d [expr {tanh($y / $width)}]
            dict lappend table y1_id [expr {(1.0 + $d) / 2.0}]
            dict lappend table y2_id [expr {(1.0 - $d) / 2.0}]
        }
    }
    return $table
}

test size-split-1 {a straight split gives r = 1} -body {
    split_ratio [split_table 100.0]
} -match near -result {{1.0 1e-4}}

# For w = 0.1 V the local slope is (tanh(0.25) - tanh(-0.25)) / 0.05 =
# 9.7967, and the least-squares slope of tanh(y / 0.1) over the 13
# points is 6.9421 (worked apart from this file), so r = 1.4112
test size-split-2 {a saturating split gives r above one, 1.4112 by a separate calculation} -body {
    split_ratio [split_table 0.1]
} -match near -result {{1.4112 5e-4}}

test size-balance-1 {a grid without the balance point fails} -body {
    at_balance {xin {0.1} yin {0.1} q1_gm {1e-4}} q1_gm
} -returnCodes error -result {size: no point at balance in the grid}

test size-measure-1 {a measure is read from a log} -body {
    log_measure "bw_x                =  5.635033e+08\n" bw_x log
} -result 5.635033e+08

test size-measure-2 {a failed measure fails, naming it and the log} -body {
    log_measure "bw_x                =  failed\n" bw_x run/ngspice.log
} -returnCodes error -result {size: run/ngspice.log has no value of the measure bw_x}

# signoff's values.csv holds mean - 3 sigma and mean + 3 sigma; the
# greater is the row's figure, in either order
test size-signoff-1 {the greater of the two 3 sigma ends is taken, in either order} -body {
    set a {{offset_3sigma,"tt, 3sigma of 40 samples",-2.5,% FS,layout} {offset_3sigma,"tt, 3sigma of 40 samples",2.4,% FS,layout}}
    set b {{offset_3sigma,"tt, 3sigma of 40 samples",2.4,% FS,layout} {offset_3sigma,"tt, 3sigma of 40 samples",-2.5,% FS,layout}}
    list [signoff_value $a offset_3sigma tt] [signoff_value $b offset_3sigma tt] [signoff_value $a offset_3sigma ss_hot]
} -result {2.40 2.40 {}}

# ----------------------------------------------------------------------------
# Monte Carlo of the study
# ----------------------------------------------------------------------------

test size-3sigma-1 {mean plus three sample sigma, 3 + 3 x 1.58114 for 1 to 5} -body {
    upper_3sigma {1 2 3 4 5}
} -match near -result {{7.74342 1e-5}}

test size-3sigma-2 {the order of the samples does not matter} -body {
    list [upper_3sigma {5 1 4 2 3}] [upper_3sigma {1 2 3 4 5}]
} -match near -result {{7.74342 1e-5} {7.74342 1e-5}}

test size-3sigma-3 {one sample gives no sigma and fails} -body {
    upper_3sigma {4.2}
} -returnCodes error -result {size: 3 sigma of 1 samples}

# One sample folder: the 13 by 13 grid of k x y plus a residual of r at
# (0.15, 0.15) and an output of o at balance, with a clean log
proc sample_folder {name k r o} {
    set dir [file join $::scratch monte $name]
    file mkdir $dir
    set lines [list "xin yin vout"]
    for {set i 0} {$i < 13} {incr i} {
        for {set j 0} {$j < 13} {incr j} {
            set x [expr {-0.15 + 0.025 * $j}]
            set y [expr {-0.15 + 0.025 * $i}]
            set v [expr {$k * $x * $y}]
            if {$i == 12 && $j == 12} {set v [expr {$v + $r}]}
            if {$i == 6 && $j == 6} {set v [expr {$v + $o}]}
            lappend lines [format "%.6f %.6f %.9g" $x $y $v]
        }
    }
    set chan [open [file join $dir points.txt] w]
    puts $chan [join $lines \n]
    close $chan
    set chan [open [file join $dir ngspice.log] w]
    puts $chan "No. of Data Rows : 169"
    close $chan
    return $dir
}

# Worked values: the fit K x y + c of a grid with one residual r at a
# corner and o at balance moves c by (r + o)/169 and K by r/(0.0225 S)
# with S = sum of x^2 y^2 = 0.0015543; the samples' nonlinearity and
# offset are taken from surface_figures and combined as mean + 3 sigma.
test size-monte-1 {two samples give mean plus 3 sigma of their nonlinearity and offset} -body {
    set a [sample_folder a 2.0 0.002 0.001]
    set b [sample_folder b 2.0 0.004 -0.001]
    set figures {}
    foreach dir [list $a $b] {
        set table [::ranfet::fit::read_table [file join $dir points.txt]]
        set s [::ranfet::fit::surface_figures [::ranfet::fit::column $table xin] \
            [::ranfet::fit::column $table yin] [::ranfet::fit::column $table vout]]
        lappend figures [dict get $s nonlin_pct] [dict get $s offset_pct]
    }
    lassign $figures n1 o1 n2 o2
    set m [monte_figures [list $a $b]]
    list [expr {[dict get $m nonlin] - [upper_3sigma [list $n1 $n2]]}] \
        [expr {[dict get $m offset] - [upper_3sigma [list $o1 $o2]]}] \
        [expr {$n2 > $n1}] [expr {$o1 > 0 && $o2 < 0}] [dict get $m samples]
} -match near -result {{0 1e-9} {0 1e-9} {1 0} {1 0} {2 0}}

test size-monte-2 {a sample whose log reports an error fails, naming its folder} -body {
    set a [sample_folder c 2.0 0.002 0.0]
    set bad [sample_folder d 2.0 0.002 0.0]
    set chan [open [file join $bad ngspice.log] w]
    puts $chan "Error: no such vector vout"
    close $chan
    monte_figures [list $a $bad]
} -returnCodes error -match glob -result {headroom: corner d failed: ngspice reports 'Error: no such vector vout'*}

test size-monte-3 {a sample with a garbled grid fails} -body {
    set a [sample_folder e 2.0 0.002 0.0]
    set bad [sample_folder f 2.0 0.002 0.0]
    set chan [open [file join $bad points.txt] w]
    puts $chan "xin yin vout\n0.1 0.2 nonsense"
    close $chan
    monte_figures [list $a $bad]
} -returnCodes error -match glob -result {headroom: corner f failed:*}

test size-monte-4 {a missing sample folder fails} -body {
    monte_figures [list [sample_folder g 2.0 0.002 0.0] [file join $scratch monte nothing]]
} -returnCodes error -match glob -result {headroom: corner nothing failed:*}

# ----------------------------------------------------------------------------
# Estimate of the row under mismatch against signoff
# ----------------------------------------------------------------------------

# The study's estimate NL + 2.6 sqrt(s_x^2 + s_y^2) at a corner, from one
# schematic run, beside signoff's figure of the drawn cell at that point:
# 15.36 % FS for the hand-sized first cut (Y pair 2 x 1.5/0.3 um), and
# 9.76 % FS for point quad_12 (Y pair 4 x 1/0.5 um, signoff run that
# ended 2026-12-25 16:29 UTC on the cell of commit 1a7eba6).
proc estimate_at {name netlist sizes probes {at fs}} {
    set folder [file join $::scratch estimate $name]
    file mkdir $folder
    file copy -force $netlist [file join $folder gilbert_mult.spice]
    file copy -force [file join $::design harness.spice] [file join $folder harness.spice]
    set chan [open [file join $folder bias.spice] w]
    puts $chan [format ".param vcmx=%g vcmy=%g iref=%g" \
        [dict get $sizes vcmx] [dict get $sizes vcmy] [dict get $sizes iref]]
    close $chan
    set corner {}
    foreach entry [::ranfet::corners::read [file join $::root signoff gilbert_mult.limits.toml]] {
        if {[dict get $entry name] eq $at} {set corner $entry}
    }
    set dir [file join $folder $at]
    file mkdir $dir
    set chan [open [file join $::design study sizing.sp]]
    set template [read $chan]
    close $chan
    set chan [open [file join $dir sizing.sp] w]
    puts -nonewline $chan [headroom_deck $template $corner $folder $probes]
    close $chan
    set status [dict get [::headroom::run [list $dir] sizing.sp] $dir]
    if {$status ne "ok"} {error "estimate: $status"}
    set kit [dict create slope [mismatch_slope $::pdk nfet_01v8] geometry [mismatch_geometry $::pdk nfet_01v8]]
    dict get [schematic_figures $dir $sizes $probes $kit] mismatch
}

test size-estimate-1 {at the hand-sized point the estimate is within 1.5 % FS of signoff's 15.36 % at fs} -body {
    set sizes {
        mirror {device sky130_fd_pr__nfet_01v8 w 4.0 l 1.0 fingers 2}
        tail   {device sky130_fd_pr__nfet_01v8 w 4.0 l 1.0 fingers 20}
        ypair  {device sky130_fd_pr__nfet_01v8 w 1.5 l 0.3 fingers 2}
        quad   {device sky130_fd_pr__nfet_01v8 w 8.5 l 2.0 fingers 2}
        vcmx 1.39 vcmy 1.15 iref 10e-6 ratio 10
    }
    set probes {
        q1   QA1  "quad, xp to outp on s1"
        q2   QA2  "quad, xn to outn on s1"
        q4   QA3  "quad, xp to outn on s2"
        q3   QA4  "quad, xn to outp on s2"
        y1   Y1   "Y pair, yp to s1"
        y2   Y2   "Y pair, yn to s2"
        tail M1   "tail finger"
        ref  M11  "reference finger"
    }
    estimate_at hand [file join $root tests cases gilbert_mult_hand.spice] $sizes $probes
} -match near -result {{15.36 1.5}}

test size-estimate-2 {at point quad_12 the estimate is within 1.5 % FS of signoff's 9.76 % at fs} -body {
    set sizes {
        mirror {device sky130_fd_pr__nfet_01v8 w 1.0 l 1 fingers 4}
        tail   {device sky130_fd_pr__nfet_01v8 w 1.0 l 1 fingers 40}
        ypair  {device sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 fingers 4}
        quad   {device sky130_fd_pr__nfet_01v8 w 1.0 l 2 fingers 20}
        vcmx 1.39 vcmy 1.15 iref 10e-6 ratio 10
    }
    set folder [file join $scratch netlist_quad_12]
    file mkdir $folder
    set chan [open [file join $folder sizes.tcl] w]
    puts $chan [list set sizes $sizes]
    close $chan
    exec tclsh [file join $design netlist.tcl] $folder [file join $folder sizes.tcl]
    estimate_at quad_12 [file join $folder gilbert_mult.spice] $sizes [headroom_probes $sizes]
} -match near -result {{9.76 1.5}}

# At ff_cold the nominal residual peaks where the feedthrough of the Y
# pair's offset is compressed, and the sum overstates the row
test size-estimate-4 {at point quad_12 the estimate is within 1.5 % FS of signoff's 11.56 % at ff_cold} -body {
    set sizes {
        mirror {device sky130_fd_pr__nfet_01v8 w 1.0 l 1 fingers 4}
        tail   {device sky130_fd_pr__nfet_01v8 w 1.0 l 1 fingers 40}
        ypair  {device sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 fingers 4}
        quad   {device sky130_fd_pr__nfet_01v8 w 1.0 l 2 fingers 20}
        vcmx 1.39 vcmy 1.15 iref 10e-6 ratio 10
    }
    set folder [file join $scratch netlist_quad_12_cold]
    file mkdir $folder
    set chan [open [file join $folder sizes.tcl] w]
    puts $chan [list set sizes $sizes]
    close $chan
    exec tclsh [file join $design netlist.tcl] $folder [file join $folder sizes.tcl]
    estimate_at quad_12_cold [file join $folder gilbert_mult.spice] $sizes [headroom_probes $sizes] ff_cold
} -match near -result {{11.56 1.5}}

test size-estimate-3 {a run folder without its grid fails} -body {
    set dir [file join $scratch estimate_missing fs]
    file mkdir $dir
    set chan [open [file join $dir ngspice.log] w]
    puts $chan "bw_x = 3.0e8\nbw_y = 3.0e8"
    close $chan
    schematic_figures $dir {} {} {slope 3.356e-3 geometry {0 0 1 0 0 1 0 0 1}}
} -returnCodes error -match glob -result {headroom: corner fs failed:*}

# ----------------------------------------------------------------------------
# Budgets of a schematic run
# ----------------------------------------------------------------------------

# A schematic run folder beside a copy of the harness: the 13 by 13 grid
# of vout = 2 x y, a quad gm of 25 uS a finger, a straight Y split, and
# a log with both bandwidths (bw_y left out when asked)
proc study_folder {name {measures {bw_x bw_y}}} {
    set folder [file join $::scratch study $name]
    file mkdir [file join $folder tt]
    file copy -force [file join $::design harness.spice] [file join $folder harness.spice]
    set lines [list "xin yin vout q1_gm y1_id y2_id"]
    for {set i 0} {$i < 13} {incr i} {
        for {set j 0} {$j < 13} {incr j} {
            set x [expr {-0.15 + 0.025 * $j}]
            set y [expr {-0.15 + 0.025 * $i}]
            lappend lines [format "%.6f %.6f %.9g 2.5e-05 %.9g %.9g" $x $y [expr {2.0 * $x * $y}] \
                [expr {5e-5 + 1e-4 * $y}] [expr {5e-5 - 1e-4 * $y}]]
        }
    }
    set chan [open [file join $folder tt points.txt] w]
    puts $chan [join $lines \n]
    close $chan
    set chan [open [file join $folder tt ngspice.log] w]
    puts $chan "No. of Data Rows : 169"
    foreach measure $measures {
        puts $chan "$measure                =  3.000000e+08"
    }
    close $chan
    return [file join $folder tt]
}

# Quad 8 fingers of 1/2 um and Y pair 2 of 1/0.5 um, at a slope of
# 3.356 mV um and geometry factors of one: sigma_q 0.839 mV and sigma_y
# 3.356 mV.  FS = 2 x 0.15^2 = 45 mV, so the offset estimate is
# 100 x 3 x 2 kOhm x 2 x 200 uS x 0.839 mV / 45 mV = 4.47467 % FS, and
# the spread 2.6 sqrt(3.16407^2 + 0.55933^2) = 8.35413 % FS with r = 1.
# Each budget takes the 1.3 margin on its mismatch term.
test size-budget-1 {the offset budget over its estimate, and the spread's budget over the spread, are the 1.3 margin} -body {
    set sizes {
        quad  {device sky130_fd_pr__nfet_01v8 w 1.0 l 2.0 fingers 8}
        ypair {device sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 fingers 2}
    }
    set f [schematic_figures [study_folder budget] $sizes {} {slope 3.356e-3 geometry {0 0 1 0 0 1 0 0 1}}]
    set nonlin [dict get $f nonlin]
    list [dict get $f offset] [expr {[dict get $f offset_budget] / [dict get $f offset]}] \
        [expr {[dict get $f mismatch] - $nonlin}] \
        [expr {([dict get $f mismatch_budget] - $nonlin) / ([dict get $f mismatch] - $nonlin)}]
} -match near -result {{4.47467 1e-5} {1.3 1e-12} {8.35413 1e-5} {1.3 1e-12}}

test size-budget-2 {a run whose log has no Y bandwidth fails, naming the measure} -body {
    set sizes {
        quad  {device sky130_fd_pr__nfet_01v8 w 1.0 l 2.0 fingers 8}
        ypair {device sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 fingers 2}
    }
    schematic_figures [study_folder nobw bw_x] $sizes {} {slope 3.356e-3 geometry {0 0 1 0 0 1 0 0 1}}
} -returnCodes error -match glob -result {size: */nobw/tt/ngspice.log has no value of the measure bw_y}

# ----------------------------------------------------------------------------
# Attempt records
# ----------------------------------------------------------------------------

# A study record over tt, ss_hot and ff_cold in the order given: full
# scale (V), NL, the estimate and budget under mismatch (% FS), the
# bandwidths (Hz), the least VDS - VDSAT of two probes (V), and the
# Monte Carlo's nonlinearity and offset (% FS)
proc attempt_record {order} {
    source [file join $::root tests cases predict_sizes.tcl]
    set figures {
        tt      {0.050 3.0 4.0 4.3 300e6 220e6 0.120 0.200 4.5 2.1}
        ss_hot  {0.042 4.0 5.0 5.3 260e6 250e6 0.150 0.090 5.5 3.1}
        ff_cold {0.055 5.0 6.0 6.3 210e6 240e6 0.060 0.180 6.5 4.1}
    }
    set record [dict create sizes $sizes]
    foreach c $order {
        lassign [dict get $figures $c] fs nl mismatch budget bw_x bw_y q1 y1 monte_nl monte_off
        dict set record schematic $c [dict create full_scale $fs nonlin $nl mismatch $mismatch \
            mismatch_budget $budget bw_x $bw_x bw_y $bw_y \
            margins [dict create q1 [dict create least $q1] y1 [dict create least $y1]]]
        dict set record monte $c [dict create nonlin $monte_nl offset $monte_off]
    }
    return $record
}

# The attempt writer's text for a record, with the study's globals set
# for three table corners and the signoff figures given
proc attempt_of {name record {signoff {}}} {
    global table_corners values values_path commit
    set table_corners {tt ss_hot ff_cold}
    set values $signoff
    set values_path [file join $::scratch values.csv]
    set chan [open $values_path w]
    puts $chan [join $signoff \n]
    close $chan
    set commit 0000000
    set point {attempt {number 9 lever "a test lever" fails "a test reason"}}
    set failed [catch {attempt_text $name $point $record} text]
    unset table_corners values values_path commit
    if {$failed} {error $text}
    return $text
}

# The figures the text gives: full scale at ss_hot, the largest NL, the
# least bandwidths and VDS - VDSAT, and the NL of the ff_cold row
proc attempt_figures {text} {
    if {![regexp {full scale (\S+) mV at ss_hot,\nlargest nonlinearity (\S+) % FS, least bandwidths\n(\S+) MHz from X and (\S+) MHz from Y, least VDS - VDSAT\n(\S+) mV} \
            $text -> fs nl bw_x bw_y margin]} {
        return "no summary in the text"
    }
    if {![regexp -line {^\| ff_cold \| [^|]+ \| (\S+) \|} $text -> row_nl]} {
        return "no ff_cold row in the text"
    }
    list $fs $nl $bw_x $bw_y $margin $row_nl
}

test size-attempt-1 {the attempt record gives 5 % at ff_cold as the largest NL over 3 % at tt, with the least bandwidths and VDS - VDSAT} -body {
    attempt_figures [attempt_of quad_12 [attempt_record {tt ss_hot ff_cold}]]
} -match near -result {{42.0 0} {5.00 0} {210 0} {220 0} {60.0 0} {5.00 0}}

test size-attempt-2 {the same record in the other order gives the same figures} -body {
    attempt_figures [attempt_of quad_12 [attempt_record {ff_cold ss_hot tt}]]
} -match near -result {{42.0 0} {5.00 0} {210 0} {220 0} {60.0 0} {5.00 0}}

test size-attempt-3 {a record without a table corner fails, naming the corner} -body {
    attempt_of quad_12 [attempt_record {tt ff_cold}]
} -returnCodes error -match glob -result {*ss_hot*}

# the kept point with signoff's figures: the greater 3 sigma end of
# each row at ff_cold, given in both orders
test size-attempt-4 {the kept point's record prints signoff's figures of its rows} -body {
    set signoff {
        {nonlinearity_mismatch,"ff_cold, 3sigma of 40 samples",6.56,% FS,layout}
        {nonlinearity_mismatch,"ff_cold, 3sigma of 40 samples",-0.42,% FS,layout}
        {offset_3sigma,"ff_cold, 3sigma of 40 samples",-3.90,% FS,layout}
        {offset_3sigma,"ff_cold, 3sigma of 40 samples",3.20,% FS,layout}
    }
    set text [attempt_of $kept [attempt_record {tt ss_hot ff_cold}] $signoff]
    list [regexp {This point is the drawn cell} $text] \
        [regexp -line {^\| ff_cold \| 55\.0 \| 5\.00 \| 6\.00 / 6\.30 \| 6\.50 \| 6\.56 \| 4\.10 \| 3\.20 \|$} $text] \
        [regexp -line {^\| tt \| 50\.0 \| 3\.00 \| 4\.00 / 4\.30 \| 4\.50 \|  \| 2\.10 \|  \|$} $text]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Offset bench samples of a signoff run
# ----------------------------------------------------------------------------

# A sample folder with the dc post's figures
proc bench_folder {name nonlin offset} {
    set dir [file join $::scratch bench $name]
    file mkdir $dir
    set chan [open [file join $dir post.log] w]
    puts $chan "idd_ua = 107.8\nfull_scale_mv = 97.9\nnonlin_pct_fs = $nonlin\noffset_pct_fs = $offset"
    close $chan
    return $dir
}

# 4 and 6 % FS: mean 5, sigma 1.41421, so 9.24264; offsets -1 and 3:
# mean 1, sigma 2.82843, so 9.48528 and -7.48528
test size-bench-1 {mean plus and minus 3 sigma of the samples, in either order} -body {
    set a [bench_folder a 4 -1]
    set b [bench_folder b 6 3]
    set one [bench_samples [list $a $b]]
    set two [bench_samples [list $b $a]]
    list [dict get $one nonlin] [dict get $one offset] [dict get $one offset_low] \
        [dict get $two nonlin] [dict get $two offset_low] [dict get $one samples]
} -match near -result {{9.24264 1e-5} {9.48528 1e-5} {-7.48528 1e-5} {9.24264 1e-5} {-7.48528 1e-5} {2 0}}

test size-bench-2 {a sample without its post log fails, naming it} -body {
    set a [bench_folder c 4 -1]
    set bad [file join $scratch bench nothing]
    file mkdir $bad
    bench_samples [list $a $bad]
} -returnCodes error -match glob -result {size: */nothing/post.log is missing or unreadable}

test size-bench-3 {a garbled figure fails, naming the figure} -body {
    bench_samples [list [bench_folder d 4 -1] [bench_folder e nan 3]]
} -returnCodes error -match glob -result {size: */e/post.log has no value of the measure nonlin_pct_fs}

test size-bench-4 {no sample folders fail} -body {
    bench_samples {}
} -returnCodes error -result {size: no sample folders of the offset bench}

cleanupTests
file delete -force -- $scratch
