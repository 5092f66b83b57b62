* tank to rail-to-rail clock buffer, ac-coupled and self-biased
* The second stage is ac-coupled and self-biased too. A dc-coupled second stage sees the first
* stage's mean output away from its own switching point under a large signal and sticks at the
* slow corners, where the self-biased inverters sit near threshold.
.subckt dco_buffer outp outn clk clkb vdd vss

* clk from outn, three inversions
xc_in_n outn in_n cap_cmim w=5.2u l=5.2u ; 40 fF, about 7 fF on the tank in series with the gate
xr_in_n first_n in_n vss rppd w=0.5u l=96u ; 50 k self-bias, corner near 100 MHz
xm_first_n_n first_n in_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light on the tank
xm_first_n_p first_n in_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switching point near mid-rail
xc_mid_n first_n mid_in_n cap_cmim w=4u l=4u ; 24 fF, twice the next gate
xr_mid_n second_n mid_in_n vss rppd w=0.5u l=96u ; 50 k self-bias
xm_second_n_n second_n mid_in_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; taper of 2
xm_second_n_p second_n mid_in_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; taper of 2
xm_drive_n_n clk second_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; 10 fF and wire in 15 ps
xm_drive_n_p clk second_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; 10 fF and wire in 15 ps

* clkb from outp, three inversions
xc_in_p outp in_p cap_cmim w=5.2u l=5.2u ; matches the clk side
xr_in_p first_p in_p vss rppd w=0.5u l=96u ; matches the clk side
xm_first_p_n first_p in_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches the clk side
xm_first_p_p first_p in_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the clk side
xc_mid_p first_p mid_in_p cap_cmim w=4u l=4u ; matches the clk side
xr_mid_p second_p mid_in_p vss rppd w=0.5u l=96u ; matches the clk side
xm_second_p_n second_p mid_in_p vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the clk side
xm_second_p_p second_p mid_in_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matches the clk side
xm_drive_p_n clkb second_p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matches the clk side
xm_drive_p_p clkb second_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; matches the clk side

.ends dco_buffer
