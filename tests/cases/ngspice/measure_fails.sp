* rc step whose output never reaches the level of one measure
* output kept in measure_fails.log, made here with: ngspice -b measure_fails.sp > measure_fails.log 2>&1
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n
.measure tran final find v(out) at=5n
.measure tran tcross when v(out)=2 cross=LAST
.measure tran thalf when v(out)=0.5 cross=1
.end
