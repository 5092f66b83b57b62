.subckt band_bank outp outn band4 band3 band2 band1 band0 vdd vss

* control, one pair of inverters a bit
xinvn0 bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives resistors only
xinvp0 bandb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives resistors only
xbufn0 gate0 bandb0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 480 um of switch gate in 2 ns
xbufp0 gate0 bandb0 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 480 um of switch gate in 2 ns

xinvn1 bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives resistors only
xinvp1 bandb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives resistors only
xbufn1 gate1 bandb1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 480 um of switch gate in 2 ns
xbufp1 gate1 bandb1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 480 um of switch gate in 2 ns

xinvn2 bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives resistors only
xinvp2 bandb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives resistors only
xbufn2 gate2 bandb2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 480 um of switch gate in 2 ns
xbufp2 gate2 bandb2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 480 um of switch gate in 2 ns

xinvn3 bandb3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives resistors only
xinvp3 bandb3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives resistors only
xbufn3 gate3 bandb3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 480 um of switch gate in 2 ns
xbufp3 gate3 bandb3 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 480 um of switch gate in 2 ns

xinvn4 bandb4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives resistors only
xinvp4 bandb4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives resistors only
xbufn4 gate4 bandb4 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 480 um of switch gate in 2 ns
xbufp4 gate4 bandb4 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 480 um of switch gate in 2 ns

* bit 0
xcp0 outp sp0 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn0 outn sn0 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw0 sp0 gate0 sn0 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp0 sp0 bandb0 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn0 sn0 bandb0 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank

* bit 1
xcp1 outp sp1 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn1 outn sn1 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw1 sp1 gate1 sn1 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp1 sp1 bandb1 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn1 sn1 bandb1 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp2 outp sp2 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn2 outn sn2 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw2 sp2 gate1 sn2 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp2 sp2 bandb1 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn2 sn2 bandb1 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank

* bit 2
xcp3 outp sp3 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn3 outn sn3 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw3 sp3 gate2 sn3 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp3 sp3 bandb2 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn3 sn3 bandb2 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp4 outp sp4 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn4 outn sn4 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw4 sp4 gate2 sn4 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp4 sp4 bandb2 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn4 sn4 bandb2 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp5 outp sp5 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn5 outn sn5 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw5 sp5 gate2 sn5 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp5 sp5 bandb2 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn5 sn5 bandb2 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp6 outp sp6 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn6 outn sn6 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw6 sp6 gate2 sn6 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp6 sp6 bandb2 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn6 sn6 bandb2 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank

* bit 3
xcp7 outp sp7 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn7 outn sn7 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw7 sp7 gate3 sn7 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp7 sp7 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn7 sn7 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp8 outp sp8 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn8 outn sn8 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw8 sp8 gate3 sn8 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp8 sp8 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn8 sn8 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp9 outp sp9 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn9 outn sn9 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw9 sp9 gate3 sn9 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp9 sp9 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn9 sn9 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp10 outp sp10 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn10 outn sn10 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw10 sp10 gate3 sn10 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp10 sp10 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn10 sn10 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp11 outp sp11 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn11 outn sn11 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw11 sp11 gate3 sn11 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp11 sp11 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn11 sn11 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp12 outp sp12 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn12 outn sn12 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw12 sp12 gate3 sn12 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp12 sp12 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn12 sn12 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp13 outp sp13 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn13 outn sn13 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw13 sp13 gate3 sn13 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp13 sp13 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn13 sn13 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp14 outp sp14 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn14 outn sn14 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw14 sp14 gate3 sn14 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp14 sp14 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn14 sn14 bandb3 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank

* bit 4
xcp15 outp sp15 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn15 outn sn15 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw15 sp15 gate4 sn15 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp15 sp15 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn15 sn15 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp16 outp sp16 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn16 outn sn16 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw16 sp16 gate4 sn16 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp16 sp16 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn16 sn16 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp17 outp sp17 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn17 outn sn17 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw17 sp17 gate4 sn17 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp17 sp17 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn17 sn17 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp18 outp sp18 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn18 outn sn18 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw18 sp18 gate4 sn18 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp18 sp18 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn18 sn18 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp19 outp sp19 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn19 outn sn19 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw19 sp19 gate4 sn19 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp19 sp19 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn19 sn19 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp20 outp sp20 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn20 outn sn20 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw20 sp20 gate4 sn20 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp20 sp20 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn20 sn20 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp21 outp sp21 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn21 outn sn21 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw21 sp21 gate4 sn21 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp21 sp21 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn21 sn21 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp22 outp sp22 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn22 outn sn22 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw22 sp22 gate4 sn22 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp22 sp22 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn22 sn22 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp23 outp sp23 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn23 outn sn23 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw23 sp23 gate4 sn23 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp23 sp23 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn23 sn23 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp24 outp sp24 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn24 outn sn24 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw24 sp24 gate4 sn24 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp24 sp24 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn24 sn24 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp25 outp sp25 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn25 outn sn25 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw25 sp25 gate4 sn25 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp25 sp25 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn25 sn25 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp26 outp sp26 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn26 outn sn26 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw26 sp26 gate4 sn26 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp26 sp26 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn26 sn26 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp27 outp sp27 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn27 outn sn27 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw27 sp27 gate4 sn27 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp27 sp27 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn27 sn27 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp28 outp sp28 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn28 outn sn28 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw28 sp28 gate4 sn28 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp28 sp28 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn28 sn28 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp29 outp sp29 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn29 outn sn29 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw29 sp29 gate4 sn29 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp29 sp29 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn29 sn29 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xcp30 outp sp30 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xcn30 outn sn30 cap_cmim w=5.35u l=5.35u ; 15.8 fF step at tt with the switch node parasitic, 12.6 fF extracted
xsw30 sp30 gate4 sn30 vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u ; 23 ohm; 20u left the bank at 1.94 kohm at slow, under its 2.5
xrp30 sp30 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank
xrn30 sn30 bandb4 vss rhigh w=0.5u l=34u ; 100 kohm, off loss under 3% of the tank

.ends band_bank
