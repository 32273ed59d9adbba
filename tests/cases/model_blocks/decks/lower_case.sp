Block run with a placeholder in lower case
.include @HEADER@
.param if_hz=@if_hz@
.end
