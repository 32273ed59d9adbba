Sirmix untrimmed feedthrough bench: LO feedthrough at code 64
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
.include cal_idle.sp
VDD vdd 0 {vdd}

* SIGNALS, REFERENCE, TRIM AND LOAD
.include drive.sp

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn)

* LO FEEDTHROUGH
tran 0.5p 130n 0 5p
wrdata feedthrough.txt v(rfp) v(rfn)
.endc
.end
