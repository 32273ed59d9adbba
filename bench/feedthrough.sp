Sirmix feedthrough bench: trim code search by operating point, then LO feedthrough at the trimmed code
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.param code_offset=0
.param if_scale=1
.csparam code_offset_set={code_offset}
.csparam if_scale_set={if_scale}

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
.include cal_idle.sp
VDD vdd 0 {vdd}

* SIGNALS, REFERENCE, TRIM AND LOAD
.include drive.sp

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rfp) v(rfn) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)

* CODE 64
* The operating points take the DC values of the sources, which are the sine sources' values at t=0: IF at 0 V, LO off.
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
  echo Error: no DC gain at the IF stage outputs to refer the residual to the input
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
let code = max(0, min(127, code + code_offset_set))

* RESIDUAL AT THE CODE FOUND
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
end
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let residual_mv = {$last}.diff * 1e3
let residual_input_mv = residual_mv / dc_gain
destroy $last

* LO FEEDTHROUGH
* The IF level and the code offset stay at 1 and 0 in the sign-off. The IF level record sets them.
let if_sine = @vif[sin]
let if_amplitude = if_sine[1] * if_scale_set
let if_frequency = if_sine[2]
alter @vif[sin] = [ 0 $&if_amplitude $&if_frequency ]
tran 0.5p 130n 0 5p
wrdata feedthrough.txt v(rfp) v(rfn) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)

* MISMATCH HOLD
* Repeat code 64 after the transient and void the run if its offset moved, since the search is only valid on one mismatch sample.
setplot const
let code_found = code
let code = 64
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
end
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let ft_repeat_uv = abs({$last}.diff - diff_64) * 1e6
destroy $last
print ft_repeat_uv
if ft_repeat_uv le 1
  let code = code_found
  let if_amplitude_mv = if_amplitude * 1e3
  print code residual_mv residual_input_mv dc_gain if_amplitude_mv
else
  echo Error: the mismatch sample changed: the IF offset at code 64 moved by more than 1 uV between the first and last operating points
end
.endc
.end
