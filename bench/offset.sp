Sirmix offset bench: input-referred IF offset at code 64 and the operating-point trim code, LO off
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

* CODE 64
* Each operating point makes a new plot, so results are copied into the const plot, which every plot can read.
op
let supply = v(vdd)
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let supply = {$last}.supply
let diff_64 = {$last}.diff
destroy $last

* DC GAIN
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

* CODES 32 AND 96
let code = 32
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
end
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let diff_32 = {$last}.diff
destroy $last

let code = 96
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
end
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let diff_96 = {$last}.diff
destroy $last

* CODE SEARCH
let slope = (diff_96 - diff_32) / 64
if abs(slope) le 0
  echo Error: codes 32 and 96 give the same IF offset: the trim DAC does not act
  quit
end
let code = floor(32 - diff_32 / slope + 0.5)
let code = max(0, min(127, code))

* MISMATCH HOLD
* Code 64 is repeated last and the run voided if its offset moved, since the figures must all come from one sample.
let code_found = code
let code = 64
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
end
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let offset_repeat_uv = abs({$last}.diff - diff_64) * 1e6
destroy $last
if offset_repeat_uv gt 1
  echo Error: the mismatch sample changed: the IF offset at code 64 moved by more than 1 uV between the first and last operating points
  quit
end

* FIGURES
let code = code_found
let offset_mv = diff_64 / dc_gain * 1e3
let lsb_mv = slope / dc_gain * 1e3
print offset_mv dc_gain code lsb_mv offset_repeat_uv
.endc
.end
