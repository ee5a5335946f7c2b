# ----------------------------------------------------------------------------
# noise_post.tcl    signal-to-noise ratio from the noise bench
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root lib ranfet fit.tcl]
source [file join $root lib ranfet spectrum.tcl]

set dir [::ranfet::fit::run_folder noise_post $argv]

if {[catch {
    set grid [::ranfet::fit::read_table [file join $dir dcgrid.txt]]
    set xs   [::ranfet::fit::column $grid xin]
    set ys   [::ranfet::fit::column $grid yin]
    ::ranfet::fit::check_grid $xs $ys 13 0.15
    set surface [::ranfet::fit::surface_figures $xs $ys [::ranfet::fit::column $grid vout]]
    set full_scale [dict get $surface full_scale]

    set spec  [::ranfet::fit::read_table [file join $dir noisespec.txt]]
    set freqs [::ranfet::fit::column $spec frequency]
    set amps  [::ranfet::fit::column $spec onoise_spectrum]
    set vn    [::ranfet::spectrum::rms $freqs $amps 1e3 1e9]
    if {$vn <= 0.0} {
        error "integrated output noise is zero"
    }

    # ngspice's own integral (onoise_total) must agree with the squared
    # amplitude integrated here
    set total_file [file join $dir noisetotal.txt]
    set total_uv [::ranfet::fit::read_print $total_file vn_total_uv]
    if {$total_uv <= 0.0} {
        error "printed value $total_file: vn_total_uv $total_uv is not positive"
    }
    set ratio [expr {$vn * 1e6 / $total_uv}]
    if {abs($ratio - 1.0) > 0.03} {
        error [format "integrated noise %.4g uV differs from ngspice's %.4g uV" [expr {$vn * 1e6}] $total_uv]
    }
    set snr [expr {20.0 * log10($full_scale / sqrt(2.0) / $vn)}]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

# Figures
puts [format "full_scale_mv = %.4f" [expr {$full_scale * 1e3}]]
puts [format "vn_rms_uv = %.3f"     [expr {$vn * 1e6}]]
puts [format "snr_db = %.3f"        $snr]
