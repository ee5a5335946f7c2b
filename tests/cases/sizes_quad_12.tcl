# sizes_quad_12.tcl    point quad_12 of the sizing study, as a fixed case
# The sizes of the cell drawn at commit 52e6a85; the row, fold and gate
# tests count rows and fingers on them, apart from the committed sizes.

set sizes {
    mirror {device sky130_fd_pr__nfet_01v8  w 1.0  l 1  fingers 4}
    tail   {device sky130_fd_pr__nfet_01v8  w 1.0  l 1  fingers 40}
    ypair  {device sky130_fd_pr__nfet_01v8  w 1.0  l 0.5  fingers 4}
    quad   {device sky130_fd_pr__nfet_01v8  w 1.0  l 2  fingers 20}
    vcmx   1.39
    vcmy   1.15
    iref   10e-6
    ratio  10
}
