# ----------------------------------------------------------------------------
# worker.tcl    one corner's table run, started by the runner
# ----------------------------------------------------------------------------

# Usage: tclsh worker.tcl {corner devices tables runs version ngspice axes table_devices curve flicker_gm_id flicker_band commit}
# Standard input must stay open while the run goes on: at its end the
# run stops its ngspice and fails.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require ranfet::runner

lassign [lindex $argv 0] corner devices tables runs version ngspice axes table_devices curve flicker_gm_id flicker_band commit
set ::ranfet::runner::ngspice $ngspice
set ::ranfet::devices::axes $axes
set ::ranfet::devices::devices $table_devices
set ::ranfet::devices::curve $curve
set ::ranfet::devices::flicker_gm_id $flicker_gm_id
set ::ranfet::devices::flicker_band $flicker_band
set ::ranfet::runner::commit $commit

# the runner closes the pipe to stop this corner
fconfigure stdin -blocking 0
fileevent stdin readable {
    if {[catch {read stdin}] || [eof stdin]} {
        fileevent stdin readable {}
        ::ranfet::runner::stop "stopped, the build ended before this corner did"
    }
}

if {[catch {::ranfet::runner::run_corner $corner $devices $tables $runs $version} result]} {
    puts "ranfet-worker: failed [join [split $result \n] |]"
    exit 1
}
puts "ranfet-worker: ok $result"
