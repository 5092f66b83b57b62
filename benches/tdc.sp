tdc transfer, calibration and capture
.include corner.sp
.include cells.sp

vsupply vdd 0 {vdd}

* reference and stop edges of every conversion
.include edges.sp

* Each clock pin is driven by a copy of the stage that drives it in the chip, so that its edges
* follow the corner. The copies sit on their own supply, which keeps idd the TDC's own current.
vdrive vdd_drive 0 {vdd}

* receiver and output inverter of ref_path, from the pad
xrx1 rx_1 ref_in vdd_drive vdd_drive sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrx2 rx_1 ref_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrx3 refb rx_1 vdd_drive vdd_drive sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xrx4 refb rx_1 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
cwire_refb_path refb 0 5f
cwire_refb refb 0 10f

* master of the ref_path sampling flop on refb
* Its clocks are held as just after a rising div8 edge, pass gates on, since the reference edges
* lie on rising div8 edges at lock.
xf1_1 refb vdd_drive f1_m 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xf1_2 refb 0 f1_m vdd_drive sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xf1_3 f1_mb f1_m vdd_drive vdd_drive sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xf1_4 f1_mb f1_m 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xf1_5 f1_fa f1_mb vdd_drive vdd_drive sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xf1_6 f1_m vdd_drive f1_fa vdd_drive sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xf1_7 f1_m 0 f1_fb 0 sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xf1_8 f1_fb f1_mb 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* divr output stages of divider, from the retiming flop
xdivr_1_p divr_b r1 vdd_drive vdd_drive sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xdivr_1_n divr_b r1 0 0 sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u
xdivr_2_p divr divr_b vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdivr_2_n divr divr_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_divr_b divr_b 0 0.5f
cwire_divr divr 0 5f

* divr2 output stages of divider
xdivr2_1_p divr2_b r0 vdd_drive vdd_drive sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xdivr2_1_n divr2_b r0 0 0 sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u
xdivr2_2_p divr2 divr2_b vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdivr2_2_n divr2 divr2_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_divr2_b divr2_b 0 0.5f
cwire_divr2 divr2 0 5f

* calibration selects of every conversion
.include selects.sp
rcal1 cal1_source cal1 1k
rcal0 cal0_source cal0 1k

xtdc refb divr divr2 cal1 cal0 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30
+ q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15
+ q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vdd 0 tdc
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
cq16 q16 0 5f
cq17 q17 0 5f
cq18 q18 0 5f
cq19 q19 0 5f
cq20 q20 0 5f
cq21 q21 0 5f
cq22 q22 0 5f
cq23 q23 0 5f
cq24 q24 0 5f
cq25 q25 0 5f
cq26 q26 0 5f
cq27 q27 0 5f
cq28 q28 0 5f
cq29 q29 0 5f
cq30 q30 0 5f
cq31 q31 0 5f
cq32 q32 0 5f
cq33 q33 0 5f
cq34 q34 0 5f
cq35 q35 0 5f
cq36 q36 0 5f
cq37 q37 0 5f
cq38 q38 0 5f
cq39 q39 0 5f

.save v(refb) v(divr) v(divr2) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25)
+ v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) i(vsupply)

* At the default trtol of 7 the time step lets each vernier edge wander by up to 20 ps, more than a step.
* rshunt: at ss, 1.14 V and -40 C the operating point found no solution (nan at every node, through
* gmin and source stepping); with 1 Tohm from each node to ground it solves. At 1.2 V that is 1.2 pA,
* under 1e-20 C over a conversion on a node of femtofarads.
.options method=trap trtol=1 klu rshunt=1e12
.control
tran 100p $stop
meas tran idd avg i(vsupply) from=$idd_from to=$stop
let half = v(vdd) / 2
let code = (v(q0) gt half) + (v(q1) gt half) + (v(q2) gt half) + (v(q3) gt half) + (v(q4) gt half) + (v(q5) gt half) + (v(q6) gt half) + (v(q7) gt half) + (v(q8) gt half) + (v(q9) gt half) + (v(q10) gt half) + (v(q11) gt half) + (v(q12) gt half) + (v(q13) gt half) + (v(q14) gt half) + (v(q15) gt half) + (v(q16) gt half) + (v(q17) gt half) + (v(q18) gt half) + (v(q19) gt half) + (v(q20) gt half) + (v(q21) gt half) + (v(q22) gt half) + (v(q23) gt half) + (v(q24) gt half) + (v(q25) gt half) + (v(q26) gt half) + (v(q27) gt half) + (v(q28) gt half) + (v(q29) gt half) + (v(q30) gt half) + (v(q31) gt half) + (v(q32) gt half) + (v(q33) gt half) + (v(q34) gt half) + (v(q35) gt half) + (v(q36) gt half) + (v(q37) gt half) + (v(q38) gt half) + (v(q39) gt half)
let midway = (abs(v(q0) - half) lt 0.6 * half) + (abs(v(q1) - half) lt 0.6 * half) + (abs(v(q2) - half) lt 0.6 * half) + (abs(v(q3) - half) lt 0.6 * half) + (abs(v(q4) - half) lt 0.6 * half) + (abs(v(q5) - half) lt 0.6 * half) + (abs(v(q6) - half) lt 0.6 * half) + (abs(v(q7) - half) lt 0.6 * half) + (abs(v(q8) - half) lt 0.6 * half) + (abs(v(q9) - half) lt 0.6 * half) + (abs(v(q10) - half) lt 0.6 * half) + (abs(v(q11) - half) lt 0.6 * half) + (abs(v(q12) - half) lt 0.6 * half) + (abs(v(q13) - half) lt 0.6 * half) + (abs(v(q14) - half) lt 0.6 * half) + (abs(v(q15) - half) lt 0.6 * half) + (abs(v(q16) - half) lt 0.6 * half) + (abs(v(q17) - half) lt 0.6 * half) + (abs(v(q18) - half) lt 0.6 * half) + (abs(v(q19) - half) lt 0.6 * half) + (abs(v(q20) - half) lt 0.6 * half) + (abs(v(q21) - half) lt 0.6 * half) + (abs(v(q22) - half) lt 0.6 * half) + (abs(v(q23) - half) lt 0.6 * half) + (abs(v(q24) - half) lt 0.6 * half) + (abs(v(q25) - half) lt 0.6 * half) + (abs(v(q26) - half) lt 0.6 * half) + (abs(v(q27) - half) lt 0.6 * half) + (abs(v(q28) - half) lt 0.6 * half) + (abs(v(q29) - half) lt 0.6 * half) + (abs(v(q30) - half) lt 0.6 * half) + (abs(v(q31) - half) lt 0.6 * half) + (abs(v(q32) - half) lt 0.6 * half) + (abs(v(q33) - half) lt 0.6 * half) + (abs(v(q34) - half) lt 0.6 * half) + (abs(v(q35) - half) lt 0.6 * half) + (abs(v(q36) - half) lt 0.6 * half) + (abs(v(q37) - half) lt 0.6 * half) + (abs(v(q38) - half) lt 0.6 * half) + (abs(v(q39) - half) lt 0.6 * half)
wrdata tdc.txt v(refb) v(divr) v(divr2) code midway
rusage everything
.endc
.end
