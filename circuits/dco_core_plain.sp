* lc dco core with a plain nmos tail, the reference for the tail's isf
* vb_tail is this tail's own gate bias (about 0.62 V for 5 mA at typical), not the pmos bias from
* the bias block. ct is open inside because this pair is fed from the centre tap, so the level
* above ties the coil's ct to vdd.
.subckt dco_core_plain outp outn ct vb_tail vdd vss

* cross-coupled pair
xm_left outp outn source vss sg13_lv_nmos w=192u l=0.13u ng=48 as=37.7p ad=36.5p ps=219u pd=210u ; same pair as dco_core
xm_right outn outp source vss sg13_lv_nmos w=192u l=0.13u ng=48 as=37.7p ad=36.5p ps=219u pd=210u ; same pair as dco_core

* plain tail
xm_tail source vb_tail vss vss sg13_lv_nmos w=96u l=0.26u ng=24 as=19.4p ad=18.2p ps=114u pd=105u ; 5 mA near 0.62 V gate and 0.55 V vds at typical

.ends dco_core_plain
