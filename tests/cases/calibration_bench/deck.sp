Test deck: a calibration bench in small
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.param mixing=1
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_cosim.vvp"]
.include fragment.sp
.end
