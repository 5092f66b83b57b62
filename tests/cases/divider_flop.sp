.subckt other a b vdd vss
xr1_1 r1_a a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends other

.subckt divider clk clkb div8 div32 divr divr2 vdd vss
xr2_7 r2 r2_y vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ not part of the flop
xr1_1 r1_a r2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ input pair
xr1_2 r1_x clk_late r1_a vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xr1_3 r1_x r2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr1_4 r1_y clk_late vdd vdd sg13_lv_pmos
+ w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xr1_5 r1_y r1_x r1_b vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xr1_6 r1_b clk_late vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xr1_7 r1 r1_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xr1_8 r1 clk_late r1_c vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xr1_9 r1_c r1_y vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xnext_p next_b r1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xnext_n next_b r1 vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u
xr0_7 r0 r0_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
cw_r1 r1 vss 1f
.ends divider
