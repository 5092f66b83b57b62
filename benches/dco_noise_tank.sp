dco tank without its core, for the noise of its losses
.include corner.sp
.include cells.sp
.include levels.sp
.include start.sp
.include dco_at_code.sp

* a differential probe across the tank, so the input-referred noise is the tank's own noise current
iin outn outp dc 0 ac 1

* noise runs on the default solver, since KLU breaks .noise
.control
noise v(outp,outn) iin lin 1 $f0 $f0 1
setplot noise1
set filetype=ascii
write tank_noise.raw
rusage everything
.endc
.end
