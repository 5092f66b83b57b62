.subckt varactor_unit outp outn ctl vdd vss

* control inverter
xinvn tune ctl vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; minimum, static control
xinvp tune ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum, static control
c_tune_wire tune vss 0.3f ; 3 um of metal 1 to both varactors

* varactor pair
* One inversion-mode device a side gives the unit step directly, so no series cap_cmim is needed,
* which would add a bias resistor and its loss on every gate. tune low inverts the channel under
* the tank's common mode, tune high depletes it. That common mode lies near the threshold, so the
* step grows 1.7 times from ss at -40 C to ff. Width at minimum length spreads it least, and the
* width is set between the fine range at ss, 1.14 V, -40 C and the fine step at ff, 1.14 V, 125 C.
xvarp tune outp tune vss sg13_lv_nmos w=0.36u l=0.13u rfmode=1 as=0.1044p ad=0.1044p ps=1.3u pd=1.3u ; 0.16 fF differential over the swing at ss and -40 C, 0.27 fF at ff
xvarn tune outn tune vss sg13_lv_nmos w=0.36u l=0.13u rfmode=1 as=0.1044p ad=0.1044p ps=1.3u pd=1.3u ; 0.16 fF differential over the swing at ss and -40 C, 0.27 fF at ff

.ends varactor_unit
