* Every stage is a TSPC toggle with no reset. Each internal node is precharged or evaluated once in
* every cycle of its own clock, so any power-up state becomes a clean divide-by-2 after one cycle of
* that clock. div32 therefore divides by 32 from its first period at an arbitrary phase, the retiming
* flops hold valid data one div32 period later, and the loop acquires that phase like any other.

.subckt divider clk clkb div8 div32 divr divr2 vdd vss

* stage 1, clk to d2
xd2_1 d2_a d2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u $ twice the nmos, series pair sets d2_x rise
xd2_2 d2_x clk d2_a vdd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u $ matches xd2_1 in the stack
xd2_3 d2_x d2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ light, it loads d2
xd2_4 d2_y clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ precharges d2_y in half of 4.8 GHz at slow
xd2_5 d2_y d2_x d2_b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ d2_y falls in 50 ps at slow
xd2_6 d2_b clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ foot of the same stack
xd2_7 d2 d2_y vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ full swing on d2 at 5.4 GHz slow, 3 um left 0.9 V
xd2_8 d2 clk d2_c vss sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ series pair against 14 fF on d2
xd2_9 d2_c d2_y vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ matches xd2_8

* stage 2, d2 to d4
xd4_1 d4_a d4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ half of stage 1, runs at half the rate
xd4_2 d4_x d2 d4_a vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ matches xd4_1
xd4_3 d4_x d4 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ half of stage 1
xd4_4 d4_y d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ small clock gates keep d2 light
xd4_5 d4_y d4_x d4_b vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 2.6 GHz at slow is enough
xd4_6 d4_b d2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ small clock gates keep d2 light
xd4_7 d4 d4_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ drives stage 3 and the d4 retiming flop
xd4_8 d4 d2 d4_c vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ series pair against the same load
xd4_9 d4_c d4_y vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ matches xd4_8

* stage 3, d4 to d8
xd8_1 d8_a d8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ 1.2 GHz at most, near minimum
xd8_2 d8_x d4 d8_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ matches xd8_1
xd8_3 d8_x d8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ near minimum
xd8_4 d8_y d4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ near minimum
xd8_5 d8_y d8_x d8_b vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ series pair into xd8_7 gate
xd8_6 d8_b d4 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ matches xd8_5
xd8_7 d8 d8_y vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ drives stage 4, the d8 flop and the div8 buffer
xd8_8 d8 d4 d8_c vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ series pair against the same load
xd8_9 d8_c d8_y vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ matches xd8_8

* stage 4, d8 to d16
xd16_1 d16_a d16 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ 600 MHz at most, near minimum
xd16_2 d16_x d8 d16_a vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ matches xd16_1
xd16_3 d16_x d16 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ near minimum
xd16_4 d16_y d8 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xd16_5 d16_y d16_x d16_b vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xd16_6 d16_b d8 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xd16_7 d16 d16_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ drives stage 5 only
xd16_8 d16 d8 d16_c vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ series pair, near minimum
xd16_9 d16_c d16_y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ matches xd16_8

* stage 5, d16 to d32
xd32_1 d32_a d32 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ 300 MHz at most, as stage 4
xd32_2 d32_x d16 d32_a vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ as stage 4
xd32_3 d32_x d32 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ as stage 4
xd32_4 d32_y d16 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ as stage 4
xd32_5 d32_y d32_x d32_b vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ as stage 4
xd32_6 d32_b d16 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ as stage 4
xd32_7 d32 d32_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ drives the d8 flop and the div32 buffer
xd32_8 d32 d16 d32_c vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as stage 4
xd32_9 d32_c d32_y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ as stage 4

* retiming on d8
xr8_1 r8_a d32 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ 8 clk periods of setup, near minimum
xr8_2 r8_x d8 r8_a vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr8_3 r8_x d32 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ near minimum
xr8_4 r8_y d8 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr8_5 r8_y r8_x r8_b vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr8_6 r8_b d8 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr8_7 r8 r8_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ one flop input and a wire
xr8_8 r8 d8 r8_c vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr8_9 r8_c r8_y vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum

* retiming on d4
xr4_1 r4_a r8 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ 4 clk periods of setup, near minimum
xr4_2 r4_x d4 r4_a vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr4_3 r4_x r8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ near minimum
xr4_4 r4_y d4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr4_5 r4_y r4_x r4_b vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr4_6 r4_b d4 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr4_7 r4 r4_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ one flop input and a wire
xr4_8 r4 d4 r4_c vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum
xr4_9 r4_c r4_y vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ near minimum

* retiming on d2
xr2_1 r2_a r4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ 2 clk periods of setup
xr2_2 r2_x d2 r2_a vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ matches xr2_1
xr2_3 r2_x r4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ light on r4
xr2_4 r2_y d2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ precharge in one clk period
xr2_5 r2_y r2_x r2_b vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ r2_y falls ahead of r2, no glitch on r2
xr2_6 r2_b d2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ matches xr2_5
xr2_7 r2 r2_y vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ clock-to-q is in the r1 setup path
xr2_8 r2 d2 r2_c vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ same, falling edge
xr2_9 r2_c r2_y vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ matches xr2_8

* retiming clock
* r2 settles one stage delay plus clock-to-q after a clk edge, 130 ps at fast and 245 ps at slow and
* -40 C for its rising edge. r1 and r0 are clocked three inversions behind the fall of clkb, which
* tracks that delay, so that the next edge falls with setup and hold margin at every corner. The edge
* count from clk to divr stays fixed. Two inversions from clk left 25 ps of setup slack at slow and
* -40 C, and the flops' setup grows steeply with the slew of clk_late.
xlate_0_p clk_first clkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ light on clkb
xlate_0_n clk_first clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half the pmos
xlate_1_p clk_mid clk_first vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ fan-out 3 into xlate_2
xlate_1_n clk_mid clk_first vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ half the pmos
xlate_2_p clk_late clk_mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ sharp edge into 12 um of flop clock gates
xlate_2_n clk_late clk_mid vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ half the pmos

* divr flop on clk_late
xr1_1 r1_a r2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ series pair charges r1_x, sets falling setup
xr1_2 r1_x clk_late r1_a vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches xr1_1
xr1_3 r1_x r2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ discharges r1_x, sets rising setup
xr1_4 r1_y clk_late vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ precharge in half a period
xr1_5 r1_y r1_x r1_b vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ r1_y falls ahead of r1, bounds the glitch on r1
xr1_6 r1_b clk_late vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ matches xr1_5
xr1_7 r1 r1_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ two inverter inputs, larger fights a late fall
xr1_8 r1 clk_late r1_c vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ weaker than the r1_y stack
xr1_9 r1_c r1_y vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ matches xr1_8
xnext_p next_b r1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ r0 data within 50 ps of r1 at slow
xnext_n next_b r1 vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u $ half the pmos

* divr2 flop on clk_late, a copy of the divr flop
xr0_1 r0_a next_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of xr1_1
xr0_2 r0_x clk_late r0_a vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of xr1_2
xr0_3 r0_x next_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copy of xr1_3
xr0_4 r0_y clk_late vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ copy of xr1_4
xr0_5 r0_y r0_x r0_b vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ copy of xr1_5
xr0_6 r0_b clk_late vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ copy of xr1_6
xr0_7 r0 r0_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ copy of xr1_7
xr0_8 r0 clk_late r0_c vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ copy of xr1_8
xr0_9 r0_c r0_y vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ copy of xr1_9
xr0_load_p vdd r0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ gate of xnext_p on r1
xr0_load_n vss r0 vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u $ gate of xnext_n on r1

* output buffers
* The divr and divr2 paths are copies from the flop to the pin, because the TDC takes their
* difference as one DCO period.
xdivr_1_p divr_b r1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ fan-out 4 into xdivr_2
xdivr_1_n divr_b r1 vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u $ half the pmos
xdivr_2_p divr divr_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ 20 fF mux input in 20 ps
xdivr_2_n divr divr_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half the pmos
xdivr2_1_p divr2_b r0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ copy of xdivr_1_p
xdivr2_1_n divr2_b r0 vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u $ copy of xdivr_1_n
xdivr2_2_p divr2 divr2_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ copy of xdivr_2_p
xdivr2_2_n divr2 divr2_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ copy of xdivr_2_n
xdiv8_1_p div8_b d8 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u $ light on d8
xdiv8_1_n div8_b d8 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u $ half the pmos
xdiv8_2_p div8 div8_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ 15 fF of sampling flops and logic
xdiv8_2_n div8 div8_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ half the pmos
xdiv32_1_p div32_b d32 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ light on d32
xdiv32_1_n div32_b d32 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ half the pmos
xdiv32_2_p div32 div32_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 10 fF of logic
xdiv32_2_n div32 div32_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half the pmos

* clkb balance
* clk clocks the stages and clkb the retiming clock. Dummy gates bring clkb to the gate load of clk
* so that the two outputs of the buffer keep equal edges.
xclkb_p vdd clkb vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u $ pmos gate width on clk less xlate_0_p
xclkb_n vss clkb vss vss sg13_lv_nmos w=3.4u l=0.13u as=0.986p ad=0.986p ps=7.48u pd=7.48u $ nmos gate width on clk less xlate_0_n

* wire loads, estimated
cw_clk clk vss 3f
cw_clkb clkb vss 3f
cw_clk_late clk_late vss 1f
cw_clk_first clk_first vss 0.5f
cw_d2 d2 vss 1f
cw_d4 d4 vss 1f
cw_d8 d8 vss 2f
cw_d16 d16 vss 0.5f
cw_d32 d32 vss 1f
cw_r8 r8 vss 1f
cw_r4 r4 vss 1f
cw_r2 r2 vss 1f
cw_divr_b divr_b vss 0.5f
cw_divr2_b divr2_b vss 0.5f

.ends divider
