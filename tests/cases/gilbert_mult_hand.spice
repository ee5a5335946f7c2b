* gilbert_mult_hand.spice    the hand-sized first cut of gilbert_mult
* as designs/gilbert_mult/netlist.tcl wrote it at commit ba79921 (Y pair 2 x 1.5/0.3 um,
* quad 2 x 8.5/2.0 um a device); the case for the nonlinearity estimate at that point

.subckt gilbert_mult vdd vss xp xn yp yn outp outn ibias
* row quad_a
XQA0 outp vss outp vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=1.232 pd=17.58 ps=8.79
XQA1 outp xp s1 vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=1.232 pd=8.79 ps=8.79
XQA2 s1 xn outn vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=1.232 pd=8.79 ps=8.79
XQA3 outn xp s2 vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=1.232 pd=8.79 ps=8.79
XQA4 s2 xn outp vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=1.232 pd=8.79 ps=8.79
XQA5 outp vss outp vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=2.465 pd=8.79 ps=17.58
* row quad_b
XQB0 outn vss outn vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=1.232 pd=17.58 ps=8.79
XQB1 outn xn s1 vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=1.232 pd=8.79 ps=8.79
XQB2 s1 xp outp vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=1.232 pd=8.79 ps=8.79
XQB3 outp xn s2 vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=1.232 pd=8.79 ps=8.79
XQB4 s2 xp outn vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=1.232 pd=8.79 ps=8.79
XQB5 outn vss outn vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=1.232 as=2.465 pd=8.79 ps=17.58
* row ypair
XY0 s1 vss s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XY1 s1 yp tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XY2 tail yn s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XY3 s2 yn tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XY4 tail yp s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
XY5 s1 vss s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* row mirror
XM0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
XM1 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM3 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM5 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM7 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM8 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM9 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM10 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM11 vss ibias ibias vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM12 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM13 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM14 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM15 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM16 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM17 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM18 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM19 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM20 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM21 vss ibias tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM22 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM23 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
.ends gilbert_mult
