Sirmix mixer bench: conversion gain at 7 and 5 dBm LO, supply power and device peaks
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
set wr_singlescale
set wr_vecnames
save v(vdd) v(rfp) v(rfn) v(ifp) v(ifn) v(iref) i(vdd) v(xdut.xtop.xcore.lgp) v(xdut.xtop.xcore.lgn) v(xdut.xtop.xcore.qp) v(xdut.xtop.xcore.qn) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn) v(xdut.xtop.xcore.gp) v(xdut.xtop.xcore.gn)

* 7 DBM
tran 0.5p 130n 0 5p
wrdata lo7.txt v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xtop.xcore.gp) v(xdut.xtop.xcore.gn) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)
meas tran supply_a avg i(vdd) from=30n to=130n
meas tran iref_v avg v(iref) from=30n to=130n
let power_mw = (-supply_a * v(vdd)[0] + iref_v * 20e-6) * 1e3
print power_mw

* DEVICE PEAKS
meas tran drain_p max v(rfp) from=30n to=130n
meas tran drain_n max v(rfn) from=30n to=130n
let vgd_p = v(rfp) - v(xdut.xtop.xcore.gp)
let vgd_n = v(rfn) - v(xdut.xtop.xcore.gn)
meas tran vgd_pmax max vgd_p from=30n to=130n
meas tran vgd_nmax max vgd_n from=30n to=130n
let drain_peak_v = max(drain_p, drain_n)
let vgd_peak_v = max(vgd_pmax, vgd_nmax)
print drain_peak_v vgd_peak_v

* SWITCH GATE PEAKS
* The largest gate-to-source voltage is the gate against the lower of its two channel ends, so each gate is taken against all four quad nodes.
let lgp = v(xdut.xtop.xcore.lgp)
let lgn = v(xdut.xtop.xcore.lgn)
let qp = v(xdut.xtop.xcore.qp)
let qn = v(xdut.xtop.xcore.qn)
let ip = v(xdut.xtop.if_outp)
let in = v(xdut.xtop.if_outn)
let switch_vgs_peak_v = 0
foreach gate lgp lgn
  foreach end qp qn ip in
    let across = $gate - $end
    meas tran vgs max across from=30n to=130n
    let switch_vgs_peak_v = max(switch_vgs_peak_v, vgs)
  end
end
print switch_vgs_peak_v

* 5 DBM
* 1.59 V peak differential open-circuit
alter @vlop[sin] = [ 0 0.795 2.39g 0 0 0 ]
alter @vlon[sin] = [ 0 0.795 2.39g 0 0 180 ]
tran 0.5p 130n 0 5p
wrdata lo5.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
