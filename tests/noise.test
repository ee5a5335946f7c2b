# ----------------------------------------------------------------------------
# noise.test    spectrum integration and the noise bench reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ranfet spectrum.tcl]

proc near {a b rel} {expr {abs($a / $b - 1.0) <= $rel}}

# -match near: expected is a list of {value tolerance} pairs, one for each
# number of the result, so a failure prints both lists
proc match_near {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach pair $expected value $actual {
        lassign $pair want tol
        if {![string is double -strict $value] || abs($value - $want) > $tol} {return 0}
    }
    return 1
}
customMatch near match_near

proc log_grid {f1 f2 per_decade} {
    set out {}
    set n [expr {round(log10($f2 / $f1) * $per_decade)}]
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [expr {$f1 * pow(10.0, double($i) / $per_decade)}]
    }
    return $out
}

# ----------------------------------------------------------------------------
# Integration against hand calculations
# ----------------------------------------------------------------------------

# flat 2 nV/sqrt(Hz) over 1 kHz to 1 GHz: 2e-9 * sqrt(1e9 - 1e3) = 63.2455 uV
test rms-flat-1 {a flat amplitude is squared before it is integrated} -body {
    set f [log_grid 1e3 1e9 50]
    set a [lmap x $f {expr {2e-9}}]
    near [::ranfet::spectrum::rms $f $a 1e3 1e9] 6.32455e-5 1e-5
} -result 1

# density A/f + B with A = 1e-12 V2, B = 1e-18 V2/Hz over 1 kHz to 1 GHz:
# A ln(1e6) + B (1e9 - 1e3) = 1.381551e-11 + 1e-9 = 1.013815e-9 V2,
# rms 31.8405 uV
test rms-flicker-1 {A/f + B integrates to A ln(f2/f1) + B (f2 - f1)} -body {
    set f [log_grid 1e3 1e9 200]
    set a [lmap x $f {expr {sqrt(1e-12 / $x + 1e-18)}}]
    near [::ranfet::spectrum::rms $f $a 1e3 1e9] 3.18405e-5 2e-3
} -result 1

test rms-window-1 {only the band asked for is integrated} -body {
    set f [log_grid 1e2 1e10 50]
    set a [lmap x $f {expr {2e-9}}]
    near [::ranfet::spectrum::rms $f $a 1e3 1e9] 6.32455e-5 1e-5
} -result 1

test rms-order-1 {falling frequencies fail} -body {
    ::ranfet::spectrum::rms {1e3 1e5 1e4} {1e-9 1e-9 1e-9} 1e3 1e5
} -returnCodes error -match glob -result {*do not rise*}

test rms-range-1 {a spectrum short of the band fails} -body {
    ::ranfet::spectrum::rms {1e4 1e9} {1e-9 1e-9} 1e3 1e9
} -returnCodes error -match glob -result {*does not cover*}

# a band edge may lie outside the spectrum by up to 1e-9 of the end
# frequency, to allow for rounding in the written frequencies
test rms-edge-1 {a spectrum starting 1.5e-9 above f1 fails} -body {
    ::ranfet::spectrum::rms [list [expr {1e3 * (1 + 1.5e-9)}] 1e9] {2e-9 2e-9} 1e3 1e9
} -returnCodes error -match glob -result {*does not cover*}

test rms-edge-2 {a spectrum ending 1.5e-9 below f2 fails} -body {
    ::ranfet::spectrum::rms [list 1e3 [expr {1e9 * (1 - 1.5e-9)}]] {2e-9 2e-9} 1e3 1e9
} -returnCodes error -match glob -result {*does not cover*}

# within 0.5e-9 of both edges the spectrum covers the band:
# 2e-9 * sqrt(1e9 * (1 - 0.5e-9) - 1e3 * (1 + 0.5e-9)) = 63.2455 uV
test rms-edge-3 {a spectrum within 0.5e-9 of both band edges reads} -body {
    set f [list [expr {1e3 * (1 + 0.5e-9)}] [expr {1e9 * (1 - 0.5e-9)}]]
    near [::ranfet::spectrum::rms $f {2e-9 2e-9} 1e3 1e9] 6.32455e-5 1e-5
} -result 1

test rms-negative-1 {a negative amplitude fails} -body {
    ::ranfet::spectrum::rms {1e3 1e9} {1e-9 -1e-9} 1e3 1e9
} -returnCodes error -match glob -result {*negative*}

# ----------------------------------------------------------------------------
# noise_post on written run folders
# ----------------------------------------------------------------------------

set cases [file join $root tests cases]
set post  [file join $root designs gilbert_mult benches noise_post.tcl]

proc run_post {name} {
    set code [catch {exec [info nameofexecutable] $::post [file join $::cases $name] 2>@1} output]
    return [list $code $output]
}

# FS = 44.9217 mV; vn = 1e-8 * sqrt(1e9 - 1e3) = 316.226 uV;
# SNR = 20 log10(44.9217e-3 / sqrt(2) / 316.226e-6) = 40.039 dB
test post-good-1 {SNR of a flat 10 nV/sqrt(Hz) spectrum at FS = 44.92 mV} -body {
    lassign [run_post noise_good] code output
    list $code [regexp {snr_db = 40\.039} $output] [regexp {vn_rms_uv = 316\.22} $output]
} -result {0 1 1}

test post-halftotal-1 {an ngspice total that disagrees by a factor of 2 fails} -body {
    lassign [run_post noise_halftotal] code output
    list $code [string match {*differs from ngspice*} $output]
} -result {1 1}

test post-garbled-1 {a garbled spectrum fails} -body {
    lassign [run_post noise_garbled] code output
    list $code [string match {*not a finite number*} $output]
} -result {1 1}

test post-missing-1 {a run folder without a spectrum fails} -body {
    lassign [run_post noise_nospectrum] code output
    list $code [string match {*missing*} $output]
} -result {1 1}

# noise_band: 10 uV/sqrt(Hz) from 1 to 2 kHz, density linear from 2 to
# 3 kHz, 10 nV/sqrt(Hz) from 3 kHz to 1 GHz.  Densities 1e-10 and 1e-16
# V2/Hz:
#   1e-10 * 1e3 + (1e-10 + 1e-16) / 2 * 1e3 + 1e-16 * (1e9 - 3e3)
#   = 1e-7 + 0.5000005e-7 + 0.999997e-7 = 2.4999975e-7 V2, vn = 499.99975 uV
# SNR = 20 log10(44.921749e-3 / sqrt(2) / 499.99975e-6) = 20 log10(63.52898)
#     = 36.0594 dB
# From 2 kHz instead, vn would be sqrt(1.4999975e-7) = 387.298 uV and the
# SNR 38.278 dB.
test post-band-1 {SNR with as much noise from 1 to 2 kHz as from 3 kHz to 1 GHz} -body {
    lassign [run_post noise_band] code output
    if {$code != 0} {error $output}
    regexp {vn_rms_uv = (\S+)} $output -> vn
    regexp {snr_db = (\S+)} $output -> snr
    list $vn $snr
} -match near -result {{499.99975 1e-3} {36.0594 2e-3}}

# one file of the good run cut inside its last number, without a final
# newline, or holding nan as ngspice writes it
foreach {name file reason} {
    noise_cutspec  noisespec.txt  {the last line is incomplete}
    noise_cuttotal noisetotal.txt {the last line is incomplete}
    noise_nangrid  dcgrid.txt     {'-nan' is not a finite number}
    noise_nanspec  noisespec.txt  {'-nan' is not a finite number}
    noise_nantotal noisetotal.txt {'-nan' is not a finite number}
} {
    test post-$name-1 "$file of $name fails, naming the file" -body {
        lassign [run_post $name] code output
        list $code [string match "*$name/$file*$reason*" $output]
    } -result {1 1}
}

cleanupTests
