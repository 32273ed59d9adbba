.param decision_noise=80u
.param noise_start={(floor(release*clock_hz) + 61)/clock_hz}

* CALIBRATION PINS
* CAL_SEL and CAL_START rise with the supply, so the reset release finds a start already requested.
VSEL sel_drive 0 pwl(0 0 {tramp} {vdd})
VSTART start_drive 0 pwl(0 0 {tramp} {vdd})
VRSTN rstn_drive 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
VCLK clk_drive 0 pulse(0 {vdd} 0 1n 1n {0.5/clock_hz - 1n} {1/clock_hz})
RSEL sel_drive cal_sel 100
RSTART start_drive cal_start 100
RRSTN rstn_drive cal_rstn 100
RCLK clk_drive cal_clk 100

* DECISION NOISE
* The IF stage and comparator noise at each decision, referred to the IF pins. A new draw is held from each rising
* clock edge, with the code step, so every strobe half a clock later sees one independent sample. It starts with the
* first search, since nothing is decided in the hold-off. The seed is the run's own.
VNOISE ifc ifb dc 0 trrandom(2 {1/clock_hz} {noise_start} {decision_noise} 0)

* LOGIC
* The logic's outputs leave through the kit's inverters on the IP's own supply, so no pin swings past VDD while it
* ramps, and the wrapper hands them over inverted. Its inputs are a gate load each. Every bridge has its own edge
* and delay.
CCLK cal_clk 0 5f
CRSTN cal_rstn 0 5f
CSTART cal_start 0 5f
CCMP cmp 0 5f
ALOGIN [cal_clk cal_rstn cal_start cmp] [d_clk d_rstn d_start d_cmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

ALOGIC [d_clk d_rstn d_start d_cmp] [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_ck d_swap d_done d_oor] cal_sar
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_cosim.vvp"]

ALOGOUT [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_ck d_swap d_done d_oor]
+ [q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0 q_en q_ck q_swap q_done q_oor] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
XBC6 cc6 q_code6 vdd 0 sg13g2_inv_1
XBC5 cc5 q_code5 vdd 0 sg13g2_inv_1
XBC4 cc4 q_code4 vdd 0 sg13g2_inv_1
XBC3 cc3 q_code3 vdd 0 sg13g2_inv_1
XBC2 cc2 q_code2 vdd 0 sg13g2_inv_1
XBC1 cc1 q_code1 vdd 0 sg13g2_inv_1
XBC0 cc0 q_code0 vdd 0 sg13g2_inv_1
XBEN cmp_en q_en vdd 0 sg13g2_inv_1
XBCK cmp_ck q_ck vdd 0 sg13g2_inv_1
XBSWAP swap q_swap vdd 0 sg13g2_inv_1
XBDONE cal_done q_done vdd 0 sg13g2_inv_1
XBOOR cal_oor q_oor vdd 0 sg13g2_inv_1
CDONE cal_done 0 50f
COOR cal_oor 0 50f
