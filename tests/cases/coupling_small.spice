* coupling_small.spice    hand-written RC-extracted netlist for coupling.test
.subckt gilbert_mult vdd vss xp xn yp yn outp outn ibias
X0 outp xp__n1 s1 vss sky130_fd_pr__nfet_01v8 w=8.5 l=2
Rw0 xp xp__n1 12.5
C0 xp outp 1.0e-15
C1 outp__a7 xp__n1 0.5f
C2 xn outn 2.0e-15
C3 xn__n2 outp 0.25e-15
C4 xp__n1 xp 9.0e-15
C5 xp outn 0.125e-15
C6 yp s1 1e-15
C7 yn s2 1e-15
C8 vss ibias 1e-15
.ends gilbert_mult
