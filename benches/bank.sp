band bank admittance at 4 GHz
.include corner.sp
.include cells.sp
.include code.sp

xbank outp outn band4 band3 band2 band1 band0 supply 0 band_bank
vsupply supply 0 {vdd}
vband4 band4 0 {bit4*vdd}
vband3 band3 0 {bit3*vdd}
vband2 band2 0 {bit2*vdd}
vband1 band1 0 {bit1*vdd}
vband0 band0 0 {bit0*vdd}

* 1 V differential about half the supply, a level that does not matter since the MIM plates are linear
vcm cm 0 {vdd/2}
vp outp cm dc 0 ac 0.5
vn outn cm dc 0 ac 0.5 180

.control
ac lin 1 4g 4g
let y = (i(vn) - i(vp)) / 2
let g_diff = real(y)
let b_diff = imag(y)
print g_diff
print b_diff
rusage everything
.endc
.end
