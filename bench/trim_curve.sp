Sirmix trim curve bench: input-referred IF offset at each of the 128 trim codes
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
.include cal_idle.sp
VDD vdd 0 {vdd}

* SIGNALS, REFERENCE, TRIM AND LOAD
* The operating points take the sources' DC values, so the IF pins sit shorted through 100 ohm and the LO is off, as in the trim bench.
.include drive.sp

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
  let offset_mv = output[code] / dc_gain * 1e3
  echo "curve_row $&code $&offset_mv"
  destroy $last
  let code = code + 1
end

* SUMMARY
let offset = output / dc_gain * 1e3
let range_low_mv = abs(offset[0] - offset[64])
let range_high_mv = abs(offset[127] - offset[64])
let lsb_mv = abs(offset[127] - offset[0]) / 127
print dc_gain range_low_mv range_high_mv lsb_mv
.endc
.end
