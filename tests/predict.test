# ----------------------------------------------------------------------------
# predict.test    gilbert_mult figures predicted from the tables
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
set predict_library 1
source [file join $design predict.tcl]

set temporary_folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary_folder ranfet_predict_[pid]]
file delete -force -- $scratch
file mkdir $scratch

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
# Synthetic operating point
# ----------------------------------------------------------------------------

# Devices with gm only (gds and gmbs zero) but the tail, and one set of
# capacitances: Cgg 100 fF, Cgs 60 fF, Cgd 10 fF, Css 80 fF, Cdd 20 fF
proc synthetic {gms} {
    set devices {}
    foreach name {tail ya yb q1a q1b q2a q2b} {
        set gm [expr {[dict exists $gms $name] ? [dict get $gms $name] : 0.0}]
        dict set devices $name [dict create id 1e-5 gm $gm gmbs 0.0 \
            gds [expr {$name eq "tail" ? 1e-6 : 0.0}] \
            cgg 100e-15 cgs 60e-15 cgd 10e-15 css 80e-15 cdd 20e-15]
    }
    return [dict create devices $devices bench {load 2000.0 cap 30e-15 input 1000.0}]
}
set gms {ya 200e-6 yb 200e-6 q1a 300e-6 q1b 100e-6 q2a 50e-6 q2b 150e-6}

# Worked from the circuit: the Y devices carry no signal, so each X pair passes
# 2 ga gb / (ga + gb): 150 uS from pair 1 and -75 uS from pair 2.
test predict-gm-1 {gm_x of a synthetic point is the worked value of 75 uS} -body {
    set point [synthetic $gms]
    set solution [::gilbert::predict::small_signal $point {xp 0.5 xn -0.5 yp 0.0 yn 0.0}]
    ::gilbert::predict::output_current $point $solution
} -match near -result {{75e-6 1e-12}}

test predict-gm-2 {the pairs' gm in the other order gives -75 uS, so the sense is kept} -body {
    set point [synthetic {ya 200e-6 yb 200e-6 q1a 50e-6 q1b 150e-6 q2a 300e-6 q2b 100e-6}]
    set solution [::gilbert::predict::small_signal $point {xp 0.5 xn -0.5 yp 0.0 yn 0.0}]
    ::gilbert::predict::output_current $point $solution
} -match near -result {{-75e-6 1e-12}}

# Worked from the same solve: s1 swings 0.25, s2 -0.25, outp -0.075 and outn +0.075 per
# 0.5 on xp.  q1a adds Cgb + 0.5 Cgs + 1.15 Cgd = 71.5 fF and q2a
# Cgb + 1.5 Cgs + 0.85 Cgd = 128.5 fF.
test predict-miller-1 {the capacitance at xp weights Cgs and Cgd by the swings, 200 fF as worked out} -body {
    set point [synthetic $gms]
    set solution [::gilbert::predict::small_signal $point {xp 0.5 xn -0.5 yp 0.0 yn 0.0}]
    list [dict get $solution s1] [dict get $solution outp] \
        [::gilbert::predict::node_capacitance $point $solution xp]
} -match near -result {{0.25 1e-12} {-0.075 1e-12} {200e-15 1e-20}}

test predict-source-1 {the source node conductance sums gm + gmbs + gds of its quad devices} -body {
    ::gilbert::predict::source_conductance [synthetic $gms] s1
} -match near -result {{400e-6 1e-15}}

test predict-solve-1 {the linear solver pivots: a zero on the diagonal is no failure} -body {
    ::gilbert::predict::solve {{0.0 1.0} {2.0 0.0}} {3.0 4.0}
} -match near -result {{2.0 1e-12} {3.0 1e-12}}

test predict-solve-2 {a singular system fails} -body {
    ::gilbert::predict::solve {{1.0 2.0} {2.0 4.0}} {1.0 2.0}
} -returnCodes error -result {predict: the small-signal system is singular}

# ----------------------------------------------------------------------------
# Bench elements
# ----------------------------------------------------------------------------

proc harness_copy {map} {
    set chan [open [file join $::design harness.spice]]
    set text [read $chan]
    close $chan
    set path [file join $::scratch harness_[incr ::copies].spice]
    set chan [open $path w]
    puts -nonewline $chan [string map $map $text]
    close $chan
    return $path
}

test predict-number-1 {a garbled value in the harness fails, naming the element} -body {
    ::gilbert::predict::harness [harness_copy {"rlp   lp    outp   2k" "rlp   lp    outp   2kk"}]
} -returnCodes error -match glob -result {predict: * gives rlp the value '2kk' is not a value}

test predict-harness-1 {the committed harness gives 2 kOhm, 30 fF and 1 kOhm} -body {
    set bench [::gilbert::predict::harness [file join $design harness.spice]]
    list [dict get $bench load] [dict get $bench cap] [dict get $bench input]
} -match near -result {{2000 1e-9} {3e-14 1e-27} {1000 1e-9}}

test predict-harness-2 {a harness without the load of outn fails, naming the element} -body {
    ::gilbert::predict::harness [harness_copy {"rln   ln    outn   2k" ""}]
} -returnCodes error -match glob -result {predict: * has no element rln}

test predict-harness-3 {unequal loads fail} -body {
    ::gilbert::predict::harness [harness_copy {"rln   ln    outn   2k" "rln   ln    outn   2.2k"}]
} -returnCodes error -match glob -result {predict: * gives the two sides different elements (load 2000.0, 2200.0)}

test predict-harness-4 {a missing harness fails} -body {
    ::gilbert::predict::harness [file join $scratch none.spice]
} -returnCodes error -match glob -result {predict: the bench harness * is missing or unreadable}

test predict-width-1 {a sizes group of fingers other than the tables' width fails} -body {
    ::gilbert::predict::table_device {quad {device sky130_fd_pr__nfet_01v8 w 2.0 l 2 fingers 4}} quad
} -returnCodes error -result {predict: quad fingers are 2.0 um wide; the tables hold fingers of 1.0 um}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set tech [file join $pdk sky130A libs.tech magic sky130A.tech]

test predict-kit-1 {metal 2 takes the nominal coefficients of the kit's extraction rules} -body {
    set k [::gilbert::predict::coefficients $tech]
    list [dict get $k metal2 area] [dict get $k metal2 perimeter] [dict get $k metal2 sidewall] [dict get $k metal2 offset]
} -match near -result {{17.5e-18 1e-24} {37.76e-18 1e-24} {50e-18 1e-24} {0.3 1e-12}}

test predict-kit-2 {rules without the sidewall of metal 3 fail, naming it} -body {
    set chan [open $tech]
    set text [read $chan]
    close $chan
    set path [file join $scratch cut.tech]
    set chan [open $path w]
    puts $chan [regsub -all -line {^\s*defaultsidewall\s+allm3\s+metal3.*$} $text ""]
    close $chan
    ::gilbert::predict::coefficients $path
} -returnCodes error -match glob -result {predict: * gives no sidewall capacitance of metal3}

test predict-kit-3 {missing rules fail} -body {
    ::gilbert::predict::coefficients [file join $scratch none.tech]
} -returnCodes error -match glob -result {predict: the kit's Magic technology file * is missing or unreadable}

test predict-overlap-1 {the overlap of two spans is the same in either order, and zero apart} -body {
    list [::gilbert::predict::overlap 0 10 4 20] [::gilbert::predict::overlap 20 4 10 0] \
        [::gilbert::predict::overlap 0 3 4 9]
} -match near -result {{6 1e-12} {6 1e-12} {0 1e-12}}

# Worked out for the sizes of tests/cases/predict_sizes.tcl: yp has four
# metal 1 stubs of 2.5 um in all (0.23 um wide), one metal 2 track of
# 23.92 um (0.3 um) and a metal 3 spine of 18.825 um (0.4 um), so
# 2.5 (0.23 x 25.78 + 2 x 40.57) + 23.92 (0.3 x 17.5 + 2 x 37.76)
# + 18.825 (0.4 x 12.37 + 2 x 40.99) = 3786.1 aF
test predict-wire-1 {the wiring of yp to the substrate is the worked value of 3.79 fF} -body {
    source [file join $root tests cases predict_sizes.tcl]
    dict get [::gilbert::predict::wiring $sizes] yp ground
} -match near -result {{3.7861e-15 2e-19}}

test predict-wire-2 {the coupling of xp to xn is that of xn to xp} -body {
    source [file join $root tests cases predict_sizes.tcl]
    set w [::gilbert::predict::wiring $sizes]
    expr {[dict get $w xp coupling xn] > 0 && [dict get $w xp coupling xn] == [dict get $w xn coupling xp]}
} -result 1

# Worked out for the same sizes: xp and xn run side by side on two bands
# at the 0.5 um track pitch (0.2 um apart), each over 36.035 um, and
# their spines at the 0.8 um spine pitch (0.4 um apart) over 13.365 um.
# Metal 2 gives 50 / (0.2 + 0.3) = 100 aF/um and metal 3
# 74 / (0.4 + 0.4) = 92.5 aF/um, so 72.07 x 100 + 13.365 x 92.5
# = 7207.0 + 1236.3 = 8443.3 aF
test predict-wire-4 {the coupling of xp to xn is the worked value of 8.443 fF, tracks and spines added} -body {
    source [file join $root tests cases predict_sizes.tcl]
    set w [::gilbert::predict::wiring $sizes]
    list [dict get $w xp coupling xn] [dict get $w xn coupling xp]
} -match near -result {{8.4433e-15 2e-19} {8.4433e-15 2e-19}}

# 10 fF to the substrate, 5 fF to xn swinging against xp, 2 fF to vss:
# 10 + 5 x 2 + 2 = 22 fF
test predict-wire-3 {coupling to a net swinging against the node counts twice} -body {
    ::gilbert::predict::wire_capacitance {xp {ground 10e-15 coupling {xn 5e-15 vss 2e-15}}} \
        {xp 0.5 xn -0.5} xp
} -match near -result {{22e-15 1e-21}}

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

# At tt, X = 0 and Y = +150 mV the sizes of predict_sizes.tcl settle to
# the 1 uV tolerance in the fifth sweep; the fourth still moves a node by
# 11.7 uV and the first by 95.8 mV
proc sweeps_at {limit} {
    source [file join $::root tests cases predict_sizes.tcl]
    ::ranfet::lookup::folder [file join $::root build tables]
    set saved $::gilbert::predict::sweeps
    set ::gilbert::predict::sweeps $limit
    set failed [catch {::gilbert::predict::operating $sizes tt 0.0 0.15} result]
    set ::gilbert::predict::sweeps $saved
    if {$failed} {error $result}
    return $result
}

test predict-sweeps-1 {a limit of five sweeps settles the point at tt, Y 150 mV where the limit of 30 does} -body {
    set five   [dict get [sweeps_at 5] nodes]
    set thirty [dict get [sweeps_at 30] nodes]
    set moved 0.0
    dict for {node value} $thirty {
        set moved [expr {max($moved, abs($value - [dict get $five $node]))}]
    }
    list [dict size $five] $moved
} -match near -result {{5 0} {0 0}}

test predict-sweeps-2 {a limit of four sweeps fails, naming the corner, X, Y, the limit and the last move} -body {
    sweeps_at 4
} -returnCodes error -result {predict: the operating point at tt, X 0 mV, Y 150 mV did not settle to 1e-06 V within the sweep limit of 4; the last sweep moved a node by 1.17e-05 V}

test predict-sweeps-3 {a limit of one sweep fails with the same message} -body {
    sweeps_at 1
} -returnCodes error -result {predict: the operating point at tt, X 0 mV, Y 150 mV did not settle to 1e-06 V within the sweep limit of 1; the last sweep moved a node by 0.0958 V}

test predict-sweeps-4 {a limit of no sweep fails, saying that none was run} -body {
    sweeps_at 0
} -returnCodes error -result {predict: the operating point at tt, X 0 mV, Y 150 mV did not settle to 1e-06 V within the sweep limit of 0; no sweep was run}

test predict-sweeps-5 {the limit is left as it was after a failure} -body {
    catch {sweeps_at 1}
    set ::gilbert::predict::sweeps
} -result 30

# ----------------------------------------------------------------------------
# Root solve
# ----------------------------------------------------------------------------

test predict-root-1 {a falling function is solved to its root} -body {
    ::gilbert::predict::root test {apply {{v} {expr {0.3 - $v}}}} 0.0 1.0
} -match near -result {{0.3 1e-6}}

test predict-root-2 {a rising function is solved too} -body {
    ::gilbert::predict::root test {apply {{v} {expr {$v - 0.7}}}} 0.0 1.0
} -match near -result {{0.7 1e-6}}

test predict-root-3 {ends that do not bracket a root fail, naming the solve} -body {
    ::gilbert::predict::root "the tail node" {apply {{v} {expr {$v + 1.0}}}} 0.0 1.0
} -returnCodes error -match glob -result {predict: the tail node has no solution between 0.0000 and 1.0000 V*}

# ----------------------------------------------------------------------------
# JSON
# ----------------------------------------------------------------------------

test predict-json-1 {the written JSON reads back with the same numbers} -body {
    package require json
    set text [::gilbert::predict::json {generator "designs/gilbert_mult/predict.tcl" corners {tt {gm_x 1.5e-4 poles {5.9e8 1.5e9}}}}]
    set back [::json::json2dict $text]
    list [dict get $back generator] [dict get $back corners tt gm_x] [dict get $back corners tt poles]
} -result {designs/gilbert_mult/predict.tcl 0.00015 {5.9e+08 1.5e+09}}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc run_predict {args} {
    set code [catch {exec tclsh [file join $::design predict.tcl] {*}$args 2>@1} output]
    return [list $code $output]
}

test predict-command-1 {a missing sizes file fails and leaves the old output} -body {
    set output [file join $scratch old.json]
    set chan [open $output w]; puts $chan old; close $chan
    lassign [run_predict --sizes [file join $scratch none.tcl] --output $output] code text
    set chan [open $output]; set kept [string trim [read $chan]]; close $chan
    list $code [string match "predict: *none.tcl: no such file*" $text] $kept
} -result {1 1 old}

test predict-command-2 {tables that are not there fail and leave the old output} -body {
    set output [file join $scratch old.json]
    lassign [run_predict --sizes [file join $root tests cases predict_sizes.tcl] \
        --tables [file join $scratch notables] --output $output] code text
    set chan [open $output]; set kept [string trim [read $chan]]; close $chan
    list $code [string match "*no table*" $text] $kept
} -result {1 1 old}

test predict-command-3 {an unknown option fails, naming it} -body {
    run_predict --corner tt
} -match glob -result {1 {predict: unknown option '--corner'*}}

# The command on predict_sizes.tcl, run once: its output and the JSON
# it wrote, read back
proc printed_run {} {
    global printed
    if {![info exists printed]} {
        package require json
        set output [file join $::scratch printed.json]
        lassign [run_predict --sizes [file join $::root tests cases predict_sizes.tcl] \
            --tables [file join $::root build tables] --output $output] code text
        if {$code != 0} {error $text}
        set chan [open $output]
        set written [::json::json2dict [read $chan]]
        close $chan
        set printed [list $text $written]
    }
    return $printed
}

# The figures of one printed corner line, in uS, uA and MHz
proc printed_figures {text corner} {
    set number {([-+0-9.eE]+)}
    set pattern "^predict: $corner +gm_x +$number uS +gm_y +$number uS +idd +$number uA +bw_x +$number MHz +bw_y +$number MHz"
    if {![regexp -line $pattern $text -> gm_x gm_y idd bw_x bw_y]} {
        return "no line of $corner"
    }
    dict create gm_x $gm_x gm_y $gm_y idd $idd bw_x $bw_x bw_y $bw_y
}

# Each printed figure has one decimal, so it lies within 0.05 of the
# JSON's figure in the same unit
test predict-command-4 {every printed figure at every corner is the JSON's} -body {
    lassign [printed_run] text written
    set differences {}
    foreach corner {tt ss_hot ff_cold sf fs} {
        set shown [printed_figures $text $corner]
        foreach {name scale} {gm_x 1e6 gm_y 1e6 idd 1e6 bw_x 1e-6 bw_y 1e-6} {
            lappend differences [expr {[dict get $shown $name] - [dict get $written corners $corner $name] * $scale}]
        }
    }
    return $differences
} -match near -result [lrepeat 25 {0 0.0501}]

test predict-command-5 {the printed gm_y and bw_x at tt are 169.7 uS and 450.4 MHz} -body {
    lassign [printed_run] text written
    set shown [printed_figures $text tt]
    list [dict get $shown gm_y] [dict get $shown bw_x] \
        [expr {[dict get $written corners tt gm_y] * 1e6}] [expr {[dict get $written corners tt bw_x] * 1e-6}]
} -match near -result {{169.7 1e-9} {450.4 1e-9} {169.7 0.05} {450.4 0.05}}

# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

# ngspice on the committed schematic at tt, with the harness's loads and
# input drive: the supply current at X = 0, Y = +150 mV and both
# transconductances by central differences of 4 mV
proc schematic_figures {} {
    global root design scratch
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set dir [file join $scratch second]
    file mkdir $dir
    set deck [join [list \
        "* predict.test second simulation" \
        ".lib [file join $pdk sky130A libs.tech combined sky130.lib.spice] tt" \
        ".temp 27" \
        ".param vdd=1.8" \
        ".include [file join $design gilbert_mult.spice]" \
        ".include [file join $design bias.spice]" \
        ".include [file join $design harness.spice]" \
        "vx nx 0 dc 0" \
        "vy ny 0 dc 0.15" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let idd = -i(vdd)" \
        "print idd" \
        "dc vx -0.002 0.002 0.002" \
        "let io = i(vlp) - i(vln)" \
        "let gm_x = (io\[2\] - io\[0\]) / 0.004" \
        "print gm_x" \
        "alter vx dc = 0.15" \
        "dc vy -0.002 0.002 0.002" \
        "let io = i(vlp) - i(vln)" \
        "let gm_y = (io\[2\] - io\[0\]) / 0.004" \
        "print gm_y" \
        ".endc" \
        ".end"] \n]
    set chan [open [file join $dir second.sp] w]
    puts $chan $deck
    close $chan
    set log [exec ngspice -b [file join $dir second.sp] 2>@1]
    set result {}
    foreach name {idd gm_x gm_y} {
        if {![regexp -line "^$name = (\\S+)" $log -> value]} {
            error "second simulation: no $name in the ngspice log"
        }
        dict set result $name $value
    }
    return $result
}

# The predictor reads only the tables; the tolerance is the 2 % of the
# tables' own second simulation
test predict-second-1 {at tt the predicted supply current and both transconductances lie within 2 % of ngspice on the schematic} -body {
    source [file join $design sizes.tcl]
    ::ranfet::lookup::folder [file join $root build tables]
    set predicted [::gilbert::predict::corner $sizes tt]
    set simulated [schematic_figures]
    lmap name {idd gm_x gm_y} {
        format %.2f [expr {100.0 * ([dict get $predicted $name] / [dict get $simulated $name] - 1.0)}]
    }
} -match near -result {{0 2} {0 2} {0 2}}

cleanupTests
file delete -force -- $scratch
