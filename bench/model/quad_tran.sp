Sirmix block run: quad between the IF stage source and the output pair
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@/lo_bias.sp
.include @CIRCUIT@/quad.sp
.include @CIRCUIT@/out_pair.sp

* IF STAGE AS A THEVENIN SOURCE
* The values are written into the lines, since a .param value can come out one rounding step away.
VTHP tha 0 dc @IF_LEVEL@ sin(@IF_LEVEL@ @IF_PEAK@ @IF_HZ@ 0 0 0)
VTHN thb 0 dc @IF_LEVEL@ sin(@IF_LEVEL@ @IF_PEAK@ @IF_HZ@ 0 0 180)
RTHP tha if_outp @HALF_ROUT@
RTHN thb if_outn @HALF_ROUT@

* LO BIAS, QUAD, OUTPUT PAIR AND TANK
XLO vdd 0 lop lon lgp lgn ibs lo_bias
XQ 0 if_outp if_outn lgp lgn qp qn quad
XOUT 0 qp qn vb7 gp gn rfp rfn out_pair
XBIAS vdd 0 iref vb7 ibs ibu bias
XTANK vdd 0 rfp rfn tank
VDD vdd 0 {vdd}
@DRIVE_PARAMS@
@DRIVE VLOP VLON RLOA RLOB IREF RREF CLP CLN@

* NET CAPACITANCE
@LOADS IF_OUTP IF_OUTN LOP LON LGP LGN QP QN GP GN RFP RFN@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gp) v(gn) v(rfp) v(rfn) v(if_outp) v(if_outn)
tran 0.5p 130n 0 5p
wrdata quad_tran.txt v(gp) v(gn) v(rfp) v(rfn) v(if_outp) v(if_outn)
.endc
.end
