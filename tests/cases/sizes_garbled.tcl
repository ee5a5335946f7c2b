# sizes_garbled.tcl    a sizes file cut short, for sizes.test
set sizes {
    mirror {device sky130_fd_pr__nfet_01v8  w 1.0  l 1.0  fingers 4}
    tail   {device sky130_fd_pr__nfet_01v8  w 1.0  l 1.0
