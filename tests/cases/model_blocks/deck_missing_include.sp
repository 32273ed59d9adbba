VIF ifa ifb dc 0
.include absent.sp
