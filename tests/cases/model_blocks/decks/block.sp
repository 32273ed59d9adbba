Block run with every kind of placeholder
.include @HEADER@
.param if_hz=@IF_HZ@
@LOADS IFP RFP@
.control
ac lin 1 @IF_HZ@ @IF_HZ@
print @m.xq.m1[gm]
.endc
.end
