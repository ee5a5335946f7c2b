# ----------------------------------------------------------------------------
# predict_sizes.tcl    sizes of whole 1 um fingers for the predictor tests
# ----------------------------------------------------------------------------

set sizes {
    mirror {device sky130_fd_pr__nfet_01v8  w 1.0  l 1.0  fingers 4}
    tail   {device sky130_fd_pr__nfet_01v8  w 1.0  l 1.0  fingers 40}
    ypair  {device sky130_fd_pr__nfet_01v8  w 1.0  l 0.5  fingers 4}
    quad   {device sky130_fd_pr__nfet_01v8  w 1.0  l 2.0  fingers 12}
    vcmx   1.39
    vcmy   1.15
    iref   10e-6
    ratio  10
}
