# ----------------------------------------------------------------------------
# sizes.test    sizes file, input pins and the generated schematic
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root   [file dirname [file dirname [file normalize [info script]]]]
set design [file join $root designs gilbert_mult]
source [file join $design sizes.tcl]
source [file join $design rows.tcl]

# ----------------------------------------------------------------------------
# Input pins under 1.47 V
# ----------------------------------------------------------------------------

test pins-sizes-1 {the committed sizes keep every input pin at or under 1.47 V} -body {
    gilbert_check_pins $sizes
    expr {[dict get $sizes vcmx] + 0.075 <= 1.47 && [dict get $sizes vcmy] + 0.075 <= 1.47}
} -result 1

test pins-limit-1 {VCMX of 1.395 V puts xp at exactly 1.47 V and passes} -body {
    gilbert_check_pins [dict replace $sizes vcmx 1.395]
} -result {}

test pins-limit-2 {VCMX of 1.3951 V puts xp just past 1.47 V and fails} -body {
    gilbert_check_pins [dict replace $sizes vcmx 1.3951]
} -returnCodes error -match glob -result {*vcmx + 75 mV = 1.4701 V*}

test pins-limit-3 {VCMY just past the limit fails too} -body {
    gilbert_check_pins [dict replace $sizes vcmy 1.3951]
} -returnCodes error -match glob -result {*vcmy + 75 mV*}

test pins-limit-4 {a common mode under 0.225 V fails at the lower rail} -body {
    gilbert_check_pins [dict replace $sizes vcmy 0.2249]
} -returnCodes error -match glob -result {*below 0.15 V*}

# ----------------------------------------------------------------------------
# Sizes file checks
# ----------------------------------------------------------------------------

test sizes-missing-1 {a sizes dict without the quad fails} -body {
    gilbert_rows [dict remove $sizes quad]
} -returnCodes error -match glob -result {*'quad' missing*}

proc run_writer {sizes_file} {
    set dir [makeDirectory writer_run]
    set code [catch {exec [info nameofexecutable] [file join $::design netlist.tcl] \
        $dir $sizes_file 2>@1} output]
    removeDirectory writer_run
    list $code $output
}

test sizes-garbled-1 {the writer fails on a garbled sizes file} -body {
    lassign [run_writer [file join $root tests cases sizes_garbled.tcl]] code output
    list $code [string match {*missing close-brace*} $output]
} -result {1 1}

test sizes-nofile-1 {the writer fails on a missing sizes file} -body {
    lassign [run_writer [file join $root tests cases no_such_sizes.tcl]] code output
    list $code [string match {*no such file*} $output]
} -result {1 1}

test sizes-pin-1 {the writer fails on sizes with xp above 1.47 V} -body {
    lassign [run_writer [file join $root tests cases sizes_high_vcmx.tcl]] code output
    list $code [string match {*vcmx + 75 mV*} $output]
} -result {1 1}

test sizes-ratio-1 {a ratio that the fingers do not give fails} -body {
    gilbert_rows [dict replace $sizes ratio 9]
} -returnCodes error -match glob -result {*ratio 9 differs*}

# ----------------------------------------------------------------------------
# Rows and the generated schematic
# ----------------------------------------------------------------------------

test rows-count-1 {rows hold the quad, Y pair and mirror fingers plus two dummies each} -body {
    set counts {}
    foreach row [gilbert_rows $sizes] {
        lappend counts [dict get $row name] [llength [dict get $row gates]] [llength [dict get $row contacts]]
    }
    set counts
} -result {quad_a 6 7 quad_b 6 7 ypair 6 7 mirror 24 25}

test rows-quad-1 {each quad device has one finger in each quad row, A B / B A} -body {
    # device by (gate, drain, source) across both quad rows
    set seen [dict create]
    foreach row [lrange [gilbert_rows $sizes] 0 1] {
        set gates [dict get $row gates]
        set contacts [dict get $row contacts]
        for {set g 1} {$g < [llength $gates] - 1} {incr g} {
            set a [lindex $contacts $g]; set b [lindex $contacts [expr {$g + 1}]]
            set s [expr {$a in {s1 s2} ? $a : $b}]
            set d [expr {$a in {s1 s2} ? $b : $a}]
            dict lappend seen "[lindex $gates $g] $d $s" [dict get $row name]
        }
    }
    lsort [lmap {key rows} $seen {list $key $rows}]
} -result {{{xn outn s1} {quad_a quad_b}} {{xn outp s2} {quad_a quad_b}} {{xp outn s2} {quad_a quad_b}} {{xp outp s1} {quad_a quad_b}}}

test netlist-fresh-1 {the committed schematic, bias file and harness are what the writer gives} -body {
    set dir [makeDirectory netlist_fresh]
    exec [info nameofexecutable] [file join $design netlist.tcl] $dir
    set same {}
    foreach name {gilbert_mult.spice bias.spice harness.spice} {
        set a [open [file join $dir $name]]; set b [open [file join $design $name]]
        lappend same [expr {[read $a] eq [read $b]}]
        close $a; close $b
    }
    removeDirectory netlist_fresh
    set same
} -result {1 1 1}

test netlist-form-1 {no instance carries m=, and every finger is one kit device} -body {
    set chan [open [file join $design gilbert_mult.spice]]
    set text [read $chan]
    close $chan
    set instances [regexp -all -line {^X} $text]
    list $instances [regexp -nocase -line {^X.* m=} $text] [regexp -all {sky130_fd_pr__nfet_01v8 } $text]
} -result {42 0 42}

cleanupTests
