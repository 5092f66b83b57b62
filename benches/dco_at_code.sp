* supply through the package and grid
vsupply supply_source 0 dc {vdd}
rsupply supply_source supply 0.5
cdecoupling supply 0 100p

* bias block and its reference load
xbias vb_tail iref por supply 0 bias
xiref_load iref iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* band and fine codes from logic outputs over long wires
vband0 band0_source 0 dc {vdd*(floor(band/1)-2*floor(band/2))}
rband0 band0_source band0 1000
cband0 band0 0 10f
vband1 band1_source 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
rband1 band1_source band1 1000
cband1 band1 0 10f
vband2 band2_source 0 dc {vdd*(floor(band/4)-2*floor(band/8))}
rband2 band2_source band2 1000
cband2 band2 0 10f
vband3 band3_source 0 dc {vdd*(floor(band/8)-2*floor(band/16))}
rband3 band3_source band3 1000
cband3 band3 0 10f
vband4 band4_source 0 dc {vdd*(floor(band/16)-2*floor(band/32))}
rband4 band4_source band4 1000
cband4 band4 0 10f
vfine0 fine0_source 0 dc {fine > 0 ? vdd : 0}
rfine0 fine0_source fine0 1000
cfine0 fine0 0 10f
vfine1 fine1_source 0 dc {fine > 1 ? vdd : 0}
rfine1 fine1_source fine1 1000
cfine1 fine1 0 10f
vfine2 fine2_source 0 dc {fine > 2 ? vdd : 0}
rfine2 fine2_source fine2 1000
cfine2 fine2 0 10f
vfine3 fine3_source 0 dc {fine > 3 ? vdd : 0}
rfine3 fine3_source fine3 1000
cfine3 fine3 0 10f
vfine4 fine4_source 0 dc {fine > 4 ? vdd : 0}
rfine4 fine4_source fine4 1000
cfine4 fine4 0 10f
vfine5 fine5_source 0 dc {fine > 5 ? vdd : 0}
rfine5 fine5_source fine5 1000
cfine5 fine5 0 10f
vfine6 fine6_source 0 dc {fine > 6 ? vdd : 0}
rfine6 fine6_source fine6 1000
cfine6 fine6 0 10f
vfine7 fine7_source 0 dc {fine > 7 ? vdd : 0}
rfine7 fine7_source fine7 1000
cfine7 fine7 0 10f
vfine8 fine8_source 0 dc {fine > 8 ? vdd : 0}
rfine8 fine8_source fine8 1000
cfine8 fine8 0 10f
vfine9 fine9_source 0 dc {fine > 9 ? vdd : 0}
rfine9 fine9_source fine9 1000
cfine9 fine9 0 10f
vfine10 fine10_source 0 dc {fine > 10 ? vdd : 0}
rfine10 fine10_source fine10 1000
cfine10 fine10 0 10f
vfine11 fine11_source 0 dc {fine > 11 ? vdd : 0}
rfine11 fine11_source fine11 1000
cfine11 fine11 0 10f
vfine12 fine12_source 0 dc {fine > 12 ? vdd : 0}
rfine12 fine12_source fine12 1000
cfine12 fine12 0 10f
vfine13 fine13_source 0 dc {fine > 13 ? vdd : 0}
rfine13 fine13_source fine13 1000
cfine13 fine13 0 10f
vfine14 fine14_source 0 dc {fine > 14 ? vdd : 0}
rfine14 fine14_source fine14 1000
cfine14 fine14 0 10f
vfine15 fine15_source 0 dc {fine > 15 ? vdd : 0}
rfine15 fine15_source fine15 1000
cfine15 fine15 0 10f
vfine16 fine16_source 0 dc {fine > 16 ? vdd : 0}
rfine16 fine16_source fine16 1000
cfine16 fine16 0 10f
vfine17 fine17_source 0 dc {fine > 17 ? vdd : 0}
rfine17 fine17_source fine17 1000
cfine17 fine17 0 10f
vfine18 fine18_source 0 dc {fine > 18 ? vdd : 0}
rfine18 fine18_source fine18 1000
cfine18 fine18 0 10f
vfine19 fine19_source 0 dc {fine > 19 ? vdd : 0}
rfine19 fine19_source fine19 1000
cfine19 fine19 0 10f
vfine20 fine20_source 0 dc {fine > 20 ? vdd : 0}
rfine20 fine20_source fine20 1000
cfine20 fine20 0 10f
vfine21 fine21_source 0 dc {fine > 21 ? vdd : 0}
rfine21 fine21_source fine21 1000
cfine21 fine21 0 10f
vfine22 fine22_source 0 dc {fine > 22 ? vdd : 0}
rfine22 fine22_source fine22 1000
cfine22 fine22 0 10f
vfine23 fine23_source 0 dc {fine > 23 ? vdd : 0}
rfine23 fine23_source fine23 1000
cfine23 fine23 0 10f
vfine24 fine24_source 0 dc {fine > 24 ? vdd : 0}
rfine24 fine24_source fine24 1000
cfine24 fine24 0 10f
vfine25 fine25_source 0 dc {fine > 25 ? vdd : 0}
rfine25 fine25_source fine25 1000
cfine25 fine25 0 10f
vfine26 fine26_source 0 dc {fine > 26 ? vdd : 0}
rfine26 fine26_source fine26 1000
cfine26 fine26 0 10f
vfine27 fine27_source 0 dc {fine > 27 ? vdd : 0}
rfine27 fine27_source fine27 1000
cfine27 fine27 0 10f
vfine28 fine28_source 0 dc {fine > 28 ? vdd : 0}
rfine28 fine28_source fine28 1000
cfine28 fine28 0 10f
vfine29 fine29_source 0 dc {fine > 29 ? vdd : 0}
rfine29 fine29_source fine29 1000
cfine29 fine29 0 10f
vfine30 fine30_source 0 dc {fine > 30 ? vdd : 0}
rfine30 fine30_source fine30 1000
cfine30 fine30 0 10f
vfine31 fine31_source 0 dc {fine > 31 ? vdd : 0}
rfine31 fine31_source fine31 1000
cfine31 fine31 0 10f
vfine32 fine32_source 0 dc {fine > 32 ? vdd : 0}
rfine32 fine32_source fine32 1000
cfine32 fine32 0 10f
vfine33 fine33_source 0 dc {fine > 33 ? vdd : 0}
rfine33 fine33_source fine33 1000
cfine33 fine33 0 10f
vfine34 fine34_source 0 dc {fine > 34 ? vdd : 0}
rfine34 fine34_source fine34 1000
cfine34 fine34 0 10f
vfine35 fine35_source 0 dc {fine > 35 ? vdd : 0}
rfine35 fine35_source fine35 1000
cfine35 fine35 0 10f
vfine36 fine36_source 0 dc {fine > 36 ? vdd : 0}
rfine36 fine36_source fine36 1000
cfine36 fine36 0 10f
vfine37 fine37_source 0 dc {fine > 37 ? vdd : 0}
rfine37 fine37_source fine37 1000
cfine37 fine37 0 10f
vfine38 fine38_source 0 dc {fine > 38 ? vdd : 0}
rfine38 fine38_source fine38 1000
cfine38 fine38 0 10f
vfine39 fine39_source 0 dc {fine > 39 ? vdd : 0}
rfine39 fine39_source fine39 1000
cfine39 fine39 0 10f
vfine40 fine40_source 0 dc {fine > 40 ? vdd : 0}
rfine40 fine40_source fine40 1000
cfine40 fine40 0 10f
vfine41 fine41_source 0 dc {fine > 41 ? vdd : 0}
rfine41 fine41_source fine41 1000
cfine41 fine41 0 10f
vfine42 fine42_source 0 dc {fine > 42 ? vdd : 0}
rfine42 fine42_source fine42 1000
cfine42 fine42 0 10f
vfine43 fine43_source 0 dc {fine > 43 ? vdd : 0}
rfine43 fine43_source fine43 1000
cfine43 fine43 0 10f
vfine44 fine44_source 0 dc {fine > 44 ? vdd : 0}
rfine44 fine44_source fine44 1000
cfine44 fine44 0 10f
vfine45 fine45_source 0 dc {fine > 45 ? vdd : 0}
rfine45 fine45_source fine45 1000
cfine45 fine45 0 10f
vfine46 fine46_source 0 dc {fine > 46 ? vdd : 0}
rfine46 fine46_source fine46 1000
cfine46 fine46 0 10f
vfine47 fine47_source 0 dc {fine > 47 ? vdd : 0}
rfine47 fine47_source fine47 1000
cfine47 fine47 0 10f
vfine48 fine48_source 0 dc {fine > 48 ? vdd : 0}
rfine48 fine48_source fine48 1000
cfine48 fine48 0 10f
vfine49 fine49_source 0 dc {fine > 49 ? vdd : 0}
rfine49 fine49_source fine49 1000
cfine49 fine49 0 10f
vfine50 fine50_source 0 dc {fine > 50 ? vdd : 0}
rfine50 fine50_source fine50 1000
cfine50 fine50 0 10f
vfine51 fine51_source 0 dc {fine > 51 ? vdd : 0}
rfine51 fine51_source fine51 1000
cfine51 fine51 0 10f
vfine52 fine52_source 0 dc {fine > 52 ? vdd : 0}
rfine52 fine52_source fine52 1000
cfine52 fine52 0 10f
vfine53 fine53_source 0 dc {fine > 53 ? vdd : 0}
rfine53 fine53_source fine53 1000
cfine53 fine53 0 10f
vfine54 fine54_source 0 dc {fine > 54 ? vdd : 0}
rfine54 fine54_source fine54 1000
cfine54 fine54 0 10f
vfine55 fine55_source 0 dc {fine > 55 ? vdd : 0}
rfine55 fine55_source fine55 1000
cfine55 fine55 0 10f
vfine56 fine56_source 0 dc {fine > 56 ? vdd : 0}
rfine56 fine56_source fine56 1000
cfine56 fine56 0 10f
vfine57 fine57_source 0 dc {fine > 57 ? vdd : 0}
rfine57 fine57_source fine57 1000
cfine57 fine57 0 10f
vfine58 fine58_source 0 dc {fine > 58 ? vdd : 0}
rfine58 fine58_source fine58 1000
cfine58 fine58 0 10f
vfine59 fine59_source 0 dc {fine > 59 ? vdd : 0}
rfine59 fine59_source fine59 1000
cfine59 fine59 0 10f
vfine60 fine60_source 0 dc {fine > 60 ? vdd : 0}
rfine60 fine60_source fine60 1000
cfine60 fine60 0 10f
vfine61 fine61_source 0 dc {fine > 61 ? vdd : 0}
rfine61 fine61_source fine61 1000
cfine61 fine61 0 10f
vfine62 fine62_source 0 dc {fine > 62 ? vdd : 0}
rfine62 fine62_source fine62 1000
cfine62 fine62 0 10f
vfine63 fine63_source 0 dc {fine > 63 ? vdd : 0}
rfine63 fine63_source fine63 1000
cfine63 fine63 0 10f
vfine64 fine64_source 0 dc {fine > 64 ? vdd : 0}
rfine64 fine64_source fine64 1000
cfine64 fine64 0 10f
vfine65 fine65_source 0 dc {fine > 65 ? vdd : 0}
rfine65 fine65_source fine65 1000
cfine65 fine65 0 10f
vfine66 fine66_source 0 dc {fine > 66 ? vdd : 0}
rfine66 fine66_source fine66 1000
cfine66 fine66 0 10f
vfine67 fine67_source 0 dc {fine > 67 ? vdd : 0}
rfine67 fine67_source fine67 1000
cfine67 fine67 0 10f
vfine68 fine68_source 0 dc {fine > 68 ? vdd : 0}
rfine68 fine68_source fine68 1000
cfine68 fine68 0 10f
vfine69 fine69_source 0 dc {fine > 69 ? vdd : 0}
rfine69 fine69_source fine69 1000
cfine69 fine69 0 10f
vfine70 fine70_source 0 dc {fine > 70 ? vdd : 0}
rfine70 fine70_source fine70 1000
cfine70 fine70 0 10f
vfine71 fine71_source 0 dc {fine > 71 ? vdd : 0}
rfine71 fine71_source fine71 1000
cfine71 fine71 0 10f
vfine72 fine72_source 0 dc {fine > 72 ? vdd : 0}
rfine72 fine72_source fine72 1000
cfine72 fine72 0 10f
vfine73 fine73_source 0 dc {fine > 73 ? vdd : 0}
rfine73 fine73_source fine73 1000
cfine73 fine73 0 10f
vfine74 fine74_source 0 dc {fine > 74 ? vdd : 0}
rfine74 fine74_source fine74 1000
cfine74 fine74 0 10f
vfine75 fine75_source 0 dc {fine > 75 ? vdd : 0}
rfine75 fine75_source fine75 1000
cfine75 fine75 0 10f
vfine76 fine76_source 0 dc {fine > 76 ? vdd : 0}
rfine76 fine76_source fine76 1000
cfine76 fine76 0 10f
vfine77 fine77_source 0 dc {fine > 77 ? vdd : 0}
rfine77 fine77_source fine77 1000
cfine77 fine77 0 10f
vfine78 fine78_source 0 dc {fine > 78 ? vdd : 0}
rfine78 fine78_source fine78 1000
cfine78 fine78 0 10f
vfine79 fine79_source 0 dc {fine > 79 ? vdd : 0}
rfine79 fine79_source fine79 1000
cfine79 fine79 0 10f
vfine80 fine80_source 0 dc {fine > 80 ? vdd : 0}
rfine80 fine80_source fine80 1000
cfine80 fine80 0 10f
vfine81 fine81_source 0 dc {fine > 81 ? vdd : 0}
rfine81 fine81_source fine81 1000
cfine81 fine81 0 10f
vfine82 fine82_source 0 dc {fine > 82 ? vdd : 0}
rfine82 fine82_source fine82 1000
cfine82 fine82 0 10f
vfine83 fine83_source 0 dc {fine > 83 ? vdd : 0}
rfine83 fine83_source fine83 1000
cfine83 fine83 0 10f
vfine84 fine84_source 0 dc {fine > 84 ? vdd : 0}
rfine84 fine84_source fine84 1000
cfine84 fine84 0 10f
vfine85 fine85_source 0 dc {fine > 85 ? vdd : 0}
rfine85 fine85_source fine85 1000
cfine85 fine85 0 10f
vfine86 fine86_source 0 dc {fine > 86 ? vdd : 0}
rfine86 fine86_source fine86 1000
cfine86 fine86 0 10f
vfine87 fine87_source 0 dc {fine > 87 ? vdd : 0}
rfine87 fine87_source fine87 1000
cfine87 fine87 0 10f
vfine88 fine88_source 0 dc {fine > 88 ? vdd : 0}
rfine88 fine88_source fine88 1000
cfine88 fine88 0 10f
vfine89 fine89_source 0 dc {fine > 89 ? vdd : 0}
rfine89 fine89_source fine89 1000
cfine89 fine89 0 10f
vfine90 fine90_source 0 dc {fine > 90 ? vdd : 0}
rfine90 fine90_source fine90 1000
cfine90 fine90 0 10f
vfine91 fine91_source 0 dc {fine > 91 ? vdd : 0}
rfine91 fine91_source fine91 1000
cfine91 fine91 0 10f
vfine92 fine92_source 0 dc {fine > 92 ? vdd : 0}
rfine92 fine92_source fine92 1000
cfine92 fine92 0 10f
vfine93 fine93_source 0 dc {fine > 93 ? vdd : 0}
rfine93 fine93_source fine93 1000
cfine93 fine93 0 10f
vfine94 fine94_source 0 dc {fine > 94 ? vdd : 0}
rfine94 fine94_source fine94 1000
cfine94 fine94 0 10f
vfine95 fine95_source 0 dc {fine > 95 ? vdd : 0}
rfine95 fine95_source fine95 1000
cfine95 fine95 0 10f
vfine96 fine96_source 0 dc {fine > 96 ? vdd : 0}
rfine96 fine96_source fine96 1000
cfine96 fine96 0 10f
vfine97 fine97_source 0 dc {fine > 97 ? vdd : 0}
rfine97 fine97_source fine97 1000
cfine97 fine97 0 10f
vfine98 fine98_source 0 dc {fine > 98 ? vdd : 0}
rfine98 fine98_source fine98 1000
cfine98 fine98 0 10f
vfine99 fine99_source 0 dc {fine > 99 ? vdd : 0}
rfine99 fine99_source fine99 1000
cfine99 fine99 0 10f
vfine100 fine100_source 0 dc {fine > 100 ? vdd : 0}
rfine100 fine100_source fine100 1000
cfine100 fine100 0 10f
vfine101 fine101_source 0 dc {fine > 101 ? vdd : 0}
rfine101 fine101_source fine101 1000
cfine101 fine101 0 10f
vfine102 fine102_source 0 dc {fine > 102 ? vdd : 0}
rfine102 fine102_source fine102 1000
cfine102 fine102 0 10f
vfine103 fine103_source 0 dc {fine > 103 ? vdd : 0}
rfine103 fine103_source fine103 1000
cfine103 fine103 0 10f
vfine104 fine104_source 0 dc {fine > 104 ? vdd : 0}
rfine104 fine104_source fine104 1000
cfine104 fine104 0 10f
vfine105 fine105_source 0 dc {fine > 105 ? vdd : 0}
rfine105 fine105_source fine105 1000
cfine105 fine105 0 10f
vfine106 fine106_source 0 dc {fine > 106 ? vdd : 0}
rfine106 fine106_source fine106 1000
cfine106 fine106 0 10f
vfine107 fine107_source 0 dc {fine > 107 ? vdd : 0}
rfine107 fine107_source fine107 1000
cfine107 fine107 0 10f
vfine108 fine108_source 0 dc {fine > 108 ? vdd : 0}
rfine108 fine108_source fine108 1000
cfine108 fine108 0 10f
vfine109 fine109_source 0 dc {fine > 109 ? vdd : 0}
rfine109 fine109_source fine109 1000
cfine109 fine109 0 10f
vfine110 fine110_source 0 dc {fine > 110 ? vdd : 0}
rfine110 fine110_source fine110 1000
cfine110 fine110 0 10f
vfine111 fine111_source 0 dc {fine > 111 ? vdd : 0}
rfine111 fine111_source fine111 1000
cfine111 fine111 0 10f
vfine112 fine112_source 0 dc {fine > 112 ? vdd : 0}
rfine112 fine112_source fine112 1000
cfine112 fine112 0 10f
vfine113 fine113_source 0 dc {fine > 113 ? vdd : 0}
rfine113 fine113_source fine113 1000
cfine113 fine113 0 10f
vfine114 fine114_source 0 dc {fine > 114 ? vdd : 0}
rfine114 fine114_source fine114 1000
cfine114 fine114 0 10f
vfine115 fine115_source 0 dc {fine > 115 ? vdd : 0}
rfine115 fine115_source fine115 1000
cfine115 fine115 0 10f
vfine116 fine116_source 0 dc {fine > 116 ? vdd : 0}
rfine116 fine116_source fine116 1000
cfine116 fine116 0 10f
vfine117 fine117_source 0 dc {fine > 117 ? vdd : 0}
rfine117 fine117_source fine117 1000
cfine117 fine117 0 10f
vfine118 fine118_source 0 dc {fine > 118 ? vdd : 0}
rfine118 fine118_source fine118 1000
cfine118 fine118 0 10f
vfine119 fine119_source 0 dc {fine > 119 ? vdd : 0}
rfine119 fine119_source fine119 1000
cfine119 fine119 0 10f
vfine120 fine120_source 0 dc {fine > 120 ? vdd : 0}
rfine120 fine120_source fine120 1000
cfine120 fine120 0 10f
vfine121 fine121_source 0 dc {fine > 121 ? vdd : 0}
rfine121 fine121_source fine121 1000
cfine121 fine121 0 10f
vfine122 fine122_source 0 dc {fine > 122 ? vdd : 0}
rfine122 fine122_source fine122 1000
cfine122 fine122 0 10f
vfine123 fine123_source 0 dc {fine > 123 ? vdd : 0}
rfine123 fine123_source fine123 1000
cfine123 fine123 0 10f
vfine124 fine124_source 0 dc {fine > 124 ? vdd : 0}
rfine124 fine124_source fine124 1000
cfine124 fine124 0 10f
vfine125 fine125_source 0 dc {fine > 125 ? vdd : 0}
rfine125 fine125_source fine125 1000
cfine125 fine125 0 10f
vfine126 fine126_source 0 dc {fine > 126 ? vdd : 0}
rfine126 fine126_source fine126 1000
cfine126 fine126 0 10f
vfine127 fine127_source 0 dc {fine > 127 ? vdd : 0}
rfine127 fine127_source fine127 1000
cfine127 fine127 0 10f
vfine128 fine128_source 0 dc {fine > 128 ? vdd : 0}
rfine128 fine128_source fine128 1000
cfine128 fine128 0 10f
vfine129 fine129_source 0 dc {fine > 129 ? vdd : 0}
rfine129 fine129_source fine129 1000
cfine129 fine129 0 10f
vfine130 fine130_source 0 dc {fine > 130 ? vdd : 0}
rfine130 fine130_source fine130 1000
cfine130 fine130 0 10f
vfine131 fine131_source 0 dc {fine > 131 ? vdd : 0}
rfine131 fine131_source fine131 1000
cfine131 fine131 0 10f
vfine132 fine132_source 0 dc {fine > 132 ? vdd : 0}
rfine132 fine132_source fine132 1000
cfine132 fine132 0 10f
vfine133 fine133_source 0 dc {fine > 133 ? vdd : 0}
rfine133 fine133_source fine133 1000
cfine133 fine133 0 10f
vfine134 fine134_source 0 dc {fine > 134 ? vdd : 0}
rfine134 fine134_source fine134 1000
cfine134 fine134 0 10f
vfine135 fine135_source 0 dc {fine > 135 ? vdd : 0}
rfine135 fine135_source fine135 1000
cfine135 fine135 0 10f
vfine136 fine136_source 0 dc {fine > 136 ? vdd : 0}
rfine136 fine136_source fine136 1000
cfine136 fine136 0 10f
vfine137 fine137_source 0 dc {fine > 137 ? vdd : 0}
rfine137 fine137_source fine137 1000
cfine137 fine137 0 10f
vfine138 fine138_source 0 dc {fine > 138 ? vdd : 0}
rfine138 fine138_source fine138 1000
cfine138 fine138 0 10f
vfine139 fine139_source 0 dc {fine > 139 ? vdd : 0}
rfine139 fine139_source fine139 1000
cfine139 fine139 0 10f
vfine140 fine140_source 0 dc {fine > 140 ? vdd : 0}
rfine140 fine140_source fine140 1000
cfine140 fine140 0 10f
vfine141 fine141_source 0 dc {fine > 141 ? vdd : 0}
rfine141 fine141_source fine141 1000
cfine141 fine141 0 10f
vfine142 fine142_source 0 dc {fine > 142 ? vdd : 0}
rfine142 fine142_source fine142 1000
cfine142 fine142 0 10f
vfine143 fine143_source 0 dc {fine > 143 ? vdd : 0}
rfine143 fine143_source fine143 1000
cfine143 fine143 0 10f
vfine144 fine144_source 0 dc {fine > 144 ? vdd : 0}
rfine144 fine144_source fine144 1000
cfine144 fine144 0 10f
vfine145 fine145_source 0 dc {fine > 145 ? vdd : 0}
rfine145 fine145_source fine145 1000
cfine145 fine145 0 10f
vfine146 fine146_source 0 dc {fine > 146 ? vdd : 0}
rfine146 fine146_source fine146 1000
cfine146 fine146 0 10f
vfine147 fine147_source 0 dc {fine > 147 ? vdd : 0}
rfine147 fine147_source fine147 1000
cfine147 fine147 0 10f
vfine148 fine148_source 0 dc {fine > 148 ? vdd : 0}
rfine148 fine148_source fine148 1000
cfine148 fine148 0 10f
vfine149 fine149_source 0 dc {fine > 149 ? vdd : 0}
rfine149 fine149_source fine149 1000
cfine149 fine149 0 10f
vfine150 fine150_source 0 dc {fine > 150 ? vdd : 0}
rfine150 fine150_source fine150 1000
cfine150 fine150 0 10f
vfine151 fine151_source 0 dc {fine > 151 ? vdd : 0}
rfine151 fine151_source fine151 1000
cfine151 fine151 0 10f
vfine152 fine152_source 0 dc {fine > 152 ? vdd : 0}
rfine152 fine152_source fine152 1000
cfine152 fine152 0 10f
vfine153 fine153_source 0 dc {fine > 153 ? vdd : 0}
rfine153 fine153_source fine153 1000
cfine153 fine153 0 10f
vfine154 fine154_source 0 dc {fine > 154 ? vdd : 0}
rfine154 fine154_source fine154 1000
cfine154 fine154 0 10f
vfine155 fine155_source 0 dc {fine > 155 ? vdd : 0}
rfine155 fine155_source fine155 1000
cfine155 fine155 0 10f
vfine156 fine156_source 0 dc {fine > 156 ? vdd : 0}
rfine156 fine156_source fine156 1000
cfine156 fine156 0 10f
vfine157 fine157_source 0 dc {fine > 157 ? vdd : 0}
rfine157 fine157_source fine157 1000
cfine157 fine157 0 10f
vfine158 fine158_source 0 dc {fine > 158 ? vdd : 0}
rfine158 fine158_source fine158 1000
cfine158 fine158 0 10f
vfine159 fine159_source 0 dc {fine > 159 ? vdd : 0}
rfine159 fine159_source fine159 1000
cfine159 fine159 0 10f
vfine160 fine160_source 0 dc {fine > 160 ? vdd : 0}
rfine160 fine160_source fine160 1000
cfine160 fine160 0 10f
vfine161 fine161_source 0 dc {fine > 161 ? vdd : 0}
rfine161 fine161_source fine161 1000
cfine161 fine161 0 10f
vfine162 fine162_source 0 dc {fine > 162 ? vdd : 0}
rfine162 fine162_source fine162 1000
cfine162 fine162 0 10f
vfine163 fine163_source 0 dc {fine > 163 ? vdd : 0}
rfine163 fine163_source fine163 1000
cfine163 fine163 0 10f
vfine164 fine164_source 0 dc {fine > 164 ? vdd : 0}
rfine164 fine164_source fine164 1000
cfine164 fine164 0 10f
vfine165 fine165_source 0 dc {fine > 165 ? vdd : 0}
rfine165 fine165_source fine165 1000
cfine165 fine165 0 10f
vfine166 fine166_source 0 dc {fine > 166 ? vdd : 0}
rfine166 fine166_source fine166 1000
cfine166 fine166 0 10f
vfine167 fine167_source 0 dc {fine > 167 ? vdd : 0}
rfine167 fine167_source fine167 1000
cfine167 fine167 0 10f
vfine168 fine168_source 0 dc {fine > 168 ? vdd : 0}
rfine168 fine168_source fine168 1000
cfine168 fine168 0 10f
vfine169 fine169_source 0 dc {fine > 169 ? vdd : 0}
rfine169 fine169_source fine169 1000
cfine169 fine169 0 10f
vfine170 fine170_source 0 dc {fine > 170 ? vdd : 0}
rfine170 fine170_source fine170 1000
cfine170 fine170 0 10f
vfine171 fine171_source 0 dc {fine > 171 ? vdd : 0}
rfine171 fine171_source fine171 1000
cfine171 fine171 0 10f
vfine172 fine172_source 0 dc {fine > 172 ? vdd : 0}
rfine172 fine172_source fine172 1000
cfine172 fine172 0 10f
vfine173 fine173_source 0 dc {fine > 173 ? vdd : 0}
rfine173 fine173_source fine173 1000
cfine173 fine173 0 10f
vfine174 fine174_source 0 dc {fine > 174 ? vdd : 0}
rfine174 fine174_source fine174 1000
cfine174 fine174 0 10f
vfine175 fine175_source 0 dc {fine > 175 ? vdd : 0}
rfine175 fine175_source fine175 1000
cfine175 fine175 0 10f
vfine176 fine176_source 0 dc {fine > 176 ? vdd : 0}
rfine176 fine176_source fine176 1000
cfine176 fine176 0 10f
vfine177 fine177_source 0 dc {fine > 177 ? vdd : 0}
rfine177 fine177_source fine177 1000
cfine177 fine177 0 10f
vfine178 fine178_source 0 dc {fine > 178 ? vdd : 0}
rfine178 fine178_source fine178 1000
cfine178 fine178 0 10f
vfine179 fine179_source 0 dc {fine > 179 ? vdd : 0}
rfine179 fine179_source fine179 1000
cfine179 fine179 0 10f
vfine180 fine180_source 0 dc {fine > 180 ? vdd : 0}
rfine180 fine180_source fine180 1000
cfine180 fine180 0 10f
vfine181 fine181_source 0 dc {fine > 181 ? vdd : 0}
rfine181 fine181_source fine181 1000
cfine181 fine181 0 10f
vfine182 fine182_source 0 dc {fine > 182 ? vdd : 0}
rfine182 fine182_source fine182 1000
cfine182 fine182 0 10f
vfine183 fine183_source 0 dc {fine > 183 ? vdd : 0}
rfine183 fine183_source fine183 1000
cfine183 fine183 0 10f
vfine184 fine184_source 0 dc {fine > 184 ? vdd : 0}
rfine184 fine184_source fine184 1000
cfine184 fine184 0 10f
vfine185 fine185_source 0 dc {fine > 185 ? vdd : 0}
rfine185 fine185_source fine185 1000
cfine185 fine185 0 10f
vfine186 fine186_source 0 dc {fine > 186 ? vdd : 0}
rfine186 fine186_source fine186 1000
cfine186 fine186 0 10f
vfine187 fine187_source 0 dc {fine > 187 ? vdd : 0}
rfine187 fine187_source fine187 1000
cfine187 fine187 0 10f
vfine188 fine188_source 0 dc {fine > 188 ? vdd : 0}
rfine188 fine188_source fine188 1000
cfine188 fine188 0 10f
vfine189 fine189_source 0 dc {fine > 189 ? vdd : 0}
rfine189 fine189_source fine189 1000
cfine189 fine189 0 10f
vfine190 fine190_source 0 dc {fine > 190 ? vdd : 0}
rfine190 fine190_source fine190 1000
cfine190 fine190 0 10f
vfine191 fine191_source 0 dc {fine > 191 ? vdd : 0}
rfine191 fine191_source fine191 1000
cfine191 fine191 0 10f
vfine192 fine192_source 0 dc {fine > 192 ? vdd : 0}
rfine192 fine192_source fine192 1000
cfine192 fine192 0 10f
vfine193 fine193_source 0 dc {fine > 193 ? vdd : 0}
rfine193 fine193_source fine193 1000
cfine193 fine193 0 10f
vfine194 fine194_source 0 dc {fine > 194 ? vdd : 0}
rfine194 fine194_source fine194 1000
cfine194 fine194 0 10f
vfine195 fine195_source 0 dc {fine > 195 ? vdd : 0}
rfine195 fine195_source fine195 1000
cfine195 fine195 0 10f
vfine196 fine196_source 0 dc {fine > 196 ? vdd : 0}
rfine196 fine196_source fine196 1000
cfine196 fine196 0 10f
vfine197 fine197_source 0 dc {fine > 197 ? vdd : 0}
rfine197 fine197_source fine197 1000
cfine197 fine197 0 10f
vfine198 fine198_source 0 dc {fine > 198 ? vdd : 0}
rfine198 fine198_source fine198 1000
cfine198 fine198 0 10f
vfine199 fine199_source 0 dc {fine > 199 ? vdd : 0}
rfine199 fine199_source fine199 1000
cfine199 fine199 0 10f
vfine200 fine200_source 0 dc {fine > 200 ? vdd : 0}
rfine200 fine200_source fine200 1000
cfine200 fine200 0 10f
vfine201 fine201_source 0 dc {fine > 201 ? vdd : 0}
rfine201 fine201_source fine201 1000
cfine201 fine201 0 10f
vfine202 fine202_source 0 dc {fine > 202 ? vdd : 0}
rfine202 fine202_source fine202 1000
cfine202 fine202 0 10f
vfine203 fine203_source 0 dc {fine > 203 ? vdd : 0}
rfine203 fine203_source fine203 1000
cfine203 fine203 0 10f
vfine204 fine204_source 0 dc {fine > 204 ? vdd : 0}
rfine204 fine204_source fine204 1000
cfine204 fine204 0 10f
vfine205 fine205_source 0 dc {fine > 205 ? vdd : 0}
rfine205 fine205_source fine205 1000
cfine205 fine205 0 10f
vfine206 fine206_source 0 dc {fine > 206 ? vdd : 0}
rfine206 fine206_source fine206 1000
cfine206 fine206 0 10f
vfine207 fine207_source 0 dc {fine > 207 ? vdd : 0}
rfine207 fine207_source fine207 1000
cfine207 fine207 0 10f
vfine208 fine208_source 0 dc {fine > 208 ? vdd : 0}
rfine208 fine208_source fine208 1000
cfine208 fine208 0 10f
vfine209 fine209_source 0 dc {fine > 209 ? vdd : 0}
rfine209 fine209_source fine209 1000
cfine209 fine209 0 10f
vfine210 fine210_source 0 dc {fine > 210 ? vdd : 0}
rfine210 fine210_source fine210 1000
cfine210 fine210 0 10f
vfine211 fine211_source 0 dc {fine > 211 ? vdd : 0}
rfine211 fine211_source fine211 1000
cfine211 fine211 0 10f
vfine212 fine212_source 0 dc {fine > 212 ? vdd : 0}
rfine212 fine212_source fine212 1000
cfine212 fine212 0 10f
vfine213 fine213_source 0 dc {fine > 213 ? vdd : 0}
rfine213 fine213_source fine213 1000
cfine213 fine213 0 10f
vfine214 fine214_source 0 dc {fine > 214 ? vdd : 0}
rfine214 fine214_source fine214 1000
cfine214 fine214 0 10f
vfine215 fine215_source 0 dc {fine > 215 ? vdd : 0}
rfine215 fine215_source fine215 1000
cfine215 fine215 0 10f
vfine216 fine216_source 0 dc {fine > 216 ? vdd : 0}
rfine216 fine216_source fine216 1000
cfine216 fine216 0 10f
vfine217 fine217_source 0 dc {fine > 217 ? vdd : 0}
rfine217 fine217_source fine217 1000
cfine217 fine217 0 10f
vfine218 fine218_source 0 dc {fine > 218 ? vdd : 0}
rfine218 fine218_source fine218 1000
cfine218 fine218 0 10f
vfine219 fine219_source 0 dc {fine > 219 ? vdd : 0}
rfine219 fine219_source fine219 1000
cfine219 fine219 0 10f
vfine220 fine220_source 0 dc {fine > 220 ? vdd : 0}
rfine220 fine220_source fine220 1000
cfine220 fine220 0 10f
vfine221 fine221_source 0 dc {fine > 221 ? vdd : 0}
rfine221 fine221_source fine221 1000
cfine221 fine221 0 10f
vfine222 fine222_source 0 dc {fine > 222 ? vdd : 0}
rfine222 fine222_source fine222 1000
cfine222 fine222 0 10f
vfine223 fine223_source 0 dc {fine > 223 ? vdd : 0}
rfine223 fine223_source fine223 1000
cfine223 fine223 0 10f
vfine224 fine224_source 0 dc {fine > 224 ? vdd : 0}
rfine224 fine224_source fine224 1000
cfine224 fine224 0 10f
vfine225 fine225_source 0 dc {fine > 225 ? vdd : 0}
rfine225 fine225_source fine225 1000
cfine225 fine225 0 10f
vfine226 fine226_source 0 dc {fine > 226 ? vdd : 0}
rfine226 fine226_source fine226 1000
cfine226 fine226 0 10f
vfine227 fine227_source 0 dc {fine > 227 ? vdd : 0}
rfine227 fine227_source fine227 1000
cfine227 fine227 0 10f
vfine228 fine228_source 0 dc {fine > 228 ? vdd : 0}
rfine228 fine228_source fine228 1000
cfine228 fine228 0 10f
vfine229 fine229_source 0 dc {fine > 229 ? vdd : 0}
rfine229 fine229_source fine229 1000
cfine229 fine229 0 10f
vfine230 fine230_source 0 dc {fine > 230 ? vdd : 0}
rfine230 fine230_source fine230 1000
cfine230 fine230 0 10f
vfine231 fine231_source 0 dc {fine > 231 ? vdd : 0}
rfine231 fine231_source fine231 1000
cfine231 fine231 0 10f
vfine232 fine232_source 0 dc {fine > 232 ? vdd : 0}
rfine232 fine232_source fine232 1000
cfine232 fine232 0 10f
vfine233 fine233_source 0 dc {fine > 233 ? vdd : 0}
rfine233 fine233_source fine233 1000
cfine233 fine233 0 10f
vfine234 fine234_source 0 dc {fine > 234 ? vdd : 0}
rfine234 fine234_source fine234 1000
cfine234 fine234 0 10f
vfine235 fine235_source 0 dc {fine > 235 ? vdd : 0}
rfine235 fine235_source fine235 1000
cfine235 fine235 0 10f
vfine236 fine236_source 0 dc {fine > 236 ? vdd : 0}
rfine236 fine236_source fine236 1000
cfine236 fine236 0 10f
vfine237 fine237_source 0 dc {fine > 237 ? vdd : 0}
rfine237 fine237_source fine237 1000
cfine237 fine237 0 10f
vfine238 fine238_source 0 dc {fine > 238 ? vdd : 0}
rfine238 fine238_source fine238 1000
cfine238 fine238 0 10f
vfine239 fine239_source 0 dc {fine > 239 ? vdd : 0}
rfine239 fine239_source fine239 1000
cfine239 fine239 0 10f
vfine240 fine240_source 0 dc {fine > 240 ? vdd : 0}
rfine240 fine240_source fine240 1000
cfine240 fine240 0 10f
vfine241 fine241_source 0 dc {fine > 241 ? vdd : 0}
rfine241 fine241_source fine241 1000
cfine241 fine241 0 10f
vfine242 fine242_source 0 dc {fine > 242 ? vdd : 0}
rfine242 fine242_source fine242 1000
cfine242 fine242 0 10f
vfine243 fine243_source 0 dc {fine > 243 ? vdd : 0}
rfine243 fine243_source fine243 1000
cfine243 fine243 0 10f
vfine244 fine244_source 0 dc {fine > 244 ? vdd : 0}
rfine244 fine244_source fine244 1000
cfine244 fine244 0 10f
vfine245 fine245_source 0 dc {fine > 245 ? vdd : 0}
rfine245 fine245_source fine245 1000
cfine245 fine245 0 10f
vfine246 fine246_source 0 dc {fine > 246 ? vdd : 0}
rfine246 fine246_source fine246 1000
cfine246 fine246 0 10f
vfine247 fine247_source 0 dc {fine > 247 ? vdd : 0}
rfine247 fine247_source fine247 1000
cfine247 fine247 0 10f
vfine248 fine248_source 0 dc {fine > 248 ? vdd : 0}
rfine248 fine248_source fine248 1000
cfine248 fine248 0 10f
vfine249 fine249_source 0 dc {fine > 249 ? vdd : 0}
rfine249 fine249_source fine249 1000
cfine249 fine249 0 10f
vfine250 fine250_source 0 dc {fine > 250 ? vdd : 0}
rfine250 fine250_source fine250 1000
cfine250 fine250 0 10f
vfine251 fine251_source 0 dc {fine > 251 ? vdd : 0}
rfine251 fine251_source fine251 1000
cfine251 fine251 0 10f
vfine252 fine252_source 0 dc {fine > 252 ? vdd : 0}
rfine252 fine252_source fine252 1000
cfine252 fine252 0 10f
vfine253 fine253_source 0 dc {fine > 253 ? vdd : 0}
rfine253 fine253_source fine253 1000
cfine253 fine253 0 10f
vfine254 fine254_source 0 dc {fine > 254 ? vdd : 0}
rfine254 fine254_source fine254 1000
cfine254 fine254 0 10f
vsd sd_source 0 dc 0
rsd sd_source sd 1000
csd sd 0 10f

* the supply node is not called vdd here, since ngspice puts a parameter's value in place
* of any node from the 100th on that shares the parameter's name
xdco outp outn band4 band3 band2 band1 band0 fine254 fine253 fine252 fine251 fine250 fine249 fine248 fine247
+ fine246 fine245 fine244 fine243 fine242 fine241 fine240 fine239 fine238 fine237 fine236 fine235 fine234 fine233 fine232
+ fine231 fine230 fine229 fine228 fine227 fine226 fine225 fine224 fine223 fine222 fine221 fine220 fine219 fine218 fine217
+ fine216 fine215 fine214 fine213 fine212 fine211 fine210 fine209 fine208 fine207 fine206 fine205 fine204 fine203 fine202
+ fine201 fine200 fine199 fine198 fine197 fine196 fine195 fine194 fine193 fine192 fine191 fine190 fine189 fine188 fine187
+ fine186 fine185 fine184 fine183 fine182 fine181 fine180 fine179 fine178 fine177 fine176 fine175 fine174 fine173 fine172
+ fine171 fine170 fine169 fine168 fine167 fine166 fine165 fine164 fine163 fine162 fine161 fine160 fine159 fine158 fine157
+ fine156 fine155 fine154 fine153 fine152 fine151 fine150 fine149 fine148 fine147 fine146 fine145 fine144 fine143 fine142
+ fine141 fine140 fine139 fine138 fine137 fine136 fine135 fine134 fine133 fine132 fine131 fine130 fine129 fine128 fine127
+ fine126 fine125 fine124 fine123 fine122 fine121 fine120 fine119 fine118 fine117 fine116 fine115 fine114 fine113 fine112
+ fine111 fine110 fine109 fine108 fine107 fine106 fine105 fine104 fine103 fine102 fine101 fine100 fine99 fine98 fine97
+ fine96 fine95 fine94 fine93 fine92 fine91 fine90 fine89 fine88 fine87 fine86 fine85 fine84 fine83 fine82
+ fine81 fine80 fine79 fine78 fine77 fine76 fine75 fine74 fine73 fine72 fine71 fine70 fine69 fine68 fine67
+ fine66 fine65 fine64 fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52
+ fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37
+ fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 sd vb_tail supply 0 dco
