* lc dco core, cross-coupled nmos pair with a split, tank-gated pmos tail
* The tail feeds the coil's centre tap, so the stack is only the tail's vsd over the pair's vgs.
* A pmos tail below the pair would need vdd = vgs + vsg + vb_tail, which leaves no headroom at 1.14 V.
.subckt dco_core outp outn ct vb_tail vdd vss

* cross-coupled pair
xm_left outp outn vss vss sg13_lv_nmos w=192u l=0.13u ng=48 as=37.7p ad=36.5p ps=219u pd=210u ; loop gain over 2 at 3.4 mA slow and cold
xm_right outn outp vss vss sg13_lv_nmos w=192u l=0.13u ng=48 as=37.7p ad=36.5p ps=219u pd=210u ; matches xm_left

* split tail into the centre tap
xm_tail_a ct gate_a vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 as=19.4p ad=18.2p ps=114u pd=105u ; 2.5 mA at 0.45 V vsd slow and cold, 2x minimum length for flicker
xm_tail_b ct gate_b vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 as=19.4p ad=18.2p ps=114u pd=105u ; matches xm_tail_a

* gate networks from the tank
* each tail gate follows one side of the tank, so a is off near the top of outp and b near the
* top of outn, and either is off across one of the two peaks a cycle of the tail's isf
xc_gate_a outp gate_a cap_cmim w=16u l=16u ; 0.38 pF, 60% of the tank swing on the tail gate
xc_gate_b outn gate_b cap_cmim w=16u l=16u ; matches xc_gate_a
xr_bias_a gate_a vb_tail vss rppd w=0.5u l=19u ; 10 k, corner at 30 MHz, settles in 6 ns
xr_bias_b gate_b vb_tail vss rppd w=0.5u l=19u ; matches xr_bias_a

* always-on start-up tail
xm_start ct vss vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 0.1 mA whatever vb_tail does

.ends dco_core
