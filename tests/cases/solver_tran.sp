* solver_tran.sp    transient deck of the solver comparison tests
vs    ns   0   pulse(0 1 1n 20p 20p 1 2)
.control
option vntol=1e-6
tran 2p 50n 0 20p
reset
option vntol=1e-6
tran 2p 50n 0 20p
.endc
.end
