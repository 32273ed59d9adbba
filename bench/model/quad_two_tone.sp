Sirmix block run: quad and output pair, two tones from the IF stage source
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@/lo_bias.sp
.include @CIRCUIT@/quad.sp
.include @CIRCUIT@/out_pair.sp

* IF STAGE AS A THEVENIN SOURCE
* The values are written into the lines, since a .param value can come out one rounding step away.
VTHP tha thc dc @IF_LEVEL@ sin(@IF_LEVEL@ @TONE_PEAK@ @LOW_HZ@ 0 0 0)
VTHP2 thc 0 dc 0 sin(0 @TONE_PEAK@ @HIGH_HZ@ 0 0 0)
VTHN thb thd dc @IF_LEVEL@ sin(@IF_LEVEL@ @TONE_PEAK@ @LOW_HZ@ 0 0 180)
VTHN2 thd 0 dc 0 sin(0 @TONE_PEAK@ @HIGH_HZ@ 0 0 180)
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

* At reltol=1e-4 the third-order lines did not follow the cube of the drive.
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn)

* TWO TONES
* The bias nodes drift for several hundred nanoseconds after the LO starts, and the drift leaks into the third-order
* lines, so the window opens at 550 ns. It is 500 ns long and holds whole cycles of every tone and product.
tran 0.5p 1050n 0 5p
wrdata quad_two_tone.txt v(rfp) v(rfn)
.endc
.end
