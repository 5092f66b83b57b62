dco start-up from a supply ramp at the reset codes
.include ../circuits/coil.sp
.include ../circuits/dco_core.sp
.include ../circuits/band_bank.sp
.include ../circuits/varactor_unit.sp
.include ../circuits/varactor_group.sp
.include ../circuits/dco.sp
.include ../circuits/dco_buffer.sp
.include ../circuits/bias.sp

* fine bank at the reset code, units 0 to 127 on and the rest off, as one group of each state
.subckt fine_bank outp outn fine254 fine253 fine252 fine251 fine250 fine249 fine248 fine247 fine246
+ fine245 fine244 fine243 fine242 fine241 fine240 fine239 fine238 fine237 fine236 fine235 fine234
+ fine233 fine232 fine231 fine230 fine229 fine228 fine227 fine226 fine225 fine224 fine223 fine222
+ fine221 fine220 fine219 fine218 fine217 fine216 fine215 fine214 fine213 fine212 fine211 fine210
+ fine209 fine208 fine207 fine206 fine205 fine204 fine203 fine202 fine201 fine200 fine199 fine198
+ fine197 fine196 fine195 fine194 fine193 fine192 fine191 fine190 fine189 fine188 fine187 fine186
+ fine185 fine184 fine183 fine182 fine181 fine180 fine179 fine178 fine177 fine176 fine175 fine174
+ fine173 fine172 fine171 fine170 fine169 fine168 fine167 fine166 fine165 fine164 fine163 fine162
+ fine161 fine160 fine159 fine158 fine157 fine156 fine155 fine154 fine153 fine152 fine151 fine150
+ fine149 fine148 fine147 fine146 fine145 fine144 fine143 fine142 fine141 fine140 fine139 fine138
+ fine137 fine136 fine135 fine134 fine133 fine132 fine131 fine130 fine129 fine128 fine127 fine126
+ fine125 fine124 fine123 fine122 fine121 fine120 fine119 fine118 fine117 fine116 fine115 fine114
+ fine113 fine112 fine111 fine110 fine109 fine108 fine107 fine106 fine105 fine104 fine103 fine102
+ fine101 fine100 fine99 fine98 fine97 fine96 fine95 fine94 fine93 fine92 fine91 fine90 fine89
+ fine88 fine87 fine86 fine85 fine84 fine83 fine82 fine81 fine80 fine79 fine78 fine77 fine76 fine75
+ fine74 fine73 fine72 fine71 fine70 fine69 fine68 fine67 fine66 fine65 fine64 fine63 fine62 fine61
+ fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47
+ fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33
+ fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19
+ fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4
+ fine3 fine2 fine1 fine0 sd vdd vss
xgroup_on outp outn vdd vdd vss varactor_group units=128
xgroup_off outp outn vss vdd vss varactor_group units=127
xdither outp outn sd vdd vss varactor_unit
.ends fine_bank

* supply ramp through the package and grid
vsupply supply_source 0 dc {vdd} pwl(0 0 20n {vdd})
rsupply supply_source supply 0.5

* meters
vmeter_dco supply supply_dco 0
vmeter_buffer supply supply_buffer 0
vmeter_bias supply supply_bias 0

* bias block and its reference load
xbias vb_tail iref por supply_bias 0 bias
xiref_load iref iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* reset codes, band 16 and fine 128, from logic outputs
rcode_high supply code_high 200
rcode_low code_low 0 200

* the supply node is not called vdd in this line, since ngspice puts the parameter's value
* in place of a node from the 100th on that shares a parameter's name
xdco outp outn code_high code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_low vb_tail supply_dco 0 dco

* the divider's buffer, loaded by its first stage, and the output gate's, loaded by its clock gates
xbuffer outp outn clk clkb supply_buffer 0 dco_buffer
cclk clk 0 10f
cclkb clkb 0 10f
xbuffer_out outp outn clk_out clkb_out supply_buffer 0 dco_buffer
cclk_out clk_out 0 60f
cclkb_out clkb_out 0 40f

* tank noise
* devices are silent in a transient, so a seeded current with about the tank's thermal
* noise density near 4 GHz (4kT/200 ohm) starts the oscillation, not a numerical accident
inoise 0 outp dc 0 trrandom(2 50p 0 1u)

* small-signal probe
iprobe outn outp dc 0 ac 1

* the bias block also has a zero-current dc solution, which the operating point can fall
* into at slow and cold, so steer it to the running state that the transient reaches
.nodeset v(xbias.vbn)=0.5 v(xbias.vbp)=0.45 v(vb_tail)=0.4

.options method=trap klu
.control
set num_threads=1

* loop gain at the operating point
op
let gm = @n.xdco.xcore.xm_left.nsg13_lv_nmos[gm]
ac lin 801 3g 5g
let zdiff = v(outp) - v(outn)
let zreal = real(zdiff)
let zimag = imag(zdiff)
meas ac f_res when zimag=0 cross=1
meas ac r_res find zreal when zimag=0 cross=1
let g_tank = 1/r_res + op1.gm/2
let loop_gain = op1.gm/2/g_tank
print loop_gain

* start-up, keeping only the vectors it reads
* the swing follows the tail bias, which at slow still rises at 150 ns, so run in 5 ns pieces until
* two neighbouring 5 ns windows agree within 0.25%, and void the run if they never do
save v(outp) v(outn) i(vmeter_dco) i(vmeter_buffer)
stop when time > 100n
tran 5p 255n 0 5p
let pieces = 20
let flat = 0
while flat = 0
  let check = pieces*5n
  let vdiff = v(outp) - v(outn)
  let early = (time ge (check - 10n)) and (time le (check - 5n))
  let late = (time ge (check - 5n)) and (time le check)
  let swing_early = vecmax(vdiff*early) - vecmin(vdiff*early)
  let swing_late = vecmax(vdiff*late) - vecmin(vdiff*late)
  let growth = abs(swing_late/swing_early - 1)
  * under 0.5 V it is the noise before start-up, which is flat too
  if swing_late > 0.5
    if growth < 2.5m
      let flat = 1
    end
  end
  if flat = 0
    if pieces >= 50
      echo Error: the tank swing still moves by $&growth in 5 ns at 250 ns
      let flat = 1
    else
      let pieces = pieces + 1
      let check = pieces*5n
      delete all
      stop when time > $&check
      resume
    end
  end
end

* final window, the last 5 ns
let final = check - 5n
let final_ns = pieces*5 - 5
let vdiff = v(outp) - v(outn)
meas tran swing_pp pp vdiff from=$&final to=$&check
meas tran tail avg i(vmeter_dco) from=$&final to=$&check
meas tran buffer avg i(vmeter_buffer) from=$&final to=$&check
meas tran period trig vdiff val=0 td=$&final rise=1 targ vdiff val=0 td=$&final rise=11

* settling, the end of the last 1 ns window whose peak is under 90% of the final swing
let level = 0.45*swing_pp
linearize v(outp) v(outn)
let vsettle = v(outp) - v(outn)
let samples = 200
let window = 0
let settle = 0
while window < tran1.final_ns
  let first = window*samples
  let last = first + samples - 1
  let peak = vecmax(vsettle[first,last])
  if peak < tran1.level
    let settle = (window + 1)*1n
  end
  let window = window + 1
end

let settle_ns = settle*1e9
let tail_ma = tran1.tail*1e3
let buffer_ma = tran1.buffer*1e3
let swing_v = tran1.swing_pp/2
let freq_ghz = 10/tran1.period/1e9
print settle_ns tail_ma buffer_ma swing_v freq_ghz
rusage everything
.endc
.end
