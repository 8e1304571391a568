* instance of a subcircuit that is not defined
* output kept in unknown_subckt.log, made here with: ngspice -b unknown_subckt.sp > unknown_subckt.log 2>&1
V1 in 0 1
X1 in out missing_cell
R1 out 0 1k
.tran 10p 1n
.measure tran final find v(out) at=1n
.end
