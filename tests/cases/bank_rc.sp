* stand-in for the band bank: 3 kohm and 100 fF across the rails, 10 kohm and 40 fF from each rail to vss,
* so that the differential parallel resistance is 3 k in parallel with 20 k (2608.7 ohm) and the capacitance
* is 100 fF plus 40 fF in series with 40 fF (120 fF)
.subckt band_bank outp outn band4 band3 band2 band1 band0 vdd vss
racross outp outn 3k
cacross outp outn 100f
rp outp vss 10k
rn outn vss 10k
cp outp vss 40f
cn outn vss 40f
.ends band_bank
