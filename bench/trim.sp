Sirmix trim bench: input-referred IF offset over the 128 trim codes, range, step and monotonicity
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64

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
.include trim_word.sp

* DRIVER LOAD
CLP rfp 0 150f
CLN rfn 0 150f

.control
save v(vdd) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)

* DC GAIN AT CODE 64
* Each operating point makes a new plot, so results are copied into the const plot, which every plot can read.
op
let supply = v(vdd)
set last = $curplot
setplot const
let supply = {$last}.supply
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

* CODE SWEEP
let output = vector(128)
let code = 0
repeat 128
  foreach bit 6 5 4 3 2 1 0
    alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
  end
  op
  let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
  set last = $curplot
  setplot const
  let output[code] = {$last}.diff
  destroy $last
  let code = code + 1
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
