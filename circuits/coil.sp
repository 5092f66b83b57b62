* centre-tapped 1.0 nH tank coil, pi model
.subckt coil outp outn ct

* windings, loss set for coil_q at 4 GHz
l_plus outp wind_plus 0.5n
r_plus wind_plus ct {2*3.14159265*4e9*0.5e-9/coil_q}
l_minus outn wind_minus 0.5n
r_minus wind_minus ct {2*3.14159265*4e9*0.5e-9/coil_q}

* interwinding, underpass and tank leads
c_across outp outn 8f

* oxide and substrate, both ends
* the substrate returns to the global ground because the coil has no ground port
c_oxide_plus outp sub_plus 40f
r_sub_plus sub_plus 0 400
c_sub_plus sub_plus 0 20f
c_oxide_minus outn sub_minus 40f
r_sub_minus sub_minus 0 400
c_sub_minus sub_minus 0 20f

.ends coil
