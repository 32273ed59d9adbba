Block run with a placeholder that is not closed
.include @HEADER@
.param if_hz=@IF_HZ
.end
