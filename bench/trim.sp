Sirmix trim bench: input-referred IF offset over the 128 trim codes, range, step and monotonicity
.include ../circuit/sirmix.sp

.param vdd=1.2

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
.include cal_idle.sp
VDD vdd 0 {vdd}

* IF: floating 100 ohm differential source at 0 V, shorting the pins
VIF ifa ifb dc 0
RIFA ifa ifp 50
RIFB ifb ifn 50

* LO: off (DC 0 through 50 ohm)
VLOP loa 0 dc 0
VLON lob 0 dc 0
RLOA loa lop 50
RLOB lob lon 50

* REFERENCE CURRENT
IREF 0 iref 20u
RREF iref 0 5meg

* TRIM WORD
* The code is a swept source, so that each code's operating point starts from the last one's. Separate operating
* points took 3.5 times as long, since every one of them went to gmin stepping with the idle comparator in place
* (design note 19). The 1e-6 keeps floor() off a code that the sweep lands a rounding error below.
VCODE code 0 dc 64
BT6 tb6 0 V = {vdd} * (floor(v(code)/64 + 1e-6) - 2*floor(v(code)/128 + 1e-6))
BT5 tb5 0 V = {vdd} * (floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
BT4 tb4 0 V = {vdd} * (floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
BT3 tb3 0 V = {vdd} * (floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
BT2 tb2 0 V = {vdd} * (floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
BT1 tb1 0 V = {vdd} * (floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
BT0 tb0 0 V = {vdd} * (floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
RT6 tb6 tr6 1k
RT5 tb5 tr5 1k
RT4 tb4 tr4 1k
RT3 tb3 tr3 1k
RT2 tb2 tr2 1k
RT1 tb1 tr1 1k
RT0 tb0 tr0 1k

* DRIVER LOAD
CLP rfp 0 150f
CLN rfn 0 150f

.control
save v(vdd) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)

* DC GAIN AT CODE 64
* Each analysis makes a new plot, so results are copied into the const plot, which every plot can read.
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

* CODE SWEEP
dc vcode 0 127 1
let output = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let output = {$last}.output
destroy $last
if length(output) ne 128
  echo Error: the code sweep gave no 128 points
  quit
end

* FIGURES
let offset = output / dc_gain * 1e3
let range_low_mv = abs(offset[0] - offset[64])
let range_high_mv = abs(offset[127] - offset[64])
let range_mv = min(range_low_mv, range_high_mv)
let trend = offset[127] - offset[0]
if abs(trend) le 0
  echo Error: codes 0 and 127 give the same offset: the trim DAC has no range
  quit
end
let lsb_mv = abs(trend) / 127
let step = (offset[1,127] - offset[0,126]) * trend / abs(trend)
let step_max_mv = vecmax(step)
let step_min_mv = vecmin(step)
print dc_gain range_low_mv range_high_mv range_mv lsb_mv step_max_mv step_min_mv
.endc
.end
