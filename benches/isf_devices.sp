tail devices at the bias points of a dco cycle
.include corner.sp
.include points.sp
.control
op
print all
.endc
.end
