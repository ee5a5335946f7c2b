# ----------------------------------------------------------------------------
# sizes_l_short.tcl    sizes with a Y pair of L 0.1 um
# ----------------------------------------------------------------------------

set sizes {
    mirror {device sky130_fd_pr__nfet_01v8  w 1.0  l 1  fingers 6}
    tail   {device sky130_fd_pr__nfet_01v8  w 1.0  l 1  fingers 66}
    ypair  {device sky130_fd_pr__nfet_01v8  w 1.0  l 0.1  fingers 12}
    quad   {device sky130_fd_pr__nfet_01v8  w 1.0  l 2  fingers 24}
    vcmx   1.39
    vcmy   1.07
    iref   10e-6
    ratio  11
}
