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

Figures from the CI check on a clean clone of cab58f3 (2026-12-24): `signoff run signoff/perlite.toml`,
every bench at tt, slow and fast. All are schematic simulations or model runs, except the band bank's loss,
which comes from its own configuration on its extracted layout. The datasheet (doc/datasheet.rst) has every
row at every corner.

| figure | limit | worst over tt, slow, fast | kind |
|---|---|---|---|
| tuning span (GHz) | 3.90 or lower to 4.10 or higher | 3.822 to 4.361 | schematic |
| fine step (kHz), fine range (band steps) | at most 500, at least 2 | 357, 1.91 (not met at slow) | schematic |
| TDC step at slow, range at fast (ps) | under 20, over 250 | 16.15, 315 | schematic, inputs through copies of their drivers |
| divider speed (GHz), retiming slack (ps) | at least 4.8, at least 30 | 4.8, 40.6 | schematic, clk from dco_buffer on a running tank, -40 and 125 C |
| DCO start-up (ns), bias start-up (ns) | at most 200, at most 1000 | 119, 0 (por falls 913 to 2,402 ns after the bias current settles) | schematic, bias as transistors |
| shortest output pulse (% of period) | at least 40 | 42.43 at slow, 42.38 at slow and -40 C, 47.64 at tt, 48.71 at fast | schematic, clock from dco_buffer on sine sources of the tank's swing; enable, reset, por, supply-ramp and release cases |
| logic bench failures, loss of reference (periods) | 0, at most 4 | 0, 2.47 | model |
| lock from reset (us) | stretch, 10 | 23.5 (20.2 at tt, 20.0 at fast); 21.3 in the logic bench | model with fitted parameters; logic bench with plan parameters |
| lock on transistors | locked at every corner | met at tt and slow in the CI check of cab58f3: settling runs locked in 180 and 230 periods, ten-period runs held 32 DCO periods between every pair of divr edges and took the 100 ps step as 96.5 ps at tt and slow; at fast the ten-period run stopped at 60.2 ns on a time step too small, so that check failed (see the design failures) | loop bench (schematic), two-run form |
| model agreement (%) | at most 20 | 7.2 at tt (settling run 6.7, ten-period run 7.2) and 7.2 at slow (settling run 7.2, ten-period run 0.8); no value at fast, where the ten-period run stopped | loop bench: the worse of the settling run against the model and the ten-period run against the model moved off by the run's own frequency offset |
| power (mW) | at most 90 at tt | 44.40: 25.96 analog blocks and 18.44 logic (estimate, high by roughly 9 mW, see the datasheet, Logic power) | analog blocks: ten-period run at tt, schematic; logic: estimate from the synthesised netlist with the activity of its gates in the model in lock |
| jitter, figure of merit, ISF ratio, reference spur | see the specification | not run | benches not built |
| band bank loss (kohm) | at least 2.5 | 2.833 at slow (4.691 at tt, 6.847 at fast), at code 31 | extracted layout, band_bank sign-off run on 6617280 (2026-12-25); DRC clean, LVS matched |

## Commands

Both commands install what they need (the Python packages in requirements.txt) on a fresh machine of this
kind, which carries ngspice 45, Verilator, Icarus Verilog, Yosys, OpenSTA (sta) and the IHP SG13G2 kit
under $PDK_ROOT.

| command | what it does |
|---|---|
| `make run` | runs the model from reset to lock with the plan's typical parameters, then the loop bench at typical (block fit, settling run and the ten-period transistor run, side by side), and prints the figures; the loop bench at tt took 38 to 43 minutes and 57 to 66 core-minutes in the CI checks of 4503a95 and 67f9154 |
| `make test` | runs the project's own tests: the measurement code (pytest), the logic's unit testbenches (Icarus) and the loop bench's reference source (Verilator) |

Other targets: `make signoff` runs every configuration in signoff/ and prints the pending list, each run's
start, wall time and core-minutes, and the device count of the perlite level; `make plots` redraws the PNG
plots in doc/. `make power` makes the logic's power estimate at CORNER (tt by default) from the
model with the plan's typical parameters, in about half a minute. `make layout` writes the band bank's GDS to
build/layout from its KLayout script, and `make signoff` and CI run it before sign-off.

`make crossings` runs each block's shortest bench, outside CI, at four crossings of the specification's
ranges (ss cold, ff hot at 1.14 V, and each device corner with the other's resistors and capacitors), two
ngspice processes at a time. The results are in the manual Corner crossings. Every row is met there except
fine_step at ff, 1.14 V and 125 C (527.3 kHz against 500) and the stretch row lock_time, and the loop bench
is not run there (pending rows crossing_fine_step and crossing_loop; the stretch row gates nothing).

## CI time

CI runs every bench at its corners on the machine's cores, eight here. At each corner the loop bench fits the
blocks and then runs its settling run and its ten-period transistor run side by side, one core each. Units of
the fine bank whose control does not move during a run are simulated as one varactor_group of each state, with
m on each kit device: in every tuning point, the start-up deck, the fit's decks and the ten-period run outside
a window of 32 single units either side of its preset. The whole bank still runs at one tuning point a corner,
and the tuning bench fails where the two read more than 50 ppm apart (3.8 to 7.1 ppm in CI).

The CI check of cab58f3 (2026-12-24) failed: the ten-period run at fast stopped at 60.2 ns on a time step
too small, so the lock row at fast gave no value. It took about 100 minutes and 475 core-minutes on a machine that was also running other
benches: the specification 86.5 minutes, with the loop bench starting 14.5 to 16.5 minutes in and settling
runs of 54.7 CPU minutes at tt (180 periods) and 66.3 at slow (230 periods) against the plan's 45, then the
planted faults 12 minutes (23 core-minutes). The block benches took 155 core-minutes (tdc 58, outbuf 40,
divider 39, dco_tune 12, dco_start 6). The CI check of 1c8a252 (2026-12-23) passed in
69 minutes and 366 core-minutes: the block benches took 130 core-minutes (tdc 52, divider 35, outbuf 29,
dco_tune 10, dco_start 5), and its settling runs 38.8, 45.8 and 49.0 CPU minutes at tt, slow and fast. Since
then the settling run's servo takes five more periods, the logic's power estimate adds about half a minute a
corner, and the three planted faults add a model bench at each corner, a logic bench and a bias bench after
the specification.

The plan (architecture, Simulation time) budgets 75 minutes and 450 core-minutes on these eight cores, 45
CPU minutes for each loop run and 120 core-minutes for the block benches, against the 30 minutes that the
specification aims at. On a machine with two cores CI would take about half its core-minutes in minutes, over
the 120-minute limit; that risk is accepted. signoff starts each run in the order of the first row that names
its bench, the locked limits' rows first, so the loop bench starts only once every block run has started
(pending row loop_first), and the planted faults run after the specification. Further cuts: a TDC line that
does not carry the reference's falling edge (the TDC is nearly all of the settling deck, and the falling
edge's trip through both lines costs as many points as the conversion), a leaner vernier stage, and the
divider's runs at the corner's own temperature, which repeat the corner's run.

The band bank's 31 switches and 62 bias resistors, grouped into one slice a bit with m on the kit devices,
read the same frequency to ten digits at band 16 and cut a grouped tuning point by about a quarter (hand
runs at tt, 2026-12-23), an estimated 3% of CI's core-minutes. Every bench that holds the bank is to simulate its
extracted layout, which cannot be grouped, so the schematic keeps its 31 slices.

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
| doc/ | datasheet, design review, failure log, register map and plots |
