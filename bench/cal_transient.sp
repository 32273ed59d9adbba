* CALIBRATION
* The run pauses when CAL_DONE rises, goes on for eight clocks at the code found, and fails if CAL_DONE has not risen
* five microseconds after the reset release.
let half = cal_supply / 2
let limit = release_time + 5u
stop when v(cal_done) > $&half
tran 10p $&limit 0 $&max_step
delete all
let last = length(time) - 1
if v(cal_done)[last] > half
  let done_time = time[last]
  let done_us = (done_time - release_time) / 1u
else
  echo Error: CAL_DONE did not rise within 5 us of the reset release
  let done_time = time[last]
  let done_us = 1e3
end
let pause = done_time + 8 / cal_clock
stop when time > $&pause
resume
delete all

* CODE AND FLAGS
let last = length(time) - 1
let code_found = 0
foreach bit 6 5 4 3 2 1 0
  let code_found = code_found + 2^$bit * (v(cc$bit)[last] gt half)
end
let oor = v(cal_oor)[last] gt half
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
let window_from = time[last] - 4 / cal_clock
let window_to = time[last]
meas tran residual_v avg diff from=$&window_from to=$&window_to

* TRACE
let code_trace = 0 * time
foreach bit 6 5 4 3 2 1 0
  let code_trace = code_trace + 2^$bit * (v(cc$bit) gt half)
end
wrdata calibration.txt diff code_trace v(cmp) v(swap) v(cal_done)

* REFERENCE CODE
* The logic's co-simulation can run only once in a process, so the operating points of the feedthrough bench's code
* search are taken in the same transient. CAL_SEL goes low and the TRIM pins step to codes 32 and 96, each held for
* 600 ns and averaged over its last 100 ns, with the noise source off. A large code step kicks the DAC's unit gate
* line, which then settles with a time constant near 120 ns.
let now = time[last]
let now_edge = now + 1n
alter @vsel[pwl] = [ 0 0 $&cal_ramp $&cal_supply $&now $&cal_supply $&now_edge 0 ]
alter @vnoise[trrandom] = [ 2 1u 0 0 0 ]
foreach code 32 96
  foreach bit 6 5 4 3 2 1 0
    alter vt$bit dc = $&cal_supply * (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
  end
  let window_to = time[length(time) - 1] + 600n
  let window_from = window_to - 100n
  stop when time > $&window_to
  resume
  delete all
  let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
  meas tran diff_$code avg diff from=$&window_from to=$&window_to
end
let slope = (diff_96 - diff_32) / 64
if abs(slope) le 0
  echo Error: codes 32 and 96 give the same IF offset: the trim DAC does not act
  quit
end
let code_reference = max(0, min(127, floor(32 - diff_32 / slope + 0.5)))
let lsb_out_mv = abs(slope) * 1e3
let reference_32_mv = diff_32 * 1e3
let reference_96_mv = diff_96 * 1e3
let residual_lsb = residual_v / abs(slope)
