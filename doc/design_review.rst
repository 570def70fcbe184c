Design review table
===================

Each finding of the design reviews, with its failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Severity is high where the case breaks a limit of
the specification or hangs the part, medium where it costs margin or hides a fault from a test,
and low where it costs only time or clarity. A test named here runs in ``make test`` unless the
entry says otherwise; an item whose test is not built yet stands on ``signoff/pending``. Figures
are schematic (transistor schematics with their ``cw_*`` wire estimates) and name their run.

State after the whole sign-off run of 168d41c (``bash .ci/run`` in a fresh clone with an empty
HOME, 8 cores, 70 minutes; SIGNOFF OPEN): every row in it is met but pfd_gain_flat, sink_vds
and i2_noise, which stand on ``signoff/pending`` with their figures, as do the rows run outside
the whole run (the flow's, by ``make flow``, C-9; acquire and cosim_lock_rise, by ``make
acquire``, met on 168d41c: 0.285 to 15.487 ppm and 4.375 us; settle and jitter, by ``make
settle`` and ``make jitter``, met on 168d41c: at most 25.392 ppm and 8.72 to 11.64 ps), the
planted faults pfd_no_reset_delay (C-7), i2_from_cgm and vtoi_filter_cap_removed (not caught
since I2's fixed part became a fifth), CI's time and make acquire's exit code.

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
     - rows bandwidth and peaking at ff and ss with the measured Icp; the project's row
       pump_gain (cp bench: Icp R against (4 + trim) vr / 2 at every trim code and corner);
       planted fault iu_from_cgm (the unit current from the constant-gm sink) on row
       pump_gain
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
     - row jitter (bench jitter, ``make jitter``, outside the whole run: the ISF from charge kicks, .noise at the cycle's bias points,
       vtoi's I2 path, shaped by the fitted loop; it prints I2's relative noise and each
       source's phase noise and share), missed: 12.1 to 14.4 ps over tt, ff, sf and fs (run of
       31c59bb), 11.2 to 12.9 ps of it from the I2 path at tt; the project's row i2_noise (bench vtoi); planted fault
       vtoi_filter_cap_removed, on row vtoi_settle (finding J-1)
   * - DR-5
     - ff cold start, target near a band edge: short counts resolve K' to 12-25%
     - high
     - search at mid with 48-cycle windows; trim with 160-cycle counts at the lo and hi presets
     - logic bench cases cold_start (tt, ss, ff fits; N = 8, 10, 12) and
       target_one_count_from_boundary; row lock_time (bench model)
   * - DR-6
     - cold start with the reference present: a two-edge loss rule trips during the search
     - high
     - pump stop on dn high at fb falling edges with no reference edge between (one in LOCKED
       and HOLDOVER, two elsewhere, after R3-8); lor after four fb edges with no reference
       edge; observations on the observing clock's falling edge
     - logic bench cases cold_start (lor stays low), reference_lost (stopped high and low in
       each state), fb_offset_sweep and ref_edge_at_fb_fall; the held clock within 3% in the
       project's row holdover (bench logic)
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
     - the project's row loop_gain (bench loop) at every corner and ratio; no planted fault
       aims at it (iu_from_cgm, which moves the loop gain, fails the shorter row pump_gain)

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
     - rows correction and model_agreement (bench loop); settle (every corner, ``make settle``)
       and acquire (tt, ``make acquire``), outside the whole run, on ``signoff/pending``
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

The review of the logic, model and corners landing
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R3-1
     - the loop bench took band and trim from the Python rule on its fit: at tt, N = 8 it ran
       band 9, trim 0 where the RTL picks 10/1 (the fit reads 48.887 counts for band 10, which
       the RTL's window counts as 49), so locked, correction, agreement, loop gain, spur and
       power were judged at a neighbouring point
     - high
     - the loop bench runs the RTL (tb/lock_run.py) against the fit measured in its own run and
       uses its codes; the rule's trim on the RTL's own counts must equal the RTL's, else a
       bench error
     - bench loop at every corner and N (codes, counts and margins printed); unit tests
       tests/test_model_bench.py (a changed decision is caught) and tests/test_lock_run.py
   * - R3-2
     - acquire and settle searched and trimmed by their own rules (exact frequencies, an AC
       crossover): at tt, N = 12 both drove band 4, trim 2 where the RTL picks 4/1
     - high
     - both measure their own fit with the model bench's block measurements, run the RTL
       against it and use its codes; settle's behavioural ring takes that fit's curve of the
       RTL's band
     - benches settle (every corner, ``make settle``) and acquire (tt, ``make acquire``), both
       outside the whole run, each printing the RTL's codes, counts and margins
   * - R3-3
     - an open loop started in lock meets row locked (the second free run reads -40.6 to
       +65.0 ppm)
     - medium
     - none to the row: locked shows the loop holding; rows correction, model_agreement and
       loop_gain show it correcting, as the datasheet says
     - unit test test_open_loop_trace_fails_correction_and_agreement (an open-loop trace at
       -40.6, 0 and +65 ppm leaves over 60% of the step and differs from the model by over 20%)
   * - R3-4
     - bandwidth and peaking from the detector's chord through +-250 ps: at tt, N = 12 the chord
       gives 1.83 MHz and the slope at the zero-charge point 2.36 MHz
     - high
     - the linear model takes the measured curve's slope at its zero-charge point; the step, the
       loop-gain fit and the cocotb plant use the whole curve
     - rows bandwidth and peaking (bench model, every corner); unit tests
       test_bandwidth_follows_the_slope_at_zero and test_fit_gain_against_the_time_domain_model
   * - R3-5
     - locked at N = 8, reference stopped: dn and the edge count passed two-flop synchronisers
       before a two-fall rule, the pump stopped 112 to 125 ns after the last edge and the held
       clock ran 3.8% low against DR-6's 3%
     - high
     - one flop on fb's fall samples dn beside a reference-edge count taken from refo delayed
       past dn's reset; the stop registered at fb's next rise; the pump now stops about 52 ns
       after the last edge
     - the project's row holdover (bench logic: N = 8 and 12, reference stopped low and high,
       fits tt, ss and ff) with the planted fault refmon_two_flop_sync
   * - R3-6
     - the PFD alone gives 1.29 of the 1.41 near-lock gain ratio, while every attempt changed
       the pump
     - medium
     - none in this release: pfd_gain_flat has its three attempts; the causes found (the reset
       NOR's series pair, dn's weaker output stage, the floating set-stack node) are recorded as
       the next attempt in the design failures
     - the project's row pfd_gain_flat (bench pfd), on the pending list
   * - R3-7
     - the I2 sink's drain is at 0.000 V for 60% of the period and at most 0.10 V while the
       latch node falls through the part that sets the delay
     - medium
     - none in this release: sink_vds has its three attempts; the clamped-drain sink with I2
       cut at vn2 is recorded as the next attempt in the design failures
     - the project's row sink_vds (bench vco), on the pending list
   * - R3-8
     - two fb falls after the missing edge is 62.5 ns of dn: 2.0 to 2.5% low at tt and 3.3% at ff
     - high
     - in LOCKED and HOLDOVER the first fall with dn high and no reference edge since the
       previous fall stops the pump; two falls elsewhere
     - the project's row holdover at the tt, ss and ff fits (1.44% worst, ff, in the logic
       bench run of the change); logic bench case reference_gap
   * - R3-9
     - ring 5% fast in ACQUIRE: a reference edge between fb's fall and dn's reset reads as
       "edge counted, dn high" and stops the pump in a slip
     - medium
     - the edge marker counts refo delayed past dn's reset (four kit delay cells); two starved
       falls in a row outside LOCKED and HOLDOVER
     - logic bench case ref_edge_at_fb_fall (the edge swept over +-300 ps about fb's fall in
       10 ps steps, the ring 2, 5 and 10% fast; the previous rule with an undelayed marker
       stops the pump at 10%)
   * - R3-10
     - a gate of the Python rule against the RTL fails a good part: a trial whose expected
       count lies between 48 and 49 reads either way with the window's phase
     - medium
     - one script with a fixed first reference edge runs the RTL for every bench and prints the
       counts, the signed margins and each decision within one count; the rule is checked only
       on the RTL's own counts; the logic bench judges the RTL's band against every band the
       search can end in on the fit
     - unit tests tests/test_lock_run.py (txclk_trim on about 1,800 count pairs, the codes run
       on five fits, the margins); the model bench's check of the rule on the RTL's counts
   * - R3-11
     - the detector's net charge crosses zero at -15 ps (tt), -25 ps (ss) and -9 ps (ff), but
       its gain was a line about 0 ps
     - high
     - the model bench finds the zero-charge point by a secant and measures the charge at +-5,
       10, 25, 100 and 250 ps about it; beyond them the plain pump current plus the offset
     - bench model (every corner); unit tests test_detector_* and
       test_locked_loop_sits_at_the_zero_point
   * - R3-12
     - the faults run after the rows, each on one core, and the one that must move a model row
       reruns the model bench at five corners, so CI's 75 minutes hide a serial tail
     - medium
     - the budget is counted as run-minutes over 8 cores plus the longest fault; the fault
       div456_ratio_decode moves to the divider ratio bench and iu_from_cgm to the cp bench's
       row pump_gain (1.9 minutes over the corners, against 23.5 for the model bench); each
       fit holds only what its bench reads; each bench's run-minutes and the fault tail are
       recorded from the whole run. The run of 72c8288 still took 91.5 minutes, over the 75
       (``signoff/pending``, ci_time; three attempts in the design failures)
     - the whole CI run (README, bench times)

The layout and the jitter bench
-------------------------------

Found while vco_core was drawn and the jitter bench built (the architecture's build order,
item 3); L-6 was found later in the drawn layout, outside signoff's checks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - L-1
     - the drawn latch nodes carry 12.1 to 13.7 fF of wire against the schematic's 4 fF
       estimate, and the extracted ring runs at 0.75 of the schematic: band 0 at 0.80 V 458.0
       MHz at ss, -40 C, coverage -10.2% (ring bench on the layout of 9379f3e)
     - high
     - a second layout pass shortened the bank plates (465.4 MHz); no order of the six half
       stages in one row shortens the node tracks; the ring retuned on its extracted netlist:
       the bank 1.125x, I2 1.41x (4ffdd0e: coverage 3.7% worst, ss, 125 C)
     - row coverage (``signoff/vco_core.toml``, ring bench at tt, ss, ff, both temperatures);
       rows range_low, range_high, band_overlap, band_order (vco bench, every corner, the
       extracted ring)
   * - L-2
     - a band bank wired to the other latch node of its stage would still oscillate, with
       unequal loads
     - medium
     - LVS of the layout against the schematic in the sign-off of vco_core
     - planted fault layout_bank_swapped (``signoff/vco_core.toml``, caught by LVS)
   * - L-3
     - once vco_core is drawn every bench simulates its extracted netlist, so a planted fault
       in its schematic alone is not seen: band_bits_swapped on the schematic left band_order
       met (2.99% at tt) on the layout of 4ffdd0e
     - medium
     - the patch swaps the two band bits in the layout (the tracks' port labels) and in the
       schematic alike, so LVS matches and the extracted ring carries the fault; its build
       redraws the GDS
     - planted fault band_bits_swapped on row band_order (``make layout`` as its build)
   * - L-4
     - the extracted ring starts slower: at sf, N = 8 fb's second edge came at 64.8 ns, after the
       loop bench's 56 ns align run, and the point gave no value (whole run of 31c59bb)
     - high
     - the align run lasts 90 ns (3500535)
     - bench loop at sf, N = 8 (rerun alone on 3500535: every row met, locked 38.7 ppm)
   * - L-5
     - an ``.ic`` on a net the extracted netlist lacks is ignored by ngspice: the jitter bench
       named the bank plates as the schematic does, so the ring crept during the kicks and the
       bench refused its run at ss (whole run of 31c59bb)
     - medium
     - the plates named through vco_sweep.ring_net, as the loop bench's bank_ic (da52de7)
     - bench jitter at ss (rerun alone on da52de7: 13.24, 14.46, 11.34 ps); unit test
       test_bank_ic_extracted_ring_names
   * - L-6
     - each bank's Metal5 bottom plates stood 0.21 um apart (M5.b) over 3.2 um runs, where
       M5.e asks 0.24 um beside lines wider than 0.39 um (16 places on 163fb22); the kit's
       KLayout deck, which signoff's DRC runs, gave no marker
     - high
     - the plates 0.24 um apart; the kit's wide-line spacing rules checked on the GDS by the
       project's own check, since the deck skips lines on the one layer
     - ``make layout-rules`` (M1.e, M1.f, M2 to M5 .e and .f; run by make signoff); unit
       tests test_metal5_wide_plates and test_vco_core_plates_at_plain_space_are_caught
   * - J-1
     - row jitter already fails on the clean design (12.4 to 14.3 ps at tt), so it cannot turn
       from passing to failing under DR-4's fault; with the replica filter capacitor removed
       the bench gives 16.8 to 19.9 ps at tt
     - medium
     - the fault is aimed at vtoi's settling, which the missing capacitor also breaks, in
       seconds a corner against about 13 minutes for the jitter bench
     - planted fault vtoi_filter_cap_removed on row vtoi_settle (1.04 to 1.62% with the patch
       over the corners, 0.03% clean at tt, limit 0.5%)

The review of the layout and jitter landing
-------------------------------------------

R4-1 to R4-14. Figures name their run: ``signoff sim signoff/txclk.toml BENCH --corner C`` on the
commit given, one bench at one point, unless the entry names the whole run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R4-1
     - the I2 path's power budget kept jitter unmet: 14.42 ps at tt, N = 8, 14.34 at sf, 14.46
       at ss, N = 10 against 14; I2 had the noise of a 75 uA branch (1.22e-7 per root Hz at
       1 MHz)
     - high
     - vtoi's budget 2 mW; the I2 path (vn2 diode, Ictl copies, A2 with its compensation and
       level shift, Rc, Rv, the vp1 pair) five times in current and gate area at the same
       current density (d6998fb): i2_noise 6.10e-8 to 7.06e-8 over the corners, vtoi 1.35 to
       1.74 mW, every range, band, band_hold, settle, bandwidth and pair_vds row met at every
       corner; jitter at tt 9.69, 9.59, 9.11 ps (N = 8, 10, 12; the repaired jitter bench on
       ffcb5ba); the other corners not yet run with both changes
     - row jitter and the stretch row, jitter bench at every corner and N (``make jitter``,
       outside the whole run); project row
       vtoi_power (vtoi bench, every corner); planted fault vtoi_filter_cap_removed on
       vtoi_settle (rebased)
   * - R4-2
     - the ISF's kicks assumed the ring at N fref; a ring 0.25 to 1.25% off put a node's kicks
       in part of the cycle
     - high
     - the period measured first and the kicks placed from it, 30 a node, the .noise bias
       points on the kicks' measured phases; the bench fails when a node's phase gap exceeds
       1.5 kicks (1.14 to 1.25 at tt; 6ea2ce8)
     - jitter bench at every corner (gap printed; ``make jitter``, outside the whole run); unit
       tests
       test_kicks_from_measured_period_spread_evenly_on_a_ring_1pct_off,
       test_kicks_from_nominal_period_on_a_slow_ring_fail, test_spread_check_bound_is_one_and_a_half_kicks
   * - R4-3
     - flicker weighted as if a node's devices were one process
     - medium
     - each device's share from ngspice's per-device summary of the same .noise runs, summed in
       power over devices; the ring's flicker rose 34 to 41% at tt (6ea2ce8)
     - unit tests test_devices_on_lobes_of_opposite_sign_add and
       test_devices_on_one_lobe_are_not_counted_twice; jitter bench (``make jitter``, outside
       the whole run)
   * - R4-4
     - I1's noise was left out (3.4e-7 per root Hz at 1 MHz, d ln f / d ln I1 = +0.062)
     - medium
     - I1's path its own source with its own sensitivity from a vp1 step in the period run
       (0.060 to 0.065 at tt; 2.9 to 3.4 ps before the vp1 pair was scaled); the vp1 pair
       scaled with the I2 path
     - jitter bench (figures nN_rj_i1_ps, nN_i1_sens) at every corner and N (``make jitter``,
       outside the whole run)
   * - R4-5
     - the gain trim sat at code 0 at ff for every N and at tt for N = 8 and 10
     - high
     - Ru eight filter segments (80 kohm, half the unit), a fourth trim bit (Icp = Iu (4 +
       trim), codes 0 to 15), A = 5/8 and G = 283 found on the detector's slope at zero charge:
       codes 3 to 4 at tt, 4 to 8 at ss, 1 to 2 at ff (model bench on 0c4db5c)
     - project row trim_headroom (model bench, at least 1 code at every corner and N)
   * - R4-6
     - the logic bench ran on fits of the ring before its retune
     - medium
     - ``make fits`` remakes tests/cases/fits from the present blocks (the model bench with
       every band across the window) and records the sha256 of each analog source; holdover
       and the missing pulse printed by the model bench at every corner; the logic bench's
       holdover cases dropped
     - unit test tests/test_fits.py (fails when an analog source changed); rows holdover and
       missing_pulse on the model bench at every corner; the fits remade with seven-point ring
       curves on f992e43, where the trim rule's search gives A = 5/8 and G = 283 again (worst
       crossover error 6.3%)
   * - R4-7
     - one missing reference pulse in lock moved one fb period by 9.2%
     - high
     - in LOCKED and HOLDOVER (input dlim from the logic) a gate in the pfd cuts the pump's dn
       after an RC delay, while the dn flop and the logic's dn stay set until the reference
       edge: cut 2.59 ns at tt, 3.70 ns at ss (pfd bench on 37ea1b6); missing_pulse 2.18 to
       2.69% at tt, 1.40 to 2.52% at ss at a 4 ns cut (model bench on 37ea1b6)
     - project rows missing_pulse (model bench, every corner, at most 3%, at the worse of the
       corner's cut and 4 ns) and pfd_dn_cut (pfd bench, every corner, at most 4 ns); planted
       fault pfd_no_dn_cut (its own short command, benches/pfd_cut.py at ss)
   * - R4-8
     - the band bank's drawn plates carry 40 to 60% of a unit; the largest band step is 10.6
       to 11%
     - low
     - recorded in the layout notes (Next layout pass) with the ring's own current (R4-14);
       not redrawn, since the I2 path did not need it
     - rows band_overlap and band_order (vco bench, every corner) still met
   * - R4-9
     - the bring-up code returned every error as a band error
     - medium
     - each failure its own return code, the cause read from STATUS.cause with the ERROR state
     - unit tests tests/test_sw.py (test_each_error_cause_has_its_code and the time-out
       cases); cocotb cases c_bringup_* in the logic bench
   * - R4-10
     - scaling the pump's unit by 1/1.37 alone gives back today's codes
     - high
     - the unit and the target found together over the corners and N (model/trim_rule.py,
       unit_search and find_constants) with the fourth bit; tt sits at codes 3 to 4 of 0 to 15,
       not at the middle: centring it needs about 0.32 of the old unit, below the plan's 0.5 to
       0.57
     - row trim_headroom
   * - R4-11
     - a stop at the starved fall still moves the period about 6%
     - high
     - the cut is a delay of its own in transistors, at most 4 ns at ss (3.70 ns)
     - row pfd_dn_cut at every corner; row missing_pulse judged with the 4 ns length
   * - R4-12
     - a dn limit through pfd_en resets the detector and drives a lagging loop the wrong way
     - high
     - the cut gates only the pump's dn inside the pfd; pfd_en is not used for it; the
       loss-of-reference rule samples the ungated dn
     - cocotb cases ref_step_late (reference 3, 8 and 12 ns late in LOCKED at N = 8, 10, 12,
       RTL against the model): no wrong-sign pulse, no slip
   * - R4-13
     - the jitter bench's repairs cost 70 to 100 run-minutes
     - low
     - 30 kicks a node on the three kicked nodes, the per-device noise from the same .noise
       runs, the logic bench's holdover cases dropped: 12.9 minutes at tt against 9.5 (6ea2ce8)
     - the whole run's bench times (README); CI's time stays on signoff/pending
   * - R4-14
     - the i2_noise limit cannot be met by vtoi alone
     - medium
     - the I2 path sized for the jitter budget; the row keeps 2.5e-8 and stays open: at tt the
       ring's own sink gives 4.12e-8 alone at 1 MHz (its flicker 3.82e-8), the vn2 diode
       3.43e-8 (vtoi bench on d6998fb); the ring's own current is the next lever, after the
       specification stands
     - row i2_noise (vtoi bench, every corner), on signoff/pending with its attempts

Found in the CI run of 276ed83
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - C-1
     - row loop_gain -10.38% at ss, N = 12 (-9.99% at ss, N = 8): the fit's K' at the lock
       voltage read 4.3% high, from the mid point measured at a finer step than the curve's
       other points and from five-point interpolation 168 mV wide
     - high
     - whole curves at seven points, the mid point measured with its curve (276654c); the
       detector scaled from trim 4 still gives 2 to 3% more charge than the transistors at
       trim 8 (on ``signoff/pending``)
     - row loop_gain (bench loop, every corner and N): -5.91% at ss, N = 12, -6.09% at ss,
       N = 8, -6.16% at tt, N = 10, -7.71, -6.32 and -7.36% at sf, fs and ff, N = 8 (each
       ``signoff sim`` on 276654c); unit test test_vgrid_holds_the_presets_and_window
   * - C-2
     - the logic case band_step_after_first_count at N = 10 passes alone and fails in the
       whole module: its fit puts band 1's hi count at 183.55, and 184 holds the reserve where
       183 does not, so the result rests on the trim windows' phase
     - low
     - the case stays as a listed miss; a second case picks a fit whose step holds on every
       whole count of each window
     - cocotb case band_step_on_every_count_n10 (logic bench); on the fits of 9a33c76 the
       first case passes, and the second takes four counts after a band-0 search, locking
       after 30.90 us (``signoff/pending``)
   * - C-3
     - the loop bench's figures move with the dividers' starting state alone, which the
       operating point sets from numerical noise in their dynamic flip-flops (a .ic 61 uV
       higher on vctrl flipped div456's state): at tt, N = 8 locked 0.146 or 18.036 ppm,
       correction 6.09 or 4.50%, spur -63.37 or -59.65 dBc, loop_gain -4.10 or -4.71%
     - medium
     - none yet: each figure stands as the bench prints it, and the spread is written down;
       a start that fixes the dividers' state is not built (``signoff/pending``)
     - bench loop at tt, N = 8 with the dividers held at the free run's state (design
       failures, Benches, the sign-off run's time, attempt 5)
   * - C-4
     - the C bring-up case c_bringup_count_error (reference gaps in every search window)
       locked: a count window compared the gap toggle at its end with its start, so two gaps
       in one window toggled back and the window, its count stretched by the missing edges,
       was used
     - high
     - the window keeps every change of the gap and stop toggles through its run
     - cocotb case c_bringup_count_error (logic bench), no longer a listed miss
   * - C-5
     - on the fits remade with seven-point ring curves, the logic case ref_step_late at N = 8
       and 12 ns reported one up pulse of the wrong sign (597 ps); the pulse starts at the very
       reference rise where fb comes back, with the right sign: the case compared pulse starts
       in unrounded picoseconds with reference rises rounded to whole picoseconds
     - low
     - the case rounds pulse times to whole picoseconds as it does the rises (2ea7cbe); a real
       wrong-sign pulse starts at least one reference period before fb's return
     - cocotb cases ref_step_late (logic bench: 67 cases, 0 failures on 3248b0b)
   * - C-6
     - corner crossing ss devices at -40 C (outside CI): vtoi_settle 16.03% against 0.5% on
       24c6104; A1's 5 uA tail pulled o1 down through about 9 pF too slowly, so I2 had not
       settled when the fast-settle window ended at 2.5 us
     - high
     - A1's tail at 10 uA, taken in the fourth i2_noise attempt (db62964); 0.0268% at the
       crossing (vtoi bench at ss, -40 C, on f445f5e)
     - ``make crossings`` (outside CI; design failures, vtoi); row vtoi_settle at the five
       corners in CI
   * - C-7
     - the planted fault pfd_no_reset_delay is not caught: without the delay the PFD's own
       reset loop still gives 86 to 243 ps pulses that the pump follows, so the dead zone
       stays 0 at the five corners and at ss, -40 C
     - medium
     - none: three attempts to catch it with a figure the design meets are recorded (design
       failures, pfd); a row on the detector's slope far from lock (gain_wide within 15% of
       Icp, clean 1.02 to 1.11) would catch it at tt, ss and sf and is not built, since its
       second fault run would add about 12 minutes to CI's tail
     - planted fault pfd_no_reset_delay (a listed miss on ``signoff/pending``); pfd bench at
       every corner with and without the fault (on f445f5e)
   * - C-8
     - corner crossing ff devices, 125 C, 1.14 V (outside CI): pump_gain +11.85% against 10%
       at code 0, pump_match 4.99%; A1 holds na 7.2% above vr with o1 at 0.16 V against its
       mirror diode's 0.255 V
     - medium
     - none yet: three attempts (XMX 0.5u/1u and 2u/4u mend the gain and miss pump_match;
       A1's mirror at 1u/4u reads 31.26%), on ``signoff/pending``
     - ``make crossings`` (outside CI; design failures, pump)
   * - C-9
     - the logic through the stock OpenROAD flow at the slow Liberty corner: the gain trim's
       chain of 16 sums and compares (about 100 gates) missed refo's 25 ns by 2.41 ns after
       global routing, and 180 repair iterations left -1.99 ns
     - high
     - each candidate its own product, the nearest picked by a tree of pairs, the lower code
       winning a tie; the same outputs as the chain on all 2^18 count pairs for four parameter
       sets (8b15c7c): setup slack 1.470 ns (flow bench on 938dffc)
     - unit test tests/test_flow.py::test_trim_tree_matches_chain; row flow_setup (``make
       flow``, outside the whole run, on ``signoff/pending``)
   * - C-10
     - crossing ss, best-case passives, 1.14 V, 125 C: adjacent bands overlap 6.3%, the
       reserve needs 10.3%; 480 MHz ends in ERROR
     - high
     - I2's fixed part a fifth (9a33c76)
     - row target_reserve; cocotb cold_start at ss_bcs
