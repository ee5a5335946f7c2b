* corner.sp    table sweep of every device and length at one corner
.lib "@LIBRARY@" @PROCESS@
.temp @TEMP@

* NMOS masters; every source terminal is at ground
vgs   g    0   dc 0 ac 1
vds   d    0   0.05
vsb   sb   0   0
eb    b    0   sb  0  -1

* PMOS masters mirror the NMOS ones, so vgs, vds and vsb are VSG, VSD
* and VBS of every PMOS
egp   gp   0   g   0  -1
edp   dp   0   d   0  -1
ebp   bp   0   sb  0   1

@INSTANCES@
@CONTROL@
.end
