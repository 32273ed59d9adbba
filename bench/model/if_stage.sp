Sirmix block run: IF stage with the quad gates at VSS
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@/if_stage.sp
.include @CIRCUIT@/quad.sp

* IF STAGE WITH THE QUAD OFF
XIF vdd 0 ifp ifn ifp ifn if_outp if_outn if_stage
XQ 0 if_outp if_outn 0 0 qp qn quad
XDAC vdd 0 if_outp if_outn ibu tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 trim_dac
XCMP vdd 0 if_outp if_outn cmp_en cmp_ck swap cmp comparator
XBIAS vdd 0 iref vb7 ibs ibu bias
VDD vdd 0 {vdd}
@DRIVE IREF RREF@
.param code=64
.include @BENCH@/trim_word.sp
.include @BENCH@/cal_idle.sp

* NET CAPACITANCE
@LOADS IFP IFN IF_OUTP IF_OUTN@

* IF SOURCE AND OUTPUT PROBE
VIF ifa ifb dc 0 ac 1
@DRIVE RIFA RIFB@
IOUT if_outn if_outp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = (v(if_outp) + v(if_outn)) / 2
print level

* GAIN AND INPUT RESISTANCE
ac lin 1 @IF_HZ@ @IF_HZ@
let pins = v(ifp) - v(ifn)
let a1 = mag(v(if_outp) - v(if_outn)) / mag(pins)
let zin = real(pins / (-i(vif)))
let pin_share = mag(pins) / mag(v(ifa) - v(ifb))
print a1 zin pin_share

* OUTPUT RESISTANCE
alter vif acmag = 0
alter iout acmag = 1
ac lin 1 @IF_HZ@ @IF_HZ@
let rout = real(v(if_outp) - v(if_outn))
print rout

* TRANSFER CURVE
* The sweep stays narrow, so that the fitted cubic is the small-signal term and not a best fit to hard clipping.
dc vif -0.12 0.12 0.001
wrdata if_stage_dc.txt v(ifp) v(ifn) v(if_outp) v(if_outn)
.endc
.end
