.subckt varactor_group outp outn ctl vdd vss units=1

* Units whose control is static in a run, simulated once: m on each kit device is PSP's mult, exact for
* identical devices in parallel, and the tune wire scales with them. units must be 1 or more, since
* mult=0 leaves the tune node floating.

* control inverter
xinvn tune ctl vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u m={units} ; as varactor_unit
xinvp tune ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u m={units} ; as varactor_unit
c_tune_wire tune vss {0.3f*units} ; 3 um of metal 1 a unit

* varactor pair
xvarp tune outp tune vss sg13_lv_nmos w=0.36u l=0.13u rfmode=1 as=0.1044p ad=0.1044p ps=1.3u pd=1.3u m={units} ; as varactor_unit
xvarn tune outn tune vss sg13_lv_nmos w=0.36u l=0.13u rfmode=1 as=0.1044p ad=0.1044p ps=1.3u pd=1.3u m={units} ; as varactor_unit

.ends varactor_group
