* supply decoupling
.subckt decap vdd vss
xm_decap vss vdd vss vss sg13_lv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u m=800 ; 205 pF in 16,000 um2, 2 um fingers keep the channel's series resistance low
.ends decap
