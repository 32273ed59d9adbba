Sirmix feedthrough sweep bench: input-referred IF offset and LO feedthrough at one trim code
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.csparam code_set={code}

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
.include cal_idle.sp
VDD vdd 0 {vdd}

* SIGNALS, REFERENCE, TRIM AND LOAD
.include drive.sp

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)

* OFFSET AT THE CODE
* The operating points take the DC values of the sources, which are the sine sources' values at t=0: IF at 0 V, LO off.
* Each operating point makes a new plot, so results are copied into the const plot, which every plot can read.
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let diff_code = {$last}.diff
destroy $last

alter vif dc = 1m
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let diff_plus = {$last}.diff
destroy $last

alter vif dc = -1m
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let diff_minus = {$last}.diff
destroy $last
alter vif dc = 0

let dc_gain = (diff_plus - diff_minus) / 2m
if abs(dc_gain) le 0
  echo Error: no DC gain at the IF stage outputs to refer the offset to the input
  quit
end
let offset_input_mv = diff_code / dc_gain * 1e3

* LO FEEDTHROUGH
tran 0.5p 130n 0 5p
wrdata feedthrough.txt v(rfp) v(rfn)

setplot const
let code = code_set
print code offset_input_mv dc_gain
.endc
.end
