# ----------------------------------------------------------------------------
# tran_post.tcl    settling times from the transient bench
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root lib ranfet fit.tcl]
source [file join $root lib ranfet settle.tcl]

set dir [::ranfet::fit::run_folder tran_post $argv]

# the step starts at 1 ns and takes 20 ps; the final value is read at 50 ns
set t_start 1e-9
set t_mid   1.01e-9
set t_final 50e-9

set figures {}
if {[catch {
    foreach input {x y} {
        set trace [::ranfet::fit::read_table [file join $dir settle_$input.txt]]
        set times [::ranfet::fit::column $trace time]
        set vouts [::ranfet::fit::column $trace vout]
        set t [::ranfet::settle::time $times $vouts $t_start $t_mid $t_final 0.01]
        lappend figures [format "settle_%s_ns = %.4f" $input [expr {$t * 1e9}]]
    }
} message]} {
    puts stderr "tran_post: $message"
    exit 1
}
puts [join $figures \n]
