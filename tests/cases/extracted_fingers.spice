* a switch of four fingers, one of another width and a buffer, as an extraction lists them; the second
* finger has its drain and source swapped and the fourth is an end finger with a larger source
.subckt slice top bottom gate vdd vss
X0 sp gate sn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 sn gate sp vss sg13_lv_nmos ad=0.5p pd=3u as=0.38p ps=2.38u w=2u l=0.13u
X2 sp gate sn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X3 sp gate sn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.6p ps=3.2u w=2u l=0.13u
X7 sp gate sn vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u
X4 gate ctl vss vss sg13_lv_nmos w=1.5u l=0.13u
X5 gate ctl vdd vdd sg13_lv_pmos w=3u l=0.13u
X6 top sp cap_cmim l=5.35u w=5.35u
Cw0 sp sn 5.2e-15
.ends slice
