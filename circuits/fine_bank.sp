.subckt fine_bank outp outn fine254 fine253 fine252 fine251 fine250 fine249 fine248 fine247
+ fine246 fine245 fine244 fine243 fine242 fine241 fine240 fine239 fine238 fine237 fine236 fine235
+ fine234 fine233 fine232 fine231 fine230 fine229 fine228 fine227 fine226 fine225 fine224 fine223
+ fine222 fine221 fine220 fine219 fine218 fine217 fine216 fine215 fine214 fine213 fine212 fine211
+ fine210 fine209 fine208 fine207 fine206 fine205 fine204 fine203 fine202 fine201 fine200 fine199
+ fine198 fine197 fine196 fine195 fine194 fine193 fine192 fine191 fine190 fine189 fine188 fine187
+ fine186 fine185 fine184 fine183 fine182 fine181 fine180 fine179 fine178 fine177 fine176 fine175
+ fine174 fine173 fine172 fine171 fine170 fine169 fine168 fine167 fine166 fine165 fine164 fine163
+ fine162 fine161 fine160 fine159 fine158 fine157 fine156 fine155 fine154 fine153 fine152 fine151
+ fine150 fine149 fine148 fine147 fine146 fine145 fine144 fine143 fine142 fine141 fine140 fine139
+ fine138 fine137 fine136 fine135 fine134 fine133 fine132 fine131 fine130 fine129 fine128 fine127
+ fine126 fine125 fine124 fine123 fine122 fine121 fine120 fine119 fine118 fine117 fine116 fine115
+ fine114 fine113 fine112 fine111 fine110 fine109 fine108 fine107 fine106 fine105 fine104 fine103
+ fine102 fine101 fine100 fine99 fine98 fine97 fine96 fine95 fine94 fine93 fine92 fine91 fine90
+ fine89 fine88 fine87 fine86 fine85 fine84 fine83 fine82 fine81 fine80 fine79 fine78 fine77 fine76
+ fine75 fine74 fine73 fine72 fine71 fine70 fine69 fine68 fine67 fine66 fine65 fine64 fine63 fine62
+ fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48
+ fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34
+ fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20
+ fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6
+ fine5 fine4 fine3 fine2 fine1 fine0 sd vdd vss

* thermometer units
xunit0 outp outn fine0 vdd vss varactor_unit
xunit1 outp outn fine1 vdd vss varactor_unit
xunit2 outp outn fine2 vdd vss varactor_unit
xunit3 outp outn fine3 vdd vss varactor_unit
xunit4 outp outn fine4 vdd vss varactor_unit
xunit5 outp outn fine5 vdd vss varactor_unit
xunit6 outp outn fine6 vdd vss varactor_unit
xunit7 outp outn fine7 vdd vss varactor_unit
xunit8 outp outn fine8 vdd vss varactor_unit
xunit9 outp outn fine9 vdd vss varactor_unit
xunit10 outp outn fine10 vdd vss varactor_unit
xunit11 outp outn fine11 vdd vss varactor_unit
xunit12 outp outn fine12 vdd vss varactor_unit
xunit13 outp outn fine13 vdd vss varactor_unit
xunit14 outp outn fine14 vdd vss varactor_unit
xunit15 outp outn fine15 vdd vss varactor_unit
xunit16 outp outn fine16 vdd vss varactor_unit
xunit17 outp outn fine17 vdd vss varactor_unit
xunit18 outp outn fine18 vdd vss varactor_unit
xunit19 outp outn fine19 vdd vss varactor_unit
xunit20 outp outn fine20 vdd vss varactor_unit
xunit21 outp outn fine21 vdd vss varactor_unit
xunit22 outp outn fine22 vdd vss varactor_unit
xunit23 outp outn fine23 vdd vss varactor_unit
xunit24 outp outn fine24 vdd vss varactor_unit
xunit25 outp outn fine25 vdd vss varactor_unit
xunit26 outp outn fine26 vdd vss varactor_unit
xunit27 outp outn fine27 vdd vss varactor_unit
xunit28 outp outn fine28 vdd vss varactor_unit
xunit29 outp outn fine29 vdd vss varactor_unit
xunit30 outp outn fine30 vdd vss varactor_unit
xunit31 outp outn fine31 vdd vss varactor_unit
xunit32 outp outn fine32 vdd vss varactor_unit
xunit33 outp outn fine33 vdd vss varactor_unit
xunit34 outp outn fine34 vdd vss varactor_unit
xunit35 outp outn fine35 vdd vss varactor_unit
xunit36 outp outn fine36 vdd vss varactor_unit
xunit37 outp outn fine37 vdd vss varactor_unit
xunit38 outp outn fine38 vdd vss varactor_unit
xunit39 outp outn fine39 vdd vss varactor_unit
xunit40 outp outn fine40 vdd vss varactor_unit
xunit41 outp outn fine41 vdd vss varactor_unit
xunit42 outp outn fine42 vdd vss varactor_unit
xunit43 outp outn fine43 vdd vss varactor_unit
xunit44 outp outn fine44 vdd vss varactor_unit
xunit45 outp outn fine45 vdd vss varactor_unit
xunit46 outp outn fine46 vdd vss varactor_unit
xunit47 outp outn fine47 vdd vss varactor_unit
xunit48 outp outn fine48 vdd vss varactor_unit
xunit49 outp outn fine49 vdd vss varactor_unit
xunit50 outp outn fine50 vdd vss varactor_unit
xunit51 outp outn fine51 vdd vss varactor_unit
xunit52 outp outn fine52 vdd vss varactor_unit
xunit53 outp outn fine53 vdd vss varactor_unit
xunit54 outp outn fine54 vdd vss varactor_unit
xunit55 outp outn fine55 vdd vss varactor_unit
xunit56 outp outn fine56 vdd vss varactor_unit
xunit57 outp outn fine57 vdd vss varactor_unit
xunit58 outp outn fine58 vdd vss varactor_unit
xunit59 outp outn fine59 vdd vss varactor_unit
xunit60 outp outn fine60 vdd vss varactor_unit
xunit61 outp outn fine61 vdd vss varactor_unit
xunit62 outp outn fine62 vdd vss varactor_unit
xunit63 outp outn fine63 vdd vss varactor_unit
xunit64 outp outn fine64 vdd vss varactor_unit
xunit65 outp outn fine65 vdd vss varactor_unit
xunit66 outp outn fine66 vdd vss varactor_unit
xunit67 outp outn fine67 vdd vss varactor_unit
xunit68 outp outn fine68 vdd vss varactor_unit
xunit69 outp outn fine69 vdd vss varactor_unit
xunit70 outp outn fine70 vdd vss varactor_unit
xunit71 outp outn fine71 vdd vss varactor_unit
xunit72 outp outn fine72 vdd vss varactor_unit
xunit73 outp outn fine73 vdd vss varactor_unit
xunit74 outp outn fine74 vdd vss varactor_unit
xunit75 outp outn fine75 vdd vss varactor_unit
xunit76 outp outn fine76 vdd vss varactor_unit
xunit77 outp outn fine77 vdd vss varactor_unit
xunit78 outp outn fine78 vdd vss varactor_unit
xunit79 outp outn fine79 vdd vss varactor_unit
xunit80 outp outn fine80 vdd vss varactor_unit
xunit81 outp outn fine81 vdd vss varactor_unit
xunit82 outp outn fine82 vdd vss varactor_unit
xunit83 outp outn fine83 vdd vss varactor_unit
xunit84 outp outn fine84 vdd vss varactor_unit
xunit85 outp outn fine85 vdd vss varactor_unit
xunit86 outp outn fine86 vdd vss varactor_unit
xunit87 outp outn fine87 vdd vss varactor_unit
xunit88 outp outn fine88 vdd vss varactor_unit
xunit89 outp outn fine89 vdd vss varactor_unit
xunit90 outp outn fine90 vdd vss varactor_unit
xunit91 outp outn fine91 vdd vss varactor_unit
xunit92 outp outn fine92 vdd vss varactor_unit
xunit93 outp outn fine93 vdd vss varactor_unit
xunit94 outp outn fine94 vdd vss varactor_unit
xunit95 outp outn fine95 vdd vss varactor_unit
xunit96 outp outn fine96 vdd vss varactor_unit
xunit97 outp outn fine97 vdd vss varactor_unit
xunit98 outp outn fine98 vdd vss varactor_unit
xunit99 outp outn fine99 vdd vss varactor_unit
xunit100 outp outn fine100 vdd vss varactor_unit
xunit101 outp outn fine101 vdd vss varactor_unit
xunit102 outp outn fine102 vdd vss varactor_unit
xunit103 outp outn fine103 vdd vss varactor_unit
xunit104 outp outn fine104 vdd vss varactor_unit
xunit105 outp outn fine105 vdd vss varactor_unit
xunit106 outp outn fine106 vdd vss varactor_unit
xunit107 outp outn fine107 vdd vss varactor_unit
xunit108 outp outn fine108 vdd vss varactor_unit
xunit109 outp outn fine109 vdd vss varactor_unit
xunit110 outp outn fine110 vdd vss varactor_unit
xunit111 outp outn fine111 vdd vss varactor_unit
xunit112 outp outn fine112 vdd vss varactor_unit
xunit113 outp outn fine113 vdd vss varactor_unit
xunit114 outp outn fine114 vdd vss varactor_unit
xunit115 outp outn fine115 vdd vss varactor_unit
xunit116 outp outn fine116 vdd vss varactor_unit
xunit117 outp outn fine117 vdd vss varactor_unit
xunit118 outp outn fine118 vdd vss varactor_unit
xunit119 outp outn fine119 vdd vss varactor_unit
xunit120 outp outn fine120 vdd vss varactor_unit
xunit121 outp outn fine121 vdd vss varactor_unit
xunit122 outp outn fine122 vdd vss varactor_unit
xunit123 outp outn fine123 vdd vss varactor_unit
xunit124 outp outn fine124 vdd vss varactor_unit
xunit125 outp outn fine125 vdd vss varactor_unit
xunit126 outp outn fine126 vdd vss varactor_unit
xunit127 outp outn fine127 vdd vss varactor_unit
xunit128 outp outn fine128 vdd vss varactor_unit
xunit129 outp outn fine129 vdd vss varactor_unit
xunit130 outp outn fine130 vdd vss varactor_unit
xunit131 outp outn fine131 vdd vss varactor_unit
xunit132 outp outn fine132 vdd vss varactor_unit
xunit133 outp outn fine133 vdd vss varactor_unit
xunit134 outp outn fine134 vdd vss varactor_unit
xunit135 outp outn fine135 vdd vss varactor_unit
xunit136 outp outn fine136 vdd vss varactor_unit
xunit137 outp outn fine137 vdd vss varactor_unit
xunit138 outp outn fine138 vdd vss varactor_unit
xunit139 outp outn fine139 vdd vss varactor_unit
xunit140 outp outn fine140 vdd vss varactor_unit
xunit141 outp outn fine141 vdd vss varactor_unit
xunit142 outp outn fine142 vdd vss varactor_unit
xunit143 outp outn fine143 vdd vss varactor_unit
xunit144 outp outn fine144 vdd vss varactor_unit
xunit145 outp outn fine145 vdd vss varactor_unit
xunit146 outp outn fine146 vdd vss varactor_unit
xunit147 outp outn fine147 vdd vss varactor_unit
xunit148 outp outn fine148 vdd vss varactor_unit
xunit149 outp outn fine149 vdd vss varactor_unit
xunit150 outp outn fine150 vdd vss varactor_unit
xunit151 outp outn fine151 vdd vss varactor_unit
xunit152 outp outn fine152 vdd vss varactor_unit
xunit153 outp outn fine153 vdd vss varactor_unit
xunit154 outp outn fine154 vdd vss varactor_unit
xunit155 outp outn fine155 vdd vss varactor_unit
xunit156 outp outn fine156 vdd vss varactor_unit
xunit157 outp outn fine157 vdd vss varactor_unit
xunit158 outp outn fine158 vdd vss varactor_unit
xunit159 outp outn fine159 vdd vss varactor_unit
xunit160 outp outn fine160 vdd vss varactor_unit
xunit161 outp outn fine161 vdd vss varactor_unit
xunit162 outp outn fine162 vdd vss varactor_unit
xunit163 outp outn fine163 vdd vss varactor_unit
xunit164 outp outn fine164 vdd vss varactor_unit
xunit165 outp outn fine165 vdd vss varactor_unit
xunit166 outp outn fine166 vdd vss varactor_unit
xunit167 outp outn fine167 vdd vss varactor_unit
xunit168 outp outn fine168 vdd vss varactor_unit
xunit169 outp outn fine169 vdd vss varactor_unit
xunit170 outp outn fine170 vdd vss varactor_unit
xunit171 outp outn fine171 vdd vss varactor_unit
xunit172 outp outn fine172 vdd vss varactor_unit
xunit173 outp outn fine173 vdd vss varactor_unit
xunit174 outp outn fine174 vdd vss varactor_unit
xunit175 outp outn fine175 vdd vss varactor_unit
xunit176 outp outn fine176 vdd vss varactor_unit
xunit177 outp outn fine177 vdd vss varactor_unit
xunit178 outp outn fine178 vdd vss varactor_unit
xunit179 outp outn fine179 vdd vss varactor_unit
xunit180 outp outn fine180 vdd vss varactor_unit
xunit181 outp outn fine181 vdd vss varactor_unit
xunit182 outp outn fine182 vdd vss varactor_unit
xunit183 outp outn fine183 vdd vss varactor_unit
xunit184 outp outn fine184 vdd vss varactor_unit
xunit185 outp outn fine185 vdd vss varactor_unit
xunit186 outp outn fine186 vdd vss varactor_unit
xunit187 outp outn fine187 vdd vss varactor_unit
xunit188 outp outn fine188 vdd vss varactor_unit
xunit189 outp outn fine189 vdd vss varactor_unit
xunit190 outp outn fine190 vdd vss varactor_unit
xunit191 outp outn fine191 vdd vss varactor_unit
xunit192 outp outn fine192 vdd vss varactor_unit
xunit193 outp outn fine193 vdd vss varactor_unit
xunit194 outp outn fine194 vdd vss varactor_unit
xunit195 outp outn fine195 vdd vss varactor_unit
xunit196 outp outn fine196 vdd vss varactor_unit
xunit197 outp outn fine197 vdd vss varactor_unit
xunit198 outp outn fine198 vdd vss varactor_unit
xunit199 outp outn fine199 vdd vss varactor_unit
xunit200 outp outn fine200 vdd vss varactor_unit
xunit201 outp outn fine201 vdd vss varactor_unit
xunit202 outp outn fine202 vdd vss varactor_unit
xunit203 outp outn fine203 vdd vss varactor_unit
xunit204 outp outn fine204 vdd vss varactor_unit
xunit205 outp outn fine205 vdd vss varactor_unit
xunit206 outp outn fine206 vdd vss varactor_unit
xunit207 outp outn fine207 vdd vss varactor_unit
xunit208 outp outn fine208 vdd vss varactor_unit
xunit209 outp outn fine209 vdd vss varactor_unit
xunit210 outp outn fine210 vdd vss varactor_unit
xunit211 outp outn fine211 vdd vss varactor_unit
xunit212 outp outn fine212 vdd vss varactor_unit
xunit213 outp outn fine213 vdd vss varactor_unit
xunit214 outp outn fine214 vdd vss varactor_unit
xunit215 outp outn fine215 vdd vss varactor_unit
xunit216 outp outn fine216 vdd vss varactor_unit
xunit217 outp outn fine217 vdd vss varactor_unit
xunit218 outp outn fine218 vdd vss varactor_unit
xunit219 outp outn fine219 vdd vss varactor_unit
xunit220 outp outn fine220 vdd vss varactor_unit
xunit221 outp outn fine221 vdd vss varactor_unit
xunit222 outp outn fine222 vdd vss varactor_unit
xunit223 outp outn fine223 vdd vss varactor_unit
xunit224 outp outn fine224 vdd vss varactor_unit
xunit225 outp outn fine225 vdd vss varactor_unit
xunit226 outp outn fine226 vdd vss varactor_unit
xunit227 outp outn fine227 vdd vss varactor_unit
xunit228 outp outn fine228 vdd vss varactor_unit
xunit229 outp outn fine229 vdd vss varactor_unit
xunit230 outp outn fine230 vdd vss varactor_unit
xunit231 outp outn fine231 vdd vss varactor_unit
xunit232 outp outn fine232 vdd vss varactor_unit
xunit233 outp outn fine233 vdd vss varactor_unit
xunit234 outp outn fine234 vdd vss varactor_unit
xunit235 outp outn fine235 vdd vss varactor_unit
xunit236 outp outn fine236 vdd vss varactor_unit
xunit237 outp outn fine237 vdd vss varactor_unit
xunit238 outp outn fine238 vdd vss varactor_unit
xunit239 outp outn fine239 vdd vss varactor_unit
xunit240 outp outn fine240 vdd vss varactor_unit
xunit241 outp outn fine241 vdd vss varactor_unit
xunit242 outp outn fine242 vdd vss varactor_unit
xunit243 outp outn fine243 vdd vss varactor_unit
xunit244 outp outn fine244 vdd vss varactor_unit
xunit245 outp outn fine245 vdd vss varactor_unit
xunit246 outp outn fine246 vdd vss varactor_unit
xunit247 outp outn fine247 vdd vss varactor_unit
xunit248 outp outn fine248 vdd vss varactor_unit
xunit249 outp outn fine249 vdd vss varactor_unit
xunit250 outp outn fine250 vdd vss varactor_unit
xunit251 outp outn fine251 vdd vss varactor_unit
xunit252 outp outn fine252 vdd vss varactor_unit
xunit253 outp outn fine253 vdd vss varactor_unit
xunit254 outp outn fine254 vdd vss varactor_unit

* dither unit
xdither outp outn sd vdd vss varactor_unit

.ends fine_bank
