* beta-multiplier bias with start-up, tail replica and power-on flag
.subckt bias vb_tail iref por vdd vss

* beta multiplier
* Both mirrors are cascoded, so the current stops following the supply once the devices leave their
* headroom limit. Without them it rose 4% for each 100 mV, and at 1.26 V its last 10% came 0.25 V
* after the multiplier had settled.
xm_diode vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u ; near weak inversion, so vbn stays low
xm_wide wd vbn src vss sg13_lv_nmos w=64u l=2u ng=16 as=18.56p ad=18.56p ps=137.28u pd=137.28u ; four units, k = 4
xm_casc vbp vcas wd vss sg13_lv_nmos w=64u l=0.5u ng=16 as=18.56p ad=18.56p ps=137.28u pd=137.28u ; holds xm_wide at 0.1 to 0.2 V
xr_beta src vss vss rppd w=1u l=10u ; 28 uA at tt
xm_top vbp vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=6.96p ad=6.96p ps=51.48u pd=51.48u ; 0.6 V vsg at 51 uA, ss and 125 C, 1 um keeps vbp fast
xm_return rd vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=6.96p ad=6.96p ps=51.48u pd=51.48u ; matches xm_top
xm_return_casc vbn pcas rd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=6.96p ad=6.96p ps=51.48u pd=51.48u ; holds xm_return at 0.3 to 0.5 V, near xm_top's vsd

* cascode gates
xm_cas_feed vcas vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; a quarter of the bias current
xr_cas_shift vcas cas_gate vss rppd w=0.5u l=10u ; 5.2 k
xm_cas_bias cas_gate cas_gate cas_src vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; eight times the density of xm_casc
xr_cas_src cas_src vss vss rppd w=1u l=40u ; four times xr_beta, a copy of src
xm_pcas_diode pcas pcas vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 12 times the density of the pmos cascodes
xm_pcas_sink pcas vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=17.16u pd=17.16u ; half the bias current, so pcas settles with vbp

* start-up
xm_pullup kick vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; under 1 uA always on
xm_sense kick vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; an eighth of the bias current outruns the pull-up
xm_kick vbp kick vbn vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; off once vbn is up
xm_kick_cas vbp kick vcas vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; lifts the cascode gate, which the supply ramp pulls low

* iref, a sourced current from the pmos mirror
xm_iref ird vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=6.96p ad=6.96p ps=51.48u pd=51.48u ; matches xm_top
xm_iref_casc iref pcas ird vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=6.96p ad=6.96p ps=51.48u pd=51.48u ; matches xm_return_casc
c_iref_wire iref vss 10f

* tail replica
xm_rep_tail rct vb_tail vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; one tail finger, 1/48 of the split tail
xm_rep_pair rct rct vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; two pair fingers, 1/48 of both sides
xm_copy pmir rct vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 as=2.784p ad=2.784p ps=21.52u pd=21.52u ; the replica current at pair length, 2.4 um fingers trimmed for narrow-width loss; 4x gm settles vb_tail in 40 ns, not 150
xm_mirror pmir pmir vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=9.28p ad=9.28p ps=66.32u pd=66.32u ; 104 uA, 2 um for flicker
xm_compare vb_tail pmir vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=9.28p ad=9.28p ps=66.32u pd=66.32u ; matches xm_mirror
xm_sink vb_tail vbn vss vss sg13_lv_nmos w=64u l=2u ng=16 as=18.56p ad=18.56p ps=137.28u pd=137.28u ; four diode units, 109 uA
xc_tail vb_tail vss cap_cmim w=30u l=30u ; loop pole and tank feedthrough
c_tail_wire vb_tail vss 30f

* supply level
* ok rises once the supply drives more current through one pmos threshold, one nmos threshold and
* xr_sense than a sixteenth of the bias current, at 0.74 to 1.00 V of a 1 ms ramp across corners
xm_sense_top sense sense vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one pmos threshold
xr_sense sense sense_low vss rppd w=0.5u l=40u ; 21 k, same film as xr_beta
xm_sense_bottom sense_low sense_low vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one nmos threshold
xm_ok_up ok sense vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u ; 2.5 times the sense current
xm_ok_down ok vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; a sixteenth of the bias current
xm_okb_p okb ok vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; inverter
xm_okb_n okb ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; inverter

* cascode headroom
* room rises once xm_casc has 0.07 V (-40 C) to 0.14 V (125 C) across it. Past that the multiplier has
* left its headroom limit and its current is within 3% of its final value at every corner.
xm_room room wd vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; twice the current density of xm_top
xm_room_sink room vbn vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; an eighth of the bias current
xm_roomb_p roomb room vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; inverter
xm_roomb_n roomb room vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; inverter

* delay
* det charges only while ok, room and the core current all hold. A grounded-gate pmos charges it, so the
* delay stays within 2 to 4 us whatever the bias current.
xm_charge charge vss vdd vdd sg13_lv_pmos w=0.5u l=100u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 0.09 to 0.24 uA across corners at full supply
xm_switch det okb charge vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; charges det once ok is high
xm_reset det okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; empties det while ok is low
xm_clear det kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; empties det while the core has no current
xm_hold det roomb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; empties det while the cascode has no room
xc_delay det vss cap_cmim w=16u l=16u ; 384 fF, 3.2 us to the schmitt threshold at tt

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
