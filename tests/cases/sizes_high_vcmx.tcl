# ----------------------------------------------------------------------------
# sizes_high_vcmx.tcl    sizes with VCMX of 1.40 V, for sizes.test
# ----------------------------------------------------------------------------

set sizes {
    mirror {device sky130_fd_pr__nfet_01v8  w 1.0  l 1.0  fingers 4}
    tail   {device sky130_fd_pr__nfet_01v8  w 1.0  l 1.0  fingers 40}
    ypair  {device sky130_fd_pr__nfet_01v8  w 1.0  l 0.5  fingers 4}
    quad   {device sky130_fd_pr__nfet_01v8  w 1.0  l 2.0  fingers 12}
    vcmx   1.40
    vcmy   1.15
    iref   10e-6
    ratio  10
}
