Sirmix calibrated code bench: the operating-point code, the offset left at a calibrated code, and the LO feedthrough there, through the TRIM pins
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.param mixing=1
.csparam calibrated_code={code}
.csparam mixing_on={mixing}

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

* OPERATING-POINT CODE
* Codes 32 and 96 with the IF at 0 V and the LO off, solved as the feedthrough bench solves them, then the calibrated
* code itself. Each operating point makes a new plot, so results are copied into the const plot.
op
let supply = v(vdd)
set last = $curplot
setplot const
let supply = {$last}.supply
destroy $last
let codes = vector(3)
let codes[0] = 32
let codes[1] = 96
let codes[2] = calibrated_code
let offsets_mv = vector(3)
let index = 0
repeat 3
  let value = codes[index]
  foreach bit 6 5 4 3 2 1 0
    alter vt$bit dc = supply * (floor(value/2^$bit) - 2*floor(value/2^($bit+1)))
  end
  op
  let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
  set last = $curplot
  setplot const
  let offsets_mv[index] = {$last}.diff * 1e3
  destroy $last
  let index = index + 1
end
let offset_32_mv = offsets_mv[0]
let offset_96_mv = offsets_mv[1]
let offset_calibrated_mv = offsets_mv[2]
let slope_mv = (offset_96_mv - offset_32_mv) / 64
if abs(slope_mv) le 0
  echo Error: codes 32 and 96 give the same IF offset: the trim DAC does not act
  quit
end
let code_reference = max(0, min(127, floor(32 - offset_32_mv / slope_mv + 0.5)))
let lsb_out_mv = abs(slope_mv)
print offset_32_mv offset_96_mv offset_calibrated_mv code_reference lsb_out_mv

* LO FEEDTHROUGH
if mixing_on > 0
  tran 0.5p 130n 0 5p
  wrdata feedthrough.txt v(rfp) v(rfn)
end
.endc
.end
