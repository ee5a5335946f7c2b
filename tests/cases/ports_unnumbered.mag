magic
tech sky130A
magscale 1 2
timestamp 1
<< labels >>
rlabel metal3 3546 -3280 3626 -3160 0 vdd
port 1 nsew power bidirectional
rlabel metal3 3866 -3280 3946 -3160 0 vss
rlabel metal3 4986 -3280 5066 -3160 0 xp
port 2 nsew signal input
<< end >>
