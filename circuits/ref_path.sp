.subckt ref_path ref_in div8 refb ref_sync ckr vdd vss

* pad and receiver
cpad ref_in vss 0.5p $ pad and esd estimate
xrx1 rx_1 ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ the pad edge is 50 ps, so size sets only the next edge
xrx2 rx_1 ref_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half the pmos, threshold near vdd/2
xrx3 refb rx_1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ 20 fF of tdc mux and wire plus the sampling flop
xrx4 refb rx_1 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ half the pmos
cwire_refb refb vss 5f $ wire to the sampling flop

* sampling clock, rising at the falling edge of div8
xck1 clk_p div8 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ three flops and the local inverse, 3 fF on div8
xck2 clk_p div8 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half the pmos
xck3 clk_b clk_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ local inverse for the transmission gates
xck4 clk_b clk_p vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ half the pmos

* sampling flop, reference on div8
xf1_1 refb clk_b f1_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ master pass gate
xf1_2 refb clk_p f1_m vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ master pass gate
xf1_3 f1_mb f1_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ master inverter
xf1_4 f1_mb f1_m vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ half the pmos
xf1_5 f1_fa f1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak keeper, pass gate wins
xf1_6 f1_m clk_b f1_fa vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ keeper on while clk_p is high
xf1_7 f1_m clk_p f1_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ keeper on while clk_p is high
xf1_8 f1_fb f1_mb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak keeper
xf1_9 f1_mb clk_p f1_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ slave pass gate
xf1_10 f1_mb clk_b f1_s vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ slave pass gate
xf1_11 sampled f1_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ slave inverter, drives the next stage
xf1_12 sampled f1_s vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ half the pmos
xf1_13 f1_ga sampled vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak keeper
xf1_14 f1_s clk_p f1_ga vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ keeper on while clk_p is low
xf1_15 f1_s clk_b f1_gb vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ keeper on while clk_p is low
xf1_16 f1_gb sampled vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak keeper

* second flop, ref_sync
xf2_1 sampled clk_b f2_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as xf1_1
xf2_2 sampled clk_p f2_m vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as xf1_2
xf2_3 f2_mb f2_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ as xf1_3
xf2_4 f2_mb f2_m vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ as xf1_4
xf2_5 f2_fa f2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_5
xf2_6 f2_m clk_b f2_fa vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_6
xf2_7 f2_m clk_p f2_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_7
xf2_8 f2_fb f2_mb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_8
xf2_9 f2_mb clk_p f2_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as xf1_9
xf2_10 f2_mb clk_b f2_s vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as xf1_10
xf2_11 synced f2_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ as xf1_11
xf2_12 synced f2_s vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ as xf1_12
xf2_13 f2_ga synced vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_13
xf2_14 f2_s clk_p f2_ga vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_14
xf2_15 f2_s clk_b f2_gb vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_15
xf2_16 f2_gb synced vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_16
xsy1 synced_b synced vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ output buffer to the logic
xsy2 synced_b synced vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ half the pmos
xsy3 ref_sync synced_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u $ a few gates and 10 fF of wire
xsy4 ref_sync synced_b vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ half the pmos

* third flop and the ckr driver
xf3_1 synced clk_b f3_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as xf1_1
xf3_2 synced clk_p f3_m vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as xf1_2
xf3_3 f3_mb f3_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ as xf1_3
xf3_4 f3_mb f3_m vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ as xf1_4
xf3_5 f3_fa f3_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_5
xf3_6 f3_m clk_b f3_fa vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_6
xf3_7 f3_m clk_p f3_fb vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_7
xf3_8 f3_fb f3_mb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_8
xf3_9 f3_mb clk_p f3_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as xf1_9
xf3_10 f3_mb clk_b f3_s vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as xf1_10
xf3_11 clocked f3_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ as xf1_11
xf3_12 clocked f3_s vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ as xf1_12
xf3_13 f3_ga clocked vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_13
xf3_14 f3_s clk_p f3_ga vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_14
xf3_15 f3_s clk_b f3_gb vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_15
xf3_16 f3_gb clocked vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as xf1_16
xcr1 clocked_b clocked vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u $ fan-out of 3 from the flop
xcr2 clocked_b clocked vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ half the pmos
xcr3 ckr clocked_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ 100 fF of clock tree in about 50 ps
xcr4 ckr clocked_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half the pmos

.ends ref_path
