Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing
case that they worked through by hand, with its fix and the test or run that covers it. A second reading of the
plan added cases S1 to S3, a review of the first build added L1 to L8, a review of the loop bench as it ran at
three corners added T1 to T6, each checked against the waveforms of a CI run or a hand run, the runs at the
crossings of the corners added C1 to C5, a review of the corners and the power-on added P1 to P7, and a review
of the revised plan V1 to V5. "Exists" says whether the covering test is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - A nominal span of 3.73 to 4.28 GHz with 9% capacitance spread reaches only 3.910 GHz at the fast bottom
       and 4.079 GHz at the slow top with a Q of 10, and a 127-unit fine bank cannot hold both the step and the
       range.
     - high
     - Ideal-LC span of 3.66 to 4.38 GHz, 255 varactor units sized at the fast top with 15% varactor spread.
     - dco_tune at every corner, with the extracted band bank
     - yes, in CI at every corner on the extracted bank, and at the four crossings by hand
   * - R2
     - A successive-approximation band search ends up to one band step plus one count from the target, so the
       integrator can end at a rail with no lock and no cal_fail.
     - high
     - A final window on the neighbouring band keeps the nearer band, frequency acquisition presets the
       integrator, cal_fail after 64 cycles at either end of the fine word.
     - logic bench sweeping the DCO offset over one band step
     - yes
   * - R3
     - A saturated TDC code over-corrects at cold start, the phase wraps and the integrator ends at code 0, and
       lock from reset takes 10 to 21 us.
     - high
     - Frequency acquisition to under 1 MHz before the phase loop, the phase error clamped to half a period,
       four times the gains while the code saturates.
     - model over 16 start phases, lock_time row
     - yes
   * - R4
     - At slow and cold at 1.14 V the split PMOS tail and the NMOS pair leave under 0.1 V of overdrive, so the
       DCO does not start and the logic never gets a clock.
     - high
     - vb_tail from a replica stack on the beta-multiplier current, a small always-on start-up tail, the
       dco_start row.
     - dco_start with the bias block as transistors, printing tail current, loop gain and time to 90% swing
     - yes, at every corner in CI; slow and cold only by hand
   * - R5
     - div32 leaves a five-stage ripple chain 140 to 270 ps after the DCO edge, so a single flop on clk catches
       it on a different edge at slow than at fast and divr jumps by 250 ps.
     - high
     - Retime div32 stage by stage so the last flops see one stage delay, sample the reference on the div8 phase
       half a period away, constrain ckr at 6 ns.
     - divider_retime row at -40 and 125 C
     - yes
   * - R6
     - When the reference returns, lock and the output come back at once with a large phase error, and the
       monitor window across the outage flags.
     - high
     - While lor is high the lock state, lock counter and monitor window are held cleared, and lock needs 64 good
       cycles after the return.
     - logic bench with the reference stopped for 0.3, 3 and 30 us
     - yes
   * - R7
     - out_gate has no reset, so a latch that powers up open passes runt pulses during DCO start-up.
     - medium
     - por holds the synchroniser and latch cleared, rst_n clears the first flop's input, so the gate closes
       through the synchroniser as it does on gate_en.
     - outbuf bench from a supply ramp with the latch in each state and rst_n swept across a clk period
     - yes: rst_n and gate_en in 50, 5 and 1 ps steps across the sampling edge, in CI at every corner
   * - R8
     - Trapezoidal integration slows an LC tank by (wh)^2/12, 1,300 ppm at 50 steps a cycle, so presets from one
       bench start the loop off frequency.
     - high
     - 200 steps a cycle for absolute frequency, one fixed step for the loop and its fit, presets measured at
       that step.
     - dco_tune prints band 16 at 50, 200 and 400 steps a cycle
     - yes
   * - R9
     - The whole transistor loop exceeds 30 minutes a corner and could pass the CI limit on two cores.
     - high
     - Measure milliseconds per step first, use the two-run form where a corner needs more than 30 minutes.
     - loop bench prints CPU time, milliseconds per step and device count; CI prints each bench's wall time
     - yes: the loop bench runs in CI at every corner; lock on transistors is not yet met
   * - R10
     - A 5 ps phase step is under half a TDC code, so quantised and linear responses differ by 33 to 80%.
     - medium
     - A 100 ps step on the late side, at least 250 periods, agreement as a share of the model's response.
     - loop bench
     - yes: 100 ps late step, 250 periods in the settling run; agreement not yet reached at any corner
   * - S1
     - If the DCO stops, div8, div32 and ckr stop with it, and the pins keep showing lock high with no flag.
     - high
     - A watchdog clocked by refb looks for div32 edges and sets mon_err and clears lock asynchronously after
       four reference periods without one.
     - logic bench, DCO stopped while locked
     - yes
   * - S2
     - A reference dropout during band search stops ckr while div8 runs on, the window count reads too fast, and
       the search ends in a wrong band and cal_fail.
     - high
     - lor sets a sticky bit that discards the calibration window in progress and restarts that step when the
       reference returns.
     - logic bench, a 0.3 us dropout in each calibration step
     - yes
   * - S3
     - A reference that returns about 4 ns out of phase drives a fine word near its end to the end for more than
       64 cycles, so cal_fail is set although the loop would settle.
     - medium
     - After calibration, cal_fail clears when the fine word leaves its end and the lock counter runs again.
     - logic bench, returns near 4 ns with the fine word near each end
     - yes
   * - L1
     - At trtol=1 the DCO and buffer alone take 142 points a cycle, and the 2,728-device transistor deck costs
       150 to 170 ms a point, so ten periods with a warm-up take two to three hours a corner.
     - high
     - Integration settings per run, a warm-up of at most one reference period, grouped static varactor
       units, each run printing its cost.
     - loop bench, printing devices, points a DCO cycle, iterations a point and ms a point for each run
     - yes: the ten-period runs took 23 to 28 CPU minutes with 2,345 devices (CI of 1c8a252, schematic)
   * - L2
     - The loop bench added a fixed 3.0 mW for the logic, so a logic drawing 30 mW would still read as met.
     - medium
     - The logic's power estimated from its synthesised netlist with the activity of the run, printed apart
       and marked as an estimate.
     - loop bench, power row at tt
     - yes: 18.4 mW of logic at tt beside 25.9 mW of analog blocks (logic: hand run of 2026-12-24, estimate;
       analog: CI of 1c8a252, schematic)
   * - L3
     - Frequency acquisition moved the fine word on 1024-period counts (8.2 us each) and stopped only on an
       error of exactly zero, so lock from reset took 28.6 us at tt and 47.0 us at slow.
     - low
     - Acquisition ends within one count, and a step sized from a whole window within four counts is taken
       without a window to confirm it.
     - model bench, lock_time at every corner (a stretch row)
     - yes: 20.2, 23.6 and 20.0 us at tt, slow and fast against 29.1, 54.6 and 27.2 us before, on the fitted
       parameters of the CI of 1c8a252 (model, hand runs of 2026-12-24); the stretch limit of 10 us is not met
   * - L4
     - A 100 ps step leaves an error that moves by less than one TDC step between periods 53 and 85, so a
       rule that stops on a flat error reports the undershoot as settled before the lock flag rises.
     - medium
     - Stop once the lock flag is high, the locked test has held for 32 periods and the model's own settling
       time to within one TDC step has passed, with a cap that fails the run.
     - loop bench, printing the settling run's periods and the model's settling time
     - yes
   * - L5
     - The settling deck took 460 points a period at 50 to 70 ms a point, 66 to 92 minutes for the 173
       periods that settling needs at tt.
     - high
     - Bridge only the edges that the transistor blocks need, sized from the model's settling time at each
       corner, and print the cost.
     - loop bench, printing the settling run's points a period and ms a point
     - partly: the settling runs took 38.8, 45.8 and 49.0 CPU minutes at tt, slow and fast (CI of 1c8a252,
       schematic), over the 45 of the plan at slow and fast
   * - L6
     - CI took 265 core-minutes before the loop was added, 133 minutes on a 2-core machine.
     - medium
     - Budget on the 8 cores that the project runs on, and state the departure from the 30-minute aim and
       the 2-core risk in the README.
     - CI printing its wall time and each bench's core-minutes
     - yes: 69 minutes and 366 core-minutes (CI of 1c8a252)
   * - L7
     - The settling run's oscillator is the model's own fit, so its agreement tests the TDC, reference path
       and logic but not the DCO's gain in closed loop.
     - medium
     - Compare the ten-period run's response, from edge times, with the model's over the same periods from
       the same presets, and print it beside model_agreement.
     - loop bench at every corner
     - yes
   * - L8
     - The varactor at rfmode=0 reads 1.9% higher than the kit's RF model, so a slow top that misses band_high
       under rfmode=1 would pass under rfmode=0.
     - high
     - rfmode=1 in every bench that judges a tuning, noise or spur row.
     - the varactor cells, which set rfmode=1 for every bench and for both loop runs; the fit prints it
     - yes: rfmode=0 in the ten-period run cut the fine range to a quarter and was taken out (see the
       design failures)
   * - T1
     - The ten-period check counted clk edges in fixed reference windows. Where refb falls within a DCO period
       moves with the divider's delay and with the correction itself, so at fast the windows read 32, 31, 32,
       32, 33 while every divr period held 32.
     - high
     - Count clk periods between successive divr edges and judge the correction on the phase error; the
       window count is printed beside it.
     - loop bench, ten-period run at every corner; a test where the windows read 33 and 31 in turn and the
       divr periods 32
     - yes
   * - T2
     - The ten-period run starts off the fit's frequency, since d_cosim cuts its steps (80 points a cycle
       against the fit's 62) and trapezoidal slowing differs between the two: +235, +298 and +694 ppm at tt,
       slow and fast. At fast that drift made most of the correction.
     - medium
     - Measure the run's DCO frequency from clk edges over the periods before the step, against the model's
       frequency at the run's mean code, and print the offset in ppm.
     - loop bench at every corner (transistor_offset_ppm)
     - yes
   * - T3
     - model_agreement judged only the settling run, whose oscillator is the model's own fit; the ten-period
       run on transistors read 21.1% from the model at tt and nothing judged it.
     - high
     - model_agreement is the worse of the settling-run comparison and the ten-period comparison, with the
       model moved off by the run's measured offset from the same presets.
     - loop bench at every corner; a model test that an offset drifts the phase by its own amount
     - yes
   * - T4
     - The divider bench drives clk with 25 ps edges and reads 38 ps of retiming slack at slow, but in the
       ten-period run at slow divr comes 5.75 and 10.2 ns apart in turn, as the divider alone does from that
       run's clk waveform.
     - high
     - Drive the divider bench from dco_buffer on a running tank at the corner and mend the retiming.
       The buffer's first stage was too small to reach the rails at slow and -40 C, and the retiming clock
       now comes from clkb through three inversions.
     - divider_retime from the buffer at -40 and 125 C at every corner, divider_speed from a source with
       the buffer's measured edges, and the ten-period run at slow
     - yes
   * - T5
     - Every DCO deck simulated the whole fine bank, 93% of a tuning point's CPU, though no fine control
       moves in any run but the ten-period run; CI took 747 core-minutes and up to 128 minutes.
     - high
     - Static units as one varactor_group of each state with m on the kit devices, a window of single units
       in the ten-period run, the loop bench first in the configuration.
     - tuning bench against the whole bank at one point a corner; ten-period run fails when the level leaves
       its window; netlist tests of the bank's order and of the group against the unit; CI prints each
       bench's core-minutes
     - yes
   * - T6
     - por falls 0.1 to 1.1 us before the bias current is within 10% of its final value, so the gate can be
       released while the swing still grows; the miss of the output gate at slow and -40 C comes on por
       release.
     - medium
     - por falls only after the bias current is within 10% and the DCO's start-up time has passed, or the gate
       is shown safe with a growing clock.
     - bias bench printing the margin from the 90% time to por's fall and failing under 200 ns; the
       outbuf bench's release run, in which the bias block's own por falls on the running gate after a
       supply ramp, and gate_pulse and gate_pulse_cold
     - yes: the bias bench holds the margin at every corner and crossing, and the release run reads 43.8%
       at slow and 46.7% at slow and -40 C (CI check of cab58f3, schematic)
   * - C1
     - At ff, 1.14 V and 125 C the bias block's ok trips at 0.79 V of a 10 us ramp, and por falls 1.2 us
       before the bias current settles; at ss, 1.14 V and 125 C with bcs resistors ok rests at 0.52 V and
       por never falls.
     - high
     - ok pulled up by 2.5 times the sense current, and the delay charged by a grounded-gate PMOS whose
       current is smallest early in the ramp and at 125 C.
     - make crossings, bias bench at four crossings
     - yes
   * - C2
     - At ss, 1.14 V and 125 C with bcs resistors and capacitors the output gate's first pulse after a
       reset is 82 ps, since every synchroniser stage leaves its node part-way for more than a phase.
     - high
     - A stronger first flop and a wider input to the third flop, then a local clock driver for every clocked
       device, a wider slave and third-flop output stack and a weaker third-flop keeper.
     - outbuf bench at the crossings
     - yes: 42.5% at the crossing, every case met (make crossings target on 6c1c18e, 2026-12-24, schematic)
   * - C3
     - At ss, 1.14 V and -40 C the fine range is 1.65 band steps.
     - medium
     - A wider varactor unit (0.36 um), with the tuning points started at the running tank's tail bias.
     - make crossings, dco_tune
     - yes: 2.160 band steps at ss, 1.14 V and -40 C, and 2.848 at slow (hand runs of 2026-12-24,
       schematic)
   * - C4
     - At ss, 1.14 V and -40 C the model bench's fit finds the bias block near zero current in its
       transient operating point, and the oscillator dies in its 22 ns timing run.
     - medium
     - The fit's transient operating point, which runs only where source stepping fails, lasts 100 ns, long
       enough for the multiplier to start from the kick node's undershoot.
     - make crossings, model bench
     - yes: the model bench locks from reset there (hand run of 2026-12-24, schematic)
   * - C5
     - rst_n or gate_en within 0.5 ps of the sampling edge leaves the slave mid-rail for a TSPC flop: 37.33%
       at slow.
     - high
     - Static flops on a divide-by-4 of clk.
     - outbuf 1 ps sweeps
     - yes: 43.61% at slow (outbuf, 17bf141)
   * - P1
     - On a 200 us supply ramp at ff, 1.14 V and 125 C with bcs passives, por falls at 0.62 V with the bias
       current at 27% of its final value, and por does not reach the logic, so with rst_n tied high the
       logic can calibrate on a supply still rising.
     - high
     - por waits for a supply level, the multiplier's core current and its cascode headroom, then a delay of
       2 to 4 us, and resets the logic beside rst_n.
     - bias bench with 10 us and 1 ms ramps at every corner and crossing; the logic's reset test run by rst_n
       and by por
     - yes: on the 1 ms ramp por falls at 0.77 to 1.03 V with the bias current at 92.7 to 96.6% at the three
       corners and four crossings, and at 0.93 V with 93.8% on the review's 200 us case (hand runs of
       2026-12-24, schematic)
   * - P2
     - The ten-period run passes when the phase error falls over ten periods, which drift alone can give at
       fast, and the fine code's move is not judged.
     - high
     - The response is taken against a twin run without the step, and the fine level must move the model's way
       in the five periods after the step by at least half the model's move.
     - loop bench at every corner; the judging code's tests with a drifting response and a frozen fine code
     - yes: at fast the difference fell from 99.9 to 70.3 ps with a 76.8 ps drift in the twin, and the level
       moved 9 units the model's way (hand run of 2026-12-24, schematic)
   * - P3
     - At slow a 4 GHz half period is about 1.4 FO4, and the gate's flops on clk settle part-way within a
       phase: 42.43% at slow, 42.38% at slow and -40 C, and 24.35% on a por release at ss, 1.14 V and 125 C
       with bcs passives.
     - high
     - Two static flops on the gate's divide-by-4 of clk synchronise the enable, each latch with 500 ps to
       settle, and a TSPC flop hands it to clk (design failures, Output gate: a sample read by a flop that
       does not regenerate).
     - outbuf at every corner and crossing, printing each stage's slack
     - partly: 43.45% at slow and 47.43% at slow and -40 C (outbuf runs on 17bf141, 2026-12-26,
       schematic); two stages settle 2 to 4 ps after their half period at slow (pending row
       gate_stage_settling)
   * - P4
     - The outbuf bench's power-on cases start from forced states with a full clock, never por released on a
       slow ramp while the tank's swing grows from zero.
     - medium
     - None in the product. The case was written with the rebuilt gate and failed there (7.2% at slow); it is
       not in the bench of the gate as built.
     - outbuf at every corner
     - no: pending row gate_power_on
   * - P5
     - The ten-period run feeds the chip from an ideal source on the supply net, and stops at fast at 60.2 ns
       on a time step too small.
     - medium
     - Every deck with more than one block feeds the supply through 0.5 ohm of pad into 205 pF of on-chip
       decoupling (circuits/decap.sp). The stop came from trapezoidal integration ringing on femtofarad nodes,
       and the ten-period runs use Gear.
     - loop bench at fast
     - yes: both runs at fast complete (hand run of 2026-12-24, schematic)
   * - P6
     - Two of the divider bench's nine runs repeat a corner's own run.
     - low
     - None. signoff runs the locked divider_retime row at -40 and 125 C at every corner, and the slow and fast
       corners sit at 125 and -40 C. The repeats stay in, about 10 core-minutes, with a pending row.
     - CI's bench list
     - no
   * - P7
     - With rst_n high on a 1 ms ramp at slow, calibration ends near 0.95 V and lock drops as vdd rises.
     - medium
     - The datasheet holds rst_n low until vdd is in range, and states the held band and por's clear.
     - the datasheet
     - yes
   * - V1
     - A single timed path from a 1 GHz domain into the latch lands on a clk rise somewhere between the
       corners.
     - high
     - The hand-over flop reads the 1 GHz flop only while qa is low, at the third and fourth clk rise after
       qa rises, and the bench prints the margin from each read to the flop's moves.
     - outbuf printing each stage's slack and the hand-over margin
     - yes: 164 ps or more at every corner and crossing (outbuf runs on 17bf141, 2026-12-26, schematic)
   * - V2
     - A current threshold low enough for 18 uA at ss and -40 C is 42% of 39 uA at the hot fast crossing.
     - high
     - por senses the multiplier's own settling (its cascode headroom) rather than a current threshold.
     - bias bench at every corner and crossing with both ramps
     - yes (P1)
   * - V3
     - With the pad supply the fast run drifts about 10.5 ps a reference period, and net of an estimated
       drift its response reads what a frozen loop would.
     - high
     - The twin run of P2; the warm-up drift cancels in the difference.
     - as P2
     - yes (P2)
   * - V4
     - The budget's parts add up to more than its total, and eleven processes on eight cores stretch every run.
     - medium
     - Caps a corner of 5 for the fit, 40 for the settling run and 25 for the ten-period run, 110 for the block
       benches. The twin of P2 doubles the ten-period run, which is over its cap.
     - CI's table of core-minutes
     - yes, missed: see the pending row ci_time
   * - V5
     - The logic's power estimate counts the flops' clock-pin power twice.
     - low
     - The estimate and the datasheet say so; no saving has been aimed at the flops on ckr yet.
     - the flow's power report, not built
     - no

Clock inputs of the block benches
---------------------------------

Each clock input of a block bench is driven by the block that drives it in the chip at the bench's corner,
or by a source whose edges match it. The settling run of the loop bench is the exception that its two-run
form allows, with behavioural oscillator and dividers.

.. list-table::
   :header-rows: 1
   :widths: 14 16 50

   * - Bench
     - Inputs
     - Driven from
   * - divider
     - clk, clkb
     - dco_buffer on a running tank at the band nearest 4.0 GHz and 128 fine units, started from a warm
       run's tail bias and common mode, with the output gate's buffer beside it and 5 fF of wire on each
   * - divider, speed ladder
     - clk, clkb
     - a pulse source through 50 ohm with the 20 to 80% edges measured on clk at lock; the bench prints
       both
   * - tdc
     - refb, divr, divr2
     - copies of the reference path's receiver and output inverter and of the divider's output stages, with
       the chip's wire and the sampling flop's load, fed by 50 ps sources
   * - outbuf
     - clk, clkb
     - dco_buffer, as in the chip, fed by two sine sources at 4.0 GHz with the tank's differential swing
       at the corner and temperature read from the dco_start bench at band 16 and 128 fine units (hand
       runs of 2026-12-23, schematic), with 5 fF of wire on each; the buffer is ac-coupled, so the
       sources' common mode does not matter
   * - model fit, timing run
     - clk, clkb
     - dco_buffer on the DCO, as in the chip
   * - model fit, tdc run
     - refb, divr
     - 50 ps sources through 50 ohm, not matched; with the chip's edges the tdc bench's step moved by under
       0.1% at slow and fast (hand runs of 2026-12-23, schematic)
   * - model fit, reference run
     - div8
     - a copy of the divider's div8 output stage with the chip's 10 fF of wire, fed by a 50 ps source
   * - loop, ten-period run
     - every clock
     - the chip's own blocks on transistors
   * - loop, settling run
     - refb, divr, divr2 into the TDC and reference path
     - the behavioural oscillator and dividers through bridges with 40 ps edges through 100 ohm
   * - dco_tune, dco_start, bias
     - none
     - no clock input
