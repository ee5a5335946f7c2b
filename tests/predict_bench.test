# ----------------------------------------------------------------------------
# predict_bench.test    prediction errors of the predict bench post
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set post   [file join $root designs gilbert_mult benches predict_post.tcl]
set locked [file join $root signoff gilbert_mult.limits.toml]

# the procs of the post; sourced, it runs nothing
source $post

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

# errors of all five quantities at one value
proc all_at {pct} {
    dict create gm_x $pct gm_y $pct idd $pct bw_x $pct bw_y $pct
}

# Runs the post on a run folder of tests/cases.  corner and json set
# SIGNOFF_CORNER and PREDICT_JSON; an empty corner leaves it unset.
proc run_post {folder corner json} {
    global env
    set names {SIGNOFF_CORNER SIGNOFF_DIR PREDICT_JSON}
    set saved [array get env SIGNOFF_*]
    lappend saved {*}[array get env PREDICT_JSON]
    foreach name $names {unset -nocomplain env($name)}
    if {$corner ne ""} {set env(SIGNOFF_CORNER) $corner}
    set env(PREDICT_JSON) [file join $::cases $json]
    set code [catch {exec [info nameofexecutable] $::post [file join $::cases $folder] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    foreach name $names {unset -nocomplain env($name)}
    array set env $saved
    return [list $code $output]
}

# value of one printed figure
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Errors against worked values
# ----------------------------------------------------------------------------

# abs(1.15e-3 / 1.0e-3 - 1) x 100 = 15 %
test predict-error-1 {predicted 1.15e-3 against simulated 1.0e-3 is 15 %} -body {
    ::predict::error_pct 1.15e-3 1.0e-3
} -match near -result {{15.0 1e-9}}

# abs(0.85e-3 / 1.0e-3 - 1) x 100 = 15 %, the error is the same below
test predict-error-2 {predicted 0.85e-3 against simulated 1.0e-3 is 15 %} -body {
    ::predict::error_pct 0.85e-3 1.0e-3
} -match near -result {{15.0 1e-9}}

# abs(-1.0e-3 / 1.0e-3 - 1) x 100 = 200 %, in either order of signs
test predict-sign-1 {a negative prediction of a positive gm is above 100 %} -body {
    list [::predict::error_pct -1.0e-3 1.0e-3] [::predict::error_pct 1.0e-3 -1.0e-3] \
        [::predict::error_pct -0.2e-3 1.0e-3]
} -match near -result {{200.0 1e-9} {200.0 1e-9} {120.0 1e-9}}

test predict-sign-2 {every error of a sign mismatch is above 100 %} -body {
    set errors [::predict::errors \
        [dict create gm_x -1e-9 gm_y -2e-4 idd -1e-4 bw_x -4e8 bw_y -1e12] \
        [dict create gm_x 2e-4  gm_y 2e-4  idd 1e-4  bw_x 4e8  bw_y 3e8]]
    lmap name {gm_x gm_y idd bw_x bw_y} {expr {[dict get $errors $name] > 100.0}}
} -result {1 1 1 1 1}

test predict-error-zero-1 {a simulated value of zero fails, naming the quantity} -body {
    ::predict::errors [dict create gm_x 2e-4 gm_y 2e-4 idd 1e-4 bw_x 4e8 bw_y 3e8] \
        [dict create gm_x 2e-4 gm_y 0.0 idd 1e-4 bw_x 4e8 bw_y 3e8]
} -returnCodes error -result {gm_y: simulated value is zero}

# ----------------------------------------------------------------------------
# Limits and misses
# ----------------------------------------------------------------------------

test predict-limits-1 {the locked limits give 15 % for each quantity} -body {
    set limits [::predict::read_limits $locked]
    lmap name {gm_x gm_y idd bw_x bw_y} {dict get $limits $name}
} -match near -result {{15 0} {15 0} {15 0} {15 0} {15 0}}

test predict-limits-2 {each quantity takes the max of its own row} -body {
    set limits [::predict::read_limits [file join $cases predict_limits_unequal.toml]]
    lmap name {gm_x gm_y idd bw_x bw_y} {dict get $limits $name}
} -match near -result {{10 0} {12 0} {5 0} {20 0} {25 0}}

test predict-limits-missing-1 {a missing limits file fails, naming it} -body {
    ::predict::read_limits [file join $cases predict_limits_absent.toml]
} -returnCodes error -match glob -result {*predict_limits_absent.toml: file missing or unreadable}

test predict-limits-garbled-1 {a garbled limits file fails, naming it} -body {
    ::predict::read_limits [file join $cases predict_limits_garbled.toml]
} -returnCodes error -match glob -result {*predict_limits_garbled.toml: not valid TOML*}

test predict-limits-norow-1 {a limits file without the current row fails, naming the row} -body {
    ::predict::read_limits [file join $cases predict_limits_norow.toml]
} -returnCodes error -match glob -result {*predict_limits_norow.toml: 0 rows named predicted_current*}

test predict-miss-1 {15.01 % is a miss for every quantity} -body {
    ::predict::misses [all_at 15.01] [::predict::read_limits $locked]
} -result [list \
    "predict_post: miss: gm_x_error_pct 15.0100 above its limit of 15" \
    "predict_post: miss: gm_y_error_pct 15.0100 above its limit of 15" \
    "predict_post: miss: idd_error_pct 15.0100 above its limit of 15" \
    "predict_post: miss: bw_x_error_pct 15.0100 above its limit of 15" \
    "predict_post: miss: bw_y_error_pct 15.0100 above its limit of 15"]

test predict-miss-2 {14.99 % and 15 % are no miss} -body {
    set limits [::predict::read_limits $locked]
    list [::predict::misses [all_at 14.99] $limits] [::predict::misses [all_at 15] $limits]
} -result {{} {}}

test predict-miss-3 {one quantity past its limit among four within names that one} -body {
    set errors [all_at 14.99]
    dict set errors bw_x 15.01
    ::predict::misses $errors [::predict::read_limits $locked]
} -result {{predict_post: miss: bw_x_error_pct 15.0100 above its limit of 15}}

# limits 10, 12, 5, 20, 25: at 11 % gm_x and idd miss, at 21 % all but bw_y
test predict-miss-4 {each error is held to its own row's limit} -body {
    set limits [::predict::read_limits [file join $cases predict_limits_unequal.toml]]
    list [llength [::predict::misses [all_at 11] $limits]] \
        [lmap line [::predict::misses [all_at 21] $limits] {lindex $line 2}]
} -result {2 {gm_x_error_pct gm_y_error_pct idd_error_pct bw_x_error_pct}}

# ----------------------------------------------------------------------------
# predict.json
# ----------------------------------------------------------------------------

test predict-json-1 {the tt entry of a good file, other keys ignored} -body {
    set prediction [::predict::read_prediction [file join $cases predict_good.json] tt]
    lmap name {gm_x gm_y idd bw_x bw_y} {dict get $prediction $name}
} -match near -result {{2.2e-4 1e-12} {2.0e-4 1e-12} {1.05e-4 1e-12} {3.0e8 1e-3} {3.36e8 1e-3}}

test predict-json-2 {the corner asked for is the one read} -body {
    set prediction [::predict::read_prediction [file join $cases predict_good.json] ss_hot]
    lmap name {gm_x gm_y idd bw_x bw_y} {dict get $prediction $name}
} -match near -result {{1.9e-4 1e-12} {2.5e-4 1e-12} {0.9e-4 1e-12} {4.0e8 1e-3} {3.2e8 1e-3}}

foreach {name corner reason} {
    predict_absent.json     tt {predict_absent.json: file missing or unreadable}
    predict_garbled.json    tt {predict_garbled.json: not valid JSON*}
    predict_trailing.json   tt {predict_trailing.json: not valid JSON: Extra data*}
    predict_nan.json        tt {predict_nan.json: not valid JSON: NaN is not a JSON number}
    predict_nocorners.json  tt {predict_nocorners.json: no 'corners' object}
    predict_nocorner.json   tt {predict_nocorner.json: no entry for corner tt (corners: ss_hot)}
    predict_good.json       sf {predict_good.json: no entry for corner sf (corners: tt ss_hot)}
    predict_noquantity.json tt {predict_noquantity.json: corner tt has no bw_y}
    predict_zero.json       tt {predict_zero.json: corner tt: idd is zero}
    predict_text.json       tt {predict_text.json: corner tt: gm_y "2.0e-4" is not a finite number}
} {
    test predict-json-[file rootname $name]-$corner "$name at $corner fails, naming the file and the fault" -body {
        ::predict::read_prediction [file join $cases $name] $corner
    } -returnCodes error -match glob -result "*$reason"
}

# ----------------------------------------------------------------------------
# measured.txt
# ----------------------------------------------------------------------------

test predict-measured-1 {the five values the deck wrote} -body {
    set measured [::predict::read_measured [file join $cases predict_run measured.txt]]
    lmap name {gm_x gm_y idd bw_x bw_y} {dict get $measured $name}
} -match near -result {{2.0e-4 1e-12} {2.5e-4 1e-12} {1.0e-4 1e-12} {4.0e8 1e-3} {3.2e8 1e-3}}

foreach {name reason} {
    predict_run_short {predict_run_short/measured.txt: no value of bw_y}
    predict_run_nan   {predict_run_nan/measured.txt: bw_y '-nan' is not a finite number}
    predict_run_cut   {predict_run_cut/measured.txt: the last line is incomplete*}
    predict_run_twice {predict_run_twice/measured.txt: gm_x appears twice}
    predict_run_none  {predict_run_none/measured.txt: file missing or unreadable}
} {
    test predict-measured-$name "measured.txt of $name fails, naming the file" -body {
        ::predict::read_measured [file join $cases $name measured.txt]
    } -returnCodes error -match glob -result "*$reason"
}

# ----------------------------------------------------------------------------
# The post as a process
# ----------------------------------------------------------------------------

# predict_run against predict_good.json at tt:
#   gm_x  2.2e-4 / 2.0e-4  - 1 = +10 %
#   gm_y  2.0e-4 / 2.5e-4  - 1 = -20 %, a miss
#   idd   1.05e-4 / 1.0e-4 - 1 = +5 %
#   bw_x  3.0e8 / 4.0e8    - 1 = -25 %, a miss
#   bw_y  3.36e8 / 3.2e8   - 1 = +5 %
test predict-post-1 {figures of the post at tt} -body {
    lassign [run_post predict_run tt predict_good.json] code output
    if {$code != 0} {error $output}
    lmap name {
        gm_x_simulated_ua_v gm_x_predicted_ua_v gm_x_error_pct
        gm_y_error_pct idd_simulated_ua idd_predicted_ua idd_error_pct
        bw_x_simulated_mhz bw_x_predicted_mhz bw_x_error_pct bw_y_error_pct
    } {figure $output $name}
} -match near -result {
    {200 1e-9} {220 1e-9} {10 1e-4}
    {20 1e-4} {100 1e-9} {105 1e-9} {5 1e-4}
    {400 1e-9} {300 1e-9} {25 1e-4} {5 1e-4}
}

test predict-post-2 {the post names the two misses at tt, and only those} -body {
    lassign [run_post predict_run tt predict_good.json] code output
    list $code [regexp -all -line -inline {^predict_post: miss: .*$} $output]
} -result {0 {{predict_post: miss: gm_y_error_pct 20.0000 above its limit of 15} {predict_post: miss: bw_x_error_pct 25.0000 above its limit of 15}}}

# ss_hot of predict_good.json: gm_x 1.9e-4 / 2.0e-4 - 1 = -5 %,
# idd 0.9e-4 / 1.0e-4 - 1 = -10 %, the others 0 %
test predict-post-3 {SIGNOFF_CORNER chooses the corner} -body {
    lassign [run_post predict_run ss_hot predict_good.json] code output
    if {$code != 0} {error $output}
    list [regexp -all {miss} $output] \
        {*}[lmap name {gm_x gm_y idd bw_x bw_y} {figure $output ${name}_error_pct}]
} -match near -result {{0 0} {5 1e-4} {0 1e-4} {10 1e-4} {0 1e-4} {0 1e-4}}

# predict_run against predict_good.json at tt, each figure in the unit
# of its name: gm in uA/V, idd in uA, the bandwidths in MHz
test predict-post-4 {every printed simulated and predicted figure at tt} -body {
    lassign [run_post predict_run tt predict_good.json] code output
    if {$code != 0} {error $output}
    lmap name {
        gm_x_simulated_ua_v gm_x_predicted_ua_v gm_y_simulated_ua_v gm_y_predicted_ua_v
        idd_simulated_ua idd_predicted_ua bw_x_simulated_mhz bw_x_predicted_mhz
        bw_y_simulated_mhz bw_y_predicted_mhz
    } {figure $output $name}
} -match near -result {
    {200 1e-9} {220 1e-9} {250 1e-9} {200 1e-9}
    {100 1e-9} {105 1e-9} {400 1e-9} {300 1e-9}
    {320 1e-9} {336 1e-9}
}

# predict_sign.json at tt: gm_x -2.0e-4 against 2.0e-4, 200 %
test predict-post-sign-1 {a sign mismatch is printed as an error of 200 %, a miss} -body {
    lassign [run_post predict_run tt predict_sign.json] code output
    list $code [figure $output gm_x_error_pct] [regexp -line {^predict_post: miss: gm_x_error_pct 200\.0000 } $output]
} -result {0 200.0000 1}

foreach {label folder corner json reason} {
    absent    predict_run       tt predict_absent.json     {predict_post: *predict_absent.json: file missing or unreadable}
    garbled   predict_run       tt predict_garbled.json    {predict_post: *predict_garbled.json: not valid JSON*}
    nocorner  predict_run       sf predict_good.json       {predict_post: *predict_good.json: no entry for corner sf*}
    noquant   predict_run       tt predict_noquantity.json {predict_post: *predict_noquantity.json: corner tt has no bw_y}
    zero      predict_run       tt predict_zero.json       {predict_post: *predict_zero.json: corner tt: idd is zero}
    text      predict_run       tt predict_text.json       {predict_post: *predict_text.json: corner tt: gm_y * is not a finite number}
    short     predict_run_short tt predict_good.json       {predict_post: *predict_run_short/measured.txt: no value of bw_y}
    nocorner2 predict_run       "" predict_good.json       {predict_post: SIGNOFF_CORNER is not set}
} {
    test predict-post-$label-1 "the post fails on $label, naming it" -body {
        lassign [run_post $folder $corner $json] code output
        list $code [string match $reason [string trim $output]] [regexp -line { = } $output]
    } -result {1 1 0}
}

cleanupTests
