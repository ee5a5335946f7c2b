* op.sp    node voltages of the extracted gilbert_mult at X = Y = 0
* ftcheck.tcl fills in signoff's header and netlist and the design files
.include "@HEADER@"
.include "@NETLIST@"
.include "@BIAS@"
.include "@HARNESS@"

vx    nx   0   0
vy    ny   0   0

.control
set num_threads=1
op
let node_xp    = v(xp)
let node_yp    = v(yp)
let node_outp  = v(outp)
let node_ibias = v(ibias)
let node_s1    = v(xdut.s1)
let node_tail  = v(xdut.tail)
print node_xp node_yp node_outp node_ibias node_s1 node_tail
echo ranfet: op done
.endc
.end
