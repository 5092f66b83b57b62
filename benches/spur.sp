dco reference spur: tank and banks driven by the locked code sequence
.include corner.sp
.include cells.sp
.include levels.sp
.include start.sp
.include codes.sp

* supply through the pad into the chip's decoupling
vsupply supply_source 0 dc {vdd}
rsupply supply_source supply 0.5
xdecap supply 0 decap

* bias block and its reference load
xbias vb_tail iref por supply 0 bias
xiref_load iref iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* the supply node is not called vdd, since ngspice puts a parameter's value in place of any node from the
* 100th on that shares the parameter's name
xdco outp outn band4 band3 band2 band1 band0 fine254 fine253 fine252 fine251 fine250 fine249 fine248 fine247
+ fine246 fine245 fine244 fine243 fine242 fine241 fine240 fine239 fine238 fine237 fine236 fine235 fine234
+ fine233 fine232 fine231 fine230 fine229 fine228 fine227 fine226 fine225 fine224 fine223 fine222 fine221
+ fine220 fine219 fine218 fine217 fine216 fine215 fine214 fine213 fine212 fine211 fine210 fine209 fine208
+ fine207 fine206 fine205 fine204 fine203 fine202 fine201 fine200 fine199 fine198 fine197 fine196 fine195
+ fine194 fine193 fine192 fine191 fine190 fine189 fine188 fine187 fine186 fine185 fine184 fine183 fine182
+ fine181 fine180 fine179 fine178 fine177 fine176 fine175 fine174 fine173 fine172 fine171 fine170 fine169
+ fine168 fine167 fine166 fine165 fine164 fine163 fine162 fine161 fine160 fine159 fine158 fine157 fine156
+ fine155 fine154 fine153 fine152 fine151 fine150 fine149 fine148 fine147 fine146 fine145 fine144 fine143
+ fine142 fine141 fine140 fine139 fine138 fine137 fine136 fine135 fine134 fine133 fine132 fine131 fine130
+ fine129 fine128 fine127 fine126 fine125 fine124 fine123 fine122 fine121 fine120 fine119 fine118 fine117
+ fine116 fine115 fine114 fine113 fine112 fine111 fine110 fine109 fine108 fine107 fine106 fine105 fine104
+ fine103 fine102 fine101 fine100 fine99 fine98 fine97 fine96 fine95 fine94 fine93 fine92 fine91 fine90 fine89
+ fine88 fine87 fine86 fine85 fine84 fine83 fine82 fine81 fine80 fine79 fine78 fine77 fine76 fine75 fine74
+ fine73 fine72 fine71 fine70 fine69 fine68 fine67 fine66 fine65 fine64 fine63 fine62 fine61 fine60 fine59
+ fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44
+ fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29
+ fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14
+ fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 sd vb_tail supply 0
+ dco

* the divider's buffer, loaded by its first stage, and the output gate's, loaded by its clock gates
xbuffer outp outn clk clkb supply 0 dco_buffer
cclk clk 0 10f
cclkb clkb 0 10f
xbuffer_out outp outn clk_out clkb_out supply 0 dco_buffer
cclk_out clk_out 0 60f
cclkb_out clkb_out 0 40f

.save v(outp) v(outn) v(vb_tail)
.options method=trap klu
.control
* wrdata at 12 digits: at 7 a step under a femtosecond repeats a time
set numdgt=12
tran $step $stop $record $step
wrdata spur.txt v(outp) v(outn)
wrdata bias.txt v(vb_tail)
rusage everything
.endc
.end
