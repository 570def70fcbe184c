Design review table
===================

Each finding of the design reviews, with its failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Severity is high where the case breaks a limit of
the specification or hangs the part, medium where it costs margin or hides a fault from a test,
and low where it costs only time or clarity. A test named here runs in ``make test`` unless the
entry says otherwise; an item whose test is not built yet stands on ``signoff/pending``. Figures
are schematic (transistor schematics with their ``cw_*`` wire estimates) and name their run.

State after the whole sign-off run of 64625f2 (``bash .ci/run`` in a fresh clone, 8 cores,
73.5 minutes, SIGNOFF OPEN): the rows bandwidth, peaking, lock_time and relock_time are met at
every corner for every N (model); locked, correction, model_agreement and loop_gain are met at
all 15 points, with the loop bench's whole deck at 100 steps a ring cycle (95.0 ppm worst
locked, at ss, N = 8; loop gain -6.5 to +7.8% of the model's); acquire and settle are met;
logic_tests is met (48 cases, none failing). Eight planted faults fail their rows, among them
iu_from_cgm (bandwidth) and bias_wait_short (logic_tests). Open, each on ``signoff/pending``
with its figure: pfd_gain_flat, sink_vds, i2_noise, and the planted fault pfd_no_reset_delay,
which dead_zone does not catch. DR-4's jitter row is not built.

The review of the plan
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - DR-1
     - tt, any N: a 2.1 MHz crossover gives a -3 dB bandwidth of 3.8 MHz
     - high
     - crossover 1.25 MHz, zero at fc/5, pole at 5 fc (lf: R 20 kohm, C1 31.8 pF, C2 = C1/25)
     - rows bandwidth and peaking (bench model) at every corner, one value for each N; the
       model bench prints the crossover and the phase margin beside them
   * - DR-2
     - ff and ss: Icp from a constant-gm sink moves the loop gain x0.75 to x1.40, which the
       trim cannot see
     - high
     - pump unit current vr/Ru with Ru of the filter R's rppd, so Icp R is a resistor ratio
     - rows bandwidth and peaking at ff and ss with the measured Icp; planted fault
       iu_from_cgm (the unit current from the constant-gm sink) on row bandwidth, the model
       bench at every corner
   * - DR-3
     - range and drift over temperature: 25-35% more range needed at 125 C than a band has
     - high
     - I2 = (\|Vtp\|/Rv)(a + b vctrl) from a PMOS replica over rppd; band range sized for the
       drift; lol starts a new search
     - rows range_low, range_high, band_overlap, band_order (bench vco, both temperatures),
       band_hold (bench drift); planted fault i2_from_cgm
   * - DR-4
     - every corner: I2's relative noise near 1.3e-7 per root Hz gives 20-35 ps rms
     - high
     - replica filtered below 50 kHz, large output devices, budget 2.5e-8 per root Hz
     - the project's row i2_noise (bench vtoi, the ring's sinks counted); row jitter and the
       planted fault "filter capacitor removed" wait for the jitter bench
   * - DR-5
     - ff cold start, target near a band edge: short counts resolve K' to 12-25%
     - high
     - search at mid with 48-cycle windows; trim with 160-cycle counts at the lo and hi presets
     - logic bench cases cold_start (tt, ss, ff fits; N = 8, 10, 12) and
       target_one_count_from_boundary; row lock_time (bench model)
   * - DR-6
     - cold start with the reference present: a two-edge loss rule trips during the search
     - high
     - pump stop on dn high at two fb falling edges; lor after four fb edges with no reference
       edge; observations on the observing clock's falling edge
     - logic bench cases cold_start (lor stays low), reference_lost (stopped high and low in
       each state) and fb_offset_sweep
   * - DR-7
     - locked, reference stuck: flags and registers on refo die with it
     - high
     - lor, lock, lol and the pump stop in the fb domain; registers on pclk with synchronisers
     - logic bench case status_live_without_reference
   * - DR-8
     - loop clock selected, vco_en drops: the mux waits for an edge that never comes
     - high
     - omux reports sel_pll; pll_dead and ref_dead clear a dead side at once
     - row mux_phase (bench mux) with stopped clocks, both ways; planted fault
       omux_no_dead_clear
   * - DR-9
     - sf, 1.14 V, -40 C: a bias that starts in 1.8 us leaves the first count on near-zero I2
     - medium
     - BIAS_WAIT 2.5 us; the bias bench steps en at steady supply as well as ramping the supply
     - row bias_start (both cases); logic bench cases cold_start_slow_bias (N = 12, 10, 8) and
       cold_start_slow_bias_msb_edge, each with a late start and a slow lag that meet the row
       only at 2 us: the same windows and band as with the fit's bias; planted fault
       bias_wait_short (BIAS_WAIT 0.5 us) fails six of the eight
   * - DR-10
     - 480 MHz: div2 on one leg of the ring costs 1-2.4% of duty
     - medium
     - div2 behind a buffer on op, an equal dummy on on
     - rows duty and duty_mismatch (bench duty)
   * - DR-11
     - every corner: 15 us closed-loop transients do not fit the CI time
     - medium
     - rows once a ratio; the transistor loop starts in lock and runs about 44 periods
     - each bench's time at tt in the README; the whole CI run within 75 minutes on 8 cores

The review of the changed plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - DR-12
     - ss, 125 C: a target in the 1.7-2.9% gap between the presets of adjacent bands fails the
       reserve in both bands
     - high
     - the lo and hi counts are extrapolated to the window ends, where the 5% reserve is judged
     - logic bench case target_in_reserve_gap (ss fit at N = 12 scaled, ff fit at N = 8); row
       band_hold. The case as worded cannot occur with spans of 19 to 31% between the
       presets, so the bench judges the gap between the bands' 5%-inside ranges (listed)
   * - DR-13
     - locked at N = 12, ratio written to 8: every window is discarded and lock stays high
     - high
     - the pump stops only for dn high at two successive fb falling edges; a ratio write
       restarts from BAND_SEARCH
     - logic bench cases ring_started_fast and ratio_write_while_locked
   * - DR-14
     - every corner: a mid count takes cold lock to 30.7 us
     - high
     - no mid count; a fixed rule corrects the slope for the target's place between the counts
     - row lock_time at every corner (bench model); logic bench case
       band_step_after_first_count
   * - DR-15
     - lol, then a lor in ACQUIRE: bypass is kept, ref_dead clears it and the output stops
     - high
     - on lor with trim complete the output is handed to the loop side
     - logic bench case bounce_during_acquire
   * - DR-16
     - a loop with 1.5 times the model's gain differs from its step by only 16%
     - high
     - the loop bench fits the loop gain to the transistors' step and compares it with the
       model's
     - the project's row loop_gain (bench loop) at every corner and ratio; planted fault
       iu_from_cgm moves a model row

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R2-1
     - the band search starts before vtoi's 40 kHz replica filter settles (tau 4 us)
     - high
     - vtoi's fast-settle port fs shorts the filter resistor during BIAS_WAIT
     - the project's row vtoi_settle (bench vtoi)
   * - R2-2
     - a second reference loss during relock discards the codes
     - medium
     - once trim has completed, lor in ACQUIRE goes to HOLDOVER with band, trim and the output
       kept
     - logic bench case bounce_during_acquire
   * - R2-3
     - a reference gap too short for lor stops the pump and forces a search
     - medium
     - a reference edge back before lor re-enables the pump at the next fb falling edge; a lock
       window with the pump stopped is discarded
     - logic bench case reference_gap
   * - R2-4
     - no reference at start-up: the sequencer hangs with no flag
     - high
     - CTRL.enable raises bias_en and vco_en with the mid preset without a refo edge, so lor can
       rise
     - logic bench case no_reference_at_start
   * - R2-5
     - the band check accepts a band with less reserve than the drift
     - medium
     - the target at least 5% in frequency inside both window ends
     - logic bench case target_in_reserve_gap; row band_hold

The review of the first cut
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - C-1
     - PFD: the flops precharge when their clock falls, so fb 10% fast gives +0.32 uA of mean
       pump current and 15 ns late -7.9 uA, both of the wrong sign
     - high
     - flops that hold their state until reset
     - frequency cases in bench pfd and the project's row pfd_frequency
   * - C-2
     - vco_core at ss, band 0, vctrl 0.80 V: the I2 sinks have 0.14 V and run in triode
     - high
     - at least 0.25 V across the sink
     - the project's row sink_vds (bench vco)
   * - C-3
     - vtoi at ss, vctrl 0.80 V: A2's pair has 21 mV of Vds, and K' falls by 1.6 to 2.3 across
       the window
     - medium
     - at least 0.1 V across the pair, then I2 shaped for a flatter K'
     - the project's row vtoi_pair_vds (bench vtoi)
   * - C-4
     - cp: break-before-make steering gives 1.45 Icp of charge per ps at 0-5 ps against 1.05 at
       100-200 ps
     - medium
     - make-before-break steering; the model takes the measured detector gain
     - the project's row pfd_gain_flat (bench pfd)
   * - C-5
     - row locked cannot fail for an open loop started in lock
     - high
     - a 250 ps step of the reference's phase, corrected within ten periods; acquisition from
       the presets
     - rows correction and model_agreement (bench loop), acquire (tt), settle (every corner)
   * - C-6
     - ratio_change prints 0 bad periods with the planted div456 decode, which stops fb
     - medium
     - a missing edge counts as bad, and the last step is a real change
     - row ratio_change (bench divratio) with planted fault div456_ratio_decode
   * - C-7
     - dead_zone prints the largest tested step under half charge, up to 2x low
     - medium
     - the 0.5 crossing, with steps around the limit
     - row dead_zone (bench pfd)
   * - C-8
     - the mux bench reruns a stopped trap run with gear and sees only vdd/2 crossings
     - medium
     - one method for every run, a crash fails; a runt that never reaches vdd/2 counts
     - row mux_phase (bench mux)
   * - C-9
     - the loopmeas tests cannot see the measured window or the power interval
     - low
     - test waveforms that step at a known time before the window; the behavioural loop's
       crossover measured from its response
     - tests/test_loopmeas.py, tests/test_loop_behavioural.py
   * - C-10
     - benches limited their runs by seconds
     - low
     - no bench limits a run by seconds; signoff's minutes do
     - every bench
   * - C-11
     - from a start below lock at tt, N = 12, the phase moved in one-period steps of 8 to 24 ps
       at the same phase values
     - medium
     - traced with short runs; the cause is recorded in the design failures
     - the short runs named there
