VIF ifa ifb dc 0 sin(0 89.4m 10meg)
.include part.sp
CLP rfp 0 150f
