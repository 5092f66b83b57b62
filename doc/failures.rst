Design failures
===============

Each entry is a failure met while building perlite, with its cause and the fix that was made.

Loop bench and cosimulation
---------------------------

Wide d_cosim ports
   A 100-bit output port of the cosimulated logic did not build, and 32-bit and 64-bit ports built but drove
   the wrong nodes. ngspice's vlnggen shim handles ports of 8 and 16 bits only. The cosimulation wrappers cut
   every bus into 16-bit words, and the bench reads the bit order from the shim's header and refuses any
   other port width.

Wide bridge instance
   ngspice 45 stopped with "realloc: can't allocate -2147483648 bytes" on a dac_bridge instance of 270 bits.
   The loop decks use one bridge instance a bit.

Two Verilator libraries in one deck
   A deck with the logic and a separate cosimulated reference source crashed ngspice with a segmentation
   fault, because both libraries carry the same generated symbols. The bench reference now lives in the same
   Verilator model as the logic, so each deck loads one library.

Fit run started with uic
   The DCO did not start within 20 ns in the first fit run, because uic started the beta multiplier from
   zero current and it needs up to a microsecond. The fit runs now start from the operating point and kick the
   tank with an initial condition on outp and outn only.

Parameter names on long instance lines
   The DCO was unpowered in its first test and the PMOS tail carried no current. From the 100th node of an
   instance line on, ngspice replaces a node named like a parameter (vdd) with the parameter's value, which
   leaves the net disconnected. Long instance lines in dco.sp, perlite.sp and the benches name the supply
   net supply.

Inline comments
   ngspice read the text after " * " on a device line as parameters, and a test line took w=50u from its
   comment. Size reasons on device lines follow ";" or "$".

Fit segments
   The band bank barely tuned in the loop fit run. Its switches turn off through 100 k, which takes several
   nanoseconds, so a segment that turned a band bit off still carried its capacitance. The fit now starts at
   band 0 and every later segment only turns bits on.

Fit operating point at fast
   The model bench's timing run stopped at fast with "Transient op failed, timestep too small": the operating
   point found the bias block's zero-current state. The deck sets nodesets on the bias nodes, as the
   start-up bench does; the operating point then converges at tt, slow and fast.

Verilator context freed after setup
   The settling run stopped at its first time step with "free(): double free detected in tcache 2", and
   earlier runs lost trace lines. ngspice 45's vlnggen shim builds the Verilator context in a unique_ptr local
   to Cosim_setup, so the context is deleted while the model still uses it. The cosimulation build copies the
   installed shim into its own folder, where vlnggen takes it first, and keeps the context for the life of the
   model; the build fails if the shim does not hold the expected lines.

Asynchronous reset with no edge
   The cosimulated logic drove band 0 and fine code 0 until its first ckr edge. Verilator starts every flop
   at 0, so the reset synchronisers' outputs never fell and the asynchronous resets never ran. The wrappers
   raise rst_n for 1 ps and the build uses --x-initial-edge.

Preset start that never tracked
   The ten-period run could not correct its step, because a preset start spends about a hundred ckr cycles
   scaling the gains before the sequencer tracks. The bench wrapper clocks the logic from its own 4 ps clock
   until the sequencer tracks, with the TDC code held at its target, between the first conversion and the
   first ckr edge that uses it. No output of the logic moves meanwhile.

Reference placed without the bridge latency
   The settling run's first codes read 1 to 13 against a target of 10.5. The bench reference left the logic
   through d_cosim's delay, a 40 ps bridge edge and 150 ohm into the pad, none of which the placement held.
   The fit now measures the reference path from the start of a source edge with the loop's own source
   network, the reference is emitted early by d_cosim's delay where divr comes from the transistors, and the
   settling run moves its first three edges on the TDC code with the logic held in reset.

Time steps cut back by d_cosim
   Every edge of the behavioural oscillator cut the analog step back to a third of d_cosim's 1 ps delay, so
   each edge cost a rejected step and a restart at 0.07 ps. The settling wrapper now runs its oscillator ahead
   of the analog time by d_cosim's delay (400 ps, the logic's clock to output), so its edges leave d_cosim
   without cutting a step, and a log line about an impossible output delay fails the run.

Varactor model for speed
   The ten-period run was first set up with the varactors at rfmode=0, which took 2.5 times fewer time
   points. At slow the model then found no code for 4.000 GHz: the fine bank's unit fell from 183 kHz at
   rfmode=1 to 44 kHz, so its range no longer spanned a band step. The run keeps the kit's RF model.

Time-step tolerance under XSPICE
   Raising trtol changed no time point of the transistor deck. ngspice sets trtol to 1 for the whole circuit
   when it holds XSPICE devices, unless the control variable xtrtol is set. The ten-period run sets xtrtol=7,
   which halved its cost; the settling run keeps trtol=1 for the vernier.

Transistor deck operating point
   With the preset codes on the band bank, every operating-point method failed on the whole transistor deck
   and the transient operating point ended in NaN. Nodesets on the bias block, source stepping without gmin
   stepping, and rshunt=1e12 find it in about 20 s.

Codes at the operating point
   The band bank took more than 6 ns to engage its bits after the codes arrived, because each switch node
   settles through 100 k. d_cosim drives every output low at the operating point, so the cosimulation
   wrapper sends each bit whose preset is 1 inverted and the deck bridges it back through an inverted
   bridge. The operating point then holds the preset codes.

Direct solver
   The transistor deck spent 133 of 457 s in matrix factorisation, because decks without an explicit option
   ran on Sparse 1.3. Every loop and fit deck sets klu, which took the factorisation of the first nanosecond
   from 51 s to 6 s.

Operating point at fast with the second buffer
   With the output gate's buffer in place, source stepping from the bias nodesets failed at fast on the fit
   deck and on the whole transistor deck ("trouble with node outp"), while tt and slow still converged.
   A teraohm less in rshunt or dropping the nodesets each fixed one corner and broke another. The fit and
   transistor decks now fall back, after source stepping, to ngspice's transient operating point with a
   1 ns supply ramp in 5 ps steps (optran 0 0 1 5p 1n 1n), which found the point at fast on the fit deck.
   On the whole transistor deck at fast it is taken again on every event iteration of the operating
   point, about 1.5 minutes each; more than eight were seen before that run was stopped.

Fit window at slow
   The fit's timing run found no divr edge at slow: at the reset codes the oscillator runs steadily only
   after about 5 ns there, and the run measured from 4 ns to 14 ns, one divr period. It now measures from
   6 ns to 22 ns.

Waveforms written at seven digits
   The settling run at slow failed its check that refb edges in the waveform match the trace, and the
   transistor runs at slow and fast stopped on "time does not increase": wrdata wrote times to seven
   digits, so steps under a femtosecond near 20 ns, and every picosecond near 2 us, repeated a time. The
   loop decks set numdgt=12.

Power sum on numpy 2
   The loop bench at tt stopped after its transistor run on np.trapz, which numpy 2 removed. The power is
   a plain trapezoid sum in a tested function.

Model bench without the output gate
   Hand runs of the model bench at slow and fast stopped on "unknown subckt" for out_gate: since the output
   gate joined the fit's timing deck on its own buffer, the model bench's cell list in the sign-off
   configuration lacked it, so the fit could not run at any corner, and the bench's only row, lock_time,
   is a stretch row that gates nothing. The model bench lists out_gate, and a test holds the cell lists
   of both benches that run the fit to every cell that the fit uses.

Fit taken before the tail bias settled
   The ten-period run at tt counted 33 DCO periods in two reference periods, and its phase error fell
   about 40 ps a period: the whole transistor deck ran 0.8% above the fit's tuning at the same codes
   (4.021 GHz at band 16 and 188 units against 3.990 GHz fitted). Cause: the fit took each tuning point
   3 to 7 cycles after an initial condition on the tank, but the tail bias loop needs tens of
   nanoseconds to reach its running value. In a 160 ns run of the tuning deck at band 16 and 143 units
   (tt, schematic, 2026-12-22) vb_tail rose from 0.376 to 0.393 V and the frequency from 4.005 to 4.031
   GHz with a time constant near 40 ns; removing the bias block's iref load or the supply's 0.5 ohm
   changed under 0.02%. The start's tank common mode of 0.58 V, against 0.48 V running, pulled the tail
   gates down through their coupling capacitors as well. Fix: the replica loop's copy, mirror, compare
   and sink are four times wider, which leaves vb_tail 0.6 mV from its final value 40 ns after the start
   against 7 mV before, and every tuning run starts from a running oscillator's tail bias and common
   mode, taken from a 64 ns warm run at band 16 and 128 units that must hold its tail bias within 0.5 mV
   over its last two 8 ns windows. From that start the frequency is within 0.02% of its steady value
   after 2 ns, so each point settles 8 cycles. The fit at tt then reads 4 ppm from the warm run's
   frequency at the same codes, and the ten-period run starts from the same tail bias and common mode,
   as the specification's preset voltages.

Time step at fast on a fine unit's tune node
   The ten-period run at fast stops with "timestep too small" at the tune node of a varactor unit, the node
   that the unit's minimum inverter drives and the varactor's source and drain share: at 49.7 ns on unit
   156 in a hand run of 2026-12-22, and at 18.8 ns on the sigma-delta unit in CI on a clean clone of
   a7e72de. tt and slow run through. The tune node carried no capacitance of its own, only the minimum
   inverter's drains and the varactors' source and drain charge, so each switching edge met a node of a
   few tenths of a femtofarad.
   Quasi-static varactors (rfmode=0) in the ten-period run were tried as the fix and as a way to cut its
   points. A 30 ns run of that CI's fast deck with rfmode=0 passed 18.8 ns at 64 points a DCO cycle
   against 80, but the fit with rfmode=0 at fast (hand run of 2026-12-22, schematic) reads the bands 1.75%
   higher and the fine bank's range a quarter of the RF model's (16 MHz against 63 MHz at band 22), so
   4.000 GHz falls between bands 27 and 28 and the model does not lock from those parameters. The loop's
   gain hangs on the fine bank's capacitance, so the ten-period run keeps rfmode=1, and the change was
   taken out.
   Fix: the unit's tune wire, about 3 um of metal 1 to both varactors, is now in the schematic as 0.3 fF.
   The same 22 ns of that CI's fast deck stopped at 18.8 ns without it and ran through with it (hand
   runs of 2026-12-22, schematic).

Ten-period run at fast: a time step too small on sd
   In a hand run of the loop bench at fast on 20ecc00 (2026-12-24, schematic), the ten-period run stopped
   at 52.2 ns on "timestep too small" at the dither unit's tune node. In the run's waveform sd, the dither
   unit's control, held near 0 V but changed sign from one time point to the next for the last dozen
   points, the ringing of trapezoidal integration on a node with almost no capacitance. Every logic
   output of that run reached its block through the bridge's 100 ohm alone, and sd carried only the
   dither unit's inverter gates, about 1 fF. Each logic output in the ten-period run now carries 10 fF,
   an estimate of its wire from the logic to the block.

Operating point of the ten-period run at tt
   With the retiming clock taken from clkb through three inversions, the ten-period run at tt (hand run of
   2026-12-23, schematic) never began its transient. Source stepping failed, the transient operating point
   finished, and the two alternated 94 times in 43 minutes, since the buffer's outputs sit at mid-rail at the
   operating point, divr was left undecided and the logic's event loop did not settle. With the divider of
   the commit before, or with clk held at 0 and clkb at the supply by an initial condition, source stepping
   succeeded at once. The deck now holds clk and clkb apart at the operating point.

Reference edges against the logic's trace at slow
   The settling run at slow in CI on a clean clone of a7e72de ran its 250 periods but stopped on its own
   check that each refb edge of the waveform lies within 20 ps of the edge time in the logic's trace: they
   sat 1 to 24 ps apart. The adc_bridge sees a crossing only at the first accepted time point on or after
   it and passes it on one bridge delay (1 ps) later, and near the refb edges at slow the steps are 15 to
   40 ps long. In the logs and waveforms of that CI at tt, slow and fast every traced edge sits on that
   time point plus 1 ps within 0.001 ps. The fixed 20 ps gave way to a check on that step, widened since
   to the whole step that holds the crossing (see the settling run at slow below). Re-measured from the same CI files, the settling runs at slow and fast both locked and held
   lock, and their step responses stay 57.7% (slow) and 4.2% (fast) from the model's.

Ten-period run at slow
   In CI on a clean clone of a7e72de the ten-period run at slow counted 32 DCO periods in every reference
   period, but read the 100 ps step as 555 ps, and its phase error grew to 1,559 ps over the ten periods
   while the fine code rose 46 units, the wrong way. At slow the fit reads 501 ppm from the warm run at the
   reset codes and its band-16 residual is 718 ppm, which accounts for a few picoseconds a period, not
   for this. Read again from that run's waveform, the run never settled: from the release of reset the
   fine code swings between 65 and 154 units each period, and the divr edges come 5.75 and 10.2 ns apart
   in turn (23 and 41 DCO cycles) while every reference period still holds 32 DCO cycles of clk. The
   divider's retimed output, not the count, moves, so the divider's retiming at slow with the loop's
   own buffer and integration settings is the first suspect. The divider alone at slow (hand runs of
   2026-12-22, schematic) divides cleanly from ideal clocks of 30 ps edges at 3.95 GHz for 120 ns, and
   driven from the clk waveform of the ten-period run at slow (its complement taken as the supply less
   clk) it gives div32 every 8.0 ns but divr 5.75 and 10.2 ns apart in turn, as in the loop. The count is
   right and the retiming from d32 to divr fails with the buffer's clock at slow, which the divider bench,
   driven from ideal clocks, does not show. The same run at trtol=1 gives the same edges. The first
   suspect is the last retiming step, where r1 samples r2 on clk_late: the bench's 38 ps of slack at slow
   holds for 30 ps clock edges, and the buffer's edges at slow are slower. Not mended yet. In CI on a
   clean clone of 4503a95 the run's divr periods held 19 to 44 DCO periods, and its fine level rose 45
   units and left the window of single units, so the bench fails at slow. The cause was the buffer's
   clock at slow, too slow for the retiming (see Buffer at slow and -40 C, and Retiming on the buffer's
   clock). With both mended, the ten-period run at slow (hand run of the loop bench, 2026-12-23,
   schematic) held 32 DCO periods between every pair of divr edges and in every reference window, read
   the 100 ps step as 96.6 ps, corrected the right way and ended 55.9 ps from lock, its fine level moved
   5 units and stayed in its window, and it read 2.8% from the model with its offset of 261 ppm.

Fine range at slow from a running tail bias
   Once the tuning bench started each point from a running oscillator's tail bias, the fine range at slow
   read 1.93 band steps at band 31 (at least 2; CI on a clean clone of a7e72de, schematic), where the
   earlier start, a few cycles after an initial condition, read 2.11; tt fell from 2.93 to 2.61 and fast
   from 4.02 to 3.51. The running tank swings about a tenth less (0.99 against 1.1 V at tt), and the
   fine range fell with it. The varactor units were widened; see DCO core and bias, Fine range at slow
   and at ss and -40 C.

Ten-period count in reference windows
   In CI on a clean clone of 17b2904 the ten-period run at fast counted 32, 31, 32, 32, 33 clk periods in
   its fixed reference windows while every divr period held 32, and lock at fast read as missed. Where
   refb falls within a DCO period depends on the divider's delay at the corner, and the correction moves
   the clk edges against the reference edges by up to the step, so a window's edge crossed a clk edge (the
   clk edge before refb moved from 4 to 245 ps of the period and wrapped). The count is now taken between
   successive divr edges, the window count is printed beside it, and the correction is judged on the phase
   error, which must fall after the step. In CI on a clean clone of 4503a95 the run at fast held 32 between
   every pair of divr edges while its windows read 32 and 33, and lock at fast was met.

Ten-period run off the fit's frequency
   The same CI read the ten-period run's clk over the two periods before the step at +235 ppm at tt, +298
   at slow and +694 at fast against the fit's 4.000 GHz at the same codes, since d_cosim cuts that run's
   steps to about 80 points a cycle where the fit's tuning points take 62, and trapezoidal slowing differs
   by about 340 ppm between the two. At fast the drift made most of the correction, and the run read 69%
   from the model, which nothing judged. The bench now measures the run's frequency from clk edges before
   the step, against the model's frequency at the run's time-weighted mean code with the sigma-delta unit,
   prints the offset, and runs the model from the same presets with the DCO moved off by that offset a
   period before the two periods that precede the step, as the run is. model_agreement is the worse of
   that comparison and the settling run's. In CI on a clean clone of 4503a95 (schematic) the run read
   +211 ppm at tt and +690 at fast, and its response lay 4.9 and 18.3% from the model moved off by it,
   against 21.3 and 68.9% from the model without it. The integration settings were later shown not to be
   the cause, and the model's offset gave way to a twin run (see Ten-period run against its own drift).

Ten-period run at fast: a time step too small
   With 10 fF on every logic output, the ten-period run at fast still stopped on "timestep too small", at
   60.2 ns on the supply source's branch (CI check of cab58f3, 2026-12-24, schematic). Ten times the Newton
   iterations a time point (itl4=100) stopped at the same point, and the same deck with the earlier TSPC
   output gate stopped at 100.1 ns on the same branch. The whole chip hung on an ideal source, with the
   output drivers' edges into 200 fF and no decoupling. The chip now has its own decoupling (205 pF of MOS
   capacitance) and the decks feed it through the pad's 0.5 ohm. The run then went to its end, but its
   twin without the step stopped at 44.2 ns on the bias block's kick node (hand run of 2026-12-24,
   schematic), a node of a few femtofarads where trapezoidal integration rang. Both runs now use Gear
   integration, whose frequency shift the twin shares.

   1. Decoupling and pad with trapezoidal integration: the stepped run passed, the twin stopped at 44.2 ns.
   2. Trapezoidal integration damped with xmu=0.4: no stop, but the tank ran 11,307 ppm fast and the fine
      level left its window of single units (hand run of 2026-12-24, schematic).
   3. Gear at xtrtol=7: both runs to their end, 44 CPU minutes each; xtrtol=14: 35 CPU minutes each, the
      response 12.2% from the model against 4.9% (hand runs of 2026-12-24 at fast, schematic).

Ten-period run against its own drift
   The ten-period run at fast read 1,310 ppm faster than the fitted model at its codes before the step, so
   its phase drifted about 10 ps a reference period, as much as the loop's own correction over ten periods
   (hand run of 2026-12-24, schematic). The cause is not the integration settings, since the run's time
   steps were 3.94 ps rms against the fit's 4 ps. A tuning point at fast run for 108 ns rose 775 ppm over
   its first 50 ns with a time constant of about 12 ns, while the tail gate and the band bank's switch
   nodes settled from the oscillation's build-up, and the static supply pushing there is -123 MHz/V
   (band 22, fine 107, settled runs at 5 mV either side), which puts the chip's 7 mV of extra pad drop at
   about 215 ppm. The ten-period run is now judged against a twin from the same presets without the step,
   so that the warm-up, the pad drop and the integration's frequency shift fall out of the difference, and
   the fine level must move the model's way in the five periods after the step. At fast the difference
   fell from 100.0 to 67.8 ps against the model's 99.9 to 63.0 ps (4.9%), and the fine level moved 9
   units against the model's 9.5 (hand run of 2026-12-24, Gear at xtrtol=7, schematic).

Reference placed on a start-up edge at fast
   In CI on a clean clone of b9d0583 the loop bench at fast exited on 'divr: edge times do not increase'.
   Read from a hand run of the same benches (2026-12-23, schematic), the ten-period run at fast, which
   starts from a supply ramp where source stepping fails, gave a divr edge at 2.09 ns and the next at
   14.08 ns, 1.5 reference periods later. The bench's reference source placed the reference on the first
   divr edge after 2 ns, so every reference edge sat 3.9 ns from its divr edge, and pairing each with the
   nearest divr edge gave one divr edge twice. The reference is now placed on the first divr edge that
   comes at least half a reference period after another, which skips a start-up edge and costs one
   reference period a run; a unit testbench holds the start-up edge, an even divr and two close edges.

Event rows in the ten-period waveform at slow
   The loop bench at slow in the same CI exited on 'time does not increase'. In the hand run's ten-period
   waveform 120 rows repeat the time of the row before, at 37 times between 19.2 and 19.5 ns, with the
   supply current and the sigma-delta output, sometimes clk and refb, differing between them: at an event
   of d_cosim or a bridge ngspice writes a row for each event iteration at the same time. The loop
   bench's readers keep the last row at each time, the solution the run goes on from; a time that goes
   back still fails.

Settling count on a DCO edge at slow
   Read with those two mended, the settling run at slow of the same hand run held the lock flag and its
   code within half a code of its target over its last 32 periods, but its count of DCO cycles from the
   logic's trace read 31, 32, 33, 31 there, so the bench read it as not locked. The reference edges sat
   on a DCO edge: their place within a DCO cycle drifted from 0.011 through 0 to 0.985 of a cycle over
   the last 40 periods, 6 ps, with no cycle gained or lost. The cycles are now
   counted half a cycle from the mean place of the reference edges over the last 32 periods; a slipped
   cycle still reads 31 or 33. The same run then reads locked at slow and fast.

Unknown logic after a late first ckr edge
   In CI on a clean clone the loop bench at slow exited after 3 minutes on an unreadable model line: every
   flop of the logic read x from the release of rst_n on. The power-on flag por had become a second reset,
   held high from time zero, so the reset into the flops was low from the start with no edge, and Icarus
   ran no asynchronous reset. The step run holds the reference until the third divr edge, and with the
   slow corner's parameters the first ckr edge came 0.26 ns after rst_n rose, so no clocked reset ran
   either. In the model's testbench both resets are now unknown until 1 ps, as before the supply is up,
   and a unit test runs that start with the slow corner's fitted parameters.

Fit at ss and -40 C
   The model bench at the slow_cold crossing gave no figures: the fit's 22 ns timing run had no clock.
   Source stepping fails there on a singular noise node of the buffer, and the transient operating point's
   1 ns supply ramp pulled the bias block's kick node to -0.31 V, from which the beta multiplier had not
   started after 20 ns (vbn 0.26 V against 0.37 V running). Nodesets at the multiplier's running state and
   a larger rshunt did not help. The fit's transient operating point now runs 100 ns at 50 ps steps, which
   it takes only where source stepping fails: at slow_cold the multiplier then sits at its running point
   (vbn 0.375 V, hand run of 2026-12-24, schematic), and the model bench there locks from reset (hand run
   of 2026-12-24 on 541113b with the change, schematic).

Settling about the phase before the step at fast
   The model's settling after the 100 ps step read 319 periods at fast against 102 at slow, more than the
   settling run's cap. The TDC-quantised loop settled 8.7 ps, one TDC step at fast, away from its phase
   before the step, so the response hung at the edge of its one-step band. Settling is now counted about
   the mean of the last 32 periods of the response: 113 periods at fast and 101 at slow (model runs of
   the hand loop benches of 2026-12-24, schematic).

Output gate's divider at the loop's operating point
   In the CI check of e3987fd the loop bench gave no figures at any corner: each ran 5,610 to 5,628 s. The
   output gate's divide-by-4, a Johnson pair of TSPC flops, is a ring with no stable point while its clock
   sits at mid-rail, as the gate's own buffer leaves it at the operating point. Source stepping failed on
   the ten-period deck, the transient operating point ended with the ring still moving, and ngspice began
   the operating point again, over and over (a 3 ns copy of the deck at tt, hand run of 2026-12-26). A
   nodeset on the pair or a weak keeper on qa did not help. The loop and fit decks now hold clk_out and
   clkb_out apart at the operating point, as clk and clkb already were: the 3 ns copy took 39 s, and the
   loop bench at tt locked with its fit in 2.28 minutes and a model agreement of 11.9% (hand run on
   07cbb12, 2026-12-26, schematic, extracted bank).

Tank trim
   band_low missed by 0.32 GHz and fine_step read 619 kHz. The trim in dco.sp was sized for a 0.72 pF bank
   floor, but the banks measure 0.25 pF. The trim is now 20 um a side (0.6 pF).

Simulation time
---------------

Static varactor units in every deck
   CI took 747 core-minutes, and 110 to 128 minutes on eight cores against the 120 allowed, before the
   noise, spur, flow and layout benches existed. ngspice evaluates every device at every time point, and
   every DCO deck carried the whole fine bank, 1,020 devices of which 510 are non-quasi-static varactors,
   though no fine control moves in any run but the ten-period run. The tuning bench took 39 minutes a
   corner and the start-up bench 34 to 43. Units whose control is static are now one varactor_group of each
   state, the unit with m on each kit device and its tune wire scaled. The whole bank is still simulated
   at one tuning point at every corner, and the bench fails where the two read more than 50 ppm apart.
   The ten-period run keeps the 32 units either side of its preset level single, 2.5 times the 13 units
   that the model moves its fine code over the ten periods with 750 ppm of offset (model runs from the
   parameters fitted at tt), and fails if the level leaves them. In CI on a clean clone of 4503a95 (schematic) the tuning bench took 3.0 to 3.1 core-minutes
   a corner, the start-up bench 1.2 to 1.4, and the ten-period run 21 to 22 CPU minutes with 2,332 devices,
   and the whole bank read 3.8 to 7.1 ppm from the groups; CI as a whole took 331 core-minutes and 62
   minutes.

Ten-period runs over their cap
   The twin run without the step, which the judging of the ten-period run needs against drift, doubles the
   transistor part of the loop bench. In hand runs of 2026-12-24 (schematic) each ten-period run took 32.8
   CPU minutes at slow (2,253 devices, 121.8 time points a DCO cycle, 40.6 ms a point) and 34.3 and 34.5 at
   fast (106.1 points a cycle, 50.5 ms a point), so the two take about 68 CPU minutes a corner against the
   plan's cap of 25, and the loop bench about 95 core-minutes a corner. Attempts (hand runs of 2026-12-24,
   schematic, ten-period deck at fast):

   1. xtrtol 14: 35 CPU minutes against 44 at xtrtol 7, but the model error rose to 12.2%. Not kept; the
      runs use xtrtol 10.
   2. The varactors at rfmode=0 in the ten-period deck: about 1.45 times faster, but rfmode=0 moves the fine
      range about four times against the fitted rfmode=1 units, so the run would no longer match the
      model's fit. Not kept.
   3. A shorter stop time: the run already ends on a stop-when at the last divr edge, so it saves nothing.

   The loop bench stays over the cap; the pending row ci_time carries the figures.

Spur bench past its time-out
   In the CI check of bb808d7 the spur bench at slow gave no value: it had printed its spur and was running
   its floor run when its 20-minute time-out ended it. Fourteen or more ngspice processes shared the eight
   cores 9 minutes into that check, each at 51 to 61% of a core, and the isf and dco_noise benches took 27
   and 17 of their 30 and 20 minutes. The time-outs are now 40, 45 and 30 minutes. Run alone on bb808d7 the
   bench took 8.28 core-minutes and read -91.73 dBc (hand run of 2026-12-26, schematic, extracted band
   bank).

DCO core and bias
----------------

Loop gain at slow and cold
   A 96 um pair gave a loop gain of 1.89 at slow and cold. The pair is now 192 um a side (2.35).

PMOS tail below the pair
   A tail below the pair needs vdd = Vgs,n + Vsg,p + vb_tail and passed only 0.28 mA at slow and cold. The
   tail feeds the coil's centre tap instead, so dco_core has a ct port.

Buffer second stage
   A DC-coupled second stage in dco_buffer sat off its switching point at slow. It is AC-coupled and
   self-biased too.

Buffer at slow and -40 C
   Driven from a running tank at slow and -40 C (0.05 to 0.84 V on each side, band 15), the buffer gave clk
   between 0.34 and 0.85 V and the divider stopped. In hand runs of 2026-12-23 (schematic) with sine inputs
   of 0.4 V amplitude on each side, the first stage (2/4 um) swung 0.27 to 0.87 V and the 24 fF coupling
   capacitor lost half of that to the second stage's gate, so the second stage swung 0.43 to 0.70 V. At
   slow and 125 C clk reached the rails, but with 49 ps edges. The first stage is now 6/12 um behind 120 fF,
   and the coupling capacitor 72 fF. With 0.3 V amplitude at slow and -40 C clk now swings rail to rail with
   33 ps edges, and clk_out, under 60 fF, with 53 ps edges. In the divider bench on the tank (hand runs of
   2026-12-23, schematic) clk has 20 to 80% edges of 25 to 27 ps at slow, 19 to 22 ps at tt and 15 to 18 ps
   at fast. Each buffer now puts about 20 fF on each side of the tank, against 7 fF before.

Buffer load in the whole chip
   In the first run of the whole transistor deck divr came at 1 to 40 DCO periods instead of 32, and the
   loop could not be judged. clk swung only 0.06 to 1.1 V with slow edges: the buffer's output stage was
   sized for 10 fF, but the output gate puts 49 um of clock gates on clk, and no bench had driven both from
   the buffer. A stronger output stage (24/48 um behind a 6/12 um second stage) fixed tt and fast but gave
   smaller swings at slow, where the self-biased stages have little gain to spare; drivers inside the
   output gate with only 4.5 um or 2.25 um on clk still slowed clk enough at slow (125 C) that the
   divider's retiming clock, one weak inverter pair behind clk, stopped toggling, and the gate's own
   bench failed at slow and -40 C with the smaller first stage. The output gate now has a second
   dco_buffer of its own on the tank, as its bench assumes, and the divider's buffer drives the divider
   alone. The divider bench then drove clk with 25 ps edges through 150 ohm, sharper than the buffer's, so
   the retiming clock's margin against slow edges was not covered by it. It now drives the divider from
   the buffer on a running tank.

Operating point at slow and cold
   The operating point of the start-up deck converged to the beta multiplier's zero-current state. The deck
   sets nodesets on the bias nodes.

Replica after the pair grew
   The bias replica was sized for the 96 um pair. It is now a two-finger pair replica with the copy device
   retrimmed to 2.4 um (5.04 mA at typical).

Power-on release before the bias
   In CI on a clean clone of 17b2904 (schematic) por fell at 0.95 V of the 10 us supply ramp at tt, while
   iref reached 90% of its final value only at 1.00 V. At fast it fell at 0.89 V against 1.02 V and at slow
   at 1.057 V against 1.072 V, so por came 0.1 to 1.1 us early. Both currents into det were fixed fractions
   of the bias current, so only the 300 k resistor set the trip, at a few microamps. Hand runs of
   2026-12-23 (schematic) found a second cause. The bias current keeps rising by 4.5% for each 100 mV of
   supply at tt, because xm_wide's drain follows the supply, so at tt and fast its last 10% comes with the
   last 0.2 to 0.24 V of the ramp. None of the thresholds tried, built from MOS thresholds, rppd and the bias
   current, fell between the 90% point and the final supply at every corner, and at slow that window is
   only 1.072 to 1.14 V. A supply-driven current through a PMOS and an NMOS threshold and 21 k is now
   compared with an eighth of the bias current, and only after that trips does a copy of the bias current
   charge 384 fF into the Schmitt trigger. det is also held empty while the core has no current. In those
   hand runs ok tripped at 0.90 to 1.07 V, and por fell 1,640 ns after iref's 90% point at tt, 1,563 ns at
   slow, 474 ns at fast and 3,591 ns at slow and -40 C. The restart deck gave 1,522 to 1,638 ns, and
   3,077 ns at slow and -40 C. Power at tt rose from 0.4699 to 0.4723 mW. With the supply already up, por
   now falls 1.6 to 1.8 us after it, and 3.2 us at slow and -40 C. The margin at fast holds for the 10 us
   ramp but not on a slower one (next entry).

Power-on flag on a slow supply ramp
   With a 200 us supply ramp at ff, 1.14 V and 125 C with bcs passives, por fell at 0.62 V with iref at 27%
   of its final value, because ok tripped at a fixed supply level and the fixed delay after it ran out
   before the supply had risen. Two causes lay in the beta multiplier. Its 8 um PMOS mirror needed 0.86 V
   of vsg at ss, 125 C and bcs, which left xm_wide 0.12 V of drain-source voltage at the full 1.14 V, so
   at the hot 1.14 V corners the current followed the supply to the end of the ramp and never settled.
   Above its headroom limit the current still rose about 4% for each 100 mV, since the drains of xm_wide,
   xm_return and xm_iref followed the supply, so at 1.26 V its last 10% came 0.25 V after the devices had
   left their limit. No sensor of the multiplier's settling could mark 90% of the final value while either
   held. Attempts, each on 1 ms ramps at tt, slow, fast and the four crossings (hand runs of 2026-12-24,
   schematic):

   1. PMOS mirror four times wider: the multiplier left its limit below 1.02 V everywhere, but the current
      still rose 4% a 100 mV and reached 90% only at 1.0 V at fast.
   2. An NMOS cascode on xm_wide with its gate on a diode at vbn's density: xm_wide kept 0.04 V at
      slow_cold and the current fell to 8 uA there.
   3. Self-cascode composites in place of xm_diode and xm_wide: the lower device sat at 0.02 to 0.08 V and
      the slope stayed at 3.5% a 100 mV.
   4. The cascode gate shifted by a resistor alone: 0.1 V on xm_wide when cold but 0.26 V hot, where the
      gate's feed ran out of room and the cascode never saturated at slow_passives_bcs.
   5. A supply level from a PMOS diode and a grounded-gate pull-up, and one from a resistive divider: the
      two currents tracked each other over the whole ramp and gave no sharp trip.
   6. Wide sense devices in the supply level: ok rose near 0.1 V at 125 C, where leakage outran the sink.
   7. The NMOS cascode with a 48 um PMOS mirror at 2 um: every corner passed on both ramps, but the tail
      current settled to 1% 232 to 264 ns after a 20 ns supply ramp at tt, against 148 ns before, and
      dco_start at tt read 176 ns against 107.
   8. The PMOS mirror at 1 um without cascodes: the bias settled as fast as before, but the slope came
      back and por fell with iref at 88% at fast.

   Fix: xm_wide has an NMOS cascode whose gate sits a diode drop and a resistor shift above a copy of src,
   and xm_return and xm_iref have PMOS cascodes biased from a diode at half the bias current, so above its
   limit the bias current moves by 1 to 2% a 100 mV at tt and at -40 C. At 125 C and 1.14 V the limit lies
   at 0.9 to 1.0 V, and the current rises 4% in the last 100 mV at slow_passives_bcs, where room trips with
   iref at 96%. The PMOS mirror is 24 um at 1 um. det now charges only while ok is high, the core carries
   current, and room, a comparator on the cascode's own drain-source voltage, says that the multiplier has
   left its headroom limit. In ``signoff sim`` of the bias bench at tt, slow, fast and the four crossings
   (2026-12-24, schematic) por falls on the 1 ms ramp at 0.74 to 1.03 V with iref at 92.7 to 96.6% of its
   final value, and on the 10 us ramp 3.2 to 4.4 us after iref's 90% point. dco_start read 98, 125, 59 and
   100 ns at tt, slow, fast and slow_cold, against 107, 120, 89 and 109 before.

Fine range at slow and at ss and -40 C
   The fine range read 1.911 band steps at slow (band 31) and 1.648 at ss, 1.14 V, -40 C with wcs passives
   (band 16), against at least 2 (tuning bench, hand runs on b5b02ab, 2026-12-24, schematic). A unit's on
   state inverts its channel under the tank's common mode, about 0.46 V, which lies near the threshold, so
   its step follows the threshold and the swing. Driven alone by the running swing at 4 GHz, the 0.15 um
   unit moved 0.120 fF differential at ss and -40 C and 0.213 fF at ff and -40 C, 1.78 times apart. A
   growth by one factor at every corner had to lie between 1.21 (the range at ss and -40 C) and 1.33 (the
   step of 375 kHz at ff, 1.14 V, 125 C, make crossings on 2f58a04). Widening at minimum length narrows
   the spread (1.68 times at 0.36 um) and lengthening widens it (1.72 at 0.15 by 0.18 um), so the units
   are now 0.36 um wide. The tuning bench then reads at least 2.198 band steps and at most 449 kHz at tt,
   slow, fast and both of those crossings (hand runs on dc37c14, 2026-12-24, schematic).

   The bench's figure was checked against the same codes settled for 30 to 40 ns at ss, 1.14 V, -40 C.
   Each point started with 0.1 V across the coil, up to twice the running tank's energy, and read 300 to
   410 ppm below its settled frequency 2 ns later. Points now start at the running tank's coil current and
   read within 70 ppm. The fine range still reads about 1% low (2.198 against 2.217 settled, 1.648 against
   1.664 before), because a point at the full fine code settles its common mode over about 20 ns.

   1. 0.15 by 0.13 um (before): 1.911 at slow, 1.648 at ss, 1.14 V, -40 C.
   2. 0.34 by 0.13 um: 2.144 at ss, 1.14 V, -40 C, and 418 kHz at fast, 439 kHz at ff, 1.14 V, 125 C.
   3. 0.36 by 0.13 um: 2.198 at ss, 1.14 V, -40 C, and 425 kHz at fast, 449 kHz at ff, 1.14 V, 125 C.

Tail ISF ratio
   The gated split tail's rms effective ISF reads 0.736 of the plain tail's at equal current at tt, 0.658 at
   slow and 0.800 at fast, against at most 0.5 (isf bench, hand runs on 0f1c623, 2026-12-25, schematic,
   estimate). The two halves are gated in antiphase from the two sides of the tank, so at each peak of the
   tank voltage one half is nearly off and the other carries the whole tail current. At tt the summed gm of
   the tail falls only from 23.9 mS at the zero crossings to 18.9 mS at the peaks, and the half that is off
   still holds about 3 mS in weak inversion, while the centre tap's ISF peaks 0.4 rad after the voltage peaks
   and is near zero at the crossings. A drive at the fundamental can hold a half off at one of the two peaks
   of a cycle only, so lowering both needs a drive in quadrature or at twice the frequency. The tail also
   feeds the coil's centre tap, whose ISF is as large as the plain tail's at the pair's common source (rms
   0.315 against 0.324 at tt) and keeps one sign, so that the effective ISF has a c0 of -0.38 and the tail's
   noise finds no low-impedance path of its own as it does with the PMOS tail at the pair's sources in the
   reference paper (A 2.4GHz VCO with FOM of 190dBc/Hz at 10kHz-to-2MHz Offset Frequencies in 0.13 um CMOS
   Using an ISF Manipulation Technique). That placement is the fix for the tail's headroom (PMOS tail below
   the pair).

   With the ISF held, gate swings of 0.5 to 1.65 times today's about vb_tail, the last near the whole tank
   swing, move the ratio from 0.778 to 0.682 at tt, while the tail current rises from 5.9 to 8.4 mA
   (operating points of the tail devices at the bias points of the tt run). Attempt (hand run of the isf
   bench at tt on a copy of db7d146 with the change, 2026-12-25, schematic, estimate):

   1. Gate coupling capacitors of 32 um a side (1.54 pF) in place of 16 um: 0.647, with the tail current at
      8.28 mA against 6.72 mA and band 16 at 3.874 GHz against 3.955 GHz. Not kept.

   The row isf_tail stays pending.

DCO figure of merit
   The DCO's figure of merit at 1 MHz reads -171.50 dB at slow against at most -172, and -170.10 dB at tt
   (dco_noise bench, hand runs on fb39867, 2026-12-25, extracted band bank and schematic elsewhere,
   estimate). At slow and 1 MHz the total of -109.38 dBc/Hz is led by the tail's two gate resistors (-113.1
   together), whose 10 kohm of thermal noise reaches the tail halves' gates whole below the gate network's
   30 MHz corner, then by the tail halves' flicker (-113.9 together) and the pair's white noise (-116.5
   together). The coil, the largest stationary source, gives -125.9. The first two act through the centre
   tap's ISF, which keeps one sign over the cycle, so its c0 (Tail ISF ratio) turns the tail's low-frequency
   noise into close-in phase noise. A smaller gate resistor lowers the first source without moving the
   coupling at f0, where the gate node is set by the capacitive divider. Attempt (hand run of the dco_noise
   bench at slow on a copy of 8269007 with the change, 2026-12-25, extracted band bank, estimate):

   1. Gate resistors of 2.5 kohm (l=4.75u) in place of 10 kohm: -172.79 dB, the resistors at -118.4 together.

   The total fell to -110.66 dBc/Hz and f0 moved from 3.8601 to 3.8622 GHz. The change was not kept, because
   every bench that holds the core would have to run again, and the row fom_1mhz stays pending with the
   figure of the core as built.

Divider
-------

Retiming flop at slow
   r1 on clk missed setup at slow, so divr2 came one period late. r1 and r0 are clocked one inverter pair
   behind clk, a delay that tracks the ripple delay.

Hold glitch
   r1 dipped below mid-rail on every clock edge while holding 1. The precharged-node stack is 1.5 um and the
   output stack 1.2 um.

divr2 lag at slow
   r0's data came through the large divr buffer and landed in its setup window, giving 275 ps. A separate
   inverter feeds r0, and r0 stays an exact copy of r1.

Retiming on the buffer's clock
   The divider bench drove clk with 25 ps source edges through 150 ohm and read 38 ps of retiming slack at
   slow. Driven from dco_buffer on a running tank (hand runs of 2026-12-23, schematic), the rising edge of
   r2 came 244 ps after its clk edge at slow and -40 C and 133 ps after it at fast and 125 C, while the
   inverter pair behind clk gave 98 and 75 ps, so setup at slow and -40 C and hold at fast bound together
   (25 and 49 ps of slack). The setup of r1 also grows steeply with the slew of clk_late: 75 ps at a
   36 ps edge, 80 ps at 46 ps, 115 ps at 54 ps and 145 ps at 60 ps. A second inverter pair behind clk
   added 78 ps at slow and wrapped the sampling edge past the data (-80 ps). A weaker first stage or a
   dummy gate on clk_mid slowed clk_late and lost slack (-7 and -37 ps). A sharper last stage alone gave
   16 ps. clk_late now comes from clkb through three inversions with a 10/5 um last stage, and clkb's
   dummy gates were cut by the first stage's width. The divider bench on the tank then read 66 to 69 ps of
   slack at slow and 41 to 47 ps at fast, at -40 and 125 C.

Ladder count across an input edge
   At 4.8 GHz at slow the div8 output landed within a few picoseconds of a clk edge, and its pattern
   jitter of about 20 ps with the state of the later stages moved it across that edge, so its periods
   counted 7, 9, 8 and 8 clk edges while each was within 0.15 of a clk period of 8. The bench failed the
   rung though the divider divided. Each divided edge is now moved to the middle of the clk period in
   which it falls on average before the clk edges are counted.

Divider's band at lock
   The divider bench runs its tank at the band nearest 4.0 GHz, chosen from the warm run at band 16 and the
   plan's band step of 16.6 fF. The extracted bank steps by 11 to 14.6 fF, so at tt and 125 C the bench chose
   band 11, whose clk ran at 3.9594 GHz, outside the bench's 1% window, and the bench stopped (CI check of
   dc4eb8a, extracted bank). The bench now moves one band towards 4.0 GHz and runs again, up to three runs,
   as band search would. At tt and 125 C it then ran band 10 on its second run and read 61.5 ps of
   retiming slack (hand run of the divider bench at tt on b3cb339, 2026-12-25, extracted bank).

TDC and reference path
----------------------

Stop pulse shorter than the capture
   A stop pulse that ended before the capture flipped the arbiters, and -3.5 ns read 40. A stop-hold gate
   keeps stop high while start and en are high.

Arbiter load
   The capture flop loaded one latch output only, giving offsets of about 12 ps of opposite sign on NOR and
   NAND stages and codes that went backwards. The register now takes each arbiter through a pass gate, so
   one latch output carries only a diffusion while it decides, and no code goes backwards at slow or fast.

Time-step tolerance
   At ngspice's default trtol of 7 the vernier edges drifted by up to 20 ps a stage. The TDC's benches and
   the loop decks use trtol=1.

Metastable capture
   At slow a metastable arbiter was captured and one q bit sat mid-rail for 6 ns. The capture clock was
   then taken from s39, which gave about 130 ps more resolve time. The capture pulse now opens about 370 ps
   after s40 at slow, and a keeper on z is the next step if a mid-rail bit returns.

Falling edges through both lines
   In the settling run each reference period cost about as many time points for the falling edges of refb
   and divr, which ran back through both 40-stage lines, as for the conversion (CI at 17b2904). The lines
   now clear in parallel after each capture, from an enable that rises again once start and stop are both
   low, so the falling edges meet idle lines. Attempts, each in a conversion deck or the tdc bench, hand
   runs of 2026-12-24 on the schematic:

   1. NAND and NOR stages with the enable in every stack, and a line head that latched its own edge: the
      operating point settled at mid-rail in the head's latch and the run stopped at 0.73 ns with a time
      step too small on refb. The heads became plain NAND gates and the hold stayed in the stop mux.
   2. The same stages with the enable in every stack: en rose 0.57 ns after the later falling edge at tt,
      more than the 0.5 ns between a late divr's fall and the next refb, and drove 170 fF. Only the heads
      now take en, the even taps are pulled down by one nmos each from en_b, and each odd tap follows the
      tap before it, so en rises 0.31 ns after refb falls at tt and 0.37 ns at slow.
   3. A slow line of narrow devices (0.23 um nmos, 0.46 um pmos): with the time step set by trtol=1 its
      stages slowed by up to 20% whenever the fast line was idle, the last five codes at slow spread over
      175 ps, and the step read 20.64 ps at slow against 16.1 ps at a 3 ps maximum step. The slow line is a
      chain of full inverters (0.4 um nmos, 0.8 um pmos), and the fast line keeps only its edge devices wide.
   4. A hold gate lost in a rewrite of the stop mux left hold floating, and -3.5 ns read 17 at slow and 13
      at fast. The bench's early and late conversions caught it.
   5. The stop mux as an and-or-invert gate with a stop driver as wide as the start driver: the first
      transition moved to about +20 ps and the range read 279 ps at fast. A start driver wider than the
      stop driver puts it between -35 and 0 ps at slow and fast again.
   6. With the pass gate on a1_2 of the NOR latches and a2_1 of the NAND latches, neighbouring codes
      changed in pairs in a 6 ps sweep at tt, and the fit's step read 10.70 ps against 11.77 ps for the
      earlier TDC. The model then needed 306 periods to settle within one step, so the settling run would
      have run to its cap of 320. The latch half that drives the pass gate is 0.42 um wide against 0.3 um,
      which leaves codes 6 to 18 ps wide on that sweep, and the slow line is a little weaker, so the fit
      reads 11.80 ps at tt (model bench, signoff sim, 2026-12-24, schematic).

   The tdc bench then read 17.05 ps and 664.8 ps at slow, 8.96 ps and 349.5 ps at fast, and 11.66 to
   13.47 ps over the ten samples at tt (signoff sim, 2026-12-24, schematic).

Operating point at ss and -40 C
   At ss, 1.14 V and -40 C the tdc bench stopped before its first time point: the operating point gave nan
   at every node through gmin and source stepping, and the transient operating point failed on a time step
   too small (make crossings on f1b49b8, 2026-12-24). The deck now sets rshunt=1e12, 1 Tohm from each node
   to ground, with which the same operating point solves (hand run of that deck, 2026-12-24). The cause
   inside the TDC was not traced.

Ends of the range between sweep points
   The sweep's points lie 35 ps apart, so each end of the linear range sat midway between two of them: the
   range moved in 35 ps steps and the step in 0.9 ps, and slow at 125 C and at -40 C both read 16.153 ps
   and 630 ps. A second run of the deck splits each end's bracket into seven, which places the ends to
   within 5 ps; at fast the range reads 329.6 ps with the fine points against 349.5 ps from the 35 ps
   points alone (signoff sim of the tdc bench at fast, 2026-12-24, schematic).

Output gate
-----------

Driver stages
   Fan-out-4 stages did not reach full swing at slow. The chain is a NAND and five inverters at fan-out 2.

Latch timing
   A pass-gate latch and an inverter took about 100 ps at slow, so the enable changed while the NAND's clock
   was high. A clocked inverter drives the NAND directly.

Reset sweep at slow
   Two synchroniser flops gave late resolution and runts in the reset sweep at slow. A third flop was added.

Ramp cases after the longer power-on hold
   Once por waited for the bias current and the oscillator's start, it fell 1.6 to 3.2 us after the
   50 ns supply ramp of the gate's ramp cases, so those cases released rst_n at 3.4 us with the 4 GHz clock
   running throughout. In CI on a clean clone of b9d0583 they advanced about 80 ns of simulated time a
   minute under CI's load, and the first ramp case ran past the bench's 30-minute limit for one ngspice
   run at every corner, so the outbuf bench failed. Their cost lay in the clocked wait, while por holds the
   gate and nothing in it moves. The bench now splits them: each ramp case runs the clock through the ramp
   and 60 ns of por's hold and fails unless por still holds and the outputs are quiet over the last 40 ns;
   a run with the clock stopped carries the ramp on to por's fall at 1 ns steps and reads the bias block's
   delay capacitor 10 ns before it; and a clocked release run restarts the bias block from that voltage,
   so that por falls on its own, with rst_n and gate_en after it. At slow and -40 C (hand run of
   2026-12-23, schematic, clock from inverters) the bench took 8.5 core-minutes, por fell 3.204 us after
   the ramp's start, the ramp cases gave no pulse and the release run's shortest pulse was 44.8%.

Output gate on the buffer's clock
   The outbuf bench drove clk and clkb from inverters with 30 ps source edges, which at slow and -40 C
   swung clk only from 0.08 to 1.06 V (hand run of 2026-12-23, schematic). With dco_buffer in their place,
   fed by sine sources of the tank's swing at the corner, the bench's shortest pulse read 47.5% at tt and
   48.7% at fast but 9.6% at slow and 25.9% at slow and -40 C (hand runs of 2026-12-23, schematic), against
   41.3% and 14.6% with the inverters. At slow and -40 C the short pulses are the first of a burst on clk_p:
   sync3 comes 186 ps after clk rises, 61 ps into the latch's transparent half, and en_p reaches only
   0.94 V by the next rise, so the NAND's first pulse is cut. At slow one enable phase of 32 gives a 24 ps
   first pulse on clk_n; the first suspect is the synchroniser's TSPC flops, which do not regenerate and
   may pass a late sample on (not yet read from the inner nodes).
   Attempts, each run at slow and -40 C with the enable case and then, where it helped, the whole bench at
   every corner (hand runs of 2026-12-23, schematic):

   1. The third flop's output stage and the sync3 inverter's pull-down doubled, and its evaluate stack
      widened from 2 to 3 um: the enable case read 24.0% against 30.2%, worse. Reverted.
   2. The third flop clocked on clkb, so that sync3 settles before the latch opens: 41.7% on enable at slow
      and -40 C, but the reset case fell to 27.1% there, 26.1% at slow and 27.6% at fast (48.7% before),
      since the half-period path from the second flop to the third is short at fast. Reverted.

   At slow a 4 GHz half period is about 1.4 FO4 (85 to 95 ps a FO4 at slow and at slow and -40 C), so a
   stage of stacked PMOS cannot settle a heavy node within one phase, and every path of the gate is launched
   by data. Further attempts, each with the enable case at slow and -40 C and at slow (hand runs of
   2026-12-24, schematic):

   3. Two static master-slave flops tapered from a 1 um master: 37.7% and 4.1%. The second master could not
      charge the wide slave's input, so sync3 sat at 0.25 V and en_p reached 0.87 V.
   4. A static first flop, then the TSPC second and third flops each sampling the previous flop's inverted
      node, the third flop's precharge in series with a por-gated PMOS: 6.4% and 27.7%. The master took five
      half periods to flip, and the third flop precharged to 0.6 V.
   5. As 4 with a 2 um master, the por set moved to sync3, a 14 um latch pull-up and short-channel keepers:
      the first pulses became whole (114 ps), but disabling failed, 10.0% and 15.5%, since sync3 rose only
      to 0.8 to 0.9 V through a 4 um evaluate stack.
   6. Attempt 3 with every stage widened (2 to 8 um), then doubled: 34.2% and 30.4%, then 21.3% and 21.0%.
      The masters stopped short of the rail.

   Fix: gate_en, rst_n and porb meet in a three-input NAND before a static master-slave first flop on clk
   and clkb with clocked feedback, which regenerates a sample taken as gate_en moves. The second and third
   flops stay TSPC, each sampling the previous flop's inverted node, and the third flop has an 8 um
   evaluate stack, a 12 um pull-up and a 3 um output stack. The latches' pull-up is 14 um with 0.13 um
   keepers. rst_n now closes the gate through the synchroniser, as gate_en does, and por still clears every
   stage at once. The whole outbuf bench reads 47.60% at tt, 44.07% at slow, 48.71% at fast and 43.57% at
   slow and -40 C (hand runs of 2026-12-24, schematic). Enabling took 7.3 to 8.1 periods at slow against
   4.5 to 5.3 for disabling, because the first flop's latches do not settle within half a period there, and
   en_p rises to 0.37 V (0.52 V at -40 C) one clk rise before the real enable without making a pulse.

Output gate at ss with bcs passives
   At ss, 1.14 V and 125 C with bcs resistors and capacitors, the outbuf bench's reset case read 32.8%:
   the first pulse after a reset was 101 ps on clk_p and 82 ps on clk_n (outbuf run on 20ecc00, and a
   private copy of the reset case with por from a source, 2026-12-24, schematic). Every synchroniser stage
   left its node part-way for more than a phase. The master reached 0.4 V and its feedback pulled it back,
   the slave held f1_qb at 0.3 to 0.45 V, and sync3 fell in steps with its keeper pulling it back up in each
   clk low phase, so en_p rose to 0.97 V one clk rise early. Attempts, each with the private reset case at
   that crossing: the master's input stack doubled alone, 40.6%; with the slave's input stack doubled too,
   22.1%; with the third flop's input NMOS at 3 um instead, 43.7% there but 34.6% in the whole bench at
   slow; the third flop's output stack widened to 6 um on top, 43.1% there but 10.0% in the enable case at
   slow and -40 C; sync3's keeper halved with a half keeper on f3_n2, 38.0%.
   Fix: the master's input stack at 4 and 2 um, the master's and slave's keepers and sense inverters at 2
   and 1 um, and the third flop's input NMOS at 3 um. The private reset case reads 43.5% at the crossing,
   and the whole bench 47.64% at tt, 42.43% at slow, 48.71% at fast, 42.38% at slow and -40 C, 42.36% at
   slow_cold and 48.63% at fast_passives_wcs (hand runs of 2026-12-24, schematic). The slow corners lost
   1.2 to 1.6 points, the gate opens about one period later (10 to 11 periods from rst_n's rise at slow),
   and sync3 still falls in steps.

Output gate on its own divide-by-4 (not kept)
   A gate that synchronises gate_en, rst_n and por's release on a divide-by-4 of clk, with stages on
   alternating phases of clk into the clk_p and clk_n latches, was built on a branch and run with the tank
   swings of the rebuilt bias block (0.995 V at tt, 1.030 V at slow, 0.962 V at fast, 0.700 V at slow and
   -40 C; dco_start hand runs of 2026-12-24, schematic). It read 48.3% on enable at tt, but at slow 46.6%
   on enable and 6.3% in the reset case, 36.1% in the reset case and 38.5% on por at slow and -40 C, and
   its power-on case, por released on a compressed supply ramp while the tank's swing grows, read 7.2% at
   slow and 23.9% at slow and -40 C (outbuf hand runs of 2026-12-24, schematic). At slow the divided clock's
   second stage moves 2 ps after a clk rise and 111 ps before the first divide-by-4 latch shuts, so that
   latch is a single timed path again: stage slacks at slow read -330.8 ps (d2 master) and -143.3 ps
   (clk_p enable) at 125 C, and -147.7 ps (clk_n enable) at -40 C. At slow and -40 C the buffer's clk swings
   only from 0.10 to 1.01 V with a 73 ps 20-80% rise. Attempts (hand runs of 2026-12-24, schematic):

   1. A Johnson ring of two TSPC flops on clk in place of the divide-by-2 stages, with a flop that picks one
      rise of clk in four: 48.3% on enable at tt, but at slow and -40 C the ring miscounted, its precharge
      node reaching only 0.77 V in the short low half of clk.
   2. As 1 with a 6 um precharge, a 6 um evaluate stack and a 2 um output stack: a falling bit took more than
      a period, so the ring divided by 7.

   That gate was not kept. The divide-by-4 in the product now is a Johnson pair on a local clock of its
   own (Output gate: a sample read by a flop that does not regenerate).

Output gate at ss and -40 C on the re-read swing
   With the tank swing at ss, 1.14 V and -40 C re-read from dco_start as 0.700 V (0.749 V before), the
   outbuf bench missed gate_pulse_cold: 33.3% on enable, 19.2% on reset and 32.0% on por, with clk_p gated
   13 times of 16 in the por case (outbuf run on f1b49b8, 2026-12-24, schematic). The enable case alone
   read 45.8% at 0.749 V and 27.5% at 0.80 V (hand runs of that case), so the earlier pass was the sweep's
   luck. The flops and latches held about 70 um of gate on the buffer's clk, which turned its square wave
   into a sine with 100 ps edges. The static slave left f1_qb at 0.65 V after a clk high, sync3 fell in
   steps of about 0.2 V a period against its keeper, and the gate opened 6.6 periods after gate_en with
   en_p still rising at the nand's first clk rise. Attempts, each with the enable case at ss, 1.14 V and
   -40 C at 0.70 and 0.80 V of swing (hand runs of 2026-12-24, schematic):

   1. Local clock drivers, two inverters of 6 and 36 um of gate a side, for every clocked device: ck swung
      only from 0.4 V to vdd and the gate never opened.
   2. A first inverter of 12 um: the flops' edges became sharp, but sync3 still fell in steps and the
      shortest pulse read 18.4% and 38.5%.
   3. The slave's input stack doubled and the third flop's keeper at 0.5 um by 0.5 um: 36.4% and 38.5%,
      clk_p now high for 60% of a period, since the local drivers stretch the nand's high phase.
   4. The nands back on the buffer's clk and clkb: duty 51%, but 26.7% and 40.5%, since sync3 still took
      two clk highs to fall.
   5. The first master's input stack at 6 and 3 um and the third flop's output stack at 6 um: 46.3% and
      47.7% on enable, but the whole bench read 39.5% at slow (reset) and 39.45% at slow and -40 C (por),
      since the latches on the local clock, which lags by 85 to 100 ps, stayed open into the nand's high
      phase (outbuf runs on ec5ac03).
   6. The latches back on clk and clkb: at slow and -40 C the first pulses in the bench's first 6 ns read
      38.6%, with clk's high phase at 130 ps against 124.5 ps later, while the buffer's ac coupling (6 ns)
      settles from the sines' start at full swing. With the bench's 12 ns warm-up the whole bench read
      48.74% at tt, 42.13% at slow, 44.45% at slow and -40 C and 49.44% at fast (outbuf runs on 37dd397).
   7. The same gate at ss, 1.14 V and 125 C with bcs passives: 28.09% on enable, a cut last pulse on clk_p
      (make crossings target on aedabd1). sync3 rose 173 ps after clk rose, 47 ps into the latch's open
      phase, and en_p had reached only 0.79 V when clk rose again. A latch on the buffer's clock fed from
      flops on a lagging local clock has no phase that suits every corner.

   Fix: one inverter a side, from the opposite phase of the buffer (ck from clkb, ckb from clk, 36 um of
   gate), drives every clocked device of the gate, the nands included, so the latches and nands share the
   flops' clock. The slave's and the first master's input stacks are wider, the third flop's output stack
   is 6 um and its keeper 0.5 um long. Each phase case of the outbuf bench holds its controls for 12 ns
   before its first event, since the chip's gate opens only after lock, and is still judged from 1.5 ns.
   The whole bench reads 49.04% at tt, 42.56% at slow, 46.81% at slow and -40 C and 49.35% at fast, with
   the gate's power at 14.55 mW at tt, and 42.5 to 49.35% at the four crossings (outbuf runs and make
   crossings target on 6c1c18e, 2026-12-24, schematic).

Output gate: a sample read by a flop that does not regenerate
   With rst_n and gate_en stepped in 0.5 ps across the first flop's sampling edge, the outbuf bench read
   37.33% at slow and 38.39% at slow_passives_bcs on the first clk_n pulse after the event (outbuf runs on
   2dd1b47, 2026-12-25, schematic), where its 10 ps steps read 42.9%. When enable_b moved just before the
   first master closed, the static slave was still near 0.65 V at the next clk rise, and the second flop, a
   TSPC stage, sampled it there and passed a mid-rail level on to the third. A synchroniser on the 4 GHz
   clock holds its sample in regenerating stages for one period at most, since a static latch takes more
   than half a period to settle at slow.
   Attempts, each in hand runs of a copy of the gate with the reset sweep at slow_passives_bcs or slow and
   -40 C (2026-12-25, schematic):

   1. The second and third flops as static master-slave flops on clk: the first slave reached only 0.83 V
      of 1.14 V by the end of its half period, each stage took a whole period, and the gate shut 7 periods
      after rst_n fell instead of 4, with 37.0% pulses at two phases.
   2. Six ratioed latches, clocked NMOS stacks writing a cross-coupled pair: each stage's write waited on
      the pull-up of the one before, and each took a whole period.
   3. Six transmission-gate latches: a stage swung 0.77 V of 1.14 V in its half period, and one phase gave
      26.5% on clk_p.
   4. Two static flops on a divide-by-4 of clk from a Johnson pair of TSPC flops: with a 1.6 um first stage
      and a 1 um inverter into it the pair divided by 5 at slow and at slow and -40 C.
   5. As 4 with wider divider stages on ck itself: ck carried 10 um more gate than before and ckb 10 um less,
      and the first pulse of a burst read 36.1% on clk_n at slow_passives_bcs and 37.6% on clk_p at slow and
      -40 C.
   6. The divider on an inverter of its own from clkb: at 6 um it divided by 5 at slow and -40 C. From ckb
      at 6 um the operating point failed there, and at 8 um it divided by 4 at every corner.
   7. A first master with keepers of half its input's strength: its sample regenerated with a time
      constant of 78.2 ps at slow and 88.0 ps at slow_passives_bcs (outbuf runs on the gate of that step).
   8. The divider without a reset: with the clock stopped and por released in the outbuf wait run, its pair
      rang rail to rail with ck near mid-rail, and ngspice stopped on a time step too small at tt.

   Fix: two static master-slave flops on c4, the gate's divide-by-4 of clk, synchronise enable_b, and each of
   their latches has half a c4 period, 500 ps, to settle and regenerate. The first master's keeper is twice
   its input's strength. A hand-over TSPC flop on clk takes the second flop's output through a mux that
   passes it only while qa is low, at the third and fourth clk rise after qa rises, and recirculates its
   own output otherwise. A select on qb, reading at the second and third rise, took f2_q at
   slow_passives_bcs 118 ps after it crossed mid-rail, before it had settled (outbuf bench on 16c4f4e). The
   divider runs on an inverter of its own from ckb, so that ck and ckb keep the loads that set the latches'
   and nands' timing, and por holds its first flop low. The wait run now stops once por has fallen. With
   rst_n and gate_en stepped in 50, 5 and 1 ps across the sampling edge the outbuf bench reads 49.17% at
   tt, 43.45% at slow, 47.43% at slow and -40 C and 49.47% at fast, and 47.43% at slow_cold, 49.18% at
   fast_hot_low, 43.42% at slow_passives_bcs and 49.46% at fast_passives_wcs, with no runt. The first
   master regenerates with a time constant of 76.5 ps or less, and a sample spends at least 1.477 ns in
   regenerating stages before the hand-over flop reads it. The gate's power at tt is 15.36 mW (outbuf runs
   on 17bf141, 2026-12-26, schematic).

Outbuf sweep past its bracket
   In the CI check of e3987fd the outbuf bench stopped at slow: its second sweep, 16 points 0.5 ps apart
   around the first sweep's 5 ps bracket of gate_en's rise, gave one outcome at every point, so no pair
   straddled the sampling edge. c4 rose 0.8 ps later in the second run than in the first, and the edge
   moved a further 0.4 ps or more against enable_b's fall, with the simulator's time steps (outbuf run on
   e3987fd, 2026-12-26, schematic). The last sweep now takes 16 points 1 ps apart, a whole bracket past
   either end, and found every edge at slow and at both passive crossings (outbuf runs on 17bf141).

Output gate stages at slow (open)
   The outbuf bench times each stage after the first flop from the clock edge that opens it to the point
   where its output is within 10% of the rail, against the edge that shuts it. At slow the rising outputs
   of the hand-over flop (f2_qb) and of the third flop (sync3) reach 90% of the supply 3.0 and 2.0 ps after
   ck falls, 3.1 and 2.1 ps at slow_passives_bcs and 4.2 and 3.5 ps at slow and -40 C (outbuf runs on
   17bf141, 2026-12-26, schematic), where each output is held and the next stage, transparent then, already
   reads it past its threshold. Every other stage settles within its half period at every corner and crossing. Attempts,
   each with a copy of the gate and the reset case at slow and at slow and -40 C (hand runs of 2026-12-25,
   schematic):

   1. The third flop's output stage at 14 um and its evaluate stack at 10 um: sync3 settled 159 ps late
      at slow and en_p 161 ps late at slow and -40 C.
   2. The hand-over flop's evaluate stack at 6 um and the third flop's at 10 um: 15 and 9 ps late at slow.
   3. The hand-over flop's evaluate stack at 6 um alone: 11 and 6 ps late at slow.

   The gate keeps a 4 um hand-over evaluate stack, an 8 um output stage and an 8 um third-flop output
   stack. The pending row gate_stage_settling holds the miss.

Band bank
---------

Bank loss at slow with a 20 um switch
   The bank bench on the schematic read 1.937 kohm at slow against the bank_loss row's 2.5 kohm, at code 31,
   with 3.216 kohm at tt and 4.709 at fast (hand runs of the bank bench, 2026-12-25, schematic). With every
   bit on, the bank's loss is each switch's on-resistance in series with its two MIMs, and at ss, 1.14 V and
   125 C the 20 um switch conducts least while the wcs MIMs are 10% larger. Fix: the switch is 30 um in 15
   fingers of 2 um, and each buffer is 1.5 times wider, in proportion to its 480 um of switch gate. The odd
   finger count gives sp and sn eight diffusion strips each (6 um2), so the two halves of a slice carry
   equal junctions. The schematic then read 2.900 kohm at slow and the extracted layout 2.833 (band_bank
   sign-off run on 6617280, 2026-12-25). The schematic's capacitance at code 0 rose from 163.8 to 192.8 fF
   at tt and its step fell from 16.68 to 15.75 fF.

First DRC of the drawn bank
   The first DRC of the drawn bank found the script's own wiring at fault in four places. The end contacts
   of each switch's gate bars stood 15 nm past the poly bar (Cnt.g, Cnt.h, M1.c and M1.c1, 124 each), the
   two vias on each switch strip were 0.17 um apart (V1.b), they had no metal 1 endcap where the strip
   narrows past its pad (V1.c1), and the band input pads held 0.068 um2 of metal 1 (M1.d). The gate bars
   now run 0.1 um past the outer fingers, the strip vias stand 0.26 um apart on a pad that reaches 0.05 um
   beyond them, and the input pads are 0.38 by 0.3 um. The kit deck then found no violation (band_bank
   sign-off run on 6617280, 2026-12-25), and LVS matched at its first run.

Top of the tuning range with the extracted bank
   The extracted bank holds 322.3 fF at code 0 at slow, against 201.5 fF in its schematic and 172.1 fF in the
   schematic with the 20 um switch, and dco_tune at slow on the extracted bank reads band_high 4.068 GHz
   against at least 4.10 (hand run of 2026-12-25 on f0ee46f, extracted bank). Each switch node carries
   10.9 fF of wiring, half of it to the other switch node through the interleaved strips and their
   collectors, so each slice is about 3.9 fF larger when off. One attempt, in the bank bench at slow on the
   extraction: each strip collected by one via column on a narrower collector, which cut the switch nodes'
   coupling from 5.2 to 3.8 fF and the bank at code 0 by 16 fF, two thirds of the 24 fF that band_high
   needs (estimate from an ideal tank of 1.0 nH). It was not kept, since it halves the strip vias.
   Fix: the tank's fixed trim is 18.8 um a side in place of 20 um, about 70 fF less across the tank, which
   the range had room for at its bottom. On the extracted bank dco_tune reads band_high 4.249, 4.169 and
   4.329 GHz at tt, slow and fast and band_low 3.728, 3.624 and 3.830 GHz, each about 70 MHz inside its row
   at its worst corner (hand runs of 2026-12-25 on 2c701c6, extracted bank, the other blocks schematic).

Switch fingers in every time point
   Magic's extraction lists each of a switch's 15 fingers as a device of its own, 475 NMOS for the 31
   switches, and the first warm tuning run on it took about four times as long as on the schematic.
   Merging the fingers that share gate, bulk, size and their pair of other nets left 103 NMOS, since the
   end fingers carry other junction areas than the inner ones. The merge now gives every switch one
   device with m=15 and each junction's total area and perimeter over m, so the junction capacitance is
   the extraction's; the bank holds 41 NMOS as the schematic does. A grouped tuning point at slow then
   took 2.1 ms a point with 1,960 devices, against 3.0 ms with the end fingers apart (2,022 devices), and
   dco_tune 3.1 core-minutes at slow against 3.9 (hand runs of 2026-12-25 on 2c701c6).

Logic
-----

Phase loop timing
   The PI path took about 21 ns at slow with multipliers and ripple adders. The proportional gain is a table,
   the word and integrator use carry-select sums, and the integral path is pipelined.

TDC code ahead of the first flop
   Counting the ones of q before the first flop broke the capture-to-ckr budget. q goes straight into flops.

Dropout during a calibration window
   A synchronised dropout flag let a window that spanned the outage complete. The abort comes directly from
   the hold reset domain.

Fine word at its end
   A tank beyond reach made the fine word bounce off its end, so cal_fail never set. The detector watches
   the integrator.

Acquisition
   Frequency acquisition oscillated at 0.5 MHz a code and used every window. The step halves after a sign
   change.

Acquisition time
   Acquisition stopped only on a count error of exactly zero, so a residual of one count (about 1 MHz) cost
   further 1024-period windows of 8.2 us each, and lock from reset took 63.5 us in the logic bench and 29.1,
   54.6 and 27.2 us at tt, slow and fast in the model (CI of 1c8a252). Acquisition now ends within one count,
   and a step sized from a whole window within four counts is taken without a window to confirm it. The logic
   bench reads 21.3 us (hand run of 2026-12-24), and the model on the fitted parameters of that CI reads 20.2,
   23.6 and 20.0 us (model, hand runs of 2026-12-24). The stretch limit of 10 us is not met, since band search
   alone takes 6.4 to 8.5 us.

Settling run at slow against the model
   Re-measured from the files of the CI check of a7e72de, the settling run at slow locked, but its response
   to the 100 ps step fell to 25 ps after about 20 periods and then drifted back to 44 ps by period 190,
   where the model's, from the same presets and fitted parameters, undershoots to -31 ps and returns to
   zero. The two differed by 57.7% of the model's response, against 4.2% at fast and 13.5% at tt. The
   bench's reference servo read the TDC code 3.5 ns after emitting each reference edge, but at slow the
   code is ready only 3.55 ns after it (400 ps out of the logic, 190 ps to refb and 2.98 ns of capture), so
   each correction used the last period's code, and the step came while the loop still pulled in, 2.5 codes
   off its target. The code is now read after the logic's delay, the source's delay and the fitted capture
   time with 100 ps to spare. In a hand run of 2026-12-22 at slow (schematic) the servo ended on code 7
   against a target of 7.5, and the response now undershoots to -14 ps, where the model's reaches -31 ps,
   20.6% of the model's response apart, against the limit of 20, and the CI check of d29ef94 read 22.3%.

   The rest was the TDC's quantisation. The servo placed the reference where the linear fit of the TDC
   reads the target code 7.5, and the transistor TDC read a steady 7 there, so the 100 ps step read as 6
   codes and moved the fine word by 8 units. The model's loop sits in lock where its code changes between 7
   and 8, so its step read as 7 codes and moved the word by 10 units, and its response fell a third faster.
   The servo now brings the code to its target in three periods and then halves its move about the code's
   edge for five more, so that the run steps from where its own loop would sit in lock, as the model does.
   In a hand run of 2026-12-24 at slow (schematic) the code changed between 7 and 8 before the step, the step
   read 6 to 7 codes, and the settling run came within 9.5% of the model, with the ten-period run at 5.1%. A
   Verilator testbench holds the servo against a TDC whose step differs from its estimate.

   The same run stopped on its own check that pairs refb edges: one edge of 292 was logged 20 ps before
   the waveform's crossing, at a trial time point inside the step that holds the crossing, which ngspice
   rejected after d_cosim had taken the event. The check now asks that every logged edge lie inside the
   step that holds its crossing. The trace's phase, used to count DCO cycles, is moved back by each
   edge's lag first, since near a whole cycle the lag made the counts read 31 and 33 in turn and kept the
   run from stopping.
