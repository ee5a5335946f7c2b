* fet.spice    bins of nfet_01v8 for the tests; W = 1 um lies in cards 1 to
* 5 and, defined later, 6 to 10, of which 10 overlaps 9

.include "other.spice"

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1

Msky130_fd_pr__nfet_01v8  d g s b nbin l = {l} w = {w} nf = {nf}

.model nbin.1 nmos
+ level = 54 lmin = 3E-7 lmax = 6E-7
+ wmin = 1E-6 wmax = 5E-6
.model nbin.2 nmos
+ level = 54 lmin = 6E-7 lmax = 9E-7 wmin = 1E-6 wmax = 5E-6
.model nbin.3 nmos
+ level = 54 lmin = 9E-7 lmax = 1.5E-6 wmin = 1E-6 wmax = 5E-6
.model nbin.4 nmos
+ level = 54 lmin = 1.5E-6 lmax = 3E-6 wmin = 1E-6 wmax = 5E-6
.model nbin.5 nmos
+ level = 54 lmin = 3E-6 lmax = 5E-6 wmin = 1E-6 wmax = 5E-6
.model nbin.6 nmos
+ level = 54 lmin = 3E-7 lmax = 6E-7 wmin = 5E-7 wmax = 1E-6
.model nbin.7 nmos
+ level = 54 lmin = 6E-7 lmax = 9E-7 wmin = 5E-7 wmax = 1E-6
.model nbin.8 nmos
+ level = 54 LMIN = 9E-7 LMAX = 1.5E-6 WMIN = 5E-7 WMAX = 1E-6
.model nbin.9 nmos
+ level = 54 lmin = 1.5E-6 lmax = 3E-6 wmin = 5E-7 wmax = 1E-6
* a card of another model between the device's
.model pbin.1 pmos
+ level = 54 lmin = 1E-7 lmax = 1E-5 wmin = 1E-7 wmax = 1E-5
.model nbin.10 nmos
+ level = 54 lmin = 1.5E-6 lmax = 5E-6 wmin = 5E-7 wmax = 1E-6
.ends sky130_fd_pr__nfet_01v8
