Sirmix trim drift bench: trim code found at 27 C and 1.2 V, then held over temperature and supply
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
save v(vdd) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)

* SEARCH CONDITIONS
* The code is found at 27 C and 1.2 V whatever the corner's own temperature and supply.
option temp = 27
alter vdd dc = 1.2
let supply = 1.2
let code = 64
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
end

* CODE 64
* The operating points take the DC values of the sources, which are the sine sources' values at t=0: IF at 0 V, LO off.
* Each operating point makes a new plot, so results are copied into the const plot, which every plot can read.
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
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
let code = max(0, min(127, code))
let held = code

* RESIDUAL AT THE CODE FOUND
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
end
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let found_input_mv = {$last}.diff / dc_gain * 1e3
destroy $last

* DRIFT WITH THE CODE HELD
* Each condition takes its own DC gain and LSB, and the trim word follows the supply as CMOS levels do.
let worst_mv = 0
foreach celsius -20 27 85
  foreach volts 1.08 1.2 1.32
    option temp = $celsius
    alter vdd dc = $volts
    let supply = $volts

    * gain at the held code
    let code = held
    foreach bit 6 5 4 3 2 1 0
      alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
    end
    op
    let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
    set last = $curplot
    setplot const
    let diff_held = {$last}.diff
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

    let gain_here = (diff_plus - diff_minus) / 2m
    if abs(gain_here) le 0
      echo Error: no DC gain at the IF stage outputs at $celsius C and $volts V
      quit
    end

    * LSB from codes 32 and 96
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

    let residual_mv = diff_held / gain_here * 1e3
    let lsb_mv = abs(diff_96 - diff_32) / 64 / abs(gain_here) * 1e3
    let worst_mv = max(worst_mv, abs(residual_mv))
    echo "drift_row $celsius $volts $&held $&residual_mv $&lsb_mv"
  end
end

* MISMATCH HOLD
* Repeat code 64 at 27 C and 1.2 V and void the run if its offset moved, since the code is only valid on one mismatch sample.
option temp = 27
alter vdd dc = 1.2
let supply = 1.2
let code = 64
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))
end
op
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
set last = $curplot
setplot const
let drift_repeat_uv = abs({$last}.diff - diff_64) * 1e6
destroy $last
print drift_repeat_uv
if drift_repeat_uv le 1
  let code = held
  let residual_max_mv = worst_mv
  print code found_input_mv residual_max_mv
else
  echo Error: the mismatch sample changed: the IF offset at code 64 moved by more than 1 uV between the first and last operating points
end
.endc
.end
