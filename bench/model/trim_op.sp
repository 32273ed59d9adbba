Sirmix block run: trim operating points on the whole circuit
.include @HEADER@
.include @NETLIST@
@TOP_LEVELS@

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
VDD vdd 0 {vdd}
.include @BENCH@/cal_idle.sp

* IF PINS SHORTED THROUGH THE SOURCE, LO OFF
VIF ifa ifb dc 0
@DRIVE RIFA RIFB@
VLOP loa 0 dc 0
VLON lob 0 dc 0
@DRIVE RLOA RLOB IREF RREF CLP CLN@
.param code=64
.include @BENCH@/trim_word.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)
op
let out_64 = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
print out_64

* DC GAIN AT CODE 64
alter vif dc = 1m
op
let out_plus = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
print out_plus
alter vif dc = -1m
op
let out_minus = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
print out_minus
alter vif dc = 0

* CODE 32
alter vt6 dc = 0
alter vt5 dc = @VDD@
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let out_32 = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
print out_32

* CODE 96, BIT 6 ADDED TO 32
alter vt6 dc = @VDD@
op
let out_96 = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
print out_96
.endc
.end
