# ----------------------------------------------------------------------------
# worker.tcl    one corner's table run, started by the runner
# ----------------------------------------------------------------------------

# Usage: tclsh worker.tcl {corner devices tables runs version ngspice axes table_devices curve flicker_gm_id flicker_band}

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require ranfet::runner

lassign [lindex $argv 0] corner devices tables runs version ngspice axes table_devices curve flicker_gm_id flicker_band
set ::ranfet::runner::ngspice $ngspice
set ::ranfet::devices::axes $axes
set ::ranfet::devices::devices $table_devices
set ::ranfet::devices::curve $curve
set ::ranfet::devices::flicker_gm_id $flicker_gm_id
set ::ranfet::devices::flicker_band $flicker_band
if {[catch {::ranfet::runner::run_corner $corner $devices $tables $runs $version} result]} {
    puts "ranfet-worker: failed [join [split $result \n] |]"
    exit 1
}
puts "ranfet-worker: ok $result"
