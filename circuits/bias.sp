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
* det rises only when the replica carries most of its target, so por also waits for
* the supply to cover the tail stack
xm_flag_up det pmir vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; a sixteenth of the replica loop's mirror, 6.5 uA
xm_flag_down det vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; half of a quarter sink copy, 3.2 uA
xr_flag det vss vss rhigh w=0.5u l=100u ; 300 k, holds det low with no bias current
xc_detect det vss cap_cmim w=6u l=6u ; filters supply steps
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
