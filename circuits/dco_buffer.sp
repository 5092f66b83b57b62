* tank to rail-to-rail clock buffer, ac-coupled and self-biased
* The second stage is ac-coupled and self-biased too. A dc-coupled second stage sees the first
* stage's mean output away from its own switching point under a large signal and sticks at the
* slow corners, where the self-biased inverters sit near threshold.
.subckt dco_buffer outp outn clk clkb vdd vss

* clk from outn, three inversions
xc_in_n outn in_n cap_cmim w=9u l=9u ; 120 fF, keeps 80% of the tank swing on the larger gate, about 20 fF on the tank
xr_in_n first_n in_n vss rppd w=0.5u l=96u ; 50 k self-bias, corner near 100 MHz
xm_first_n_n first_n in_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 2 um gave no gain at 4 GHz at slow and -40 C
xm_first_n_p first_n in_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; switching point near mid-rail
xc_mid_n first_n mid_in_n cap_cmim w=7u l=7u ; 72 fF, 24 fF lost half the swing to the next gate
xr_mid_n second_n mid_in_n vss rppd w=0.5u l=96u ; 50 k self-bias
xm_second_n_n second_n mid_in_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a larger stage here loads the first
xm_second_n_p second_n mid_in_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; taper of 2
xm_drive_n_n clk second_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; 10 fF and wire in 15 ps
xm_drive_n_p clk second_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; 10 fF and wire in 15 ps

* clkb from outp, three inversions
xc_in_p outp in_p cap_cmim w=9u l=9u ; matches the clk side
xr_in_p first_p in_p vss rppd w=0.5u l=96u ; matches the clk side
xm_first_p_n first_p in_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; matches the clk side
xm_first_p_p first_p in_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; matches the clk side
xc_mid_p first_p mid_in_p cap_cmim w=7u l=7u ; matches the clk side
xr_mid_p second_p mid_in_p vss rppd w=0.5u l=96u ; matches the clk side
xm_second_p_n second_p mid_in_p vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the clk side
xm_second_p_p second_p mid_in_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matches the clk side
xm_drive_p_n clkb second_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matches the clk side
xm_drive_p_p clkb second_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; matches the clk side

.ends dco_buffer
