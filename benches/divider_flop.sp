retiming flop setup and hold
.include corner.sp
.include copies.sp

.option method=trap
.control
tran 0.5p $stop
wrdata out.txt $vectors
.endc
.end
