* beta-multiplier bias with start-up, tail replica and power-on flag
.subckt bias vb_tail iref por vdd vss

* beta multiplier
xm_diode vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit, 2 um for flicker
xm_wide vbp vbn src vss sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; four units, k = 4
xr_beta src vss vss rppd w=1u l=19u ; sets 26 uA with k = 4
xm_top vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; 26 uA in moderate inversion
xm_return vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; matches xm_top

* start-up
xm_pullup kick vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; under 1 uA always on
xm_sense kick vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 13 uA outruns the pull-up
xm_kick vbp kick vbn vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; off once vbn is up

* iref, a sourced current from the pmos mirror
xm_iref iref vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; sources 26 uA
c_iref_wire iref vss 10f

* tail replica
xm_rep_tail rct vb_tail vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; one tail finger, 1/48 of the split tail
xm_rep_pair rct rct vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; two pair fingers, 1/48 of both sides
xm_copy pmir rct vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 as=2.784p ad=2.784p ps=21.52u pd=21.52u ; the replica current at pair length, 2.4 um fingers trimmed for narrow-width loss; 4x gm settles vb_tail in 40 ns, not 150
xm_mirror pmir pmir vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=9.28p ad=9.28p ps=66.32u pd=66.32u ; 104 uA, 2 um for flicker
xm_compare vb_tail pmir vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=9.28p ad=9.28p ps=66.32u pd=66.32u ; matches xm_mirror
xm_sink vb_tail vbn vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; four beta units, 104 uA
xc_tail vb_tail vss cap_cmim w=30u l=30u ; loop pole and tank feedthrough
c_tail_wire vb_tail vss 30f

* power-on flag
* ok rises once the supply drives more current through one pmos threshold, one nmos threshold and
* xr_sense than an eighth of the bias current, at 0.58 to 0.99 V of a 10 us ramp across corners
xm_sense_top sense sense vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one pmos threshold, 3 uA at tt
xr_sense sense sense_low vss rppd w=0.5u l=40u ; 21 k, same film as xr_beta
xm_sense_bottom sense_low sense_low vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one nmos threshold
xm_ok_up ok sense vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u ; 2.5 times the sense current, since at twice it ok stalls at 0.52 V at ss, 125 C and bcs resistors
xm_ok_down ok vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; an eighth of the bias current, 3.3 uA
xm_okb_p okb ok vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; inverter
xm_okb_n okb ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; inverter

* delay
* The bias current follows the supply up to the end of the ramp at ff and 125 C, and there ok trips
* earliest, so det is charged by a grounded-gate pmos rather than a copy of the bias current. Its
* current goes with (vdd - Vtp)^2 and the hole mobility, so it is small low in the ramp and at 125 C,
* which stretches the delay where ok trips early and keeps it within 1.4 to 3.3 us from a settled supply.
xm_charge charge vss vdd vdd sg13_lv_pmos w=0.5u l=100u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 0.09 to 0.24 uA across corners at full supply
xm_switch det okb charge vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; charges det once ok is high
xm_reset det okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; empties det while ok is low
xm_clear det kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; empties det while the core has no current
xc_delay det vss cap_cmim w=16u l=16u ; 384 fF, 2.0 us to the schmitt threshold at tt

* schmitt trigger and driver
xm_schmitt_p1 px det vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; schmitt stack
xm_schmitt_p2 flag det px vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; schmitt stack
xm_schmitt_p3 px flag vss vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; hysteresis
xm_schmitt_n1 flag det nx vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; schmitt stack
xm_schmitt_n2 nx det vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; schmitt stack
xm_schmitt_n3 nx flag vdd vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; hysteresis
xm_buffer_p flagb flag vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; edge sharpener
xm_buffer_n flagb flag vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; edge sharpener
xm_drive_p por flagb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; drives the out_gate resets
xm_drive_n por flagb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives the out_gate resets
c_por_wire por vss 20f

.ends bias
