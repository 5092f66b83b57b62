# perlite-clock

perlite is a 4.000 GHz all-digital PLL on IHP SG13G2 1.2 V CMOS that clocks the sample-and-hold of a
time-interleaved ADC. It multiplies a 125 MHz reference by 32. An LC DCO with a split PMOS tail, whose two
halves are gated from the tank so that each turns off near the peaks of the tail's effective impulse
sensitivity function, is tuned by a 5-bit MIM band bank and a 255-unit MOS varactor thermometer bank with a
first-order sigma-delta dither unit. A 40-stage vernier TDC compares the reference with the divided DCO
clock, and synthesised SystemVerilog logic on the retimed reference closes a proportional-integral loop of
1 MHz bandwidth. The logic also calibrates the bands, normalises the TDC gain, detects lock, and carries a
frequency monitor, a loss-of-reference detector and a DCO watchdog that gate the output.

```
ref_in --50 ohm--> ref_path --refb-----------------------------> tdc --q[39:0]--> logic
                      ^ div8         divr, divr2 ---------------^   ^ tdc_cal      |
                      +--ckr, ref_sync ------------------------------------------> logic
 bias --vb_tail, por--> dco (coil, dco_core, band_bank, fine_bank) <-- band[4:0], fine[254:0], sd
                         | outp, outn
                         v
                      dco_buffer --clk, clkb--> divider --div8, div32, divr, divr2--> ref_path, tdc, logic
                                           \--> out_gate <-- gate_en, por --> clk_p, clk_n (200 fF each)
```

## Results

Figures from the CI check on a clean clone of dc4eb8a (2026-12-25): `signoff run signoff/perlite.toml`,
every bench at tt, slow and fast. That check failed on one run of the divider bench, at tt and 125 C, whose
band at lock the bench now searches; a hand run of the bench at tt on b3cb339 read 61.5 ps of slack there. The ISF, figure of merit, jitter, spur and flow
rows come from hand runs of their benches, and the output gate's and the loop's rows from the later runs
that each row names. All are schematic simulations or model runs, with the band bank's extraction
in every bench that holds it, and the band bank's loss comes from its own configuration on its extracted
layout. The datasheet
(doc/datasheet.rst) has every row at every corner.

| figure | limit | worst over tt, slow, fast | kind |
|---|---|---|---|
| tuning span (GHz) | 3.90 or lower to 4.10 or higher | 3.830 to 4.169 | schematic, extracted bank |
| fine step (kHz), fine range (band steps) | at most 500, at least 2 | 378.9 at fast, 3.68 at slow | schematic, extracted bank |
| TDC step at slow, range at fast (ps) | under 20, over 250 | 16.64, 329.6 | schematic, inputs through copies of their drivers, two sweeps |
| divider speed (GHz), retiming slack (ps) | at least 4.8, at least 30 | 4.8 at slow, 40.3 at fast and 125 C | schematic, extracted bank, clk from dco_buffer on a running tank, -40 and 125 C |
| DCO start-up (ns), bias start-up (ns) | at most 200, at most 1000 | 124 at slow, 0 | schematic, extracted bank, bias as transistors |
| shortest output pulse (% of period), runts | at least 40, none | 43.45 at slow, 47.43 at slow and -40 C; 43.61 at slow with rst_n and gate_en stepped in 1 ps across the synchroniser's sampling edge; no runt | schematic, clock from dco_buffer on sine sources of the tank's swing; outbuf runs on 17bf141 (2026-12-26) |
| logic bench failures, loss of reference (periods) | 0, at most 4 | 0, 2.47 | model |
| lock from reset (us) | stretch, 10 | 21.1 at tt (model bench), 21.3 in the logic bench | model with fitted parameters; logic bench with plan parameters |
| lock on transistors | locked at every corner | met at tt, slow and fast: settling runs locked in 156, 185 and 152 periods, and every ten-period run held 32 DCO periods between each pair of divr edges and took the 100 ps step as 98.8 to 99.8 ps | loop bench in the CI check of bb808d7 (2026-12-26), two-run form, schematic, extracted bank |
| model agreement (%) | at most 20 | 11.9 at tt (settling run 11.9, ten-period run 9.6), 11.1 at fast, 6.5 at slow | loop bench in the CI check of bb808d7, extracted bank |
| power (mW) | at most 90 at tt | 47.07: 28.65 analog blocks and 18.42 logic (estimate, high by roughly 9 mW, see the datasheet, Logic power) | analog blocks: ten-period run at tt in the CI check of bb808d7, schematic, extracted bank; logic: estimate from the synthesised netlist with the activity of its gates in the model in lock |
| jitter (ps rms) | at most 1.5 at tt | 0.763, of which the DCO's phase noise 0.372 | model on the loop fitted at tt, with the DCO's noise from the dco_noise bench (extracted band bank and schematic elsewhere, estimate); jitter bench, hand run on f0fc8d3 (2026-12-25) |
| reference spur (dBc) | at most -40 at slow | -91.73 at slow, 1 dB under the floor of -90.73 with the codes held, so not resolved | spur bench in a hand run on bb808d7 (2026-12-26), extracted band bank and schematic elsewhere, driven by the model's locked codes |
| ISF ratio, split tail over plain tail at equal current | at most 0.5 | 0.800 at fast (0.736 at tt, 0.658 at slow), missed | schematic, estimate; isf bench, hand runs on 0f1c623 (2026-12-25) |
| DCO figure of merit at 1 MHz (dB) | at most -172 at slow | -171.50 at slow (-170.10 at tt), missed; at 100 kHz -163.98 at fast (-164.86 at slow, -164.03 at tt) against the stretch -165 | extracted band bank and schematic elsewhere, estimate; dco_noise bench, hand runs on fb39867 (2026-12-25), fast on 222ed56 |
| logic flow: route violations, worst setup and hold slack at slow and fast (ns) | 0, at least 0 | 0; setup 0.1925 at slow and 0.8959 at fast, hold 0.1966 at slow and 0.0815 at fast, with a 5% derate; 13,354 cells on 672.8 um square | routed layout with OpenRCX parasitics, `signoff sim` of the flow bench on 416f647 (2026-12-25) |
| band bank loss (kohm) | at least 2.5 | 2.833 at slow (4.691 at tt, 6.847 at fast), at code 31 | extracted layout, band_bank sign-off run on 6617280 (2026-12-25); DRC clean, LVS matched |

## Commands

Both commands install what they need (the Python packages in requirements.txt) on a fresh machine of this
kind, which carries ngspice 45, Verilator, Icarus Verilog, Yosys, OpenSTA (sta), OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT.

| command | what it does |
|---|---|
| `make run` | runs the model from reset to lock with the plan's typical parameters, then the loop bench at typical (block fit, settling run and the ten-period transistor run, side by side), and prints the figures; the loop bench at tt took 57 minutes and 91 core-minutes in the CI check of 3326213, beside the other benches |
| `make test` | runs the project's own tests: the measurement code (pytest), the logic's unit testbenches (Icarus) and the loop bench's reference source (Verilator) |

Other targets: `make signoff` runs every configuration in signoff/ and prints the pending list, each run's
start, wall time and core-minutes, and the device count of the perlite level; `make plots` redraws the PNG
plots in doc/. `make isf` runs the isf bench at CORNER into build/isf, and `make isf-plot` draws
doc/isf_tail.png from its run at tt (ISF_RUN names another). `make power` makes the logic's power estimate at
CORNER (tt by default) from the model with the plan's typical parameters, in about half a minute. `make
jitter` prints the jitter budget on the plan's loop parameters and DCO in a few seconds, and `make
jitter-bench` runs the jitter bench at tt, which fits the loop there and takes the DCO's phase noise from its
own dco_noise runs. `make noise` runs the dco_noise bench at CORNER into build/dco_noise, and `make
noise-plot` draws doc/phase_noise_slow.png from its run at slow (NOISE_RUN names another). `make spur` runs
the spur bench with one core at slow, the only corner of its row. It fits and runs the model as the model
bench does and drives the DCO deck with the model's locked codes, and `make plot-spur` draws doc/spur_slow.png
from its folder. `make layout` writes the band bank's GDS to build/layout from its KLayout script, and `make
signoff` and CI run it before sign-off. `make flow` runs the logic through the kit's stock OpenROAD flow into
build/flow with two threads and prints the flow bench's figures from it (19 to 30 minutes and 35 to 42
core-minutes in hand runs of 2026-12-25).

`make crossings` runs each block's shortest bench, outside CI, at four crossings of the specification's
ranges (ss cold, ff hot at 1.14 V, and each device corner with the other's resistors and capacitors), two
ngspice processes at a time. The results are in the manual Corner crossings. Every row is met there except
the stretch row lock_time, which gates nothing, and the loop bench is not run there (pending row
crossing_loop). The fine step at ff, 1.14 V and 125 C reads 469.4 kHz on the extracted band bank.

## CI time

CI runs every bench at its corners on the machine's cores, eight here. At each corner the loop bench fits the
blocks and then runs its settling run and its ten-period transistor run side by side, one core each. Units of
the fine bank whose control does not move during a run are simulated as one varactor_group of each state, with
m on each kit device: in every tuning point, the start-up deck, the fit's decks and the ten-period run outside
a window of 32 single units either side of its preset. The whole bank still runs at one tuning point a corner,
and the tuning bench fails where the two read more than 50 ppm apart (7.2 to 9.1 ppm in the CI check of
3326213).

The CI check of 3326213 (2026-12-25, clean clone, empty HOME) passed in 68 minutes and 457 core-minutes,
with a one-core job of DRC, LVS and ngspice runs beside it for its first half hour. The specification took
59 minutes and the planted faults 7. The loop bench starts at once at every corner, since the locked limits
list its rows first, and its nine ngspice processes share the cores with the block benches, which take
about half a core each while both run. Its settling runs took 50.2, 47.5 and 43.7 CPU minutes at tt, slow and
fast, its ten-period runs 51.8 to 55.9 each, and its fits 2.6 to 4.2 minutes. The block benches took 167
core-minutes (tdc 41, divider 43, outbuf 41, dco_tune 13, dco_start 12, model 12, logic 5). The CI check of
4982a60, with the same benches and nothing else on the machine, passed in 55 minutes and 387 core-minutes,
with 135 core-minutes of block benches. Run alone, a ten-period run takes 33 to 35 CPU minutes (hand runs of
2026-12-24), so CPU time read in CI is inflated by the shared cores.

The CI check of dc4eb8a, the first with the band bank's extraction in the chip's benches, ran beside other
jobs that took three to four of the eight cores throughout. Its specification took 84 minutes and its faults
5, and its ten-period runs read 78 to 81 CPU minutes each on a deck of 3,379 devices, 1,060 of them the
extraction's wiring capacitors, so its times say little about a quiet machine. The benches added since,
isf at every corner and spur at slow, took 7.0 to 7.4 and 8.3 core-minutes a run in hand runs of 2026-12-25.

The CI check of f76ac1f (2026-12-25, clean clone, empty HOME, nothing else on the machine) passed in 74
minutes and 455 core-minutes, ending in SIGNOFF OPEN, with every figure as in the check of dc4eb8a and the
hand runs. Its loop bench took 226 core-minutes (settling runs 34.8 to 35.6 CPU minutes, ten-period runs
41.2 to 43.7 each), tdc 32, divider 34, outbuf 27, the flow 33, isf 25, dco_noise 17, jitter 9, spur 9
and the planted faults 13. The flow started 49 minutes in, since its rows come late in the locked limits,
and its 17 minutes with two threads ended the specification's part.

The CI check of bb808d7 (2026-12-26, clean clone, empty HOME, nothing else on the machine) ran 106 minutes:
the specification 97 and the planted faults 7. It failed on one run. The spur bench at slow overran its
20-minute time-out, since the loop's six ngspice processes and the block benches put fourteen or more
processes on the eight cores; its time-out is now 40 minutes, and those of isf and dco_noise, which took 27
and 17 minutes there, 45 and 30. Of the specification's other 36 items all passed but fom_1mhz and isf_tail,
which stand in the pending list, and the stretch rows lock_time and fom_100khz were missed, as before. The
output gate's figures equal those of its hand runs on 17bf141, and the loop's rows of the datasheet and of
the table above come from this check; the other block benches' figures were not compared with the
datasheet's. Its runs summed to 692 core-minutes without the spur run: the loop 358 (ten-period runs 68 to
72 CPU minutes each, settling runs 59 to 63), divider 58, outbuf 56 (14 a run with the gate on its divide-
by-4, where four runs took 27 in all before), tdc 54, isf 44, flow 35, dco_noise 25, dco_tune 13, jitter 13,
model 9, dco_start 8 and the planted faults 16. The flow started 79 minutes in.

The plan (architecture, Simulation time) budgets 75 minutes and 450 core-minutes on these eight cores, with
the settling run under 40 CPU minutes and the ten-period run under 25, against the 30 minutes that the
specification aims at. CI met the 75 minutes in the check of f76ac1f and no longer does: the check of
bb808d7 took 106 minutes, inside the 120-minute limit by 14. The loop's runs are over their caps (pending
row ci_time). On a machine with two cores CI would take about half its
core-minutes in minutes, over the 120-minute limit; that risk is accepted. The planted faults run after the
specification. Further cuts: a TDC line that does not carry the reference's falling edge (the TDC is nearly
all of the settling deck, and the falling edge's trip through both lines costs as many points as the
conversion), a leaner vernier stage, and the divider's runs at the corner's own temperature, which repeat the
corner's run.

The isf bench, which no CI check has run yet, took 7.0 to 7.4 core-minutes a corner in hand runs
(2026-12-25), one ngspice process at a time: about 2.2 ms a time point for the split-tail DCO with its bias
block (1,960 devices) and 1.5 ms for the plain-tail DCO (1,897), 201 points a cycle. Each core runs 46 ns
once without kicks and once for each kicked node, since the 22 kicks a node stand 2 ns apart for the tank's
amplitude to recover, and every run needs its unkicked twin with the same time points.

The dco_noise bench took 4.6 and 4.7 core-minutes at tt and slow in hand runs on fb39867 (2026-12-25, two
ngspice processes side by side) and 5.0 at fast on 222ed56: the isf bench's warm run and its three runs of the
split core at 2.1 ms a point (1,960 devices, 201 points a cycle), and 0.14 core-minutes for .noise on 242 lone
copies and the tank. CI runs it at tt, slow and fast, because the stretch row fom_100khz names no corner. The
jitter bench runs at tt alone and repeats those runs after the model bench's fit, since benches share no
results: 7.4 core-minutes in a hand run on f0fc8d3 (2026-12-25), about 2.8 of them in the fit.

The band bank's 31 switches and 62 bias resistors, grouped into one slice a bit with m on the kit devices,
read the same frequency to ten digits at band 16 and cut a grouped tuning point by about a quarter (hand
runs at tt, 2026-12-23), an estimated 3% of CI's core-minutes. Every bench that holds the bank simulates its
extracted layout, whose slices cannot be grouped, so the schematic keeps its 31 slices. Magic lists each
switch's 15 fingers as devices of their own, and layout/merge_fingers.py writes the netlist that the benches
simulate with each switch as one device with m, so a tuning point carries 1,960 devices and not 2,394.

The spur bench runs at slow only. In a hand run on 8063c46 (2026-12-25, beside a CI run on the same
machine) it took 8.3 core-minutes: the model's fit 3.1, the warm run 0.7, the record of 16 reference periods
1.9 and the same record with the codes held 1.7.

The flow bench runs the whole OpenROAD flow once with two threads, which signoff counts as one core. It
took 18.8 minutes and 34.9 core-minutes in a `signoff sim` on 416f647 (2026-12-25), and 40.8 and 41.5
core-minutes in two hand runs of the same day on a more heavily loaded machine, against the 90 that the plan
gives every bench still to come (architecture, Simulation time). Detailed routing takes about four fifths
of it.

The band bank's own configuration, run alone with one core, took 2.5 minutes and 2.4 core-minutes: DRC in the
kit's KLayout deck 1.6 minutes, LVS and extraction a few seconds, the bank bench 0.6 to 0.7 CPU minutes a
corner for its 32 runs, and the planted fault 5 seconds (band_bank sign-off run on 6617280, 2026-12-25).

The project needs the sign-off command `signoff`, which is installed on these machines. It judges every
row of the specification at its corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints.

## Planted faults

Each [[fault]] in signoff/perlite.toml is a patch in tests/faults/ that signoff applies to a copy of the
project, where the row that it names must fail on a printed figure. The figures below come from hand runs of
the one bench on patched copies (`signoff sim`, 2026-12-24), schematic for the bias bench and model for the
other two.

| fault | slip | row | figure in the patched copy |
|---|---|---|---|
| bias_kick_to_ground | the start-up's kick device wired from vbn to ground instead of from vbp to vbn | bias_start | 4000 ns at tt and fast, 0 at slow, where leakage at 125 C starts the bias during the ramp; restart_ns 5000 at every corner |
| varactor_on_control | the varactor pair's source and drain on ctl instead of tune, in varactor_unit and varactor_group | model_lock | locked = 0 at every corner, with -226.8, -178.5 and -285.9 kHz a unit fitted at band 16 at tt, slow and fast |
| monitor_high_side_only | the frequency monitor's lower bound dropped | monitor_wide | monitor_missed = 3 (the three cases below the target), logic_bench failures = 3 |

A bias that stays in its zero-current state reads as the whole run after the ramp (4,000 ns) or after the
restart (5,000 ns). These are lower bounds, printed so that the row fails on a figure. For the same reason
the model bench exits 0 when it prints locked = 0, and the logic bench exits non-zero only when a case did
not run to its end. The fit keeps a tuning gain of either sign and leaves the verdict to the model.

The band bank's configuration plants one fault of its own, whose copy draws the layout again with `make
layout`, and LVS must fail on it (band_bank sign-off run on 6617280, 2026-12-25, extracted layout):

| fault | slip | check | result in the patched copy |
|---|---|---|---|
| switch_gate_open | the via from metal 2 up to the gate row left out at both gate taps of bit 2's switches | lvs | 85 nets in the layout against 81 in the schematic; gate2 unmatched, with the four switch gates on nets of their own |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; dco, fine_bank and perlite are levels that include the leaves |
| rtl/ | the synthesisable logic, top perlite_logic |
| model/ | the real-number model around the same logic, and its runner |
| benches/ | ngspice decks, the Python drivers that run them, and the cosimulation wrappers in benches/cosim/. The bias, tdc, divider, dco_tune and outbuf drivers copy their plain decks into the run folder and write the corner (corner.sp), the cells (cells.sp) and the sweep's sources, codes and run times beside them; the tdc driver runs its deck a second time with points placed around each end of the range. The model bench's fit and the loop bench, which hold the whole chip with its cosimulation bridges, still write their decks from Python |
| meas/ | the project's measurement code, tested in tests/ |
| tb/ | the logic bench, the reset test and the unit testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the band bank's KLayout script, which places the kit's PCells and draws their wires, and the script that plots it |
| flow/ | the logic's run through the stock OpenROAD flow: its script, configuration, constraints, routing tracks and global-routing settings |
| doc/ | datasheet, design review, failure log, register map and plots |
