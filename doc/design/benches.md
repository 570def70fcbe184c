# Benches and tools: methods

How each command bench, deck and tool measures or draws what it prints, with the figures it
prints; each section names its source file. The rows' limits are the specification's and
the design notes of each block give the results.

## bias bench (row bias_start)

`benches/bias.sp`

```text
Figure bias.start_us (row bias_start): the worse of
 (a) supply ramped 0 -> vdd over 0..1 us with en tied to the supply: time from the end of the
     ramp (1 us) until every sink current stays within 1% of its final value;
 (b) supply steady at vdd, en rises at 1 us (50 ps edge): time from en's rise until every
     sink current stays within 1% of its final value.
Final value: mean over 5.5..6 us. A sink whose final current is under half its 10 uA design
has not started; the case then reports the whole 5 us window (it never settled to its current).
Each sink drives a diode-connected PMOS to its supply, as the consumers do.
Also printed: sink_min_ua (smallest final sink current), power_mw (the block's own supply
power at steady supply, sink currents excluded), off_na (case b before en rises, 0.8 .. 0.99 us,
en low: the largest sink current, nA), off_supply_na (the same, the block's own supply current).
```

The bench integrates with gear: trap left an undamped point-to-point ringing in the sink currents after the 50 ps en edge (at sf, a 4% alternating error at 6 us), which is no settling of the block.

## cp bench (rows pump_match, pump_gain)

`benches/cp.sp`

```text
Figure cp.mismatch_pct (row pump_match): the largest |Iup - Idn| / ((Iup + Idn) / 2) over the
sixteen trim codes and vctrl = 0.35 .. 0.80 V in 25 mV steps (DC). Iup: up = 1, dn = 0, the
current the pump sources into vctrl; Idn: up = 0, dn = 1, the current it sinks from vctrl.
vctrl is held by a source; vr comes from the loop filter block's ladder (presets off).
Also printed: icp_ua_t0 .. icp_ua_t15, the mean of Iup and Idn at vctrl = 0.575 V for each
code (uA, for the loop model), idle_na (largest current into vctrl with up = dn = 0, nA),
vdm_err_mv (largest |vdm - vctrl| with up = dn = 0), power_mw (cp alone, idle, code 15).
The loop filter block's presets and leakage, on instances of their own:
 preset_us: a second lf steps from preset lo to hi (at 0.5 us) and from hi to lo (at 1.0 us);
   the time after the select edge until vctrl and the R-C1 node both stay within 1% of the
   step of their final value (final: at the end of the 0.5 us select); the worse step.
 lf_leak_na: a third lf, no preset selected, vctrl held at 0.35 .. 0.80 V: the largest current
   its gates and ladder draw from vctrl.
 lf_power_mw: the lf's supply power with no preset selected (vr string only).
 preset_lo_frac, preset_mid_frac, preset_hi_frac: vctrl at the end of each select, over vdd;
   vr_frac: vr over vdd (the second lf, mean over the run).
Figure cp.pump_gain_pct (row pump_gain, DR-2): Icp R against its design value (4 + trim) vr / 4
  (Iu = vr / Ru with Ru eight of the filter's 10 kohm segments, R two), in %, the code farthest
  from it; R from a fourth lf whose C1 node is held 10 mV under vctrl (r_kohm).
```

## div bench (row divider_speed)

`benches/div.sp`

lagoon-txclk div bench: highest input frequency at which div2 + div456 give 8, 10 and 12 without a slip (limits: divider_speed, figure div.fmax_mhz, in MHz).

Three copies of div2 -> div456, one a ratio (r1 r0 = 00, 01, 10), share one clock: a ring-like square wave, 0 to vdd, 60 ps 0-100% edges, 50% duty, whose frequency climbs in steps of 15%: 16 cycles at 400 MHz to settle (from any state the counter reaches its count within two of its clocks), then 12 cycles each at 450 MHz x 1.15^k, k = 0..16 (450 to 4211 MHz). The steps are pulse sources in series, each with its own number of pulses, so the clock is continuous and every edge is a breakpoint. phi counts the clock's cycles (a ramp of slope f in each step). At each fb rising edge after the settle time the bench reads phi; two successive fb edges must be N cycles apart (rounded): a slip is an interval of N - 1, N + 1 or a missing edge. The first bad interval fails the step in which it starts; the ratio's fmax is the step below that (the top step if none fails). fb must also swing to within 10% of both rails over the passing steps. fmax_mhz is the least of the three ratios. Each fb carries 10 fF (the PFD's fb input and the logic's clock pin with their wire).

## div ratio-change check

`benches/div_ratio.sp`

r1 r0 go 00, 10, 01, 11, 00 at times that fall anywhere in the count; each fb period must be a whole count of a ratio in force around it, and a missing edge is a bad period

## behavioural loop (the architecture, Build order 1)

`benches/loop_behavioural.sp`

The architecture, Build order 1: the filter and the control window are shown to work before any transistor does. Ideal three-state PFD (200 ps reset delay), ideal matched current-steering pump (Icp = 18 uA, trim 10), the real filter topology with ideal parts (R 20 kohm, C1 31.8 pF, C2 1.27 pF; the architecture, DR-1), a linear VCO with the planned gain K' = 0.55 /V as a phase integrator, and an ideal divide by 12 taken from the VCO phase. The loop starts 0.1 V below its locked control voltage and acquires.

Figures (echo, name = number):


```text
  lock_us         time after which the fb-ref phase error stays under 100 ps; a loop whose
                  error is not under 100 ps over the last 40 periods ends the run (exit 1)
  vctrl_locked    mean control voltage over the last 40 reference periods (V)
  freq_error_ppm  mean output frequency over the last 40 reference periods against
                  12 x 40 MHz (edges counted between the first and last rising crossing)
  fc_mhz          crossover estimate Icp R K' fref / 2 pi, with K' = (1/f) df/dvctrl of
                  this VCO at vctrl_locked
Needs no kit models. As a signoff deck bench the header sets vdd; a plain run gives it in a
one-line file read first, from a scratch folder (the deck writes its waveform there):
  cd SCRATCH && printf 'supply\n.param vdd = 1.2\n' > vdd.sp
  ngspice -b vdd.sp REPO/benches/loop_behavioural.sp
Every level is a fraction of vdd, so the figures do not move with the supply corner.
Writes the lock transient to loop_behavioural.txt (about 35 MB) in the working folder
(wrdata, one time column, names in the first line) for benches/loopmeas.py and
tools/plot_lock.py.
```

## pfd bench (rows dead_zone, pfd_gain_flat, pfd_frequency, pfd_dn_cut)

`benches/pfd.sp`

```text
The PFD drives the pump (trim 3, vr = 0.085 vdd) into vctrl held at 0.575 V by a source whose
current is the pump's charge. ref is the reference stimulus, fb the same wave from its own
200 ohm source, late by dt (dt > 0: up wins). en rises at 0.5 ns, so every run starts with
both flops reset. Iup and Idn come from a second pump whose switches are held by static
levels, so a broken PFD cannot shrink the linear value it is judged against.
Phase errors: one run each, 1.95 to 6 ns after en's edge (held start, in the deck); the charge of dt
is Q(dt) - Q(0) against Iup dt (Idn |dt|).
  dead_zone_ps     where charge over linear value crosses 0.5, interpolated (either sign)
  gain_ratio       charge per ps over Icp, mean over |dt| <= 5 ps, both signs
  gain_wide        the same from 100 to 200 ps (the slope between them)
  gain_step_pct    100 |gain_ratio - gain_wide| / gain_wide
Frequency: fb 10% and 4% fast and slow, each averaged over one beat period (10 reference
periods at 10%, 25 at 4%), and fb 15 ns late over one reference period once its start has
settled; a three-state detector's duty there is 1 - Tshort / (2 Tlong), and dt / T for the
late case.
  freq_ratio_min   least of the sign-corrected mean current over Icp x that duty
dlim is high (LOCKED) in the phase runs and low (ACQUIRE) in the frequency cases, where the
cut would end every long dn. dn cut: dlim high, fb 15 ns ahead of the reference.
  dn_cut_ns        the pump's dn high time (vdd/2), the cut's length
  dn_held_ns       the logic's ungated dn high time: the flop stays set until the reference
```

## pfd enable and refo check

`benches/pfd_en.sp`

lagoon-txclk pfd enable and refo check (no row of its own; figures for the datasheet). en low for 60 ns with ref and fb running (fb 3 ns late), then en high; dlim low for the first 30 ns and high after. Loads: the pump's switch gates as capacitors (up/upb 15 fF, dnp/dnpb 6 fF), the logic's dn 5 fF, refo 50 fF. Figures: en_low_up_mv / en_low_dn_mv, the highest up and dn (the pump's and the logic's) while en is low (mV); first_up_ns, the first up pulse after en rises (a 3 ns lead gives ~3 ns); first_dn_ps (dnp); refo_delay_ps (ref 50% to refo 50%), refo_rise_ps / refo_fall_ps (10-90%).

## vtoi bench (the project's vtoi rows)

`benches/vtoi.sp`

Figures (the project's own rows for vtoi):


```text
 i2_noise_100k, i2_noise_1m, i2_noise_10m  I2's relative noise density (1/sqrt(Hz)) in a ring
     I2 sink (16u/0.5u, one finger, as in vco_core; drain at 0.8 V, the start of its
     discharge), vctrl at 0.575 V (mid-window): the noise of its drain current, read as the
     voltage across a noiseless 100 ohm in its drain (.noise, default solver), over 100 ohm
     x I2. It holds vtoi's noise through the sink's gm and the sink's own channel noise.
 pair_vds     the least Vds of A2's input pair at vctrl 0.35, 0.575 and 0.80 V (DC), in V
 i2_gain      I2(vctrl 0.80 V) / I2(vctrl 0.35 V) of that sink (DC)
 i2_bw_mhz    -3 dB frequency of the small-signal vctrl -> I2 transfer at 0.575 V
 settle_pct   cold start: supply ramped 0 -> vdd over 0..1 us with the bias block's en tied
     to the supply, fs high from 0 to 2.5 us; the largest |I2(t) - I2(settled)| / I2(settled)
     over 2.55 .. 3.5 us, in %. I2(settled) is the operating point with fs low and the supply
     steady (the filter node then carries no current).
 power_mw     vtoi's supply power at vctrl 0.80 V (DC), the top of the window, where Ictl is
     largest; vtoi's own supply, its ib diode included (architecture, Budgets: vtoi 2 mW)
Loads on vn2 and vp1: the ring's six I2 sinks and six I1 sources (drains held).
```

## drift bench (row band_hold)

`benches/drift.py`

Drift bench: the band chosen at one temperature extreme must still hold the target at the other.

Row band_hold (drift.margin_pct), one run per corner; both temperatures (-40 and 125 C) run inside it (the decks set their own .temp on the corner's header).

```text
Rule, for each target 320, 400, 480 MHz and each direction (pick at -40 C, hold at 125 C;
pick at 125 C, hold at -40 C):
  pick  vctrl held at mid = 0.48 vdd (the band-search preset); successive approximation on
        band<3:0> from the MSB, keeping a bit when the band still runs at or above the target
        (the band whose frequency at mid is nearest the target from above)
  hold  at the other temperature that band spans f(0.35 V) .. f(0.80 V); the target must lie
        inside: margin = min(f(0.80) - target, target - f(0.35)) / target, in %
margin_pct is the least margin over the three targets and both directions (negative: the
target falls outside the band's window at the other temperature).
The RTL's search keeps a bit only when the band counts more than 48 fb edges in 48 reference
cycles at mid, about 2% above the target, and a band within a count of that boundary is kept
or not with the window's phase. So the search can end in the next faster band than this
pick, and band_hold does not judge that band.
Frequencies at mid for all bands go to $SIGNOFF_DIR/drift.csv. Only the figure is printed.
Step and stop time of each point: see vco_sweep (each frequency holds 68 to 76 steps a period).
The sweeps after the first may take their guesses of the periods from the mid sweeps before them
(the 125 C mid sweep from the -40 C one; each hold sweep from the mid sweep at its temperature,
scaled to the window ends by K_BELOW_MID and K_ABOVE_MID); guesses set steps, never figures.
```

## vco bench (rows range_low, range_high, band_overlap, band_order, sink_vds, target_reserve)

`benches/vco.py`

Oscillator bench: 16 bands at both ends of the control window, one corner, one temperature.

Rows (the specification's table): range_low (vco.fmin_mhz), range_high (vco.fmax_mhz), band_overlap (vco.overlap_pct), band_order (vco.step_min_pct), each at -40 and 125 C (SIGNOFF_TEMP; the header's .temp must agree).

```text
  fmin_mhz     band 15 (slowest) at vctrl 0.35 V
  fmax_mhz     band 0 (fastest) at vctrl 0.80 V
  overlap_pct  least over k of (f[k+1](0.80) - f[k](0.35)) / centre[k], in %, where band k
               spans f[k](0.35)..f[k](0.80) and centre[k] is the mean of its two ends
  step_min_pct least over k of (centre[k] - centre[k+1]) / centre[k], in % (negative if a
               code step speeds the ring up)
  kprime_spread  in band 0, the local gain K' = (1/f) df/dvctrl of each of the four segments
               between vctrl = 0.35, 0.4625, 0.575, 0.6875, 0.80 V, taken as
               ln(f[i+1]/f[i]) / (v[i+1] - v[i]); the figure is max(K') / min(K') (1 for a curve
               whose K' holds across the window; a very large number if a segment does not rise).
               A design record, not a row. Band 0 only: in the whole run of 9ca04c9, which measured
               bands 0, 8 and 15, band 0 held both the largest spread and the least K' at every
               corner and temperature (the spread of bands 8 and 15 at most 3.6% below it);
               the inner points of bands 8 and 15 would cost about 15% of the bench's time
  kprime_min_pv  the least segment K' of band 0, in 1/V
  sink_vds_v   band 0 at 0.80 V: the least Vds of stage 2's two I2 sinks while their latch
               nodes fall from 0.9 vdd to vdd/2 (vco_sweep.sink_lines), in V (row sink_vds)
  reserve_margin_pct  once for each of 320, 400 and 480 MHz: over the bands, the greatest
               least distance from the target to f[k](0.35) or f[k](0.80), in % of the
               target, less the gain trim's 5% reserve at each window end
               (vco_sweep.reserve_margin; row target_reserve, negative where no band holds the
               target with its reserve). The bench's leg load is an estimate: the fits of
               f992e43 (the whole top) ran 0.5 to 1.1% slower than this bench on 070353c at
               ss, 125 C and ff, -40 C
```

Every band's two ends (and the inner points of band 0) go to $SIGNOFF_DIR/tuning.csv (for tools/plot_tuning.py). Step and stop time of each point: see vco_sweep (each frequency holds 68 to 76 steps a period). Only the figures are printed; logs stay in $SIGNOFF_DIR. Exits non-zero on any failure.

## vco_sweep: the band sweep of the oscillator benches

`benches/vco_sweep.py`

Shared band sweep for the oscillator benches (vco.py, drift.py).

Builds one ngspice deck per call that runs the ring (bias -> vtoi -> vco_core) for a list of (band code, vctrl) points, one short transient each, and returns the frequency of each point. The deck includes $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (cells); everything is written in $SIGNOFF_DIR. Any ngspice failure or missing measure raises.

Frequency: the ring starts from its en-low hold state at 0.25 ns; the period is taken from the differential output (op - on) rising through zero, between the 3rd and 5th crossings (two periods, after two periods of start-up, in which vn2, vp1 and the open bits' plates settle). Loads: op and on each carry LEG_LOAD_F, an estimate of the top's obuf input plus the div2 buffer (or its dummy) and their wire, so the ring runs as it does in the top.

```text
Time step and stop time (Tools on this machine, ngspice: trap, 50 steps a cycle for frequency): each
point's transient has a fixed maximum step of 1/STEPS_MAX to 1/STEPS_MIN of the period it
measures, and a planned stop just after its 5th crossing. Both follow a guess of the point's period made
inside the deck from the periods already measured in the same run (guess_rule, the narrowest of):
  - the same code at another control voltage and a measured neighbour band at both voltages
    (the neighbour's ratio carried over, within 2% for the next band);
  - a measured band at the same control voltage, scaled by the bank's nominal weights
    (period ~ 1 + BANK_PER_UNIT x units, the ring-total weights BANK_UNITS of vco_core);
  - the same code at other control voltages, interpolated in log period;
  - a period the caller measured in an earlier run (the drift bench: the same band at mid at
    this temperature, or at the other temperature), within SEED_U;
  - the same code at another control voltage, scaled by the typical window ratio;
  - for the first point of a run with none of these, a wide guess around a nominal period,
    stepped for the fastest and stopped for the slowest ring it allows.
The guess sets only the step and the stop time, never the figure: after the run every point's
measured period must hold STEPS_MIN to STEPS_MAX steps, or the point is run once more at a step
set from its measured period (as the first point of a run, stepped for its wide guess, mostly is);
each run may go on to three times the planned stop (so a bank whose order is wrong, whose bands
the guesses miss, is still measured), and ends just after the 5th crossing. A point with no 5th
crossing by then, or still outside the steps, raises.
End of a run (stop_lines): ngspice's breakpoints (stop) halt the transient after FIRST_PERIODS
of the shortest period the guess allows (a count of time points at the fixed step), then at the
first time point past each half-period's crossing, until the run holds five rising crossings of
op - on; resume goes on from the same state. Halting, unlike a shorter stop time or a breakpoint
by time, leaves every time point as it was: the figures are those of a run to the planned stop,
and the time past the 5th crossing (13% of the simulated time at tt, -40 C on 7b01684) is not
simulated. Each resume costs about 17 ms, so the early crossings are skipped, not counted one
by one. Only op, on and the sinks' nodes are saved.
Trap's error in the period falls as the square of the step (band 0 at 0.80 V, tt, -40 C: -0.19%
at 63 steps a period, -0.05% at 126, against the limit of ever finer steps): 68 to 76 steps hold
it at -0.13% to -0.16%, nearly the same for every point, so that it drops out of the ratios the
figures take (band steps, overlap, K'). At every corner and both temperatures each frequency lies
within 0.18% of the same point run at a fixed 20 ps step (50 to 230 steps a period).
```

## ring bench (coverage row of vco_core)

`benches/ring.py`

Ring bench of vco_core as drawn: its extracted netlist, driven by the schematic vtoi and bias (included from analog/, not signed-off cells of this configuration) and loaded as in the top.

Row coverage (ring.cover_pct), at -40 and 125 C (SIGNOFF_TEMP; the header's .temp must agree):

```text
  fmin_mhz    band 15 (slowest) at vctrl 0.35 V
  fmax_mhz    band 0 (fastest) at vctrl 0.80 V
  cover_pct   the lower of 1 - fmin / 300 MHz and fmax / 510 MHz - 1, in %: the least margin by
              which the 16 bands cover the specification's range over the control window
```

Steps, stop times and loads as in the oscillator bench (vco_sweep). Exits non-zero on any failure.

## jitter bench (rows jitter, jitter_stretch)

`benches/jitter.py`, outside the whole sign-off run (`make jitter`, signoff/outside.toml)

Bench `jitter`: random jitter of the output for N = 8, 10 and 12, and its phase noise by source. Every figure is an estimate from the ring's impulse sensitivity (charge kicks in a noiseless transient) and from device noise at bias points (.noise), shaped by the loop fitted in the same run; ngspice has no periodic noise analysis and its devices are silent in a transient. The equations are in the section on jitter_isf below.

```text
1. Lock points: the blocks measured and fitted as the model bench does them (fit.json), band
   and trim from the RTL against that fit for each N, v0 = fit.lock_voltage(band, N fref).
2. Period: the ring alone (bias, vtoi, vco_core, each leg loaded with LEG_LOAD_F as in the top)
   at v0 and the band, trap at STEPS a cycle, SETTLE + MEASURE cycles: the period P fitted to
   the crossings after SETTLE, and the waveforms of a clear cycle for the bias points. The
   same deck with the I1 sources' gates stepped +-DV1 from vtoi's vp1 (a 0 V source between
   them, SENS_STEPS a cycle) gives d ln f / d vp1.
3. ISF: the same deck with KICKS charge kicks of KICK_Q a node on p1, p2 and op, one every
   2 + 1/3 + 1/(3 KICKS) measured periods from a crossing of the period run, so each node's
   kicks step through the cycle by 1/KICKS (jitter_isf.kick_schedule); each kick's shift is
   the step it makes in the crossing times of op - on (jitter_isf.kick_shifts). The bench
   fails when a node's measured kick phases leave a gap over 1.5/KICKS of a cycle. By the
   ring's differential symmetry the ISF of n1, n2 and on is that of p1, p2 and op half a
   period on, so only p1, p2 and op are kicked; the n nodes' noise counts as much as the p
   nodes'.
4. Ring noise: at each node's measured kick phases (on the period run's clear cycle) the
   ring's six latch nodes, vn2 and vp1 held at their values by voltage sources and .noise of
   the current into the node (a CCVS on the holding source) at 10 kHz to 100 MHz with
   ngspice's per-device summary; each device's share fitted as S_w + K / f
   (jitter_isf.device_fits). White: the cycle's mean of h^2 S_w; flicker: each device's
   (mean of h sqrt(K_d))^2, summed over devices (jitter_isf.node_parts). vn2 and vp1 are
   held, so vtoi's noise is left to step 5 and the ring's I2 sinks and I1 sources count here.
5. vtoi: bias and vtoi with the ring's sinks and I1 sources as loads (their drains held, as in
   the vtoi bench) at v0.
   I2 path: .noise of vn2, as I2's relative noise (gm / I2)^2 S_vn2 of one ring sink; the
   ring's sensitivity (df/f) / (dI2/I2) is the fit's K' / f0 over d ln I2 / dvctrl of that
   sink. vn2 moves I1 too (XMN1 copies it), with the same relative change, so K' holds both
   and this source counts vn2's share of I1 with it.
   I1 path: the vp1 pair's own noise (vtoi's devices with a drain on vp1), from the per-device
   summary of .noise of vp1, as I1's relative noise (gm1 / I1)^2 S_vp1 of one ring I1 source;
   its sensitivity (df/f) / (dI1/I1) is step 2's d ln f / d vp1 over d ln I1 / d vp1.
6. The loop-side sources (benches/jitter_sources.py: pump and bias, filter R, reference
   buffer, PFD and divider, output path). Each source's time-error PSD times its
   |noise_transfer|^2 (model.analysis.Linear of the fit at the RTL's band and trim; the output
   path unshaped), integrated from 10 kHz to 20 MHz; rj_ps is the RSS over the sources.
```

Printed for each N (n8_, n10_, n12_): band, trim, v0, the ring's measured period, the widest kick gap (in kicks), I2's and I1's relative noise at 100 kHz, 1 MHz and 10 MHz with their sensitivities, and for each source its shaped phase noise at 100 kHz, 1 MHz and 10 MHz (dBc/Hz) and its share of the jitter (ps); then rj_ps once for each of N = 8, 10, 12, and the seconds each step took. The spectra go to $SIGNOFF_DIR/jitter_pn.json (tools/plot_phase_noise.py).

Time at tt (`signoff sim signoff/txclk.toml jitter --corner tt` on 6ea2ce8, a second bench beside it): 12.9 minutes, of which the fit and the RTL's codes 3.5, the period and vp1 runs 1.2, the kicks 5.5 (270 kicks), the .noise deck 1.2 (270 runs of five frequencies with the per-device summary) and the loop-side sources 1.5.

Kick linearity, checked once (tt, N = 12, band 4 at the lock voltage of the logic bench's tt fit): kicks of 1 and 2 fC gave ISFs whose rms agree within 1.2% on each node and whose points agree within 3 to 4% rms (design failures, Jitter).

## jitter_isf: the ring's phase noise

`benches/jitter_isf.py`

The ring's phase noise from its impulse sensitivity and the noise at its bias points.

Measurement functions of the jitter bench (numpy only). Every figure they give is an estimate from the simulated sensitivity (charge kicks in a noiseless transient) and device noise at bias points (.noise), not from a noise simulation in time. All PSDs are one-sided.

Sensitivity (ISF). A charge q put on a latch node at time tau shifts every later crossing of the ring's output by dt; the ISF in time units is h(tau) = dt / q (s/C), periodic in the ring's period T. dt > 0 is a later crossing. In Hajimiri and Lee's phase units (A General Theory of Phase Noise in Electrical Oscillators, 1998) Gamma = 2 pi f0 q_max h.

From crossings to shifts. The noiseless ring is strictly periodic, so the crossing times t_n of the output's rising differential zero sit on a line until a kick. A kick in the interval (t_a, t_a+1) moves the crossings from t_a+2 on by dt (the kicked stage has recovered within one period: at tt the period after that held within 0.01 ps of the settled one); with P the settled period, fitted to the crossings after the last kick,

```text
    dt = t_a+2 - t_a - 2 P,      phase of the kick = (tau - t_a) / P.
```

White noise. A latch node's short-circuit noise current i(t) at the bias point of phase t has the PSD S_w(t) (A^2/Hz). The time error x(t) = int h(tau) i(tau) dtau is a random walk with the one-sided PSD

```text
    S_x(f) = mean_T( h^2 S_w ) / (2 pi f)^2                         (s^2/Hz)
```

Flicker noise. A device's part K_d(t) / f (K_d in A^2) is slow against T, so within a period its current is sqrt(K_d(t)/f) times one process of its own; the devices' processes are independent, so their powers add after each is converted by the cycle's mean of h sqrt(K_d),

```text
    S_x(f) = sum_d ( mean_T( h sqrt(K_d) ) )^2 / f / (2 pi f)^2
```

(a symmetric ISF cancels a device's term: the 1/f^3 corner is f_1/f (Gamma_dc / Gamma_rms)^2). Two devices on lobes of opposite sign add; taken as one process they would cancel. sqrt(K_d) is the amplitude of the device's noise in the held node's current; a device's channel reaches its node through a current divider, one sign over the whole cycle.

Means over the cycle. The bias points sit on the kicks' measured phases, so h and the noise share one grid; the mean is the periodic trapezoid rule on it (weights half the gaps on either side of each point). The grid is good only when no gap is much wider than the planned step: spread_check fails when one exceeds 1.5 steps.

Fractional frequency noise. A relative current noise S_rel(f) (1/Hz) of I2 gives y = df/f = s dI2/I2 with the ring's sensitivity s, and the time error

```text
    S_y(f) = s^2 S_rel(f),     S_x(f) = S_y(f) / (2 pi f)^2.
```

Phase noise of the output at f0: S_phi = (2 pi f0)^2 S_x, L(f) = 10 log10(S_phi / 2) dBc/Hz. Jitter: sigma_x^2 = int S_x(f) |H(f)|^2 df over the band, on a log grid by the trapezoid rule.

## jitter_sources: the loop-side noise sources

`benches/jitter_sources.py`

The loop-side noise sources of the jitter bench: pump and its reference, the filter's R, the edges that reach the PFD (reference buffer, PFD, divider) and the output path.

```text
    sources = loop_sources(fit, points, f)
```

fit is the corner's model.Fit, points {N: (band, trim, v0)} the lock state of each N, f the offset frequencies (Hz). It returns one Source(name, kind, ratio, psd) a source and N, psd one-sided over f, in the units of model.analysis.Linear.noise_transfer:

```text
    kind "pump"  current into the filter at vctrl, A^2/Hz, averaged over the reference period
    kind "r"     voltage in series with the filter's R, V^2/Hz
    kind "ref"   time error at the PFD's inputs (reference and fb side alike), s^2/Hz
    kind "out"   time error added at the output edge after the loop, s^2/Hz, unshaped
```

Every figure is an estimate from .noise at bias points; ngspice has no periodic noise analysis, and its devices are silent in a transient.

Pump. The pump's current into vctrl held at v0 by a source behind a noiseless 1 ohm sense, at the lock trim, with lf giving vr and its vctrl pin held apart (so R's noise is not counted twice), in four states: up, dn, both on, both off. The pump takes no current from the bias block (Iu = vr / Ru): its reference noise is vr's ladder, A1, Ru and the mirrors, all in the deck. In lock up and dn are on together for the reset pulse, d = reset_s fref of each period, and off for the rest; "both on" holds the cancellation of the noise that up and dn share through Iu. A noise slow against the pulse gives the charge n d / fref a period, so its part of the average is d^2 S; a white part wider than 1 / reset_s gives d S. With W the median of S_on from fref to 1 GHz (taken as white; d W bounds it from above):

```text
    S_pump(f) = d^2 max(S_on(f) - W, 0) + d W + (1 - d) S_off(f)
```

Filter R. 4 k T R with the fit's R and the corner's temperature: the rppd carries no DC current in lock, so its flicker term is zero.

Edges. Each switching stage between the edge's source and the PFD's flop, the pump's switch gate (upb for up, dn for dn) or the output pin is biased at its own crossing: its input node is held by a swept DC source (and a cross-coupled partner or a keeper's input at its value at that instant), and the sweep finds the input that puts the stage's output at vdd / 2. .noise there, with ngspice's contributions by device, gives S_v(f), the output node's noise from the stage's own devices (V^2/Hz); the stages before it are held by the source and counted in their own terms. A short transient gives the stage's slew s (V/s), its 40-60% slope at that edge: the reference as every bench drives it (1 ns edges behind 200 ohm) and fb a 60 ps edge for the PFD, a ring-like 60 ps square wave at N fref on op and on for the divider and the output path. S_v is split on 1 kHz .. 1 MHz into a white level and a flicker term A / f; the white rest is integrated over the whole sweep (to 100 GHz):

```text
    sigma_w^2 = integral max(S_v - A / f, 0) df / s^2        (s^2, each edge)
    S_t(f)    = sigma_w^2 / (fs / 2) + A / (f s^2)           (s^2/Hz, one-sided, f < fs / 2)
```

The edges are samples at fs (fref at the PFD, N fref at the output), so the white part folds into 0 .. fs / 2 and the flicker part is kept. The stages' terms add. At its own crossing a stage rests at its DC gain, where a real edge passes it in tens of ps: an estimate, not a bound. The bias points and the slews do not depend on N (the held nodes fix the one, the other is a stage's own edge) and are taken once, at the first N (its v0 on the held vctrl). Left out: div2's dynamic TSPC evaluate node qi (no DC bias point holds a floating node mid-fall) and the output's clk_n path (clk_p's single-ended edge is counted).

The slews are taken once, at the first N: taken at each N (5a731a2) they moved the divider's figure by 0.1% and cost 30 s a corner.

## loopmeas: frequency error, spur and power of a loop transient

`benches/loopmeas.py`

Loop measurements on a closed-loop transient: frequency error, reference spur, power.

Module and command line (numpy only) for the transistor loop bench and the behavioural loop.

Input: an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`: the first line holds the column names (the first is the scale, `time`), then one row of numbers a time point, e.g.

```text
    set wr_singlescale
    set wr_vecnames
    wrdata loop.txt v(clk_p) v(clk_n) v(vctrl) i(vdd) v(refo) v(fb)
```

(the transistor loop deck's columns, which are the defaults; `vdd` is the supply source). Columns are picked by name (case does not matter). Or, with --edges, a plain list of output rising-edge times in seconds, one a line, '#' starting a comment.

Figures (printed as `name = number`, nothing else on stdout or stderr):

```text
    freq_error_ppm  |f_mean / (N fref) - 1| x 1e6; f_mean = (M - 1) / (t_M - t_1) over the M
                    output rising edges inside the last `periods` reference periods
    spur_dbc        largest reference sideband: the edge times t_k are fitted (least squares)
                    by a + b k + sum over h = 1..3 of c_h cos(2 pi h fref t_k) + s_h sin(...);
                    for a window of whole reference periods this is the coherent DFT of the
                    edges' deviation from the straight line, and it stays exact when the
                    edges do not fill whole periods. Peak deviation A_h = hypot(c_h, s_h),
                    beta_h = 2 pi f_mean A_h, sideband 20 log10(beta_h / 2) dBc
    power_mw        |mean of vdd x i(supply)| over the window, time-weighted (ngspice gives a
                    source that delivers power a negative current; the magnitude is taken)
```

Edges: rising crossings of vdd/2 by linear interpolation between samples (or of 0 by v(p) - v(n) for the differential crossing), with a hysteresis of 10% of vdd: a crossing counts only after the signal has been below the level less the hysteresis.

Window: the last `periods` (40) reference periods. With a reference column it runs from the reference rising edge `periods` before the last one to the last one; without, it ends at the last sample (the last edge for --edges).

Fails loudly: malformed input, a missing column, too few edges (under half of N x periods in the window) or too few reference edges make the command exit 2 with a message on stderr and no figure.

## mux bench (row mux_phase)

`benches/mux.py`

mux bench: shortest high or low phase through the bypass mux (figure mux.min_phase_pct, row mux_phase: at least 40 % of the faster clock's period, once for each N).

obuf, driven by an ideal differential loop clock at N x 40 MHz with 120 ps ramps, feeds omux.pll; an ideal 40 MHz reference with 1 ns 10-90 % edges goes straight into omux.ref (the product has the pfd's refo there, with faster edges); omux.o drives odrv and each leg's four loads (the common stimuli's txclk_load).

One transient of eight switches after reset, every instant from a fixed seed (numpy default_rng(7100 + N), the same at every corner): two seeded switches each way, each after a seeded stretch of one loop-clock low phase; the loop clock frozen high (in the first tenth of the phase, the hard case for the dead-side clear) and low with pll_dead and bypass raised at the freeze; the reference frozen high and low with ref_dead raised and bypass dropped. Order: pHigh, toP, toR, rHigh, pLow, rLow, toR, toP. Each window lasts as long as its switch needs: the falling edges that must carry it are known from the stimulus, with margins for the gate delays at the slow corner (M_REQ, M_REF, M_PLL, M_CLR).

Figure: the shortest high or low phase of clk_p and of clk_n at vdd/2 after reset, % of the loop clock's period. It is 0 when, after a switch, the output does not follow the selected clock (every source edge answered within 2 ns by an output edge of the same sense, no extra edge, over 8 ns after a switch to pll and 16 ns after one to ref; DR-8), and 0 for a leg with a runt: a pulse that crosses vdd/4 or 3 vdd/4 and turns back before vdd/2 (outbench.runts).

Integration: trap with xmu = 0.3 for every run, and a run that stops fails the bench; step cap T/10; points on each reference ramp's own straight line where omux's input buffer switches (REF_INNER), so the step control cannot step over a reference edge. The design failures (Benches, obuf omux odrv) give the runs behind each setting. Prints only figures on stdout; logs go to $SIGNOFF_DIR.

## outbench: shared part of the output benches

`benches/outbench.py`

Shared part of the output path's command benches (duty.py, mux.py).

Reads the sign-off environment (SIGNOFF_DIR, _RATIO, _VDD, _HEADER, _NETLIST), opens the bench's log in the run folder, runs ngspice decks, finds threshold crossings, duty cycles, half-periods and runts, and writes the ring-frequency text for ngspice's control section. Only figures go to stdout; every message goes to the log, and a failure ends the bench non-zero.

## pfd_cut: the dn cut alone

`benches/pfd_cut.py`

The pfd's dn cut alone at one corner of the locked limits (default ss, where the cut is longest): dlim high, fb's edges 15 ns ahead of the reference's, the pump's switch gates as capacitors. Prints dn_cut_ns (the pump's dn high time at its second pulse) and dn_held_ns (the logic's ungated dn), and exits 1 when the pump's dn is not cut within CUT_MAX_NS while the logic's dn stays set. The planted fault pfd_no_dn_cut runs it; the pfd bench's own cut run gives the row pfd_dn_cut at every corner.

## tb/lock_run.py: the RTL's codes and lock figures against one fit

`tb/lock_run.py`

The RTL against the model from one fit, from a cold start with the reference's first edge at a fixed time: every search trial, trim count, band step and the final band and trim as the sequencer made them, each decision's margin in counts from the fit, and (mode lock) lock_us, the worst fb period after one missing reference pulse (missing_pulse_pct, the worse of the fit's dn cut and the limit's 4 ns), the held output's error over two 3 us losses of reference (holdover_pct, the worse of held low and held high) and relock_us after the first. Mode hold locks from the trim rule's codes, written as manual codes, and prints holdover_pct of one loss held low. Prints `name = number` lines and one `# within one count:` line for each decision less than one count from its boundary.

A margin is the distance of the fit's expected, fractional counts from the decision's boundary, as the largest change of each count that keeps the decision: positive where the expected counts give the RTL's decision, negative where they give the other. A count of fb edges in a window reads within one of its expected value, so a decision under one count from its boundary rests on the window's phase.

## tools/bench_times.py

`tools/bench_times.py`

Write the bench-time table of README.md from a whole sign-off run.

Generator of: the block between `<!-- times: begin -->` and `<!-- times: end -->` in README.md. For each bench of the run folder (default build/signoff/txclk/spec), each run's time is read from its run folder: from the folder's first file (signoff writes the header there when the run starts) to its last written file. The table gives the bench's time at tt (the longest tt run where a row runs once a ratio or temperature), that time times five (the projection to the five corners that DR-11 asks for), and the sum measured over every run of the bench at every corner (mismatch samples included); a last line gives the sum over every bench and that sum over 8 cores, the rows' share of CI's budget. Runs overlap on the cores, and the machine was shared, so the times are wall times of single runs, not of the whole run.

```text
    python3 tools/bench_times.py [SPEC_FOLDER] [--label "..."]
```

## tools/margins.py

`tools/margins.py`

Write the datasheet's margin table: each row's worst figure and margin on the schematic and on the extracted vco_core, from two whole sign-off runs.

Generator of the block between `<!-- margins: begin -->` and `<!-- margins: end -->` in doc/datasheet.md, which says that it is generated, by this script, from which runs.

Inputs: the spec/table.md that signoff wrote in each run (row text, limit, worst, unit, where, status) and the specification's rows (signoff/txclk.limits.toml and the project's own rows in signoff/txclk.toml), matched by their text. The margin is the distance of the worst figure from the nearer bound, in the row's unit, positive when met. A row without a figure in a run shows '-' there; an unparsed line or a row the limits do not hold stops the script.

```text
    python3 tools/margins.py SCHEMATIC_RUN EXTRACTED_RUN --schematic-label "..." \
        --extracted-label "..."
```

## tools/fits.py

`tools/fits.py`

Copy the model bench's fit of one corner into tests/cases/fits/, the logic bench's input.

Generator of: tests/cases/fits/CORNER.json (`make fits`, after `signoff sim signoff/txclk.toml model --corner CORNER`). The fit is the bench's own fit.json as measured; this script adds the generator line, the commit it was made on and `sources`, the sha256 of every analog source the measurement simulated (sources()); tests/test_fits.py fails when one of them has changed since.

```text
    python3 tools/fits.py CORNER RUN_FOLDER STAMP
```

RUN_FOLDER is the bench's run folder at the corner; its fit.json must be newer than STAMP (touched before the run) and the bench must have left no model_error.txt.

## tools/plot_acquire.py

`tools/plot_acquire.py`

Plot of an acquisition from the presets: control voltage, phase error and the lock count.

```text
Generates one small PNG (three panels, shared time axis) from the files the acquire bench (or
the settle bench) writes in its run folder:
  top:    vctrl (V) from the waveform (acquire_wave.txt), its mean over each reference period
          and its min-max band, with the control window's ends 0.35 and 0.80 V when in view;
  middle: the PFD's phase error ckf - ckr (ps) at each reference edge (acquire_trace.csv),
          linear within 50 ps and logarithmic outside;
  bottom: the reference periods in a row with the phase error within 50 ps of its final mean,
          the stand-in for the lock windows' count, with 128 (four 32-cycle windows) dashed.
```

```text
    python3 tools/plot_acquire.py RUN_FOLDER [--stem acquire] -o doc/plots/acquire_tt_n12.png
```

Exits non-zero, writing nothing, when a file or a column is missing or malformed.

## tools/plot_lock.py

`tools/plot_lock.py`

Plot of a lock transient: control voltage and output frequency against time.

```text
Generates one small PNG (two panels, shared time axis) from an ngspice wrdata file
(`set wr_singlescale`, `set wr_vecnames`; the format benches/loopmeas.py reads):
  top:    vctrl (V): its mean and its min-max band over each reference period (the
          pump's ripple), with the control window's ends 0.35 and 0.80 V when in view;
  bottom: output frequency (MHz), from rising-edge times at vdd/2 (or the differential
          crossing), averaged over one reference period: N edges / (t_{i+N} - t_i),
          plotted at the middle of those N periods, with N x fref as a dashed line.
```

```text
    python3 tools/plot_lock.py WAVE.txt --ratio 12 --vdd 1.2 --out 'v(clk_p)' \
        --outn 'v(clk_n)' --vctrl 'v(vctrl)' -o doc/plots/lock_tt_n12.png
```

Exits non-zero, writing nothing, when the file or a column is bad or the output has too few edges (benches/loopmeas.py's checks).

## tools/plot_phase_noise.py

`tools/plot_phase_noise.py`

Plot of the output's phase noise by source at one N, with the total, and the loop's shaping of each source kind (|noise_transfer|), from the jitter bench's jitter_pn.json.

```text
    python3 tools/plot_phase_noise.py build/signoff/txclk.sim.jitter/spec/jitter/tt/jitter_pn.json \
        --ratio 12 --title "tt, N = 12" -o doc/plots/phase_noise_tt_n12.png
```

Exits non-zero, writing nothing, when the file is missing or malformed.

## tools/plot_step.py

`tools/plot_step.py`

Plot of the response to a 250 ps step of the reference's phase: the part of the step still at the PFD after each reference edge, transistors against the fitted model, from the loop bench's step.txt (columns: period, transistors, model, linear).

```text
    python3 tools/plot_step.py build/sim-model/spec/loop/tt-ratio12/step.txt \
        --title "tt, N = 12" -o doc/plots/step_tt_n12.png
```

Exits non-zero, writing nothing, when the file is missing or malformed.

## tools/plot_tuning.py

`tools/plot_tuning.py`

Generates doc/plots/tuning_tt.png: the oscillator's 16 tuning curves at the typical corner.

Usage: python3 tools/plot_tuning.py TUNING_CSV [TUNING_CSV ...] [-o doc/plots/tuning_tt.png]

Each TUNING_CSV is the tuning.csv that the vco bench (benches/vco.py) writes in its run folder (columns corner, temp_c, band, vctrl_v, f_mhz: every band at both ends of the control window, and band 0 also at three inner points; a file with inner points in more bands is drawn the same way). Give the -40 C and 125 C runs of the tt corner; each band is drawn as a line through its points from vctrl 0.35 V to 0.80 V (solid -40 C, dashed 125 C), with the 300..510 MHz range the bands must cover and the three output frequencies marked.

## tools/plot_layout.py

`tools/plot_layout.py`

Plot a drawn cell's layers, outline and port labels to a small PNG.

```text
    python3 tools/plot_layout.py build/gds/vco_core.gds -o doc/plots/layout_vco_core.png
```
