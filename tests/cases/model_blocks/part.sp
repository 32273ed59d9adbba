VT6 tb6 0 {vdd*floor(code/64)}
RT6 tb6 tr6 1k
