perlite datasheet
=================

perlite is a divider-based all-digital PLL that multiplies a 125 MHz reference by 32 to a differential
4.000 GHz clock on IHP SG13G2 at 1.2 V. It clocks the sample-and-hold of a time-interleaved ADC, and its own
frequency monitor, loss-of-reference detector and DCO watchdog gate the output so that the converter is never
clocked by a bad edge.

Every figure below names the run that made it and says whether it comes from the model, the schematic or an
extracted layout, and whether it is an estimate. Only the logic's timing (Logic flow) and the band bank's own
figures (Band bank) are extracted.
The chip's benches still simulate the bank's schematic.

Ports
-----

============== ========= ==============================================================
Port           Direction Description
============== ========= ==============================================================
ref_in         in        125 MHz reference from a 50 ohm source, 50 ps edges
rst_n          in        reset, low active: clears the logic at once and closes the output gate through its synchroniser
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

After reset the DCO runs at band 16 and fine code 128 with the output gated off. The logic searches the
bands by counting div8 edges in windows of 64 to 256 reference periods, checks the neighbouring band, moves
the fine word until a 1024-period count is within one count of the target (a step sized from a count within
four is taken without a count to confirm it), and normalises the TDC by averaging 16 conversions of one DCO
period and 16 of zero. The phase loop then runs at four times its gains
while the TDC code saturates and at its 1 MHz gains after that. Lock is asserted after 64 consecutive
reference periods with a phase error under a tenth of a DCO period. The output gate opens on lock and the
enable register, and closes on loss of reference, on a monitor error (unless auto-gating is off) and on
loss of the DCO. A reference dropout during calibration discards the window in progress and repeats that
step when the reference returns.

Performance
-----------

Figures from ``signoff run signoff/perlite.toml`` in the CI check on a clean clone of 3326213 (2026-12-25),
schematic simulations unless marked. Every DCO deck in that run simulates the fine bank's static units as
one group of each state, and the whole bank is run once at each corner against them. Limits are the
specification's, except those of bias_restart and model_lock, which are the project's own rows. Rows that
are not run stand in signoff/pending with their reasons.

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
     - 3.683
     - 3.576
     - 3.788
     - schematic, band bank not extracted
   * - band_high, highest frequency (GHz)
     - at least 4.10
     - 4.365
     - 4.279
     - 4.452
     - schematic
   * - fine_range (band steps)
     - at least 2
     - 3.36
     - 2.85
     - 4.17
     - schematic, at band 31
   * - fine_step (kHz)
     - at most 500
     - 371.1
     - 326.2
     - 425.8
     - schematic
   * - band 16 at 50, 200, 400 steps a cycle (GHz)
     - printed
     - 3.9687, 3.9716, 3.9718
     - 3.8691, 3.8715, 3.8717
     - 4.0660, 4.0703, 4.0705
     - schematic
   * - whole fine bank against the groups (ppm)
     - at most 50
     - 9.1
     - 9.1
     - 7.2
     - schematic, band 16 and fine code 128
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
     - 70.3 (-40 C), 61.6 (125 C)
     - 67.9 (-40 C), 69.2 (125 C)
     - 47.4 (-40 C), 40.3 (125 C)
     - schematic, clk from dco_buffer on a running tank
   * - dco_start (ns)
     - at most 200
     - 97
     - 125
     - 58
     - schematic, run until the swing is flat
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
     - 49.04
     - 42.56; 46.81 at -40 C (gate_pulse_cold)
     - 49.35
     - schematic, clk from dco_buffer on sine sources of the tank's swing; enable, reset, por, supply-ramp and release cases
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
     - 21.3 (logic bench), 20.6 (model bench)
     - 21.3 (model bench)
     - 20.5 (model bench)
     - model; the logic bench uses plan parameters and 16 start phases, the model bench fitted ones
   * - model_lock, lock from reset in the model (1 = yes)
     - 1
     - 1
     - 1
     - 1
     - model bench with parameters fitted at each corner
   * - lock_tt and lock (locked, 1 = yes)
     - 1
     - 1: settling run locked and stopped after 168 periods; ten-period run held 32 DCO periods between every pair of divr edges and took the 100 ps step as 99.6 ps, ending 72.5 ps late
     - 1: settling run locked after 173 periods; ten-period run held 32 and took the step as 98.6 ps, ending 72.0 ps late
     - 1: settling run locked after 134 periods; ten-period run held 32 and took the step as 99.9 ps, ending 70.4 ps late
     - schematic, loop bench, two-run form (settling run with behavioural oscillator and dividers, ten periods on transistors, each against a twin without the step)
   * - ten-period run's frequency offset from the model (ppm)
     - printed
     - -757
     - -1038
     - -840
     - schematic, clk edges over the two periods before the step against the fitted model at the run's mean code
   * - model_agreement (%)
     - at most 20
     - 16.6 (settling run 16.6, ten-period run 4.1)
     - 10.4 (settling run 10.4, ten-period run 3.4)
     - 7.1 (settling run 5.0, ten-period run 7.1)
     - schematic, loop bench; the worse of the two runs, the ten-period run less its twin against the model
   * - power in lock (mW)
     - at most 90 at tt
     - 46.31 (27.83 analog, 18.48 logic)
     - 41.01 (25.88 analog, 15.13 logic)
     - 52.40 (29.95 analog, 22.45 logic)
     - analog blocks: schematic, ten-period run; logic: estimate (see Logic power)
   * - jitter, fom_1mhz, isf_tail, ref_spur
     - 
     - not run
     - 
     - 
     - benches not built

The lock-transient plot (lock_loop_tt.png beside this datasheet) is drawn from the loop bench's run at tt in
the CI check of 3326213 (schematic): the model and the settling run from the 100 ps step on, and the
ten-period run less its twin against the model.

The output gate's supply power is 14.55 mW at tt (outbuf bench in the same CI check, schematic; its clock
buffer apart). The logic synthesises to about 10,100 sg13g2_stdcell cells (Yosys, typical Liberty, no
placement). The flow's own synthesis gives 12,670, 1,285 of them sg13g2_buf_1, and
13,354 once placed and repaired (Logic flow).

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
18.48, 15.13 and 22.45 mW at tt, slow and fast in the CI check of 3326213, from that run's presets. In mW:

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

That capacitance lowers the top of the tuning range. With the extracted bank in place of its schematic,
dco_tune at slow reads band_high 4.068 GHz against at least 4.10, band_low 3.557 GHz, a fine range of 3.66
band steps and a fine step of 276 kHz (hand run of 2026-12-25 on f0ee46f, extracted bank, the other blocks
schematic). At slow the bank holds 150 fF more at code 0 than the schematic with the earlier 20 um switch,
29 fF of it from the wider switch and 121 fF from the extraction. The chip's benches keep the schematic
until the tank's fixed capacitance is rebalanced, and the pending row band_bank_extracted holds the item.

Runs not made
-------------

- Jitter, phase noise and the figure of merit: the ISF extractor, the .noise runs and the Python budget are
  not built.
- The reference spur: the DCO-and-bank bench driven by the locked code sequence is not built.
- The chip's benches on the extracted band bank: dco_tune, dco_start, the divider, the model's fit and the
  loop bench still simulate the bank's schematic.
- The loop bench at the crossings of the specification's ranges. Every other block's shortest bench was run
  there (Corner crossings, Results).
