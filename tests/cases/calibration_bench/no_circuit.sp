Test deck: a bench without the whole circuit
.param vdd=1.2
.param code=64
.end
