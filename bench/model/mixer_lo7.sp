Sirmix whole circuit at 7 dBm LO, code 64
.include @HEADER@
.include @NETLIST@
@TOP_LEVELS@

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
VDD vdd 0 {vdd}
.include @BENCH@/cal_idle.sp
.param code=64

* SIGNALS, REFERENCE, TRIM AND LOAD
.include @BENCH@/drive.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xtop.xcore.gp) v(xdut.xtop.xcore.gn) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)
tran 0.5p 130n 0 5p
wrdata lo7.txt v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xtop.xcore.gp) v(xdut.xtop.xcore.gn) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)
.endc
.end
