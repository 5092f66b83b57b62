ideal lc tank held by a saturating negative conductance
* 1 nH and 1.6 pF resonate at 3.98 GHz; -2/300 S saturating at 0.2 V against 300 ohm of loss settles
* near 0.5 V, and a conductance without memory leaves the tank's own isf, -sin(x) for V = V0 cos(x)
.include timing.sp
.include kicks.sp
l_tank outp outn 1n
c_tank outp outn 1.6p ic=0.5
r_tank outp outn 300
b_gain outp outn i=-2/300*0.2*tanh(v(outp,outn)/0.2)
v_ground outn 0 0
.options method=trap
.control
tran $step $stop 0 $step uic
wrdata out.txt v(outp) v(outn)
.endc
.end
