* solver_dc.sp    dc deck of the solver comparison tests
.option reltol=1e-3
vx    nx   0   0
.control
option klu
dc vx -0.15 0.151 0.025
  Option sparse
print v(nx)
.endc
.end
