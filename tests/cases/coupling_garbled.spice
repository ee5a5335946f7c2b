* coupling_garbled.spice    hand-written netlist with an unreadable capacitor value
.subckt gilbert_mult vdd vss xp xn yp yn outp outn ibias
C0 xp outp 1.0e-15
C1 xn outn 2.0x-15
.ends gilbert_mult
