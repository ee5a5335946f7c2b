# ----------------------------------------------------------------------------
# sizes_quad_10.tcl    sizes with a quad of 10 fingers a device, for sizes.test
# ----------------------------------------------------------------------------

set sizes {
    mirror {device sky130_fd_pr__nfet_01v8  w 1.0  l 1.0  fingers 4}
    tail   {device sky130_fd_pr__nfet_01v8  w 1.0  l 1.0  fingers 40}
    ypair  {device sky130_fd_pr__nfet_01v8  w 1.0  l 0.5  fingers 4}
    quad   {device sky130_fd_pr__nfet_01v8  w 1.0  l 2.0  fingers 10}
    vcmx   1.39
    vcmy   1.15
    iref   10e-6
    ratio  10
}
