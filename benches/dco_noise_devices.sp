dco noise devices as lone copies at the bias points of a cycle
.include corner.sp
.include points.sp

* noise runs on the default solver, since KLU breaks .noise
.include runs.sp
.end
