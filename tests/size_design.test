# ----------------------------------------------------------------------------
# size_design.test    design script and sizing study of gilbert_mult
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
set size_library 1
source [file join $design size.tcl]

set scratch [file join /tmp ranfet_size_design_[pid]]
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

cleanupTests
file delete -force -- $scratch
