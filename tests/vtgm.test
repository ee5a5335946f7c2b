# ----------------------------------------------------------------------------
# vtgm.test    the stored maximum-gm threshold against a direct sweep
# ----------------------------------------------------------------------------

# Needs the extractions of build/tables (make tables).  One ngspice
# process sweeps pfet_01v8_lvt at L = 0.35 um, fs, VSB = 0 and VSD =
# 50 mV in 5 mV steps with the table's finger, and the extraction's
# tangent is taken on the terminal drain current (the current through
# the drain's sense source) of that sweep.  extract.test holds the
# tangent's own hand calculation (extract-gm-1).

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ranfet::corners
package require ranfet::deck
package require ranfet::direct
package require ranfet::extract
package require ranfet::fit

set tables  [file join $root build tables]
set scratch [file join $root build runs vtgm]
set corners [::ranfet::corners::read [file join $root signoff gilbert_mult.limits.toml]]

# Terminal drain current of one device and length over VGS at VSB = 0
# and VDS = vds, from first to last in step (V); a PMOS in VSG and VSD.
# Returns the VGS list and the ID list, ID positive.
proc direct_sweep {corner device l vds first last step folder} {
    set records [::ranfet::deck::instances $device $l]
    set name [dict get [lindex $records 0] name]
    set sign [expr {[::ranfet::devices::polarity $device] eq "n" ? 1.0 : -1.0}]
    set control [join [list .control "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" "alter vsb dc = 0" "alter vds dc = $vds" \
        "dc vgs $first $last $step" "let id_terminal = $sign * i(v$name)" \
        "wrdata terminal.txt id_terminal" "echo ranfet: sweep done" .endc] \n]
    ::ranfet::direct::run [::ranfet::deck::circuit $corner $records $control] \
        $folder "ranfet: sweep done"
    set table [::ranfet::fit::read_table [file join $folder terminal.txt]]
    return [list [dict get $table v-sweep] [dict get $table id_terminal]]
}

test vtgm-direct-1 {pfet_01v8_lvt, L = 0.35 um, fs: the stored VT(gm) within 5 mV of the tangent to the terminal ID(VGS) of a direct sweep} -body {
    set corner [lindex $corners [lsearch -index 1 $corners fs]]
    lassign [direct_sweep $corner pfet_01v8_lvt 0.35 0.05 -0.8 2.0 0.005 $scratch] vgs id
    set direct [dict get [::ranfet::extract::max_gm $vgs $id 0.05 "direct sweep"] vt_gm]
    set stored [dict get [::ranfet::extract::read \
        [::ranfet::extract::path $tables fs pfet_01v8_lvt]] lengths 0.35 vt_gm]
    set off [expr {1000.0 * ($stored - $direct)}]
    if {abs($off) > 5.0} {
        format "stored %.4f V, tangent to the terminal current %.4f V, %+.1f mV" $stored $direct $off
    }
} -result {}

file delete -force -- $scratch
cleanupTests
