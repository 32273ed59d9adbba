Sirmix block run: output pair transfer curve
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@/out_pair.sp

* OUTPUT PAIR, TANK AND DRIVER LOAD
XOUT 0 qp qn vb7 gp gn rfp rfn out_pair
XBIAS vdd 0 iref vb7 ibs ibu bias
VDD vdd 0 {vdd}
@DRIVE IREF RREF CLP CLN@

* NET CAPACITANCE
@LOADS GP GN RFP RFN@

* The tank's drain ends are sensed by zero-volt sources so that the drain currents can be read.
XTANK vdd 0 tp tn tank
VSP tp rfp dc 0
VSN tn rfn dc 0
RQA qp 0 50
RQB qn 0 50

* GATE DIFFERENCE ABOUT VB7
VDIF da db dc 0
RDA da gp 50
RDB db gn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let bias_vb7 = v(vb7)
print bias_vb7

* TRANSFER CURVE
* Narrow for the same reason as the IF stage's sweep.
dc vdif -0.2 0.2 0.002
wrdata output_pair_dc.txt v(gp) v(gn) i(vsp) i(vsn)
.endc
.end
