* source whose value contradicts itself once the ramp passes half supply
* output kept in timestep_abort.log, made here with: ngspice -b timestep_abort.sp > timestep_abort.log 2>&1
V1 in 0 PWL(0 0 1n 1)
B1 out 0 V = v(in) > 0.5 ? (v(out) < 0.5 ? 1 : 0) : 0
R1 out 0 1k
.tran 1p 2n uic
.measure tran final find v(out) at=2n
.end
