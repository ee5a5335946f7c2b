# ----------------------------------------------------------------------------
# dc_post.tcl    dc bench figures from the input grid
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root lib ranfet fit.tcl]

# the deck writes dcgrid.txt in its run folder
set grid [file join [::ranfet::fit::run_folder dc_post $argv] dcgrid.txt]

if {[catch {
    set table [::ranfet::fit::read_table $grid]
    set xs    [::ranfet::fit::column $table xin]
    set ys    [::ranfet::fit::column $table yin]
    set vouts [::ranfet::fit::column $table vout]
    set iprod [::ranfet::fit::column $table iprod]
    set isup  [::ranfet::fit::column $table isup]
    ::ranfet::fit::check_grid $xs $ys 13 0.15

    set surface [::ranfet::fit::surface_figures $xs $ys $vouts]
    set feed    [::ranfet::fit::feedthrough_figures $xs $ys $vouts [dict get $surface full_scale]]
    set current [::ranfet::fit::product_fit $xs $ys $iprod]
    set idd     [::ranfet::fit::greatest $isup]
} message]} {
    puts stderr "dc_post: $message"
    exit 1
}

# Figures
# product_gain is the fitted slope of I(outp) - I(outn), the currents sunk
# by the cell at its outputs, against X times Y.
puts [format "idd_ua = %.4f"             [expr {$idd * 1e6}]]
puts [format "full_scale_mv = %.4f"      [expr {[dict get $surface full_scale] * 1e3}]]
puts [format "nonlin_pct_fs = %.4f"      [dict get $surface nonlin_pct]]
puts [format "offset_pct_fs = %.4f"      [dict get $surface offset_pct]]
puts [format "product_gain_ua_v2 = %.3f" [expr {[dict get $current k] * 1e6}]]
puts [format "worst_x_mv = %.1f"         [expr {[dict get $surface worst_x] * 1e3}]]
puts [format "worst_y_mv = %.1f"         [expr {[dict get $surface worst_y] * 1e3}]]

# feedthrough at 150 mV on one input with the other at 0, and the input
# offsets, from the fit of K X Y + a X + b Y + c
puts [format "feed_x_pct_fs = %.4f"      [dict get $feed feed_x_pct]]
puts [format "feed_y_pct_fs = %.4f"      [dict get $feed feed_y_pct]]
puts [format "vos_x_mv = %.4f"           [expr {[dict get $feed vos_x] * 1e3}]]
puts [format "vos_y_mv = %.4f"           [expr {[dict get $feed vos_y] * 1e3}]]
