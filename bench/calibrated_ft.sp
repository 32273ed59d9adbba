Sirmix calibrated feedthrough bench: the LO feedthrough at a calibrated code, applied through the TRIM pins
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.csparam calibrated_code={code}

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

* SAMPLE CHECK
* Codes 32 and 96 at the operating point, with the IF at 0 V and the LO off, for comparison with the calibration run
* of the same sample. Each operating point makes a new plot, so results are copied into the const plot.
op
let supply = v(vdd)
set last = $curplot
setplot const
let supply = {$last}.supply
destroy $last
foreach code 32 96
  foreach bit 6 5 4 3 2 1 0
    alter vt$bit dc = supply * (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
  end
  op
  let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
  set last = $curplot
  setplot const
  let sample_{$code}_mv = {$last}.diff * 1e3
  destroy $last
end
print sample_32_mv sample_96_mv

* LO FEEDTHROUGH
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = supply * (floor(calibrated_code/2^$bit) - 2*floor(calibrated_code/2^($bit+1)))
end
tran 0.5p 130n 0 5p
wrdata feedthrough.txt v(rfp) v(rfn)
.endc
.end
