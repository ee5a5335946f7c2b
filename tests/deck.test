# ----------------------------------------------------------------------------
# deck.test    corner deck, point deck and noise deck texts
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::deck

set corner {name ss_hot process ss vdd 1.62 temp 125}
set deck [::ranfet::deck::sweep $corner [::ranfet::devices::names]]

proc lines {pattern} {
    global deck
    return [regexp -all -inline -line $pattern $deck]
}

test deck-corner-1 {one library load at the corner's process and temperature} -body {
    list [llength [lines {^\.lib .*}]] [lines {^\.lib .*}] [lines {^\.temp .*}]
} -match glob -result {1 {{.lib "*/sky130A/libs.tech/combined/sky130.lib.spice" ss}} {{.temp 125}}}

test deck-instances-1 {every device and length is an instance of its own} -body {
    list [llength [lines {^x\S+ .*}]] [llength [lines {^x\S+ .*pfet_01v8_lvt .*}]]
} -result {30 8}

test deck-instances-2 {every instance has its own 0 V drain sense and 1 ohm transresistance} -body {
    set missing {}
    foreach line [lines {^x\S+ .*}] {
        set name [string range [lindex $line 0] 1 end]
        if {![regexp -line "^v$name +\\S+ +d$name +0\$" $deck]
                || ![regexp -line "^h$name +n$name +0 +v$name +1\$" $deck]
                || [lindex $line 1] ne "d$name"} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test deck-instances-3 {the finger is an inner finger as the layout draws it} -body {
    lsort -unique [lmap line [lines {^x\S+ .*}] {lrange $line end-6 end}]
} -result {{w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=0.18 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=0.25 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=0.75 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=1.5 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=3 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1} {w=1.0 l=4 ad=0.145 as=0.145 pd=1.29 ps=1.29 nf=1}}

# an inner finger of W = 1 um shares 0.29 um deep regions: 0.145 um2
# and 1 + 0.29 um a side
test deck-finger-1 {inner and end sides of a finger} -body {
    list [::ranfet::devices::side 1.0 0] [::ranfet::devices::side 2.0 1]
} -result {{0.145 1.29} {0.58 4.58}}

test deck-pmos-1 {PMOS instances hang on the mirrored masters} -body {
    lsort -unique [lmap line [lines {^xp\S+ .*}] {lrange $line 2 4}]
} -result {{gp 0 bp}}

test deck-steps-1 {six VSB steps, each swept and written per device} -body {
    list [lines {^alter vsb dc = \S+}] [llength [lines {^dc vgs 0.0 2.0 0.025 vds 0.05 2.0 0.05$}]] \
        [llength [lines {^wrdata (?:nfet_01v8|pfet_01v8|pfet_01v8_lvt)_\d\.txt .*}]] [llength [lines {^set num_threads=1$}]]
} -result {{{alter vsb dc = 0.0} {alter vsb dc = 0.2} {alter vsb dc = 0.4} {alter vsb dc = 0.6} {alter vsb dc = 0.8} {alter vsb dc = 1.0} {alter vsb dc = 0}} 6 18 1}

# after the table steps: VSB 0, VDS at 50 mV, then at half of the
# corner's 1.62 V, each a VGS sweep from -0.8 to 2.0 V in 5 mV
test deck-curves-1 {two extraction sweeps after the steps, written per device} -body {
    set after [string range $deck [string first {ranfet: step 5 written} $deck] \
        [string first {ranfet: curves written} $deck]]
    list [regexp -all -line -inline {^alter v\S+ dc = \S+$} $after] \
        [regexp -all -line {^dc vgs -0.8 2.0 0.005$} $after] \
        [regexp -all -line -inline {^wrdata nfet_01v8_curve_\S+ n0p15_id \S+ \S+} $after] \
        [regexp -all -line {^let q4_gm = @m.xq4.msky130_fd_pr__pfet_01v8_lvt\[gm\]$} $after] \
        [regexp -line {^echo ranfet: curves written$} $after]
} -result {{{alter vsb dc = 0} {alter vds dc = 0.05} {alter vds dc = 0.81}} 2 {{wrdata nfet_01v8_curve_linear.txt n0p15_id n0p18_id n0p25_id} {wrdata nfet_01v8_curve_half.txt n0p15_id n0p15_gm n0p18_id}} 2 0}

# after the curves: one noise run a length and gm/ID, on that instance's
# own output, with the gate at the last falling crossing of the target
test deck-flicker-1 {a noise run for each of the 30 lengths at 5, 10, 15 and 20 S/A} -body {
    set after [string range $deck [string first {ranfet: curves written} $deck] end]
    list [regexp -all -line {^let \w+_r = \w+_gm / \w+_id$} $after] \
        [regexp -all -line {^noise v\(n\w+\) vgs dec 5 1 1e12$} $after] \
        [regexp -all -line {^meas dc vg_\w+ when \w+_r=\d+ fall=last$} $after] \
        [regexp -all -line -inline {^(?:meas|noise|wrdata) .*q0p5_15.*$} $after] \
        [regexp -line {^delete all$} $after] \
        [expr {[string first {ranfet: flicker written} $after] > [string last {noise v(} $after]}]
} -result {30 120 120 {{meas dc vg_q0p5_15 when q0p5_r=15 fall=last} {wrdata noise_q0p5_15.txt onoise_spectrum}} 1 1}

test deck-lets-1 {total gate capacitance adds the three overlaps, at every step} -body {
    set found [lines {^let n0p15_cgg = .*}]
    list [llength $found] [lsort -unique $found]
} -result {6 {{let n0p15_cgg = @m.xn0p15.msky130_fd_pr__nfet_01v8[cgg] + @m.xn0p15.msky130_fd_pr__nfet_01v8[cgso] + @m.xn0p15.msky130_fd_pr__nfet_01v8[cgdo] + @m.xn0p15.msky130_fd_pr__nfet_01v8[cgbo]}}}

test deck-lets-2 {Cgs turns the transcapacitance's sign and adds the source overlap} -body {
    lsort -unique [lines {^let q4_cgs = .*}]
} -result {{let q4_cgs = @m.xq4.msky130_fd_pr__pfet_01v8_lvt[cgso] - @m.xq4.msky130_fd_pr__pfet_01v8_lvt[cgs]}}

test deck-lengths-1 {a length the tables do not hold fails} -body {
    ::ranfet::deck::instances nfet_01v8 {0.3}
} -returnCodes error -match glob -result {deck: nfet_01v8 has no table length 0.3*}

test deck-noise-1 {a noise deck senses the named instance} -body {
    set text [::ranfet::deck::noise $corner {nfet_01v8} n4 {vgs 0.6 vds 0.9 vsb 0} noise.txt]
    regexp -all -inline -line {^noise .*} $text
} -result {{noise v(nn4) vgs dec 10 1 1e10}}

test deck-noise-2 {a noise deck without the named instance fails} -body {
    ::ranfet::deck::noise $corner {nfet_01v8} p4 {vgs 0.6 vds 0.9 vsb 0} noise.txt
} -returnCodes error -result {deck: no instance p4 in the deck}

test deck-points-1 {a PMOS point is driven in its own polarity} -body {
    set text [::ranfet::deck::points $corner {{device pfet_01v8 l 0.5 vgs 0.7 vds 0.9 vsb 0.4}}]
    regexp -all -inline -line {^v[gdb]pt0 .*} $text
} -result {{vgpt0   gpt0   0   -0.7} {vdpt0   dpt0   0   -0.9} {vbpt0   bpt0   0   0.4}}

test deck-ac-1 {an ac point drives the gate, the source and the drain of three copies} -body {
    set text [::ranfet::deck::ac_points $corner {{device nfet_01v8 l 1 vgs 0.7 vds 0.9 vsb 0.2}}]
    list [regexp -all -inline -line {^v\S+ .*ac 1$} $text] \
        [regexp -all -inline -line {^let pt0_c\w+ = [^/]*} $text]
} -result {{{vgpt0g   gpt0g   0   dc 0.7 ac 1} {vspt0s   spt0s   0   dc 0 ac 1} {vdpt0d   dpt0d   0   dc 0.9 ac 1}} {{let pt0_cgg = imag(-i(vgpt0g)) } {let pt0_css = imag(-i(vspt0s)) } {let pt0_cgs = imag(i(vgpt0s)) } {let pt0_cdd = imag(-i(vdpt0d)) } {let pt0_cgd = imag(i(vgpt0d)) }}}

test deck-pdk-1 {a kit folder without the model library fails naming PDK_ROOT} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) /nokit
    try {
        ::ranfet::deck::library
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {*set PDK_ROOT*}

cleanupTests
