VT6 tb6 0 {vdd*floor(code/64)}
VT5 tb5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VT4 tb4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 tb3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 tb2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 tb1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 tb0 0 {vdd*(code-2*floor(code/2))}
RT6 tb6 tr6 1k
RT5 tb5 tr5 1k
RT4 tb4 tr4 1k
RT3 tb3 tr3 1k
RT2 tb2 tr2 1k
RT1 tb1 tr1 1k
RT0 tb0 tr0 1k
