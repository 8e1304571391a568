* one nmos_rvt fin from the tt card, switched on at 0.7 V
.include "{card}"
VD d 0 0.7
VG g 0 0.7
NM0 d g 0 0 nmos_rvt L=2e-08 nfin=1
.tran 1p 10p
.measure tran idrain find i(vd) at=5p
.end
