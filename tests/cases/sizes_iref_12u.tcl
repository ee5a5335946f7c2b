# ----------------------------------------------------------------------------
# sizes_iref_12u.tcl    sizes with a 12 uA reference, for benches.test
# ----------------------------------------------------------------------------

set sizes {
    mirror {device sky130_fd_pr__nfet_01v8  w 4.0  l 1.0  fingers 2}
    tail   {device sky130_fd_pr__nfet_01v8  w 4.0  l 1.0  fingers 20}
    ypair  {device sky130_fd_pr__nfet_01v8  w 1.5  l 0.3  fingers 2}
    quad   {device sky130_fd_pr__nfet_01v8  w 8.5  l 2.0  fingers 2}
    vcmx   1.39
    vcmy   1.15
    iref   12e-6
    ratio  10
}
