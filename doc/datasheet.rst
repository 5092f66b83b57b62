perlite datasheet
=================

perlite is a divider-based all-digital PLL that multiplies a 125 MHz reference by 32 to a differential
4.000 GHz clock on IHP SG13G2 at 1.2 V. It clocks the sample-and-hold of a time-interleaved ADC, and its own
frequency monitor, loss-of-reference detector and DCO watchdog gate the output so that the converter is never
clocked by a bad edge.

Every figure below names the run that made it and says whether it comes from the model, the schematic or an
extracted layout, and whether it is an estimate. The band bank is drawn, and every bench that holds it
simulates its extraction (capacitance only): the tuning, start-up, divider, model and loop benches. Their
figures are marked "extracted bank", and every other block in them is simulated from its schematic. The
logic's timing (Logic flow) is taken on the flow's routed and extracted layout.

Ports
-----

============== ========= ==============================================================
Port           Direction Description
============== ========= ==============================================================
ref_in         in        125 MHz reference from a 50 ohm source, 50 ps edges
rst_n          in        reset, low active: clears the logic at once and closes the output gate through its synchroniser; held low at power-up until vdd is within 1.14 to 1.26 V
sck, csn, sdi  in        register port, sampled by ckr, sck up to 10 MHz
sdo            out       register read data
clk_p, clk_n   out       4.000 GHz differential clock, 200 fF per side
lock           out       lock, cleared by loss of reference and by the DCO watchdog
lor            out       loss of reference
mon_err        out       frequency monitor error, or no divided clock for four reference periods
vdd, vss       supply    1.2 V, 5% either way
============== ========= ==============================================================

The register map is in the register reference manual (Registers).

Operation
---------

After reset the DCO runs at band 16 and fine code 128 with the output gated off. Calibration starts once por
has fallen and rst_n is high. A calibration made below 1.14 V can leave the DCO beyond the fine range once the
supply reaches it, so rst_n is held low until vdd is within range, or a restart is written once it is. The
logic searches the bands by counting div8 edges in windows of 64 to 256 reference periods, checks the
neighbouring band, moves the fine word until a 1024-period count is within one count of the target (a step
sized from a count within four is taken without a count to confirm it), and normalises the TDC by averaging 16
conversions of one DCO period and 16 of zero. The phase loop then runs at four times its gains while the TDC
code saturates and at its 1 MHz gains after that. Lock is asserted after 64 consecutive reference periods with
a phase error under a tenth of a DCO period. The band found at calibration is held, so the fine word alone
follows later changes of temperature and supply. A temperature change after calibration that needs more than
the fine range drops lock and closes the gate, and a restart calibrates again. The output gate opens on lock
and the enable register, and closes on loss of reference, on a monitor error (unless auto-gating is off) and
on loss of the DCO. A reference dropout during calibration discards the window in progress and repeats that
step when the reference returns.

Performance
-----------

Figures from ``signoff run signoff/perlite.toml`` in the CI check on a clean clone of dc4eb8a (2026-12-25),
schematic simulations unless marked, with the band bank's extraction in every bench that holds it
("extracted bank"). That check ran beside other jobs that took three to four of the eight cores, so its
times are long. Its divider bench stopped at tt and 125 C, and that row's figures come from a hand run of
the bench on b3cb339, whose change for the divider is its band search (Divider's band at lock, in the
design failures). Every DCO deck in that run simulates the fine bank's static units as one group of each
state, and the whole bank is run once at each corner against them. Limits are the
specification's, except those of bias_restart and model_lock, which are the project's own rows. Rows that
are not run stand in signoff/pending with their reasons. The output gate's rows, the loop's rows and the
rows of hand-run benches come from the later runs that each names.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - kind
   * - band_low, lowest frequency (GHz)
     - at most 3.90
     - 3.728
     - 3.624
     - 3.830
     - schematic, extracted bank
   * - band_high, highest frequency (GHz)
     - at least 4.10
     - 4.249
     - 4.169
     - 4.329
     - schematic, extracted bank
   * - fine_range (band steps)
     - at least 2
     - 4.39
     - 3.68
     - 5.51
     - schematic, extracted bank, at band 16
   * - fine_step (kHz)
     - at most 500
     - 330.4
     - 299.0
     - 378.9
     - schematic, extracted bank
   * - band step at bands 0, 16 and 31 (MHz)
     - printed
     - 17.95, 14.97, 12.46
     - 19.45, 15.95, 13.14
     - 16.45, 13.95, 11.71
     - schematic, extracted bank
   * - band 16 at 50, 200, 400 steps a cycle (GHz)
     - printed
     - 3.9527, 3.9554, 3.9556
     - 3.8581, 3.8604, 3.8606
     - 4.0451, 4.0493, 4.0496
     - schematic, extracted bank
   * - whole fine bank against the groups (ppm)
     - at most 50
     - 8.8
     - 8.5
     - 6.7
     - schematic, extracted bank, band 16 and fine code 128
   * - tdc_step (ps)
     - under 20 at slow
     - 11.28 to 12.81 (mismatch samples)
     - 16.64
     - 8.45
     - schematic; a coarse sweep and a second sweep in 5 ps points around each end of the range
   * - tdc_step_mismatch, 10 samples (ps)
     - under 20
     - 11.28 to 12.81
     - 
     - 
     - schematic, mismatch
   * - tdc_range (ps)
     - over 250 at fast
     - 439.9 to 499.7 (mismatch samples)
     - 649.1
     - 329.6
     - schematic
   * - divider_speed (GHz)
     - at least 4.8
     - 6.4
     - 4.8 (-40 C and 125 C)
     - 6.4
     - schematic
   * - divider_retime slack (ps)
     - at least 30
     - 70.5 (-40 C), 61.5 (125 C)
     - 67.1 (-40 C), 70.9 (125 C)
     - 47.4 (-40 C), 40.3 (125 C)
     - schematic, extracted bank, clk from dco_buffer on a running tank
   * - dco_start (ns)
     - at most 200
     - 97
     - 124
     - 57
     - schematic, extracted bank, run until the swing is flat
   * - bias_start (ns)
     - at most 1000
     - 0
     - 0
     - 0
     - schematic; the bias current passes 90% before the 10 us ramp ends, and por falls 322 and 2,192 ns after the ramp at tt and slow and 1,104 ns before its end at fast, with the bias current at 98.9% or more
   * - bias_restart (ns)
     - at most 1000
     - 62.9
     - 98.9
     - 18.3
     - schematic, from the zero-current state with the supply up
   * - gate_pulse (% of period)
     - at least 40
     - 49.17
     - 43.45; 47.43 at -40 C (gate_pulse_cold)
     - 49.47
     - schematic, outbuf runs on 17bf141 (2026-12-26), clk from dco_buffer on sine sources of the tank's
       swing; enable, reset, por release, supply-ramp and release cases. por's assertion, which comes only
       with the supply below its detection level, clears the gate at once and can cut a pulse short
   * - gate_sweep (% of period)
     - at least 40
     - 49.17
     - 43.61; 47.43 at -40 C (gate_sweep_cold)
     - 49.47
     - schematic, outbuf runs on 17bf141; rst_n and gate_en stepped in 50, 5 and 1 ps across the first
       synchroniser flop's sampling edge
   * - gate_runts
     - at most 0
     - 0
     - 0; 0 at -40 C (gate_runts_cold)
     - 0
     - schematic, outbuf runs on 17bf141; peaks at either output that turn back between 10% and 90% of the
       supply
   * - logic_bench failures
     - 0
     - 0
     - 
     - 
     - model, typical plan parameters
   * - logic_reset unknown outputs
     - 0
     - 0
     - 
     - 
     - RTL and gate level in Icarus
   * - lor_detect (reference periods)
     - at most 4
     - 2.47
     - 
     - 
     - model
   * - monitor_wide missed, monitor_narrow false
     - 0, 0
     - 0, 0
     - 
     - 
     - model
   * - lock_time from reset (us)
     - stretch, 10
     - 21.3 (logic bench), 21.1 (model bench)
     - 19.6 (model bench)
     - 20.4 (model bench)
     - model; the logic bench uses plan parameters and 16 start phases, the model bench fitted ones (extracted bank)
   * - model_lock, lock from reset in the model (1 = yes)
     - 1
     - 1
     - 1
     - 1
     - model bench with parameters fitted at each corner
   * - lock_tt and lock (locked, 1 = yes)
     - 1
     - 1: settling run locked and stopped after 156 periods; ten-period run held 32 DCO periods between every pair of divr edges and took the 100 ps step as 99.6 ps, ending 78.3 ps late
     - 1: settling run locked after 185 periods; ten-period run held 32 and took the step as 98.8 ps, ending 76.0 ps late
     - 1: settling run locked after 152 periods; ten-period run held 32 and took the step as 99.8 ps, ending 76.0 ps late
     - schematic, extracted bank, loop bench in the CI check of bb808d7 (2026-12-26), two-run form (settling run with behavioural oscillator and dividers, ten periods on transistors, each against a twin without the step)
   * - ten-period run's frequency offset from the model (ppm)
     - printed
     - -1300
     - -1384
     - -1225
     - schematic, extracted bank, CI check of bb808d7, clk edges over the two periods before the step against the fitted model at the run's mean code
   * - model_agreement (%)
     - at most 20
     - 11.9 (settling run 11.9, ten-period run 9.6)
     - 6.5 (settling run 6.5, ten-period run 3.4)
     - 11.1 (settling run 4.0, ten-period run 11.1)
     - schematic, extracted bank, loop bench in the CI check of bb808d7; the worse of the two runs, the ten-period run less its twin against the model
   * - power in lock (mW)
     - at most 90 at tt
     - 47.07 (28.65 analog, 18.42 logic)
     - 41.66 (26.51 analog, 15.15 logic)
     - 53.37 (30.89 analog, 22.48 logic)
     - analog blocks: schematic, extracted bank, ten-period run in the CI check of bb808d7; logic: estimate (see Logic power)
   * - jitter (ps rms)
     - at most 1.5 at tt
     - 0.763 (DCO phase noise 0.372)
     - 
     - 
     - model on the loop fitted at tt, with the DCO's noise from dco_noise (extracted band bank and schematic
       elsewhere, estimate); jitter bench, hand run on f0fc8d3 (2026-12-25), see Jitter budget
   * - ref_spur, larger sideband at the reference offset (dBc)
     - at most -40 at slow
     - 
     - -91.73 (upper -93.81), under the record's floor of -90.73
     - 
     - extracted band bank and schematic elsewhere, spur bench in a hand run on bb808d7 (see Reference spur)
   * - isf_tail, rms effective ISF of the split tail over the plain tail's
     - at most 0.5
     - 0.736
     - 0.658
     - 0.800
     - schematic, estimate; isf bench, hand runs on 0f1c623 (2026-12-25), see Impulse sensitivity
   * - flow_route, flow_setup and flow_hold at slow and fast (violations, ns)
     - 0, at least 0
     - 0; setup 0.1925 and hold 0.1966 at slow, setup 0.8959 and hold 0.0815 at fast
     - 
     - 
     - routed layout with OpenRCX parasitics, 5% derate, flow bench in a hand run on 416f647 (see Logic flow)
   * - fom_1mhz, DCO figure of merit at 1 MHz (dB)
     - at most -172 at slow
     - -170.10
     - -171.50, missed
     - -169.63 (the row binds at slow)
     - extracted band bank and schematic elsewhere, estimate; dco_noise bench, hand runs on fb39867
       (2026-12-25), see DCO phase noise
   * - fom_100khz, at 100 kHz (dB)
     - stretch, at most -165
     - -164.03
     - -164.86
     - -163.98
     - as fom_1mhz, fast on 222ed56

The lock-transient plot (lock_loop_tt.png beside this datasheet) is drawn from the loop bench's run at tt in
the CI check of dc4eb8a (schematic, extracted bank): the model and the settling run from the 100 ps step on,
and the ten-period run less its twin against the model.

The output gate's supply power is 15.36 mW at tt (outbuf run on 17bf141, schematic; its clock buffer
apart).

The gate synchronises rst_n and gate_en, joined in one nand, in two static master-slave flops on c4, its own
divide-by-4 of clk from a Johnson pair of TSPC flops, so each latch has 500 ps to settle and regenerate. A
TSPC flop on clk takes the second flop's output only while qa is low, at the third and fourth clk rise after
qa rises, 164 ps or more from any move of that output. The gate shuts 9.1 to 14.4 clk periods after rst_n or
gate_en starts to fall at its source and opens 9.8 to 15.1 periods after it starts to rise. The first master
regenerates with a time constant of 37.9 ps at tt, 55.5 ps at slow, 76.5 ps at slow and -40 C and 25.2 ps at
fast, and a sample spends at least 1.477 ns in regenerating stages before the hand-over flop reads it
(outbuf runs on 17bf141, schematic). With an aperture of one time constant (an estimate), an input edge
leaves that flop an unresolved sample with a probability of about 3e-10 at slow and -40 C and 2e-13 at slow.
An edge at every reference period would give a failure about every 30 s at slow and -40 C; rst_n and gate_en
move only on a reset, lock, loss of reference or a monitor error. At slow the hand-over and third flops
settle 2 to 4 ps after the edge that shuts them, where the next stage already reads each past its threshold
(pending row gate_stage_settling).

The logic synthesises to about 10,100 sg13g2_stdcell cells (Yosys, typical Liberty, no
placement). The flow's own synthesis gives 12,670, 1,285 of them sg13g2_buf_1, and 13,354 once placed and
repaired (Logic flow).

Logic power
-----------

The loop bench adds an estimate of the logic's supply power to the analog blocks' and prints it as
logic_power_mw and the sum as power_mw. The logic is synthesised with Yosys onto sg13g2_stdcell at the
corner's Liberty (typ_1p20V_25C at tt, slow_1p08V_125C at slow and fast_1p32V_m40C at fast, since the kit has
no file at 1.14 or 1.26 V), with the loop's presets and tracking start. The gates then replace the RTL in the
model, which runs from those presets at the corner's fitted parameters, and every net is dumped over the
1024 reference periods after lock has held for 16. OpenSTA reads the dump with the clocks at their rates in
lock (ckr, refb and div32 at 8 ns, div8 at 2 ns) and reports the cells' power. Each clock net is driven by a
port in the netlist, so its load is added as C V^2 f. The bench fails where any step fails, where a pin has no
activity from the dump, or where a dumped clock differs from its rate in lock.

The figures below come from a hand run of that step on 2026-12-24, called as the loop bench calls it, with
the fitted parameters and locked presets that the loop bench left in the CI check of 1c8a252 at each corner.
They are estimates from the synthesised netlist, without a clock tree or wires. The loop bench printed
18.42, 15.15 and 22.51 mW at tt, slow and fast in the CI check of dc4eb8a, from that run's presets. In mW:

====================================== ========= ========= =========
Part                                   tt        slow      fast
====================================== ========= ========= =========
flops on ckr (2,030)                   14.47     11.89     17.47
flops on div8 (57)                     1.84      1.54      2.23
flops on div32 (42) and refb (12)      0.43      0.36      0.53
combinational cells                    0.38      0.31      0.33
clock nets from their ports            1.32      1.00      1.73
logic in all                           18.43     15.10     22.29
====================================== ========= ========= =========

Every flop sits on one of the four clocks, and its row holds its internal power and the switching of its
output. Leakage is 2 uW at tt. Note that OpenSTA 3.1.0 adds a flop's clock-pin energy
without a when condition, which the kit's Liberty gives as a default, to the state-dependent entry that
applies. Its power debug output for one idle ckr flop at tt reads 2.71 uW from the state-dependent entry and
3.99 uW from the default, so roughly 9 mW of the 18.4 mW at tt is that default (estimate, from those per-flop
figures). The estimate is therefore high. The clock tree that the flow will add is missing from it.
`make power` repeats the step at tt from the model with the plan's parameters (18.44 mW in a hand run on
2026-12-24, presets band 14, fine word 35444, norm 336).

Logic flow
----------

The logic is placed and routed from rtl/ by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2), which flow/run.sh runs with the project's configuration and constraints in flow/. Yosys reads
the SystemVerilog with read_slang and maps it onto sg13g2_stdcell at the typical Liberty. The flow repairs
timing at the kit's slow (slow_1p08V_125C) and fast (fast_1p32V_m40C) Liberty together, with 50 ps of setup
and hold margin. The core is square at 50% utilisation before repair. The clock tree's leaves drive at most
8 flops, since the cells' fanout limit of 8 binds there too, and its long wires carry a buffer every 100 um.
The routing tracks lie on the cells' grid (0.48 um across the site, 0.42 um along the row, Metal1 to
Metal5), global routing derates every layer by 0.3, and the fill leaves out the decap cells.

Every delay is derated by 5%, 0.95 early and 1.05 late, on clock and data paths. The clocks are defined at
the logic's ports:

======== ========== ===================================================================
Clock    Period     Notes
======== ========== ===================================================================
ckr      6 ns       the reference retimed on div8, 6 to 10 ns before lock and 8 ns in lock
div8     2 ns       the DCO over 8
div32    8 ns       the DCO over 32
refb     8 ns       the reference
======== ========== ===================================================================

Every path between two clocks ends in the first flop of a two-flop synchroniser (sync2) or in an
asynchronous clear. Each path into a synchroniser is bounded by a maximum delay that leaves out clock
latency and has no hold check, and the paths into the clear are false paths:

============= ================================================== ================================
From, to      Crossing                                           Constraint
============= ================================================== ================================
div8, ckr     13-bit gray count of div8 edges (u_div8_count)     2 ns, one div8 period
div32, ckr    12-bit gray count of div32 edges (u_monitor)       8 ns, one div32 period
div32, refb   2-bit gray count of div32 edges (u_watchdog)       8 ns, one div32 period
div8, ckr     lor into u_to_ckr                                  6 ns, one ckr period
refb, ckr     the watchdog's dead into u_to_ckr                  6 ns, one ckr period
ckr, div8     lock, gate and auto-gate into u_to_div8            2 ns, one div8 period
div8, ckr     lor into u_hold's asynchronous clear               false path
refb, ckr     dead into u_hold's asynchronous clear              false path
============= ================================================== ================================

A gray count's bound of one period of its own clock keeps its bits within one count of each other at the
synchroniser. The TDC code q is held from 3.4 ns after refb until the next conversion and ckr rises 4 to
6 ns after refb, so q must settle 0.6 ns before ckr and may change 2 ns after it. The codes to the DCO and
TDC (band, fine, sd, tdc_cal), cal_fail and sdo settle within 2 ns of ckr. The paths from rst_n and por are
false paths, since they clear every domain at once and each domain's reset_sync releases them, and so are
those from ref_sync, sck, csn and sdi, which meet synchronisers. gate_en, lock, lor and mon_err are gates of
flops from more than one domain and are synchronised where they are read, so the paths to them are false
paths too.

The flow bench (benches/flow.py) runs flow/run.sh in its own folder. It then opens the final database in
OpenROAD once for each corner, with that corner's Liberty alone, the project's constraints, propagated clocks
and the flow's OpenRCX extraction, and takes the worst endpoint of every path group, for setup and recovery
and for hold and removal. The route violations are the detailed router's count, checked against the entries
of its report. The bench fails on a missing report, a line it cannot read or a missing corner or clock.

The figures below come from ``signoff sim signoff/perlite.toml flow`` on 416f647 (2026-12-25), on the routed
layout with OpenRCX parasitics. Each worst path lies in the ckr group.

========================== =============== ============ =================================================
Figure                     Limit           Value        Worst endpoint
========================== =============== ============ =================================================
route violations           0               0
setup slack at slow (ns)   at least 0      0.1925       output fine[127]
hold slack at slow (ns)    at least 0      0.1966       u_loop.integ_product[1]
setup slack at fast (ns)   at least 0      0.8959       q_sample[10], from the input q[10]
hold slack at fast (ns)    at least 0      0.0815       u_loop.integ_product[1]
cells                                      13,354       2,142 of them flops, without fill
die (um)                                   672.8 square 452,687 um2, 56.1% of the core in cells
========================== =============== ============ =================================================

The flow took 18.8 minutes with two threads in that run, 15.1 of them in detailed routing, and the bench
34.9 core-minutes. Two earlier hand runs of flow/run.sh on the same day, with the machine more heavily
loaded, took 40.8 core-minutes (the stage reports on) and 41.5 (at 60% utilisation, not kept, since it
saved nothing). Detailed routing starts from 4,214 violations, nearly all Metal2 spacing and shorts at cell
pins, and clears them in four iterations. Three antenna diodes then go in, and a second pass clears the 95
violations around them. The flow's own lvs target is not run, since it fails as installed, and the GDS is
written but not checked by DRC.

Impulse sensitivity
-------------------

The isf bench measures the impulse sensitivity function (ISF) of the DCO at band 16 and fine code 128, with
the fine bank's static units grouped, by the time-variant model of the reference paper on ISF manipulation
(A 2.4GHz VCO with FOM of 190dBc/Hz at 10kHz-to-2MHz Offset Frequencies in 0.13 um CMOS Using an ISF
Manipulation Technique). The DCO is run with its gated split tail (dco_core, biased by the bias block) and
with the plain NMOS tail (dco_core_plain, whose gate is set so that its mean current matches the split
tail's within 0.3%). Each is run once without kicks and once for each kicked node, from the same start and
with the same time points at 200 a cycle.

A node takes 20 charge kicks of 0.5% of the tank charge q_max = C V_peak, 8.05 cycles apart so that their
phases step once round the cycle, in alternating signs. C is the capacitance that the coil's 1.0 nH
resonates at the run's frequency, and V_peak half the differential swing. A kick before them gives the first
the same baseline as the rest, and a last kick repeats the first phase at half the charge. Each kick's step
in phase is read against the run without kicks from 1.5 ns after it to the next kick, once the amplitude has
recovered, with the amplitude's remaining pull on the phase added back (a gain fitted over each run). The ISF
is Gamma(x) = q_max dphi / dq at the phase x of the tank voltage V0 cos(x), V = outp - outn. The tank is
kicked across outp and outn. Each tail is kicked where its current enters the pair, at the coil's centre
tap for the split tail and at the pair's common source for the plain tail.

A tail device's white channel noise is taken to follow its gm, so the tail's noise modulation is alpha(x) =
sqrt(gm(x) / gm_ref). gm(x) is the summed gm of the tail's devices (both halves and the start-up device of
the split tail) at 48 bias points of the cycle, averaged over the run without kicks and read from lone
copies of the devices at those points. gm_ref is the plain tail's mean gm. The effective ISF Gamma alpha is
expanded as c0/2 + sum of c_n cos(n x + theta_n), so c0 carries its sign. The figures below come from hand
runs of ``signoff sim signoff/perlite.toml isf`` on 0f1c623 (2026-12-25) and are schematic estimates.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - tail current, split and plain (mA)
     - 6.716, 6.724
     - 8.060, 8.069
     - 5.792, 5.794
   * - frequency, split and plain (GHz)
     - 3.9551, 4.0581
     - 3.8601, 3.9522
     - 4.0487, 4.1610
   * - split tail, effective c0 to c6
     - -0.3799, 0.0005, 0.1996, 0.0015, 0.0396, 0.0021, 0.0051
     - -0.2818, 0.0005, 0.1958, 0.0015, 0.0382, 0.0038, 0.0035
     - -0.4588, 0.0005, 0.2019, 0.0009, 0.0408, 0.0009, 0.0078
   * - plain tail, effective c0 to c6
     - 0.3816, 0.0001, 0.3558, 0.0001, 0.0965, 0.0002, 0.0371
     - 0.3010, 0.0001, 0.3597, 0.0002, 0.0896, 0.0004, 0.0315
     - 0.4477, 0.0002, 0.3456, 0.0001, 0.0994, 0.0002, 0.0387
   * - rms of the effective ISF, split and plain
     - 0.2386, 0.3243
     - 0.1996, 0.3031
     - 0.2721, 0.3400
   * - isf_tail, rms ratio (at most 0.5)
     - 0.736
     - 0.658
     - 0.800
   * - tail ISF rms before alpha, split and plain
     - 0.315, 0.324
     - 0.252, 0.303
     - 0.364, 0.340
   * - alpha rms of the split tail
     - 0.786
     - 0.825
     - 0.771
   * - mean tail gm, split and plain (mS)
     - 21.94, 35.49
     - 19.72, 28.98
     - 23.16, 38.99
   * - tank ISF, sine and cosine parts
     - -0.908, -0.916
     - -0.934, -0.697
     - -0.899, -1.070
   * - CPU of the bench (core-minutes)
     - 7.39
     - 7.42
     - 7.01

isf_tail is missed at every corner run, and the failure log (Design failures, Tail ISF ratio) gives the
cause. The tail ISF has no odd harmonics and the tank ISF no even ones, as the circuit's symmetry requires,
to within 2% of their rms. The tank ISF's sine part near -1 checks q_max, and its cosine part is the
amplitude's pull on the frequency. isf_tail.png beside this datasheet shows both effective tail ISFs and the
tank ISF at tt, drawn by benches/plot_isf.py from that run.

Two parts are left out. The split core's tail bias keeps moving the phase after the read window. A lone
kick of the same charge on its tank or on its centre tap at tt moved on from its step at 2 ns by a further
19 to 20% by 10 ns and 33 to 35% by 23.5 ns, and was still moving, while the plain core's settled to within
1.5% by 3 ns (hand runs of single kicks with the bench's deck on 0f1c623, 2026-12-25, schematic). That slow part acts on noise below about 10 MHz
from the carrier, where the split tail's effective ISF is therefore larger than the table gives. A tail
half pushed towards triode has channel noise that follows its channel conductance rather than its gm.

DCO phase noise
---------------

ngspice has no periodic noise analysis and its devices are silent in a transient run, so the DCO's phase
noise is an estimate from the simulated ISFs and the devices' own noise at the points of the cycle. The
dco_noise bench runs the split core at band 16 and fine code 128 with the isf bench's own functions: the
run without kicks and the runs kicked on the tank and on the coil's centre tap (Impulse sensitivity). Every
terminal voltage of the core's devices is averaged over that run's whole cycles at 48 bias points. At each
point a lone copy of each device, its terminals on sources at those voltages, gets a .noise run whose output
is its short-circuit drain current, at one frequency a decade from 100 kHz to 1 GHz. The density at 1 GHz is
taken as the white level, and what lies above it at 100 kHz and 1 MHz as the low-frequency excess, mostly
flicker. A source of density S(x) at the bias point x has the effective ISF Gamma sqrt(S(x) / i_n0^2), with
i_n0^2 the mean of S over the cycle. Its white part then gives L(df) = Gamma_eff,rms^2 i_n0^2 / (2 q_max^2
(2 pi df)^2) and its low-frequency excess c0^2 i_n0^2 / (8 q_max^2 (2 pi df)^2), where c0 is twice the
cycle's mean of Gamma_eff. The sources are uncorrelated, so their L add, and FOM = L(df) - 20 log10(f0 / df) +
10 log10(P_dco / 1 mW). The noise decks run on ngspice's default solver, because KLU breaks .noise.

.. list-table::
   :header-rows: 1

   * - source
     - noise
     - ISF
   * - pair, xm_left and xm_right
     - drain current of a lone copy at each bias point
     - half the tank's, since each drives one side of the tank against ground
   * - tail halves xm_tail_a and xm_tail_b, start-up tail xm_start
     - drain current of a lone copy at each bias point
     - the centre tap's
   * - tail gate resistors xr_bias_a and xr_bias_b
     - open-circuit voltage of a lone copy at the gate's mean voltage, times the tail half's gm at each
       bias point, at the offsets only, since the gate network's 30 MHz corner keeps it from f0
     - the centre tap's
   * - coil, band bank, fine bank and the rest of the tank deck
     - 4kT Re(Y) of the tank with its core taken out and the centre tap held at its mean voltage, from one
       .noise point at f0 split by device, stationary
     - the tank's

P_dco is the core's supply power in the run without kicks: the mean supply voltage at the core times its
mean current, the sum of the tail devices' drain currents at the bias points. The figures below come from
hand runs of ``signoff sim signoff/perlite.toml dco_noise`` on fb39867 (2026-12-25), with the extracted band
bank and schematic elsewhere, and every L and FOM is an estimate.

.. list-table::
   :header-rows: 1

   * - L (dBc/Hz)
     - tt, 100 kHz
     - tt, 1 MHz
     - slow, 100 kHz
     - slow, 1 MHz
   * - pair, xm_left
     - -92.3
     - -118.2
     - -93.3
     - -119.5
   * - pair, xm_right
     - -92.3
     - -118.3
     - -93.3
     - -119.5
   * - tail half xm_tail_a
     - -85.6
     - -115.4
     - -87.1
     - -116.9
   * - tail half xm_tail_b
     - -85.7
     - -115.5
     - -87.2
     - -117.0
   * - start-up tail xm_start
     - -103.1
     - -132.8
     - -109.0
     - -138.6
   * - gate resistor xr_bias_a
     - -93.0
     - -113.0
     - -96.0
     - -116.0
   * - gate resistor xr_bias_b
     - -93.0
     - -113.0
     - -96.1
     - -116.1
   * - coil
     - -106.1
     - -126.1
     - -105.9
     - -125.9
   * - band bank
     - -120.7
     - -140.7
     - -119.3
     - -139.3
   * - fine bank
     - -123.8
     - -143.8
     - -124.9
     - -144.9
   * - rest of the tank deck
     - -132.1
     - -152.1
     - -131.9
     - -151.9
   * - total
     - -81.13
     - -107.20
     - -82.74
     - -109.38

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
   * - f0 (GHz)
     - 3.9551
     - 3.8601
   * - q_max (pC)
     - 1.6367
     - 1.7852
   * - P_dco (mW)
     - 8.025
     - 9.143
   * - tank's parallel resistance from its noise (ohm)
     - 248.6
     - 215.8
   * - rms of the tank ISF and of the centre tap's ISF
     - 0.905, 0.311
     - 0.819, 0.248
   * - fom_1mhz (dB, at most -172 at slow)
     - -170.10
     - -171.50
   * - fom_100khz (dB, stretch, at most -165)
     - -164.03
     - -164.86
   * - CPU of the bench (core-minutes)
     - 4.63
     - 4.67

A hand run at fast on 222ed56 (2026-12-25, of the same kind) read -80.45 and -106.10 dBc/Hz at 100 kHz and 1
MHz at 4.0487 GHz and 7.270 mW, so fom_1mhz -169.63 dB and fom_100khz -163.98 dB, with the sources in the same
order, in 5.0 core-minutes.

fom_1mhz is missed at slow by 0.5 dB, and the failure log gives the cause (Design failures, DCO figure of
merit). At 1 MHz the tail's gate resistors and the tail halves' flicker lead, both through the centre tap's
one-signed ISF and its c0, and the pair's white noise comes next. At 100 kHz the tail halves' flicker alone is
about 6 dB above the pair, the next source. phase_noise_slow.png beside this datasheet shows the largest
sources and the total at slow, drawn by benches/plot_noise.py from that run: each source's white part falls as
1/f^2 and its low-frequency part follows the power law through its two offsets.

Several parts are left out. The bias block's own noise on vb_tail, which reaches both tail gates together,
is not in the sum. The split core's slow phase tail after a kick (Impulse sensitivity) makes the centre tap's
ISF larger below about 10 MHz than the bench reads. The white level at 1 GHz stands for the noise near f0
and its harmonics, and the buffers that the tank drives are not in the tank's noise deck. The dco_noise bench
has not run in a CI check.

Jitter budget
-------------

Random jitter is estimated from a linear model of the phase loop and the noise of its sources, because the
devices are silent in a transient run. The loop is taken at the reference rate as the logic implements it.
A time error at the TDC gives a code a step, the proportional and integral gains KP and KI are scaled by
NORM as in phase_loop, and the fine bank's gain turns the word into frequency, which integrates into the
phase of the divided clock. The proportional path reaches the fine bank at the second ckr edge after the
code is sampled and the integral path at the sixth. The bank changes 4.9 ns into the reference period,
where ckr follows refb in lock. H is the closed-loop transfer from reference time to output time. On the
plan's parameters the linear loop's response to a 100 ps phase step stays within 1.52 ps of the model's
(which runs the RTL) over 60 periods, while a proportional path one period earlier or later, or either
gain doubled, misses it by 4.7 ps or more (tests/test_jitter.py on 3e29343, 2026-12-25).

Each source is a single-sideband phase noise density at the output, shaped by the transfer that it meets
and integrated from 10 kHz to 62.5 MHz on a log grid of 400 points a decade. An integrated density S in
rad^2 gives sigma_t = sqrt(2 S) / (2 pi f0).

.. list-table::
   :header-rows: 1

   * - source
     - density
     - transfer
   * - TDC quantisation
     - step^2 / 12, white, sampled at 125 MHz
     - H
   * - reference path
     - edge jitter, white, sampled at 125 MHz
     - H
   * - DCO phase noise
     - a / f^2 + b / f^3 through L at 100 kHz and at 1 MHz
     - 1 - H
   * - DCO quantisation
     - one fine unit through the first-order sigma-delta at 125 MHz, held for a reference period and
       integrated into phase
     - 1 - H

The reference path's edge jitter is taken as 0.2 ps rms, a floor of -157 dBc/Hz at 125 MHz (estimate), since
no bench measures it. The sigma-delta's error is treated as white before its shaping, which holds while the
proportional path keeps the fraction moving. A fixed fraction gives tones instead.

The figures below come from ``make jitter`` on 3e29343 (hand run, 2026-12-25) with the plan's parameters
and from the same budget on the parameters that the model bench's fit gives at tt (hand run of
``benches/jitter.py`` at tt on 2026-12-25 with the blocks' schematics, whose parameter file was then given
to the budget on 3e29343). That run simulates the band bank's schematic, not the extraction for which the
tank's trim is set, and band 18 comes nearest 4.000 GHz there. Both take
the plan's DCO, a figure of merit of -172 dB at 8 mW with no 1/f^3 part (-109.0 dBc/Hz at 1 MHz). Every
figure is a model estimate.

.. list-table::
   :header-rows: 1

   * - figure
     - plan's parameters
     - fitted at tt
   * - TDC step (ps)
     - 12.00
     - 11.80
   * - lock band, fine unit there (kHz)
     - 14, 283.6
     - 18, 270.6
   * - NORM
     - 333
     - 339
   * - open-loop crossover (MHz), phase margin (degrees)
     - 1.000, 59.1
     - 0.959, 58.6
   * - closed-loop 3 dB point (MHz), peaking (dB)
     - 1.511, 2.25
     - 1.446, 2.32
   * - noise bandwidth from 10 kHz to 62.5 MHz (MHz)
     - 2.442
     - 2.349

.. list-table::
   :header-rows: 1

   * - source (ps rms)
     - plan's table (estimate)
     - model, plan's parameters
     - model, fitted at tt
   * - TDC quantisation
     - 0.58
     - 0.685
     - 0.660
   * - DCO phase noise
     - 0.32
     - 0.287
     - 0.293
   * - DCO quantisation
     - 0.13
     - 0.134
     - 0.128
   * - reference path
     - 0.2
     - 0.040
     - 0.039
   * - total, root sum of squares
     - 0.70
     - 0.756
     - 0.735

The limit is 1.5 ps rms at tt. The TDC's share is 18% above the plan's row, which corresponds to a noise
bandwidth of about 1.75 MHz. Because the proportional path acts two reference periods and 4.9 ns after the
sample, the loop has 59 degrees of phase margin, peaks by 2.25 dB and passes 2.44 MHz. The DCO's 1/f^2
noise through 1 - H reads 10% under the plan's row. The plan's table carries the reference path's 0.2 ps
unchanged, but that noise meets H as the TDC's does, so only 0.04 ps reaches the output. A 1/f^3 part that
lifts L at 100 kHz to -82 dBc/Hz, the stretch figure of merit of -165 dB there, adds under 0.01 ps, since the
loop suppresses the DCO's noise below its bandwidth. The tests hold the model to the plan's table with
these differences: the TDC row from 0.58 to 0.70 ps, the DCO rows within 15% and 10%, the reference row
under 0.05 ps and the total within 10%.

The jitter bench (benches/jitter.py in the sign-off configuration, tt alone) judges the specification's row
on the circuit's own DCO. It fits the loop with the model bench's fit, takes the band nearest 4.000 GHz at
fine level 128, as band search does, and takes the DCO's phase noise from ``dco_phase_noise(corner)`` in the
dco_noise bench's module, which repeats that bench's runs in the jitter bench's own folder (DCO phase noise)
and returns L at 100 kHz and 1 MHz. Its hand run of ``signoff sim signoff/perlite.toml jitter`` at tt on
f0fc8d3 (2026-12-25, extracted band bank and schematic elsewhere) took 7.4 core-minutes and gave the
figures below, a model estimate on the schematic DCO's noise estimate.

.. list-table::
   :header-rows: 1

   * - figure
     - jitter bench at tt
   * - lock band, fine level, fine unit there (kHz)
     - 13, 116.5, 263.5
   * - TDC step (ps), NORM
     - 11.80, 339
   * - open-loop crossover (MHz), phase margin (degrees)
     - 0.937, 58.3
   * - closed-loop 3 dB point (MHz), peaking (dB), noise bandwidth (MHz)
     - 1.412, 2.36, 2.300
   * - DCO's L at 100 kHz and 1 MHz (dBc/Hz)
     - -81.13, -107.20
   * - TDC quantisation (ps rms, share)
     - 0.653, 73.3%
   * - DCO phase noise (ps rms, share)
     - 0.372, 23.8%
   * - DCO quantisation (ps rms, share)
     - 0.125, 2.7%
   * - reference path (ps rms)
     - 0.038
   * - jitter, rj_ps (at most 1.5)
     - 0.763

The circuit's DCO gives 0.372 ps against 0.293 with the plan's DCO on the loop fitted at tt, mostly because
its L at 1 MHz is 1.8 dB above the plan's -109.0 dBc/Hz. Its 1/f^3 part, which lifts L at 100 kHz 6 dB above
a 1/f^2 line through the 1 MHz point, is largely suppressed by the loop below its bandwidth. The fit in this
run simulates the extracted band bank, so band 13 comes nearest 4.000 GHz, not band 18 as in the earlier run
on the bank's schematic.

Reference spur
--------------

The spur bench measures the reference spur at slow, the one corner that the specification sets for it. It
fits the model's parameters from the corner's block runs and runs the model from reset to lock, as the model
bench does, then takes the band, thermometer level and dither bit of the model's last 17 reference periods.
These codes drive a deck of the tank, the band bank's extracted layout, the fine bank, both clock buffers and
the bias block, supplied through the pad's 0.5 ohm into the chip's decoupling. Each code bit is driven as
the loop deck's logic bridges drive it, with a 40 ps edge 400 ps into the period, through 100 ohm into
10 fF of wire. The fine units whose control moves in those periods are single units, and the rest are one
group of each state.

The deck starts from the tail bias, common mode and coil current of a 64 ns warm run at the same band and
level, runs one period and records the next 16. Its reference period is 32 cycles of the oscillator at the
record's mean code, so that the code edges meet the tank at the same phase in every period, as they do in
lock, although the transistor tank runs a few hundred ppm from the fitted model. The differential output is
weighted by a four-term Blackman-Harris window and transformed over the simulator's own time steps. The
sidebands then lie 16 bins from the carrier, clear of the window's main lobe of 4 bins, and each reading
takes in every line within 31 MHz of its offset. ref_spur is the larger of the two sidebands. The same
record with every code held at the first period's values gives the bench's own floor.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
   * - ref_spur, lower sideband (dBc)
     - -91.73
   * - upper sideband (dBc)
     - -93.81
   * - floor, the same record with the codes held (dBc)
     - -90.73
   * - carrier (GHz), differential amplitude (V)
     - 3.997097, 1.12
   * - reference period of the bench (ns)
     - 8.006617
   * - codes of the record
     - band 7, level 143 to 145, mean 144.5 units with the dither bit, 2 level and 8 dither changes
   * - record run: devices, points a DCO cycle, ms a point, CPU minutes
     - 1,717, 72.7, 3.1, 2.02
   * - bench in all (core-minutes)
     - 8.28, of which the fit 2.1, the warm run 0.84 and the held record 2.03

The figures come from a hand run of the spur bench on bb808d7 (2026-12-26), ``signoff sim
signoff/perlite.toml spur --corner slow -j 1 --samples 0``. The band bank is its extracted layout and every
other block its schematic. The larger sideband lies 1 dB under the floor of the record with the codes held,
so this record does not resolve the spur; it bounds it near -91 dBc. A run on 8063c46 (2026-12-25), whose
model lock gave a record with 3 level changes, read -80.14 dBc on the upper sideband and -81.44 on the lower
against a floor of -95.68, and -80.28 with a 2 ps maximum step in place of 4 ps (deck of fab3788).
spur_slow.png beside this datasheet is drawn from the run on 8063c46 by benches/plot_spur.py
(``make plot-spur``).

In the model's lock at slow the thermometer level moves between 143 and 145 in a cycle of 10 to 15
reference periods, most often 12 to 14, and the dither bit toggles about it. The lines of that cycle lie
within the carrier's main lobe in this record, which does not resolve them. The jitter budget (Jitter
budget) treats the sigma-delta's error as white and does not hold that cycle yet.

Band bank
---------

The band bank is the one drawn block. Its 31 slices stand in one row of columns at a 7 um pitch, and the
slices of each bit lie symmetrically about the middle column, bit 0 in the middle and bit 4 at both ends. In
each column the switch (30 um in 15 fingers) lies on the row's axis, with the outp MIM above it and the outn
MIM below it. The two halves of a column are mirror images about the axis outside the switch, whose
interleaved fingers give sp and sn equal diffusion. Each bottom plate reaches the switch through a metal 2
riser and a via stack to metal 5, each top plate joins its tank rail on TopMetal2 (6.55 um wide and 217 um
long over the plates), and each bias resistor runs 34 um outward from its riser to the bandb rows at the
block's top and bottom edges. The gate rows run along the axis on metal 3, and the control's five inverter
pairs sit at the left end. The block is 24,160 um2. layout_band_bank.png beside this datasheet is drawn from
the GDS by layout/plot_band_bank.py, and `make layout` writes the GDS from layout/band_bank.py.

============== ========== =================================================================
Port           Layer      Description
============== ========== =================================================================
outp, outn     TopMetal2  tank rails, labelled at their middles
band4 to band0 Metal1     band code, whose high bits switch their MIMs onto the tank
vdd, vss       Metal1     supply of the control; vss also ties the substrate taps
============== ========== =================================================================

The bank bench drives outp and outn with 1 V differential at 4 GHz about half the supply, sets the code by
sources and reads the differential admittance. The parallel resistance is 1/Re(Y) and the capacitance
Im(Y)/(2 pi f). The figures below are from the band_bank sign-off run on 6617280 (2026-12-25), on Magic's
extraction of the layout, which holds wiring capacitance and no wire resistance. DRC found no violation
and LVS matched 175 devices.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - bank_loss, lowest parallel resistance over the 32 codes (kohm), at code 31
     - at least 2.5
     - 4.691
     - 2.833
     - 6.847
   * - parallel resistance at code 0 (kohm)
     - printed
     - 21.16
     - 19.80
     - 20.00
   * - capacitance at code 0 (fF)
     - printed
     - 307.9
     - 322.3
     - 292.8
   * - capacitance from code 0 to code 31 (fF)
     - printed
     - 391.8
     - 443.9
     - 340.3
   * - bits 0 to 4 (fF)
     - printed
     - 12.92, 25.83, 51.12, 101.68, 202.43
     - 14.62, 29.23, 57.88, 115.18, 229.35
     - 11.23, 22.46, 44.43, 88.35, 175.82
   * - step, mean and extremes over the 31 code steps (fF)
     - printed
     - 12.64 (12.37 to 12.92)
     - 14.32 (14.03 to 14.62)
     - 10.98 (10.73 to 11.23)

The extraction adds capacitance that the schematic lacks, so the bank reads 115 fF more at code 0 than its
schematic and a step of 12.64 fF against 15.75 fF at tt (hand runs of the bank bench on the schematic,
2026-12-25). Each switch node carries 10.9 fF of wiring: 5.2 fF to the other switch node, from the
interleaved strips and collectors, 1.9 fF to vss, 1.2 fF to its gate row, 1.8 fF to the neighbouring
columns' plates and 0.6 fF to its rail. Each rail carries 21 fF to vss.

That capacitance lowers the top of the tuning range. With the extracted bank and the earlier 20 um trim,
dco_tune at slow read band_high 4.068 GHz against at least 4.10 (hand run of 2026-12-25 on f0ee46f). At slow
the bank holds 150 fF more at code 0 than the schematic with the earlier 20 um switch, 29 fF of it from the
wider switch and 121 fF from the extraction. The tank's trim is now 18.8 um a side, and the CI check of
dc4eb8a reads the top of the range at 4.249, 4.169 and 4.329 GHz at tt, slow and fast and the bottom at
3.728, 3.624 and 3.830 GHz, with band steps of 12.5 to 19.5 MHz and a fine range of 3.68 to 5.51 band steps
(Performance). Each switch's 15 fingers are one device with m in the netlist that the chip's benches
simulate (layout/merge_fingers.py), with each junction's total area and perimeter kept, so the bank adds
no transistors to a deck beyond the schematic's.

Runs not made
-------------

- The Performance table's figures of the isf, dco_noise, jitter, spur and flow benches come from hand runs.
  The CI check of f76ac1f (2026-12-25) printed the same figures for each of them.
- The loop bench at the crossings of the specification's ranges. Every other block's shortest bench was run
  there (Corner crossings, Results).
