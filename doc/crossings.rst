Corner crossings
================

CI judges every row at tt, slow and fast, where slow is ss devices at 1.14 V and 125 C with wcs resistors and
capacitors, and fast is ff devices at 1.26 V and -40 C with bcs ones. The specification's ranges also allow
the crossings of those corners. Each block's shortest bench is run once at four of them, outside CI, and the
results are kept here, misses included.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply (V)
     - temperature (C)
     - res, cap, hbt
     - coil_q
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs, wcs, wcs
     - 10
   * - fast_hot_low
     - ff
     - 1.14
     - 125
     - bcs, bcs, bcs
     - 12
   * - slow_passives_bcs
     - ss
     - 1.14
     - 125
     - bcs, bcs, wcs
     - 10
   * - fast_passives_wcs
     - ff
     - 1.26
     - -40
     - wcs, wcs, bcs
     - 12

The two passive crossings keep the supply and temperature of their device corner, and coil_q always follows
the device corner. The corners are defined in crossings/perlite_crossings.toml, which includes the sign-off
configuration and adds nothing else. It stays out of signoff/ because CI runs every configuration there.

Benches
-------

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - rows
   * - bias
     - bias
     - bias_start
   * - dco_core, coil, band_bank, varactor_unit, varactor_group, dco_buffer
     - dco_start, dco_tune
     - dco_start, band_low, band_high, fine_range, fine_step
   * - divider
     - divider
     - divider_speed, divider_retime (always at -40 C and 125 C)
   * - tdc
     - tdc, without mismatch samples
     - tdc_step, tdc_range
   * - ref_path
     - model (the fit's reference run, then the model from reset)
     - lock_time (stretch)

At a crossing every row of a bench is judged, including rows that the specification sets at one corner only
(tdc_step at slow, tdc_range at fast). The tdc bench sweeps its input in 35 ps steps, so the range is
resolved to 35 ps and the step, which is the range over 39 codes, to 0.9 ps. The ref_path block has no row
of its own. Its fitted receiver delay (ref_delay) is given below with the model's lock from reset.

``make crossings`` runs these 24 benches with ``signoff sim``, two ngspice processes at a time, into
build/crossings/CROSSING/BENCH, and prints each run's rows against the specification's limits. It exits
non-zero when any run fails or misses a row. The run below took 60 minutes of wall time on the shared
8-core machine.

Results
-------

Figures from ``make crossings`` on commit 2f58a04 (2026-12-24), schematic simulations and model runs.
Limits are the specification's. lock_time is a stretch row, printed and gating nothing, and it is missed at
tt in CI as well.

slow_cold
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - row
     - limit
     - value
     - result
   * - bias
     - bias
     - bias_start (ns)
     - at most 1000
     - 0
     - met
   * - DCO
     - dco_start
     - dco_start (ns)
     - at most 200
     - 109
     - met
   * - DCO
     - dco_tune
     - band_low (GHz)
     - at most 3.90
     - 3.669
     - met
   * - DCO
     - dco_tune
     - band_high (GHz)
     - at least 4.10
     - 4.408
     - met
   * - DCO
     - dco_tune
     - fine_range (band steps)
     - at least 2
     - 1.648 (band 16)
     - missed
   * - DCO
     - dco_tune
     - fine_step (kHz)
     - at most 500
     - 193.2
     - met
   * - divider
     - divider
     - divider_speed (GHz)
     - at least 4.8
     - 4.8
     - met
   * - divider
     - divider
     - divider_retime (ps)
     - at least 30
     - 66.4 (-40 C), 69.5 (125 C)
     - met
   * - tdc
     - tdc
     - tdc_step (ps)
     - at most 20
     - 16.15
     - met
   * - tdc
     - tdc
     - tdc_range (ps)
     - at least 250
     - 629.7
     - met
   * - ref_path
     - model
     - lock_time (us)
     - stretch, at most 10
     - no value
     - bench failed

fast_hot_low
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - row
     - limit
     - value
     - result
   * - bias
     - bias
     - bias_start (ns)
     - at most 1000
     - no value
     - bench failed
   * - DCO
     - dco_start
     - dco_start (ns)
     - at most 200
     - 105
     - met
   * - DCO
     - dco_tune
     - band_low (GHz)
     - at most 3.90
     - 3.774
     - met
   * - DCO
     - dco_tune
     - band_high (GHz)
     - at least 4.10
     - 4.440
     - met
   * - DCO
     - dco_tune
     - fine_range (band steps)
     - at least 2
     - 3.759 (band 31)
     - met
   * - DCO
     - dco_tune
     - fine_step (kHz)
     - at most 500
     - 375.3
     - met
   * - divider
     - divider
     - divider_speed (GHz)
     - at least 4.8
     - 6.4
     - met
   * - divider
     - divider
     - divider_retime (ps)
     - at least 30
     - 66.9 (-40 C), 55.0 (125 C)
     - met
   * - tdc
     - tdc
     - tdc_step (ps)
     - at most 20
     - 10.76
     - met
   * - tdc
     - tdc
     - tdc_range (ps)
     - at least 250
     - 419.7
     - met
   * - ref_path
     - model
     - lock_time (us)
     - stretch, at most 10
     - 20.95 (locked in band 19, ref_delay 120.6 ps)
     - stretch missed

slow_passives_bcs
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - row
     - limit
     - value
     - result
   * - bias
     - bias
     - bias_start (ns)
     - at most 1000
     - no value
     - bench failed
   * - DCO
     - dco_start
     - dco_start (ns)
     - at most 200
     - 106
     - met
   * - DCO
     - dco_tune
     - band_low (GHz)
     - at most 3.90
     - 3.893
     - met
   * - DCO
     - dco_tune
     - band_high (GHz)
     - at least 4.10
     - 4.576
     - met
   * - DCO
     - dco_tune
     - fine_range (band steps)
     - at least 2
     - 2.542 (band 31)
     - met
   * - DCO
     - dco_tune
     - fine_step (kHz)
     - at most 500
     - 274.6
     - met
   * - divider
     - divider
     - divider_speed (GHz)
     - at least 4.8
     - 4.8
     - met
   * - divider
     - divider
     - divider_retime (ps)
     - at least 30
     - 61.9 (-40 C), 68.6 (125 C)
     - met
   * - tdc
     - tdc
     - tdc_step (ps)
     - at most 20
     - 16.15
     - met
   * - tdc
     - tdc
     - tdc_range (ps)
     - at least 250
     - 629.8
     - met
   * - ref_path
     - model
     - lock_time (us)
     - stretch, at most 10
     - 30.54 (locked in band 26, ref_delay 171.2 ps)
     - stretch missed

fast_passives_wcs
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - row
     - limit
     - value
     - result
   * - bias
     - bias
     - bias_start (ns)
     - at most 1000
     - 0
     - met
   * - DCO
     - dco_start
     - dco_start (ns)
     - at most 200
     - 90
     - met
   * - DCO
     - dco_tune
     - band_low (GHz)
     - at most 3.90
     - 3.611
     - met
   * - DCO
     - dco_tune
     - band_high (GHz)
     - at least 4.10
     - 4.329
     - met
   * - DCO
     - dco_tune
     - fine_range (band steps)
     - at least 2
     - 2.400 (band 31)
     - met
   * - DCO
     - dco_tune
     - fine_step (kHz)
     - at most 500
     - 271.5
     - met
   * - divider
     - divider
     - divider_speed (GHz)
     - at least 4.8
     - 6.4
     - met
   * - divider
     - divider
     - divider_retime (ps)
     - at least 30
     - 47.5 (-40 C), 40.9 (125 C)
     - met
   * - tdc
     - tdc
     - tdc_step (ps)
     - at most 20
     - 8.07
     - met
   * - tdc
     - tdc
     - tdc_range (ps)
     - at least 250
     - 314.6
     - met
   * - ref_path
     - model
     - lock_time (us)
     - stretch, at most 10
     - 28.40 (locked in band 12, ref_delay 106.9 ps)
     - stretch missed

Output gate
~~~~~~~~~~~

The outbuf bench ran later, on the output gate with the static first flop, with the tank swing at each
crossing taken from that crossing's dco_start run (``signoff sim crossings/perlite_crossings.toml outbuf``
on commit 20ecc00, 2026-12-24, schematic). The limit of gate_pulse is at least 40% of a period.

.. list-table::
   :header-rows: 1

   * - crossing
     - enable (%)
     - reset (%)
     - por (%)
     - release (%)
     - min_pulse_pct
     - result
   * - slow_cold
     - 46.1
     - 43.5
     - 44.8
     - 47.4
     - 43.53
     - met
   * - fast_hot_low
     - 48.9
     - 48.6
     - 48.8
     - 48.9
     - 48.63
     - met
   * - slow_passives_bcs
     - 44.1
     - 32.8
     - 44.1
     - not run
     - no value
     - missed
   * - fast_passives_wcs
     - 49.0
     - 48.6
     - 48.9
     - 49.4
     - 48.63
     - met

Misses
------

Each cause below is read from the run's own waveforms. Where a node was not saved, the run's deck was rerun
by hand with that node added (2026-12-24, schematic), and the rerun is named.

fine_range at slow_cold
   The fine bank spans 36.7 MHz at band 16 against a band step of 22.3 MHz, and bands 0 and 31 read 1.68
   and 1.66 (read from the run's tuning waveforms). The same devices, passives and supply at 125 C (slow in
   CI) read 1.91, so the MOS varactors' swing shrinks further when cold. The row is already missed at slow.

bias at fast_hot_low and slow_passives_bcs
   At fast_hot_low por fell at 0.93 V of the 10 us supply ramp, 1.2 us before iref reached 90% of its final
   39.1 uA. At ff and 125 C the bias current follows the supply to the end of the ramp (49% when ok was
   asserted at 0.79 V, 90% at 1.07 V), so the delay, charged by a copy of the bias current, ran out first.
   At slow_passives_bcs por never fell. The ok node rested at 0.52 V with the supply at 1.14 V, under the
   okb inverter's threshold, because the eighth of the bias current that pulls ok down (32.9 uA with bcs
   rppd) outran twice the sense current. Both were read from reruns of the bench's ramp deck. The flag was
   changed after this run, and the bias bench now passes at all four crossings (Power-on flag after the
   change, below).

model at slow_cold
   The fit's timing run stopped with no divider edges. Source stepping failed, and the transient operating
   point left the beta multiplier near its zero-current state (vbn 0.075 V, vb_tail 0.066 V). In a rerun of
   the fit's timing deck the bias was still starting at 20 ns (vbn 0.34 V) while vb_tail rose to 0.57 V,
   against 0.36 V in the dco_tune bench's running oscillator, so the tail current fell and the tank swing
   died away from 0.82 to 0.16 V peak to peak. The bench's operating point fails here, not the DCO, which
   starts in 109 ns in the dco_start bench at the same crossing.

outbuf at slow_passives_bcs
   The reset case gave a shortest pulse of 32.8% of a period, and the bench then stopped, because the bias
   block's por never fell at this crossing on that commit, so the release case has no figure. The first
   pulse after a reset was cut because every synchroniser stage left its node part-way for more than a
   phase. The gate was changed after this run (design failures, Output gate at ss with bcs passives): a
   private copy of the reset case reads 43.5% at this crossing, and the whole bench 42.36% at slow_cold and
   48.63% at fast_passives_wcs (hand runs of 2026-12-24, schematic). The whole bench at slow_passives_bcs
   on cab58f3, with the bias block's flag changed too, reads 43.1% on enable, 43.5% on reset and 43.4% on
   release, but 24.35% on a por release, a short first pulse on clk_n, so the row is still missed there.
   The whole bench has not been run again at fast_hot_low.

The model's lock_time misses the stretch row at the three crossings where it ran, as it does at tt, slow
and fast in CI (29.9, 38.6 and 20.2 us).

Power-on flag after the change
------------------------------

The flag now waits for a supply level, the core current and the multiplier's own settling, sensed on its
cascode's headroom, and the bias bench ramps the supply in 10 us and in 1 ms (design failures, Power-on
flag on a slow supply ramp). The multiplier's mirrors are cascoded, so its current no longer follows the
supply and no longer stops short of its value at 125 C and 1.14 V. Figures from ``signoff sim`` of the
bias bench with crossings/perlite_crossings.toml (2026-12-24, schematic). The margins run from iref's 90%
time to por's fall, and the bench fails under 200 ns.

.. list-table::
   :header-rows: 1

   * - crossing
     - iref (uA)
     - bias_start (ns)
     - bias_restart (ns)
     - 10 us ramp margin (ns)
     - 1 ms ramp: por at (V)
     - 1 ms ramp: iref at por (%)
     - restart margin (ns)
   * - slow_cold
     - 14.96
     - 0
     - 66.7
     - 4,352
     - 0.919
     - 96.6
     - 2,337
   * - fast_hot_low
     - 52.43
     - 0
     - 78.6
     - 3,288
     - 0.917
     - 93.1
     - 2,192
   * - slow_passives_bcs
     - 50.55
     - 0
     - 103.2
     - 3,706
     - 1.034
     - 96.1
     - 2,672
   * - fast_passives_wcs
     - 16.46
     - 0
     - 17.4
     - 3,925
     - 0.736
     - 92.8
     - 1,670

dco_start at slow_cold reads 100 ns with this bias block (``signoff sim``, 2026-12-24, schematic).

Not run
-------

- The loop bench, with the model's agreement and lock on transistors, is not run at the crossings.
- The model bench at slow_cold gave no figures, as described above.
