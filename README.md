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

Figures from `signoff run signoff/perlite.toml` on clean clones of commits 52df57c and c11730e (the CI checks
of 2026-12-21, which gave the same figures; dco_start at tt and the model bench come from the second). All are
schematic simulations or model runs; nothing is extracted yet. The datasheet
(doc/datasheet.rst) has every row at every corner. The tuning, start-up, lock-time and loop rows come from
the CI check on a clean clone of a7e72de (2026-12-22), after the tail bias loop was made four times stiffer
and the tuning bench began to start each point from a running oscillator's tail bias.

| figure | limit | worst over tt, slow, fast | kind |
|---|---|---|---|
| tuning span (GHz) | 3.90 or lower to 4.10 or higher | 3.835 to 4.378 | schematic |
| fine step (kHz), fine range (band steps) | at most 500, at least 2 | 373, 1.93 (not met at slow) | schematic |
| TDC step at slow, range at fast (ps) | under 20, over 250 | 16.15, 315 | schematic |
| divider speed (GHz), retiming slack (ps) | at least 4.8, at least 30 | 4.8, 38.3 | schematic, -40 and 125 C |
| DCO start-up (ns) | at most 200 | 118 | schematic, bias as transistors; CI on a clean clone of 7586249, with the run extended until the swing is flat |
| shortest output pulse (% of period) | at least 40 | 41.3 | schematic |
| logic bench failures, loss of reference (periods) | 0, at most 4 | 0, 2.47 | model |
| lock from reset (us) | stretch, 10 | 63.5 | model: logic bench with plan parameters; 30.0 at tt, 30.5 at slow and 20.3 at fast in the model bench with fitted parameters (CI on a clean clone of 7586249) |
| lock on transistors, model agreement, power | see the specification | lock met at tt, not at slow and fast; model agreement met (13.0, 14.7 and 4.3% at tt, slow and fast) | loop bench (schematic), CI on a clean clone of 7586249: the settling runs locked and held lock at every corner (188, 264 and 194 periods); the ten-period run on every block as transistors (3,277 devices, 80 points a DCO cycle) counted 32 DCO periods in every reference period at tt and took a 98 ps step to 53 ps. At slow its divr edges move by 9 DCO cycles in turn, and at fast it corrects the step but not every period holds 32 DCO cycles. The analog supply power in lock is 25.0 mW at tt, and the logic's power estimate is not built; see signoff/pending |
| jitter, figure of merit, ISF ratio, reference spur | see the specification | not run | benches not built |

## Commands

Both commands install what they need (the Python packages in requirements.txt) on a fresh machine of this
kind, which carries ngspice 45, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 kit under $PDK_ROOT.

| command | what it does |
|---|---|
| `make run` | runs the model from reset to lock with the plan's typical parameters, then the loop bench at typical (block fit, settling run and the ten-period transistor run, side by side), and prints the figures; the loop bench takes about an hour here on two cores |
| `make test` | runs the project's own tests: the measurement code (pytest) and the logic's unit testbenches (Icarus) |

Other targets: `make signoff` runs every configuration in signoff/ and prints the pending list, the wall
time of each bench and the loop deck's device count; `make plots` redraws the PNG plots in doc/.

## CI time

CI runs every bench at its corners on the machine's cores, eight here, and the loop bench sets its length.
At each corner the loop bench fits the blocks and then runs its settling run and its ten-period
transistor run side by side, one core each. The settling run stops once the lock flag is high, lock has
held for 32 periods and the model's settling time has passed. In CI on a clean clone of 7586249
(2026-12-22) the loop bench started about 28 minutes in, behind the block benches, and at tt took 16
minutes of fit, 48 minutes of settling run (188 periods) and 38 of ten-period run; the slow corner's
settling run needed 264 periods and 63 minutes, since its lock flag rose late. CI took about 110 minutes
on eight cores, inside the 120 allowed but over the plan's budget of 75, which stands in signoff/pending
as ci_time. On a machine with two cores CI takes several hours; that risk is accepted, since three corners
of ten periods on 3,000 PSP devices cannot fit the specification's 30-minute aim.

The project needs the sign-off command `signoff`, which is installed on these machines. It judges every
row of the specification at its corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; dco, fine_bank and perlite are levels that include the leaves |
| rtl/ | the synthesisable logic, top perlite_logic |
| model/ | the real-number model around the same logic, and its runner |
| benches/ | ngspice decks and Python command benches, and the cosimulation wrappers in benches/cosim/ |
| meas/ | the project's measurement code, tested in tests/ |
| tb/ | the logic bench, the reset test and the unit testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failure log, register map and plots |
