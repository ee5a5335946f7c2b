* coupling_nocap.spice    hand-written netlist without coupling capacitors
.subckt gilbert_mult vdd vss xp xn yp yn outp outn ibias
C0 xp xp__n1 1.0e-15
Rw0 xp xp__n1 12.5
.ends gilbert_mult
