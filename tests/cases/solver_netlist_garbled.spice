* solver_netlist_garbled.spice    a resistor without a value
.subckt cell vdd vss out
X0 out vss__a1 vss vss__a2 sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 vss vss__a1 10
Rw1 vss__a1 vss__a2 2e6
Rw2 vss__a2 vss 1.5meg
Rw3 out out__b1 five
Cw0 out vss 1e-15
.ends cell
