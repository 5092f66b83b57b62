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
     - bias_start, bias_restart
   * - dco_core, coil, band_bank, varactor_unit, varactor_group, dco_buffer
     - dco_start, dco_tune
     - dco_start, band_low, band_high, fine_range, fine_step
   * - divider
     - divider
     - divider_speed, divider_retime (always at -40 C and 125 C)
   * - tdc
     - tdc, without mismatch samples
     - tdc_step, tdc_range
   * - out_gate
     - outbuf, clock from dco_buffer on the tank's swing at the crossing
     - gate_pulse, gate_sweep, gate_runts
   * - ref_path and the loop
     - model (the fit's runs, then the model from reset)
     - model_lock, lock_time (stretch)

At a crossing every row of a bench is judged, including rows that the specification sets at one corner only
(tdc_step at slow, tdc_range at fast). The tdc bench runs its whole 35 ps sweep there and then splits the
bracket around each end of the range into 5 ps points. The outbuf bench takes each crossing's tank swing from
that crossing's dco_start run.

``make crossings`` runs these 28 benches with ``signoff sim``, two ngspice processes at a time, into
build/crossings/CROSSING/BENCH, and prints each run's rows against the specification's limits. It exits
non-zero when any run fails or misses a row.

Results
-------

Schematic simulations and model runs of the ``make crossings`` targets, 2026-12-24, with the dco_tune and
dco_start runs made again on 2c701c6 (2026-12-25) with the extracted band bank and the tank's trim at 18.8
um a side. The bias and divider runs were made on f1b49b8 at slow_cold and fast_hot_low and on ec5ac03 at
the two passive crossings, the tdc runs on aedabd1 and ec5ac03, the model runs on 6c1c18e and the outbuf
runs on 17bf141 (2026-12-26). The outbuf bench holds each crossing's tank swing at that crossing's own
temperature only, so its cold rows, which signoff runs at -40 C, stop with no swing at fast_hot_low and
slow_passives_bcs and are not measured there.
The divider and model runs hold the DCO with the band bank's schematic and the earlier 20 um trim, and have
not been made again since. Limits are the specification's. lock_time is a stretch row, printed and gating
nothing, and it is missed at every corner as well.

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
   * - bias
     - bias
     - bias_restart (ns)
     - at most 1000
     - 66.7
     - met
   * - DCO
     - dco_start
     - dco_start (ns)
     - at most 200
     - 99
     - met
   * - DCO
     - dco_tune
     - band_low (GHz)
     - at most 3.9
     - 3.6907
     - met
   * - DCO
     - dco_tune
     - band_high (GHz)
     - at least 4.1
     - 4.2665
     - met
   * - DCO
     - dco_tune
     - fine_range (band steps)
     - at least 2
     - 2.7194
     - met
   * - DCO
     - dco_tune
     - fine_step (kHz)
     - at most 500
     - 228.6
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
     - 67.9 (worst of -40 and 125 C)
     - met
   * - tdc
     - tdc
     - tdc_step (ps)
     - at most 20
     - 16.782
     - met
   * - tdc
     - tdc
     - tdc_range (ps)
     - at least 250
     - 654.49
     - met
   * - output gate
     - outbuf
     - gate_pulse (% of period)
     - at least 40
     - 47.43
     - met
   * - output gate
     - outbuf
     - gate_sweep (% of period)
     - at least 40
     - 47.43
     - met
   * - output gate
     - outbuf
     - gate_runts
     - at most 0
     - 0
     - met
   * - ref_path and loop
     - model
     - lock_time (us, stretch)
     - at most 10
     - 28.471
     - missed (stretch)
   * - ref_path and loop
     - model
     - lock_time (us, stretch)
     - at least 1
     - 1
     - met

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
     - 0
     - met
   * - bias
     - bias
     - bias_restart (ns)
     - at most 1000
     - 78.6
     - met
   * - DCO
     - dco_start
     - dco_start (ns)
     - at most 200
     - 103
     - met
   * - DCO
     - dco_tune
     - band_low (GHz)
     - at most 3.9
     - 3.7234
     - met
   * - DCO
     - dco_tune
     - band_high (GHz)
     - at least 4.1
     - 4.2260
     - met
   * - DCO
     - dco_tune
     - fine_range (band steps)
     - at least 2
     - 6.9392
     - met
   * - DCO
     - dco_tune
     - fine_step (kHz)
     - at most 500
     - 469.4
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
     - 54.8 (worst of -40 and 125 C)
     - met
   * - tdc
     - tdc
     - tdc_step (ps)
     - at most 20
     - 10.627
     - met
   * - tdc
     - tdc
     - tdc_range (ps)
     - at least 250
     - 414.46
     - met
   * - output gate
     - outbuf
     - gate_pulse (% of period)
     - at least 40
     - 49.18
     - met
   * - output gate
     - outbuf
     - gate_sweep (% of period)
     - at least 40
     - 49.18
     - met
   * - output gate
     - outbuf
     - gate_runts
     - at most 0
     - 0
     - met
   * - output gate
     - outbuf
     - gate_pulse_cold, gate_sweep_cold, gate_runts_cold
     - as above
     - not measured
     - not measured
   * - ref_path and loop
     - model
     - lock_time (us, stretch)
     - at most 10
     - 19.967
     - missed (stretch)
   * - ref_path and loop
     - model
     - lock_time (us, stretch)
     - at least 1
     - 1
     - met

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
     - 0
     - met
   * - bias
     - bias
     - bias_restart (ns)
     - at most 1000
     - 103.2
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
     - at most 3.9
     - 3.8479
     - met
   * - DCO
     - dco_tune
     - band_high (GHz)
     - at least 4.1
     - 4.3540
     - met
   * - DCO
     - dco_tune
     - fine_range (band steps)
     - at least 2
     - 5.1314
     - met
   * - DCO
     - dco_tune
     - fine_step (kHz)
     - at most 500
     - 362.9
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
     - 62.2 (worst of -40 and 125 C)
     - met
   * - tdc
     - tdc
     - tdc_step (ps)
     - at most 20
     - 16.643
     - met
   * - tdc
     - tdc
     - tdc_range (ps)
     - at least 250
     - 649.08
     - met
   * - output gate
     - outbuf
     - gate_pulse (% of period)
     - at least 40
     - 43.42
     - met
   * - output gate
     - outbuf
     - gate_sweep (% of period)
     - at least 40
     - 43.64
     - met
   * - output gate
     - outbuf
     - gate_runts
     - at most 0
     - 0
     - met
   * - output gate
     - outbuf
     - gate_pulse_cold, gate_sweep_cold, gate_runts_cold
     - as above
     - not measured
     - not measured
   * - ref_path and loop
     - model
     - lock_time (us, stretch)
     - at most 10
     - 21.591
     - missed (stretch)
   * - ref_path and loop
     - model
     - lock_time (us, stretch)
     - at least 1
     - 1
     - met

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
   * - bias
     - bias
     - bias_restart (ns)
     - at most 1000
     - 17.4
     - met
   * - DCO
     - dco_start
     - dco_start (ns)
     - at most 200
     - 45
     - met
   * - DCO
     - dco_tune
     - band_low (GHz)
     - at most 3.9
     - 3.6326
     - met
   * - DCO
     - dco_tune
     - band_high (GHz)
     - at least 4.1
     - 4.1875
     - met
   * - DCO
     - dco_tune
     - fine_range (band steps)
     - at least 2
     - 3.6953
     - met
   * - DCO
     - dco_tune
     - fine_step (kHz)
     - at most 500
     - 297.4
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
     - 40.5 (worst of -40 and 125 C)
     - met
   * - tdc
     - tdc
     - tdc_step (ps)
     - at most 20
     - 8.451
     - met
   * - tdc
     - tdc
     - tdc_range (ps)
     - at least 250
     - 329.58
     - met
   * - output gate
     - outbuf
     - gate_pulse (% of period)
     - at least 40
     - 49.46
     - met
   * - output gate
     - outbuf
     - gate_sweep (% of period)
     - at least 40
     - 49.46
     - met
   * - output gate
     - outbuf
     - gate_runts
     - at most 0
     - 0
     - met
   * - ref_path and loop
     - model
     - lock_time (us, stretch)
     - at most 10
     - 20.295
     - missed (stretch)
   * - ref_path and loop
     - model
     - lock_time (us, stretch)
     - at least 1
     - 1
     - met

Misses
------

lock_time at every crossing
   The model's lock from reset takes 20.0 to 28.5 us against the stretch row's 10 us, as it does at the
   three corners.

Earlier misses, since mended
   fine_step at fast_hot_low read 527.3 kHz on the band bank's schematic (dco_tune on f1b49b8), and 469.4
   kHz with the extracted bank and the smaller trim on 2c701c6, which holds more capacitance at band 0 and
   so lowers the frequency there and each unit's share of it. The tdc bench stopped at slow_cold before its
   first time point, since the operating point found no solution, and runs there with rshunt now. The output
   gate read 28.09% at slow_passives_bcs on aedabd1, 24.35% on a por release there on cab58f3, and 38.39%
   there on 2dd1b47 with rst_n or gate_en within 0.5 ps of the synchroniser's sampling edge, and meets its
   rows at every crossing on 17bf141. The fine range at slow_cold, the model bench's fit at slow_cold and
   the bias block's power-on flag at fast_hot_low and slow_passives_bcs were mended before these runs. Each
   has its note in the design failures.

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


Not run
-------

- The loop bench, with the model's agreement and lock on transistors, is not run at the crossings (pending
  row crossing_loop).
