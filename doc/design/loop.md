# Loop: behavioural loop, loop measurements, lock plot

> Development record of this block, kept as the designer wrote it. The runs named here used
> working copies of the sign-off configuration (signoff/h_*.toml, not kept) that held the same
> benches as signoff/txclk.toml, and scratch decks in scratch folders that are not kept. The
> figures that are signed are those of the whole run, in doc/results.md.
>
> Since written, the benches named here were made faster (fewer or shorter runs); where this
> record and a bench's own description differ about what the bench runs, the bench's is current.

Plain facts; each figure names the run that made it. Plain runs were made in (scratch folder, not kept) with
ngspice-45 (one thread); `signoff sim` runs used the scratch configuration signoff/h_loop.toml
(bench `loopb` = benches/loop_behavioural.sp). The machine was shared with five other workers,
so wall times are indicative.

## Files

- `benches/loop_behavioural.sp`: the whole loop at N = 12 closed on behavioural blocks (the
  architecture, Build order 1): ideal three-state PFD with a 200 ps reset delay (XSPICE d_dff,
  d_and, bridges with 1 ps delays), ideal matched pump of 18 uA, the filter with ideal R 20 kohm,
  C1 31.8 pF, C2 1.27 pF, a linear VCO f = 486.7 MHz x (1 + 0.55 (vctrl - 0.575)) as a phase
  integrator (a current into 1 F), an ideal divide by 12 taken from the VCO phase. Starts at
  vctrl = 0.45 V, 0.1 V under its locked value.
- `benches/loopmeas.py`: numpy module and command line; freq_error_ppm, spur_dbc, power_mw
  (and vctrl_mean for the module) from an ngspice wrdata file; fails with exit 2 on bad input.
- `tools/plot_lock.py`: PNG of vctrl and output frequency against time from the same file.
- `tests/test_loopmeas.py`, `tests/cases/loopmeas_pm.txt`: known-answer checks of loopmeas.

## Behavioural loop

Command (plain): `cd (scratch folder, not kept) && printf 'supply\n.param vdd = 1.2\n' > vdd.sp &&
ngspice -b vdd.sp benches/loop_behavioural.sp` (the deck takes vdd from signoff's
header; a plain run gives it in a file read first). As a bench:
`signoff sim signoff/h_loop.toml loopb --corner tt`.

| figure | tt | ss, ff, sf, fs |
|---|---|---|
| lock_us | 2.3547 | 2.3547 |
| vctrl_locked (V) | 0.54997 | 0.54997 |
| freq_error_ppm | 0.167 | 0.167 |
| fc_mhz | 1.2781 | 1.2781 |

The corners give the same figures: the blocks are ideal and every level is a fraction of vdd.
Run time: 4.8 to 5.5 s plain (310 000 time points, `tran 20p 6u 0 20p uic`), 5.0 to 6.4 s a
corner through `signoff sim`. The deck writes loop_behavioural.txt (about 35 MB) where it runs.

Checks made on its waveform (plain run at 1.2 V):

- Lock time from edges (loopmeas.phase_errors on v(ref) and v(fb) crossings of vdd/2): the last
  reference edge with an fb error over 100 ps is at 2.3526 us, the next is under; the deck's
  continuous error crosses 100 ps for the last time at 2.3547 us.
- Edges: loopmeas's rising crossings of v(op) agree with the integer points of the VCO phase
  (rebuilt from v(perr)) within 0.13 ps from 4 to 6 us.
- Static phase: fb settles 16 ps after ref (edge-based, last 40 periods 15.8 to 16.4 ps). The
  bridges see each crossing at the first time point past it (20 ps steps); it sits under the
  100 ps bound and adds no charge (both sides pulse for the whole reset delay).
- `python3 benches/loopmeas.py loop_behavioural.txt --ratio 12 --vdd 1.2 --out 'v(op)'
  --outn 'v(on)' --ref 'v(ref)' --isup ''`: freq_error_ppm = 0.115, spur_dbc = -84.0 (the
  matched ideal pump leaves no ripple). The deck's own 0.167 ppm uses a window 1 ns earlier
  and meas's 7-digit result (0.1 ps on the 1 us span).
- Spur on a closed loop with a known answer: the same deck with a 100 nA leak from vctrl to
  ground (scratch copy). loopmeas gives -53.5 / -64.6 / -71.2 dBc at 1, 2, 3 x fref; the pulse
  train of the leak's charge (q = 100 nA x 25 ns each period, 139 ps wide) through the filter's
  |Z| and the VCO gives -53.7 / -65.6 / -72.7 dBc. The leak also holds fb 139 ps off, so the deck
  stopped with "not locked" (exit 1), as it should.
- Phase step (scratch copy, started locked, reference as PWL with a +1 ns step at 0.5 us, run
  3.5 us): fb-ref error -1000 ps at 0.504 us, -418 ps at 0.604, +39 at 0.754, +133 at 1.004
  (overshoot 13%), +108 at 1.254, +70 at 1.504, +25 at 2.004, +8 at 2.504, +4 ps at 3.454 us;
  freq_error_ppm over the last 40 periods (2.48 to 3.48 us) 4.2.

Plot: `python3 tools/plot_lock.py loop_behavioural.txt --ratio 12 --vdd 1.2 --out 'v(op)'
--outn 'v(on)' -o lock.png` takes 1.4 s and writes 38 kB.

## loopmeas: interface

Input: ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames` (first line the names,
`time` first). Default columns are the transistor loop deck's `wrdata FILE v(clk_p) v(clk_n)
v(vctrl) i(vdd) v(refo) v(fb)`:

- edges: rising crossings of 0 by v(clk_p) - v(clk_n) (or of vdd/2 by one leg with outn None),
  linear interpolation, armed 10% of vdd below the level;
- window: from the refo rising edge 40 before the last to the last (ref None: the last 40/fref
  of the data);
- freq_error_ppm = |(M - 1) / (t_M - t_1) / (N fref) - 1| x 1e6 over the M edges in the window;
- spur_dbc: least-squares fit of the edge times to a + b k + the three reference harmonics (for
  a whole number of reference periods, the coherent DFT of the deviation from the line), beta
  = 2 pi f_out A_h, level 20 log10(beta / 2); the largest of h = 1, 2, 3;
- power_mw = |time mean of vdd x i(vdd)| over the window; vctrl_mean likewise.

Module: `loopmeas.measure(path, ratio, vdd, out=..., outn=..., ref=..., isup=..., vctrl=...,
fref=40e6, periods=40)` returns a dict (freq_error_ppm, spur_dbc, power_mw, vctrl_mean,
fout_mhz, edges, t0, t1) or raises `loopmeas.MeasureError`. Command line prints only
`name = number` lines, exits 2 with a message on stderr (no '=' in it) and no figure when the
file is malformed, a named column is missing, the window is longer than the data, or the
window holds fewer than half of N x 40 edges.

Tests: `python3 -m pytest -q tests/test_loopmeas.py`: 15 passed in 4.6 to 6.5 s. The PM case
gives -40.03 / -49.85 / -59.90 dBc against -40 / -50 / -60 built in, freq_error_ppm 20.7 against
20 (the window's end edges carry the modulation and 0.5 ps rms jitter).

## Draft for the transistor loop deck (started locked)

Start:
- Use `.ic v(vctrl)=v0 v(xt.xlf.vz)=v0` without `uic`. The initial operating point then holds
  both filter nodes at v0 (no charge moves between C1 and C2 at t = 0) and solves everything
  else: the bias is at its current (uic would start it from zero and take its start-up time,
  up to 2 us by its row), the ring sits in its en-low hold state until vco_en rises. With
  extracted nets, `.ic` reaches the NET__* pieces only without uic (signoff help spec).
- Keep pfd_en low through the operating point and the ring's start; enable the PFD a few ns
  before the reference edge that is placed on an fb rising edge (benches/loop.py's align run).
  The behavioural loop started this way (phase aligned, v0 exact) holds the error under 1 ps.
- Take v0 from the whole deck, not from the ring alone: obuf and the two div2 inputs load
  op/on, so the ring in the top runs slower at a given vctrl. The align run already runs the
  whole deck with the PFD off; measuring fb's period there and moving v0 by
  (N fref - f) / (K' f) gives the locked value. Mean frequency error over the last 40 periods in
  the behavioural loop, started phase-aligned at v0 + dv:

| run | dv 3 mV | 10 mV | 30 mV | 100 mV |
|---|---|---|---|---|
| 2.5 us | 6.6 ppm | 42 | 138 | 511 |
| 3.0 us | 2.8 | 3.7 | 42 | 159 |
| 3.5 us | 0.4 | 0.5 | 17 | 38 |

Transient: `.option method=trap`, `tran 40p 3.5u 0 40p`: 52 steps a 480 MHz cycle, 78 at
320 MHz. 20p doubles the points for no gain in these figures.

Windows for a 3.5 us run: 0 to ~0.1 us start (ring start, PFD enabled on the aligned edge);
to 2.5 us settling (if a phase step is applied for step_error_pct, put it at 0.5 us: in the
behavioural loop a 1 ns step is 8 ps by 2.5 us and leaves 4.2 ppm in the window); 2.5 to 3.5 us,
the last 40 refo periods: freq_error_ppm, spur_dbc, power_mw.

Run time, measured on the whole top at tt (scratch copies of analog/ in (scratch folder, not kept);
trim 3, N = 12, four loads a leg, `.option method=trap`, `tran 40p 100n 0 40p`, .ic at v0
without uic):
- With vtoi (copy of 00:50 UTC) and the 00:48 vco_core, band 0 (740 MHz), PFD on: 100 ns took
  61.8 s: 3011 accepted and 760 rejected time points, 17 716 iterations, 84% of the time in
  device evaluation. Band 4 (480 MHz), PFD off: 53.7 and 58.9 s wall for 100 ns. A 3.5 us run
  is then about 31 to 36 minutes a (corner, ratio); the three locked rows need 15 of them.
- Earlier, with a four-device vtoi stand-in and the 00:35 vco_core: 100 ns in 57.2 s (19 225
  iterations); `reltol=3e-3` cut the iterations by 30% (13 366, 2 rejected points; its effect on
  the figures is not checked); `.option klu` gave no gain. With that vco_core the initial
  operating point failed (`Timestep too small; initial timepoint: trouble with node "ref_in"`,
  NaN branch currents; it ran with `rshunt=1e9`); with the 00:48 vco_core it converges as is.

Starting point, measured at tt, band 4 (the same scratch copies):
- The ring alone (bias, vtoi, vco_core) with the bias enabled in the operating point runs at
  538.2 MHz at vctrl 0.568 V; the whole top at 0.568 V runs at 497.3 MHz (obuf, the two div2
  inputs and their wires on op/on): 7.6% slower. The ring alone with the bias's en rising at
  0.5 ns, measured between 6th and 16th rising edge of a 40 ns run (the form of
  benches/loop.py's ring_freqs), gives 480.7 MHz: the bias and vtoi's 40 kHz replica filter
  have not settled.
- Time step: the ring alone at 0.568 V gives 480.90 / 480.86 / 480.70 / 479.82 MHz with
  5 / 10 / 20 / 40 ps steps (en rising at 0.5 ns): 0.2% between 5 and 40 ps.
- Ring alone, bias on: band 4 501.2 / 533.0 / 560.4 MHz and band 5 463.9 / 493.4 / 519.0 MHz at
  0.45 / 0.55 / 0.65 V (K' 0.555 /V at 0.55 V in band 4). The whole top in band 4 ran at
  480.79 MHz at 0.508 V (100 ns, PFD off), so v0 = 0.505 V.

## Trial: the whole transistor loop, tt, N = 12 (scratch, before benches/loop.py ran)

Scratch deck (scratch folder, not kept): copies of analog/ at about 00:50 UTC, band 4, trim 3,
r1 r0 = 10, four loads a leg, `.ic v(vctrl)=0.505 v(xt.xlf.vz)=0.505` without uic,
`.option method=trap`, `tran 40p 3.5u 0 40p`, PFD enabled at 63.5 ns, reference placed on the
fb edge of the align run (which had been made at v0 = 0.508 V).

- Run time 1817 s wall (30.3 min): 99 974 accepted and 18 228 rejected points, 541 522
  iterations, 90% of the time in device evaluation.
- `loopmeas.measure(full.txt, ratio=12, vdd=1.2, fref=40e6, periods=40)` (default columns,
  differential crossing, window on refo edges 2.47 to 3.47 us): freq_error_ppm 15.1,
  spur_dbc -63.4 (levels -65.3 / -68.0 / -63.4 dBc at 1, 2, 3 x fref), power_mw 1.94,
  vctrl_mean 0.5048, fout 479.993 MHz. One leg alone: clk_p -62.7 dBc, clk_n -54.5 dBc.
- The start was not aligned: fb came 8.4 ns (four VCO cycles) later than in the align run,
  the loop took up to 8 ns of phase error, vctrl went to 0.60 V at 0.13 us and back by 0.6 us
  (tools/plot_lock.py on full.txt). Cause: the divider's state in the initial operating point
  follows the .ic; the align run at v0 = 0.505 V (gmin stepping in both) puts fb's first edge
  at 26.97 ns, as in the locked run, against 18.61 ns at 0.508 V. So the align run must use the
  locked run's exact .ic (benches/loop.py does), and v0 must be corrected before the align run,
  not after.
- refo - fb error, edge-based: -233 ps at 2.0 us, -196 at 2.5, -184 at 3.0, -179 ps at 3.45 us:
  refo leaves the PFD's reference buffer while fb is taken at the PFD's input, so a constant
  offset of the buffer's delay is expected there (that delay was not measured apart); the
  slow drift is the tail of the start.

Second trial, started locked as drafted above ((scratch folder, not kept): the same deck with the
reference placed on fb's first edge of the align run made at v0 = 0.505 V: td = 26.3456 ns,
PFD enabled at 22 ns):

- Run time 1831 s wall (30.5 min): 99 857 accepted and 18 543 rejected points.
- loopmeas (default columns, window 2.477 to 3.477 us): freq_error_ppm 2.06, spur_dbc -60.5
  (levels -61.6 / -60.5 / -62.8 dBc), power_mw 1.94, vctrl_mean 0.5048, fout 480.001 MHz;
  one leg alone: clk_p -60.3 dBc, clk_n -50.6 dBc.
- vctrl stays within 0.4998 to 0.5057 V in the first microsecond; refo - fb is -253 ps at
  0.10 us, -178 ps at 1.0 us and -179.3 to -180.1 ps from 1.5 to 3.45 us.
- tools/plot_lock.py on full2.txt: 58 kB PNG in 1.5 s.

## Loop bench (benches/model.py loop)

The loop bench measures the blocks as the model bench does, for its own N (the search's trial
bands at the mid preset, whole curves for the bands the search can end in and their reserve
steps), takes band and trim from the RTL run against that fit (Codes from the RTL, below),
starts the whole deck in lock (next section), and runs 4
reference periods closed, 10 measured (freq_error_ppm, spur_dbc, power_mw over those 10),
then a 250 ps step of the reference's phase (the reference as a PWL of the same trapezoid
behind 200 ohm, its edges from the step on 250 ps later) and 30 more periods. The phase is
ckf - ckr per reference edge; the part of the step left is (phase before - phase) / 250 ps,
the phase before being the mean of the last four before the step. The model runs the same
step edge by edge from a locked start; step_error_pct is the largest difference over the 30
periods; the loop gain is the multiplier of the sampled model's gain whose step fits the
transistors' best (least squares over the 30 periods).

| run | reltol | band | trim | freq_error_ppm | spur_dbc | power_mw | step_left_pct | step_error_pct | loop_gain_err_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt, N = 12 (trim by the first constants, A = 3/4, G = 236) | 3e-3 | 4 | 2 | 21.04 | -72.77 | 2.013 | -3.93 | 15.84 | -17.68 |
| tt, N = 12 | 3e-3 | 4 | 1 | 29.04 | -73.21 | 2.011 | -0.97 | 16.53 | -19.78 |
| tt, N = 12 | 1e-3 | 4 | 1 | 28.72 | -56.57 | 2.018 | -6.98 | 9.75 | -10.72 |
| tt, N = 8 | 1e-3 | 10 | 1 | 20.00 | -55.23 | 1.581 | -12.56 | 19.06 | -2.10 |
| tt, N = 10 | 1e-3 | 6 | 0 | 32.60 | -53.60 | 1.763 | -1.23 | 8.16 | -10.75 |
| ss, N = 12 | 1e-3 | 1 | 2 | 196.86 | -58.95 | 1.747 | 0.77 | 15.55 | -19.52 |
| ff, N = 12 | 1e-3 | 7 | 0 | 7.07 | -57.81 | 2.305 | -12.18 | 7.51 | -7.64 |

Each is `signoff sim signoff/txclk.toml loop --corner C --at ratio=N -j 1`; the first 1e-3
run was made on a copy of the tree with that one option changed, before the bench took it.
From about 12 periods after the step the transistors hold 20 to 33% below the phase before
it while the model returns slowly toward it: the start in lock leaves the static phase still
moving, and that tail sets most of step_error_pct (design failures, model). At ss, N = 12 the
10 periods before the step read 196.86 ppm, over the row locked's 100: its phase still moves
by about 5 ps a period there, 4 periods after the first compared edge.

## Start in lock (loop bench)

The loop bench starts the whole deck where the loop settles, in four steps.

1. The band bank's open plates start at their running level. In the operating point the ring
   is held with p1, p2 and op high and n1, n2 and on low. The plate under a switched-off
   capacitor floats behind its off switch: under a low node it sits at 0 V and, once the ring
   runs, follows its node from 0 V up, which is its running state. Under a high node it also
   sits at 0 V, with vdd across the capacitor, so the first fall pulls it 0.37 V below ground,
   where its switch conducts backwards on every fall; it creeps back through the off switch for
   microseconds, and the ring runs slow by that much. An `.ic` puts each open plate under p1,
   p2 and op at vdd (`bank_ic` in the shared bench code), in every run of the start and in the
   locked run.
2. v0 comes from the fitted curve of the ring alone, then from two free runs of the whole deck
   with the PFD held off (`start_voltage`). f is op's mean frequency over two feedback periods
   (2N cycles, which averages the dividers' load pattern) from its first rising edge after
   25 ns: the ring starts at 0.5 ns and runs about 400 ppm slow over its first 20 cycles, which
   the former single free run, measured from the 6th edge, took in. The first run moves v0 by
   (N fref - f) / K with K the fit's df/dvctrl; the second by the secant through both runs'
   (v0, f), where they lie 200 ppm or more apart and its slope is within 0.5 to 2 of the fit's
   (`voltage_step`).
3. The align run at the corrected v0 and the same `.ic` gives fb's second edge, the fb flop's
   clock ckf after it and the delay from the reference's start to the ref flop's clock ckr
   (`align` in the shared bench code; the acquire bench calls it too, with vctrl at the mid
   preset).
4. The reference is placed so that ckr rises with ckf at that edge; the PFD is enabled 5 ns
   before it.

Evidence for step 1, at tt, band 4, vctrl 0.5290 V (scratch decks copied from the whole run
of da30954, tt, N = 12, not kept):

| run | f over the first 100 ns after start (MHz) | f later (MHz) | open plate under p1 (V) |
|---|---|---|---|
| ring alone, plates from the operating point | 479.94 (5 to 105 ns) | 480.16 at 105 to 205 ns, 480.27 at 1.2 to 1.4 us, still rising | -0.374 to +0.906 at first, -0.189 to +0.988 at 1.3 us |
| ring alone, plates at vdd | 480.32 (5 to 105 ns, the ring's own start) | 480.58 to 480.60 from 105 ns to 1.4 us | +0.036 to +1.213 throughout |
| whole deck, PFD off, plates from the operating point | op edges 6 to 19: 480.02 | 480.24 (60 to 300 ns), 480.26 at 560 ns | not written |
| whole deck, PFD off, plates at vdd | op edges 6 to 19: 480.44 | 480.64 (60 to 300 ns) | +0.036 to +1.213 |

In the whole deck with the plates from the operating point, vtoi's nodes (o1, o1f, o2), vn2 and
vp1 hold to within 0.1 mV from 35 ns on while the frequency still rises, so the drift is the
bank's, not the bias's. The plates under the low nodes (n1, on) swing -0.006 to +1.170 V from
the start in both runs.

Figures of the loop bench with the first form of this start (both free runs corrected with the
fit's slope), `signoff sim signoff/txclk.toml loop --corner C -j 3 --out build/sim-loop2-C`
(run folders build/sim-loop2-C/spec/loop/C_ratio_N, not kept); the whole run of da30954 in
brackets:

| corner, N | band, trim | v0 (V) | first free run (MHz) | freq_error_ppm | step_error_pct | loop_gain_err_pct |
|---|---|---|---|---|---|---|
| ss, 8 | 5, 1 | 0.4204 | 320.561 | 71.41 (133.2) | 10.66 (14.62) | -1.17 (-5.72) |
| ss, 10 | 3, 2 | 0.5123 | 400.595 | 53.60 (177.8) | 14.22 (16.09) | -15.85 (-21.28) |
| ss, 12 | 1, 2 | 0.4961 | 480.857 | 66.01 (224.1) | 8.46 (15.13) | -6.92 (-19.43) |
| sf, 8 | 8, 0 | 0.4488 | 320.397 | 164.73 (190.3) | 11.18 (29.71) | -9.89 (-6.48) |
| sf, 10 | 5, 0 | 0.4347 | 401.205 | 4.40 (267.2) | 6.42 (24.74) | -3.03 (-8.40) |
| sf, 12 | 3, 1 | 0.4700 | 482.206 | 70.41 (244.9) | 6.98 (35.39) | -9.45 (-10.26) |
| tt, 8 | 9, 0 | 0.4756 | 320.280 | 88.41 (49.80) | 7.63 (16.98) | 3.28 (4.43) |
| tt, 10 | 6, 0 | 0.4764 | 400.499 | 46.70 (33.03) | 6.45 (7.46) | -0.50 (-6.12) |
| tt, 12 | 4, 1 | 0.5272 | 480.520 | 19.15 (49.40) | 5.25 (9.92) | -2.99 (-11.26) |

The first free run, at the fit's v0, reads 1490 to 1790 ppm fast at ss, 1240 to 4600 ppm at
sf and 875 to 1250 ppm at tt: the ring alone that the fit measures runs with its plates
clamped. The second read 21 to 125 ppm off at ss, -47 to 62 ppm at tt, and 341 ppm at sf,
N = 8, where the whole deck's df/dvctrl (the secant through the two runs) is 0.73 of the
fit's; at the other eight points it is 0.92 to 1.05 of it. That point is why the second
correction now takes the secant.

Over the 14 periods before the step the phase now moves from within a few ps of zero (the
first periods after the PFD is enabled) to its static offset, -17 to -34 ps at ss, against -80
to -125 ps in the whole run of da30954. Near that offset it steps 5 to 15 ps from one period
to the next (tt, N = 8 and 12; sf, N = 8), and these steps, with the move to the offset, are
what the row locked reads now over its 10 periods. Their cause (the PFD and pump's charge
near zero phase, or the integration at reltol 1e-3) was not traced.

With the secant (the start as the bench runs it now), point by point, `signoff sim
signoff/txclk.toml loop --corner C --at ratio=N -j 1 --out build/sim-loop2b-C-N`; the first
form's figures, or at ff those of the whole run of da30954, in brackets:

| corner, N | v0 (V) | free runs (ppm) | freq_error_ppm | step_error_pct | loop_gain_err_pct |
|---|---|---|---|---|---|
| sf, 8 | 0.4487 | 1240.6, 340.6 | 42.04 (164.73) | 11.89 (11.18) | -16.30 (-9.89) |
| ff, 8 | 0.4827 | 953.1, -62.5 | 77.42 (140.71) | 15.27 (9.73) | -12.48 (-2.90) |
| ss, 10 | 0.5123 | 1487.5, 125.0 | 48.37 (53.60) | 13.12 (14.22) | -17.10 (-15.85) |

Row locked was met at the three points run. The fitted loop gain moves with the state before the
step: nearer lock it reads 6 to 10% lower at sf and ff, N = 8 (the design failures, model).
The other points were not run with the secant. At the seven points of the first form not
run again (ss, N = 8 and 12; sf, N = 10 and 12; tt), the two free runs' slope is 0.94 to 1.05
of the fit's and the second run read 4 to 109 ppm off, so the secant moves their start by
under 0.02 mV. ff at N = 10 and 12 and fs were run with neither form.

## Start in lock with the model's curves at the running bank

The model bench now measures the ring's curves with the bank's open plates at their running
level too (the model's design notes), so the fitted v0 and K' describe the running ring. At
every corner and N, point by point on 00e489f, `signoff sim signoff/txclk.toml loop --corner
C --at ratio=N -j 1 --out build/sim-plates-C-N` (run folders not kept):

| corner, N | freq_error_ppm (locked) | step_left_pct | step_error_pct | loop_gain_err_pct |
|---|---|---|---|---|
| ss, 8 | 118.03 | -10.38 | 10.11 | -3.02 |
| ss, 10 | 66.69 | -4.54 | 13.45 | -14.25 |
| ss, 12 | 70.32 | -4.23 | 7.54 | -5.20 |
| sf, 8 | 121.48 | -3.60 | 8.48 | -7.36 |
| sf, 10 | 4.40 | -5.90 | 6.28 | -2.51 |
| sf, 12 | 78.48 | -7.30 | 6.20 | -9.29 |
| tt, 8 | 107.02 | -7.73 | 8.78 | 3.66 |
| tt, 10 | 21.16 | -2.55 | 8.27 | -2.93 |
| tt, 12 | 3.06 | -6.20 | 5.25 | -2.14 |
| ff, 8 | 3.16 | -8.46 | 13.64 | -7.99 |
| ff, 10 | 27.36 | -6.25 | 4.63 | 4.16 |
| ff, 12 | 67.24 | -4.64 | 11.51 | -7.78 |
| fs, 8 | 9.04 | -1.23 | 8.65 | 3.63 |
| fs, 10 | 44.13 | -11.29 | 8.86 | -2.89 |
| fs, 12 | 18.07 | -10.71 | 10.45 | 5.52 |

In these runs (50 steps a ring cycle) rows correction and model_agreement are met at all 15
points; loop_gain misses at ss, N = 10 and locked at N = 8 at tt, ss and sf (the design
failures, model). The next section gives the present bench's figures.

## The loop bench at 100 steps a ring cycle

At 50 steps a cycle every ring edge carries a few ps of integration error in a pattern that
beats with the reference, which bent the locked window and the fitted step (the design
failures, model). The bench now runs its free, align and locked decks at 100 steps a cycle;
the ring curves and the acquire bench stay at 50. At tt, N = 8 the figures against 200 steps
a cycle: locked 41.90 against 17.00 ppm, loop_gain_err_pct +2.50 against +0.31, step_error_pct
4.26 against 3.39, so locked still carries about 25 ppm of integration error at 100 steps.
Point by point (tt, N = 8 and 12 and ss, N = 10 on a copy of c973b67 with the step changed,
the other twelve on 08597cb; `signoff sim signoff/txclk.toml loop --corner C --at ratio=N -j 1`,
run folders not kept):

| corner, N | freq_error_ppm (locked) | step_left_pct | step_error_pct | loop_gain_err_pct | spur_dbc |
|---|---|---|---|---|---|
| ss, 8 | 95.01 | -4.69 | 6.31 | -6.50 | -70.00 |
| ss, 10 | 70.30 | -8.87 | 6.06 | -4.33 | -72.99 |
| ss, 12 | 76.52 | -3.17 | 5.83 | -4.90 | -82.48 |
| sf, 8 | 9.30 | -1.94 | 4.99 | -5.76 | -52.16 |
| sf, 10 | 42.06 | -4.94 | 6.41 | -4.80 | -57.09 |
| sf, 12 | 57.21 | -9.40 | 5.27 | -3.24 | -60.83 |
| tt, 8 | 41.90 | -4.20 | 4.26 | 2.50 | -61.66 |
| tt, 10 | 8.52 | 0.64 | 5.94 | -4.24 | -58.49 |
| tt, 12 | 10.32 | -5.13 | 4.30 | -0.75 | -65.08 |
| ff, 8 | 2.03 | -11.23 | 6.99 | 5.87 | -67.17 |
| ff, 10 | 3.45 | -5.21 | 5.36 | 4.49 | -65.44 |
| ff, 12 | 2.12 | -9.44 | 3.36 | 2.24 | -74.65 |
| fs, 8 | 2.65 | -1.80 | 3.33 | 1.30 | -66.45 |
| fs, 10 | 0.91 | -8.02 | 3.67 | 1.03 | -62.59 |
| fs, 12 | 27.44 | -7.07 | 6.81 | 7.82 | -76.48 |

Rows locked, correction, model_agreement and loop_gain are met at all 15 points. The ss
corner holds the highest locked figures (70 to 95 ppm), within the step's remaining error of
the limit at N = 8; a 200-step run there was not made.

## Vectors kept by the long runs

The loop bench's locked run and the acquire bench's acquiring run keep only the eight vectors
they write out (`save` before `tran`), where ngspice kept every node and device current in
memory. The solution is unchanged: at tt, N = 12 (`signoff sim signoff/txclk.toml loop
--corner tt --at ratio=12`, one run on a clean copy of 877b110 and one on the change, side by
side on the shared machine) loop_wave.txt was byte for byte the same and every printed figure
equal: band 3, trim 1, v0 0.5505, free0_ppm 2162.5, free1_ppm -12.5, fc_mhz 1.4667, bw_mhz
2.2523, start_phase_ps 0.1, freq_error_ppm 29.842, spur_dbc -74.12, power_mw 2.051,
step_left_pct -5.26, step_error_pct 2.36, loop_gain 1.0017, loop_gain_err_pct 0.17.

| run | locked run | whole bench | ngspice's memory, locked run |
|---|---|---|---|
| 877b110 | 12 min 20 s | 17 min 17 s | 1.3 GB near its end |
| vectors kept | 12 min 3 s | 17 min 3 s | 79 MB |

The acquire bench at tt, N = 8 (the same command with `acquire --at ratio=8`, both side by
side on 877b110 and the change) gave the same acquire_wave.txt byte for byte and equal
figures: band 8, trim 0, v0 0.5081, start_phase_ps 6238.2, locked_phase_ps -27.5, settled_ps
24.9, lock_us 2.6000, vctrl_end 0.5080, freq_error_ppm 48.460. Its acquiring run took 21 min
7 s against 21 min 18 s (the bench 23 min 39 s against 23 min 49 s), with 79 MB against
1.16 GB at 15 minutes.

The time saved is 1 to 2% on a lightly loaded machine. The memory is the larger gain: the
whole run starts three acquire and five loop runs together, each holding over 1 GB before.

## Started-locked run: evidence for its length and start

Moved from the header of benches/loop.py, as written when that script was the loop bench; the loop bench is now benches/model.py loop.

```
Bench `loop`: the whole transistor loop at one corner and one ratio, started locked.

The architecture, Benches: the loop bench measures the blocks it needs at the corner, picks the
band, the trim and the locked starting point from them, and runs the whole transistor deck
started locked (.ic on vctrl and on the R-C1 node), DR-11. DR-11 planned 3 to 4 us of locked
transient. This bench runs 1.13 to 1.16 us: the PFD is enabled 5 ns before fb's second edge
(25 to 53 ns), the loop runs closed for 4 reference periods from the first compared edge, and
the 40 periods after them are measured. That rests on a start locked in frequency and in
phase at the PFD's own flops:

  - frequency: step 6 corrects the control voltage on the whole deck; vctrl then settled
    0.06 to 0.92 mV from it over the 15 points of the whole run of 9ca04c9 and 0.01 to
    1.50 mV in that of 62f8a9a (start_error_mv);
  - phase: the reference is placed so that the clocks of the PFD's two flops (ckr from the
    reference, ckf from the feedback) rise together. The whole run of 9ca04c9 placed the
    reference pin's midpoint on fb's, but the reference's input chain is slower than the
    feedback's by 131 to 245 ps (that run's align decks at 4 of the 15 points, run again with
    measures on ckr and ckf), so each point started 90 to 240 ps of phase from where its
    loop settled and took about 0.3 us to get there. In its 2 us waveforms, 40-period
    windows starting at 0.2 us gave -78 to -19 ppm; windows starting at 0.4 us and later,
    at most 44 ppm and -46.3 dBc, against 0.4 to 37.9 ppm and -45.9 dBc worst for the
    window ending at 2 us.

Evidence for 4 periods, from 2 us runs of working copies of this bench: at ff, N = 8 it
started 2 ps from where the loop settled (-4 ps, ckf before ckr); the window 4 periods after
the first compared edge gave 3.6 ppm, -50.5 dBc, against 4.3 ppm, -50.8 dBc for the window
ending at 2 us, and every window between lay within 3.6 to 4.3 ppm. At ss, N = 12 (a copy
whose reference came from the free run's edges) it started 46 ps from where the loop settled;
17.5 ppm, -70.1 dBc against 23.6 ppm, -70.5 dBc, the windows between ranging from +17.5 to
-23.6 ppm (signed). What moves the ss figure is less the phase start than the ring: at a
fixed vctrl it speeds up for a microsecond and more after its start (the ring alone at ss,
band 1, 0.4887 V: 480.61 MHz from 10 to 60 ns, 480.78 from 60 to 110 ns, 480.96 from 660
to 700 ns), so vctrl settles 0.9 to 1.4 mV below v0 at ss, N = 12 and the loop tracks it
through the whole 2 us. This bench at ss, N = 12 gave 8.5 ppm; windows starting 0 to 3
periods after the first compared edge gave 57.7 to 17.7 ppm. At sf, N = 8 it gave 44.1 ppm
in band 9, as in the whole run of 62f8a9a (the whole run of 9ca04c9, in band 10: 4.6 ppm):
the phase held at -66 ps from 0.19 to 0.64 us and moved to -18 ps by 1.04 us, late in the
window, not at its start.

The whole CI run must fit its 75 minutes (the architecture, Budgets: CI). Steps:

  1. band:  a binary search on band<3:0> with vctrl at the mid preset (0.48 vdd), as the
            sequencer's band search does, on the ring with its loads (bias, vtoi, vco_core,
            obuf, div2 and its dummy); of the two bands around the target, the one whose f(mid)
            lies nearer. Each run is long enough for 10 edges at 0.65 x the target (a slower
            band is run again at twice the length);
  2. curve: that band's frequency at five control voltages across the window, giving the
            locked control voltage v0 and the gain K' = (1/f) df/dv there; all five in one
            ngspice process, each point's length from f(mid);
  3. pump:  up and down current at v0 for every trim code (cp with lf's vr);
  4. filter: the filter's impedance Z(f) from an AC run of lf alone;
  5. trim:  the code whose open-loop crossover |Icp Z(j w) K' fref / w| = 1 lies nearest
            1.25 MHz (DR-1);
  6. align: a 45 ns run of the whole deck with the PFD held off corrects v0 for what the ring
            alone did not see; a 56 ns one at the corrected v0 gives the second feedback edge
            and the delays from ref_in to ckr and from fb to ckf; the reference is placed so
            that ckr rises with ckf at that edge, and the PFD is enabled 5 ns before it;
  7. loop:  the whole deck until 1 ns after the 44th reference edge from the first compared
            one; the last 40 reference periods give freq_error_ppm, spur_dbc and power_mw
            (benches/loopmeas.py), the flops' clocks start_phase_ps and locked_phase_ps.

Ring runs take 50 steps a cycle of 1.3 x the target, the whole deck 50 a cycle of the output
in the acquire bench and 100 in the loop bench, whose phase figures the edge errors of 50 bent
(the design failures, model); trap integration; KLU on every transient (tools, ngspice: KLU breaks only
.noise; the AC run of step 4 keeps the default solver), which gives the same waveform and
saves little time, since device evaluation is 93% of a run.

Prints figures as `name = number` on stdout only; every log goes to $SIGNOFF_DIR. Exits non-zero
when a simulation fails or a measure is missing.
```

## Acquisition from the presets (benches acquire and settle)

Both benches start the loop as the sequencer's ACQUIRE does with manual band and trim: the
band and trim the RTL makes against the fit that the bench measures in its own run (Codes from
the RTL, below), vctrl and the R-C1 node at the mid preset (.ic at 0.48 vdd), and the
reference placed so that
the PFD's reference clock ckr rises a quarter period (6.25 ns) before its feedback clock ckf.
A run of the same deck with the PFD held off gives the feedback edge and the PFD's input
delays; the divider's starting state follows the .ic, so the acquiring run with the same .ic
has the same edges until the PFD is enabled, 3 ns before the first compared ckr edge. Each run
lasts 160 reference periods (4 us) from that edge: 3 us, the architecture's acquisition budget,
did not settle from a start 3 % fast after the PFD detected frequency, and 160 leaves the
latest lock (about 2.9 us) four periods ahead of the measured window (the design failures,
acquisition).

The acquire bench runs outside the whole sign-off run (`make acquire`, signoff/outside.toml): its
three runs, with the d_cosim deck below, took 153 run-minutes in the whole run of 01cd3ed and
put CI past its time limit. The settle bench, at every corner and N, runs outside it too
(`make settle`): its 15 runs took 129.3 run-minutes in the busy whole run of d5f87a4 and 101.6
in make settle's command on 168d41c, run five at a time.

| bench | oscillator and dividers | PFD, pump, filter, bias | corners | run at tt, N = 12 |
|---|---|---|---|---|
| acquire | transistors (the whole deck) | transistors | tt | 24.6 min (whole run of 64625f2) |
| settle | phase integrator f(vctrl) fitted to the ring's transistors; fb from the phase / N, delayed by the measured divider delay | transistors | all | 4.3 min (whole run of 64625f2) |

Figures: freq_error_ppm over the last 40 reference periods (loopmeas), lock_us (the time from
the first compared edge after which ckf - ckr stays within 50 ps of its mean over those 40
periods) and settled_ps (the largest distance from that mean in the window). A run whose
settled_ps exceeds 50 ps, or whose last period lies outside the bound, fails the bench. Each
bench writes a trace, one row a reference period, for tools/plot_acquire.py.

The behavioural oscillator of settle is a current of f(vctrl) x 1 nA into 1 nF: f(vctrl) is the
straight line through the seven points of the RTL's band in the bench's fit (the window's
ends, the three presets and half way between them), carried on with the
end segments' slopes outside it. fb is tanh(150 sin(2 pi (ph - f t_div) / N)), about 60 ps edges,
with t_div the delay from op's rising edge through div2 and div456 to fb, measured on the ring
and dividers in transistors at the corner. The output's edges are the times the phase crosses a
whole number.

The two tables below were made while acquire and settle still picked their own codes (a search
on exact frequencies and the trim nearest the crossover); the benches now take the RTL's.

Results at tt with the first cut's PFD, which has no frequency detection, and 120 periods
(`signoff sim signoff/txclk.toml BENCH --corner tt --at ratio=N`; an acquire run took about 25
minutes):

| figure | acquire N = 12 | settle N = 12 | acquire N = 10 | settle N = 10 | settle N = 8 |
|---|---|---|---|---|---|
| band, trim | 5, 3 | 5, 3 | 7, 2 | 7, 2 | 11, 2 |
| f(mid) of the band (MHz) | 462.87 | 462.87 | 404.51 | 404.51 | 312.34 |
| v0 from the ring alone (V) | 0.6394 | 0.6394 | 0.5598 | 0.5598 | 0.6170 |
| first ckf - ckr (ps) | 6232.9 | 6139.4 | 6231.8 | 6148.5 | 6140.2 |
| lock_us | 1.850 | 1.875 | 1.950 | 1.975 | 1.650 |
| settled_ps | 20.8 | 22.0 | 39.4 | 30.4 | 2.0 |
| vctrl over the window (V) | 0.6373 | 0.6395 | 0.5587 | 0.5597 | 0.6170 |
| freq_error_ppm | 36.804 | 47.076 | 81.048 | 49.356 | 4.775 |

The two benches agree in lock time within 25 ns. At N = 12 and 10 the phase error still moves
about 1 to 2 ps a period over the window (the tail of the filter's zero at 250 kHz), which is
most of the frequency error; the whole deck's vctrl sits 1 to 2 mV under the ring-alone
curve's value, as the loop bench also found.

Results at tt after the analog repairs (the PFD with frequency detection, vtoi), 200 periods:

| figure | settle N = 8 | settle N = 10 | settle N = 12 | acquire N = 10 | acquire N = 12 |
|---|---|---|---|---|---|
| band, trim | 10, 2 | 7, 2 | 4, 2 | 7, 2 | 4, 2 |
| f(mid) of the band (MHz) | 326.08 | 401.50 | 495.16 | 401.50 | 495.16 |
| v0 from the ring alone (V) | 0.5491 | 0.5705 | 0.5310 | 0.5705 | 0.5310 |
| divider delay, op to fb (ps) | 584.1 | 556.2 | 544.1 | (transistors) | (transistors) |
| first ckf - ckr (ps) | 6170.9 | 6163.7 | 6149.9 | 6232.0 | 6231.0 |
| lock_us | 2.725 | 1.875 | 2.500 | 2.050 | 2.325 |
| settled_ps | 0.6 | 0.2 | 1.8 | 0.2 | 0.6 |
| vctrl over the window (V) | 0.5491 | 0.5705 | 0.5310 | 0.5702 | 0.5281 |
| freq_error_ppm | 0.012 | 0.009 | 1.788 | 1.527 | 3.979 |

acquire at N = 8 has not been run on this tree.

The acquire run at N = 12 took 41 minutes; doc/plots/acquire_tt_n12.png is drawn from it by
tools/plot_acquire.py. From the start 3.2 % fast the phase error swings to -3.9 ns, comes back
over 2 us, and moves from -60 ps to -21 ps in about ten periods (steps up to 11 ps a period
between -50 and -27 ps) while vctrl stays within 0.2 mV, then holds: the PFD and pump's charge
against phase is steeper there than outside (the pfd bench's gain figures are the analog
repairs' own). The settle runs at N = 8 show the same approach.

With 120 periods the same tree gave 107.6 ppm (N = 8), 43.1 ppm (N = 10) and 114.3 ppm
(N = 12) in settle, and 134.05 ppm in acquire at N = 12 (not settled: 88.5 ps).

### The RTL in the acquisition (d_cosim, tt, N = 8)

At tt, N = 8 the acquire bench runs a further deck in which the RTL drives the loop: txclk_ctrl,
built by Icarus (`iverilog -g2012`) inside a test wrapper with one input vector and one output
vector (benches/cosim/txclk_cosim.sv), runs in the transient through d_cosim. Its analog
controls (b0 to b3, t0 to t3, r0, r1, pfd_en, dlim, plo, pmid, phi, bias_en, vco_en, fs) reach
the blocks through dac_bridges (50 ps edges); refo, fb and the PFD's ungated dn reach it
through adc_bridges at vdd/2 (1 ps delay); d_cosim's own delay is 1 ps. pclk (50 MHz), presetn
and the APB writes come from one d_source table that the bench writes: band and trim (the
codes the RTL makes against the bench's fit, as in the acquiring run) into BAND and TRIM as the
manual codes, then CTRL with enable, the ratio and both manual bits. The sequencer then runs
as in the product: OFF, BIAS_WAIT for 100 reference cycles with the mid preset and vtoi's fast
settle, then ACQUIRE (pfd_en high, presets off), LOCKED after four exact count windows.

| item | the deck |
|---|---|
| blocks | bias, vtoi, vco_core (extracted), div2 and its dummy, div456, pfd, cp, lf, obuf: the acquiring run's deck without omux, odrv and the pin loads, which pass only the reference to the pins until LOCKED (bypass high) |
| held | sel_pll low (omux's output; the sequencer reads it only while halting and in ERROR) |
| start | operating point with the RTL in reset, vctrl and the R-C1 node at the mid preset (.ic 0.48 vdd), the reference's first edge at 1 ns |
| step | 62.5 ps maximum, 50 steps a cycle of the 320 MHz target, trap, reltol 3e-3, KLU |
| length | stops when lock rises; at most the writes, 112 reference cycles and the 6.2 us budget plus 0.3 us (9.58 us) |

The bench checks the RTL's own results and fails when one is wrong: rstb rises (a missing .vvp
or a refused simulation leaves every output at its start, and ngspice exits 0), the states
seen are OFF, BIAS_WAIT, ACQUIRE and LOCKED with no other, BIAS_WAIT lasts 100 reference
periods within 1.5, pfd_en rises in ACQUIRE with the written band and trim on the pins, and
pslverr, lol, lor and band_err stay low. It prints lock_rise_us, lock's rise less pfd_en's,
against the cold-lock budget's acquire and lock-detect share (3 + 3.2 us, architecture,
Budgets; project row cosim_lock_rise). A lock that never rises prints the run's length after
pfd_en, a lower bound over 6.2 us, with cosim_locked = 0; a run that ends without lock inside
the budget fails the bench.

The whole bench at tt, N = 8 (`signoff sim signoff/txclk.toml acquire --corner tt --at
ratio=8` on commit c471f8c, 78.6 minutes, the machine at a load of 4 to 13):

| figure | value |
|---|---|
| band, trim (the RTL's against the fit, written as the manual codes) | 8, 3 |
| states seen | OFF, BIAS_WAIT, ACQUIRE, LOCKED |
| BIAS_WAIT (reference periods) | 100.00 |
| pfd_en rose (us from the start) | 2.9270 |
| lock_rise_us | 4.3750 (limit 6.2) |
| run length (us, stopped at lock's rise) | 7.3020 |
| the d_cosim run's wall time | 49.0 min (the acquiring run before it 25.8 min) |
| freq_error_ppm of the acquiring run | 19.847, as in the whole run of da35b31 (the same acquire_wave.txt byte for byte) |

vctrl left the mid preset (0.576 V) with pfd_en, fell to 0.450 V within 0.25 us and settled at
0.508 V by 4.4 us; fb gave 32 edges in each of the five 32-period spans from pfd_en's rise, and
lock rose 175 reference periods after pfd_en (which of the sequencer's windows were exact was
not read out). The same deck run on its own, on the header and cells of the whole run of da35b31,
gave the same cosim_wave.txt byte for byte in 52.5 minutes. At the stop ngspice prints "doAnalyses: Too many
iterations without convergence" after "condition met: stop when v(lock) > 0.6"; the
waveform is whole up to lock's rise and the run exits 0 (design failures, acquisition).


## Codes from the RTL (benches model, loop, acquire and settle)

No bench picks band or trim of its own. tb/lock_run.py runs the RTL in Icarus against a fit
from a cold start, the reference's first rising edge fixed at 25 ns, and reads every decision
from the sequencer's own signals: each search trial (band, 48-cycle count, kept or not), each
trim count (band, preset, count), the near end's reserve, any band step, each judged pair
(c_lo, c_hi, both reserves, the rule's code) and the final band and trim. For each decision it
prints the margin in counts taken from the fit: the expected, fractional count against the
boundary, positive where the fit gives the RTL's decision. A search trial's boundary is an
expected 49 (kept for certain from there up); for the reserves and the trim, whose rules are
linear in the counts, the margin is the largest change of every count that keeps the
decision. A margin under one count is printed as a `# within one count:` line, since a window's
count reads within one of its expected value and its phase then decides.

| bench | fit | RTL run |
|---|---|---|
| model | the model bench's blocks for N = 8, 10, 12 | cold start, lock, a loss of reference and relock, per N |
| loop | the same measurements for its own N, the divider's delay at that N and at 8 (the RTL's ratio from reset, at which its plant runs until the bench writes N) | stopped once the codes are final (17.3 us), the plant's PFD held |
| acquire | as loop (fit.json in its run folder) | as loop; v0, K' and the crossover from that fit at the RTL's codes |
| settle | as loop without the PFD's curve (a fit of scope codes: the transistor PFD closes this loop) | as loop; the behavioural ring's f(vctrl) is the fit's curve of the RTL's band |

Each bench checks the Python trim rule against the RTL on the RTL's own counts (near reserve,
reserves, trim of every pair) and fails on a difference; no bench compares the rule with its
fit. A missing script, a failed or timed-out RTL run or a missing lock_us or relock_us fails the
bench.

Runs at tt (`signoff sim signoff/txclk.toml BENCH --corner tt`, with `--at ratio=N` where given):
model, loop and settle on commit d08fd37, acquire on commit b2f50cc (the same benches and
script). The three runs at N = 12 measured the same ring, so their counts agree.

| figure | model N = 8 | model N = 10 | model N = 12 | loop N = 8 | acquire N = 12 | settle N = 12 |
|---|---|---|---|---|---|---|
| trial bands (kept) | 8 (y), 12, 10 (y), 11 | 8, 4 (y), 6 (y), 7 | 8, 4 (y), 6, 5 | as model N = 8 | as model N = 12 | as model N = 12 |
| trial counts | 55, 45, 49, 47 | 44, 60, 51, 48 | 36, 49, 43, 46 | 55, 45, 49, 47 | 36, 49, 43, 46 | 36, 49, 43, 46 |
| closest trial margin (counts) | -0.113 (band 10) | 0.844 (band 7) | 0.507 (band 4) | -0.113 (band 10) | 0.507 (band 4) | 0.507 (band 4) |
| c_lo, c_hi | 142, 179 | 150, 188 | 144, 181 | 142, 179 | 144, 181 | 144, 181 |
| near reserve margin | 7.140 | 3.826 | 6.105 | 7.140 | 6.105 | 6.105 |
| lo, hi reserve margins | 11.899, 12.790 | 6.100, 19.989 | 10.087, 14.112 | 11.899, 12.790 | 10.087, 14.112 | 10.087, 14.112 |
| trim margin | 1.401 | 1.388 | 1.143 | 1.401 | 1.143 | 1.143 |
| band, trim | 10, 1 | 6, 0 | 4, 1 | 10, 1 | 4, 1 | 4, 1 |
| band steps | none | none | none | none | none | none |

Every run names one decision within one count, a search trial; no reserve or trim decision came
within one count. The model bench gave the same band, trim, bw_mhz, peaking_db, lock_us (20.825)
and relock_us (3.901) as before the change (on commit 4319ea2), in 217 s against 226 s.

| bench at tt | band, trim before (4319ea2) | band, trim now | figure before | figure now | wall time before | wall time now |
|---|---|---|---|---|---|---|
| loop N = 8 | 9, 0 (the trim rule on the fit) | 10, 1 | freq_error_ppm 41.904, loop_gain_err_pct 2.50, step_error_pct 4.26 | freq_error_ppm 31.064, loop_gain_err_pct 0.03, step_error_pct 4.66 | 1104 s | 1051 s |
| acquire N = 12 | 4, 2 (the design notes' last table) | 4, 1 | not run | freq_error_ppm 4.841, lock_us 2.325, settled_ps 0.8 | 24.6 min (whole run of 64625f2) | 2070 s (130 s measuring the fit, 4 s the RTL, 1910 s the transient) |
| settle N = 12 | 4, 2 | 4, 1 | freq_error_ppm 22.682 | freq_error_ppm 22.016, lock_us 2.450, settled_ps 13.0 | 318 s | 420 s |

At tt, N = 8 the fit's band 10 trial expects 48.887 counts: the rule's whole count reads 48 and drops the bit, the RTL's window read 49 and kept it.

The machine ran two or three other benches beside each of these, so the wall times are
indicative; acquire was run once, at N = 12 only.
