# ----------------------------------------------------------------------------
# pkgIndex.tcl    packages of lib/ranfet
# ----------------------------------------------------------------------------

foreach {name file} {
    ranfet::corners  corners.tcl
    ranfet::devices  devices.tcl
    ranfet::deck     deck.tcl
    ranfet::table    table.tcl
    ranfet::lookup   lookup.tcl
    ranfet::size     size.tcl
    ranfet::extract  extract.tcl
    ranfet::export   export.tcl
    ranfet::flicker  flicker.tcl
    ranfet::ftcheck  ftcheck.tcl
    ranfet::report   report.tcl
    ranfet::runner   runner.tcl
    ranfet::direct   direct.tcl
    ranfet::fit      fit.tcl
    ranfet::settle   settle.tcl
    ranfet::spectrum spectrum.tcl
    ranfet::poles    poles.tcl
    ranfet::runtimes runtimes.tcl
    ranfet::solver   solver.tcl
    ranfet::sizes    sizes.tcl
    ranfet::options  options.tcl
} {
    package ifneeded $name 1.0 [list source [file join $dir $file]]
}
