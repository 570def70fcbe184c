# Model: the z-domain loop fitted at each corner

The model is the loop of the architecture's Model section in Python (numpy, scipy): the pump's
charge into the exact response of R, C1 and C2, the ring as a phase integrator with its
measured f(band, vctrl), the PFD and pump's measured charge curve and reset pulse, the bias's
and the presets' measured settling, and the divider's delay.
The model bench measures the blocks at the corner and writes them to `fit.json`; everything
the model computes comes from that file.

## Files

| file | holds |
|---|---|
| `model/fit.py` | `Fit`: the fit file, f(band, vctrl) (PCHIP through the measured points, straight beyond them), Kv, Icp per trim code, the lock voltage; `Detector`: the charge curve q(dt), its zero-charge point, slope there and chord |
| `model/loop.py` | `Loop`: the loop edge by edge for the RTL's bench (fb, up, dn from the codes) |
| `model/analysis.py` | `Linear`: the loop sampled once a reference period: open and closed loop (also as a python-control system), crossover, phase margin, -3 dB bandwidth, peaking, the step, noise transfers (ref, vco, pump, R); the filter fit |
| `model/trim_rule.py` | the band search and the gain trim rule as the sequencer makes them, and the search for the rule's constants |
| `benches/model.py` | benches `model` and `loop` |
| `benches/stepmeas.py` | the benches' measurements: divider delay, settling delay and time constants, step left, agreement, fitted loop gain |
| `tools/plot_step.py` | the step plot from the loop bench's `step.txt` (doc/plots/step_tt_n12.png: the run at tt, N = 12, reltol 1e-3 of the loop design notes) |
| `tests/cases/fits/{tt,ss,ff}.json` | the logic bench's and the unit tests' input: the model bench's fits with every band measured across the window at seven points (`make fits` on f992e43; generator named inside, with the hashes of the analog sources); the logic bench reads every band at the presets, which the model bench's own shorter fits do not hold |

## Equations

Between two edges the pump's current i is constant, and the state x = [vctrl, vz, theta]
moves exactly (solved in the eigenbasis of the filter's 2 x 2 matrix, with the ring's phase
as its integral):

    C2 dvctrl/dt = i - (vctrl - vz)/R - Gv (vctrl - vp)
    C1 dvz/dt    = (vctrl - vz)/R - Gz (vz - vp)
    dtheta/dt    = m (f(va) + Kv(va) (vctrl - va))

theta is the ring's phase in cycles; f is linearised at the interval's start va (intervals are
at most 12.5 ns, 5 ns while a preset or the bias settles); m is the bias's settling (0 off, 1
settled: no current for the fit's delay after bias_en rises, then a first-order lag with the
fit's time constant, fs high or low); Gv = C2/tau and Gz = C1/tau only with a preset on
(tau from the fit, the lf preset gates). fb rises when theta passes a multiple of N and falls
half way, after the divider's delay. The PFD is three-state: ref sets up, fb sets dn, both
reset one reset pulse after the later; pfd_en low holds both reset. During the pulses the pump
gives its plain up and down currents; at the reset vctrl steps by (q(dt) - own) / C2, where
own is the charge the plain currents gave the pair and q(dt) the detector's curve at the
pair's phase error dt = t_dn - t_up, so every pair carries the measured charge (a lost
reference, with no reset, gets the plain current).

The sampled loop for bandwidth and peaking (`Linear`) keeps vctrl, vz and the ring's excess
phase; each reference edge puts a charge Kd (t_fb - t_ref) on vctrl, d after the phase was
sampled (divider delay plus half the reset pulse), with Kd the curve's slope dq/dt at its
zero-charge point, where the locked loop sits:

    x[k+1] = Phi x[k] + Gamma q[k],  Phi = exp(F T),  Gamma = exp(F (T - d)) [1/C2, 0, 0]
    L(z) = Kd / f0 . c (zI - Phi)^-1 Gamma,   H(z) = L / (1 + L)

The same slope sets the noise transfers. The time-domain `Loop` (the phase step, the RTL's
bench) takes the whole curve, so the 250 ps step keeps its own large-signal charge.

## The detector's curve

The model bench measures the net charge per reference edge of the PFD and pump (trim 4, into
vctrl held at the mid preset's level) against the phase error dt, fb late by dt (up wins),
each point a 6 ns transient. It first finds the zero-charge point dt0 by the secant from 0 and
-25 ps (two secant runs and the secant's next estimate, held within +-100 ps), then measures
the charge at dt0 and dt0 +- 5, 10, 25, 100 and 250 ps, and the reset pulse at dt0: 15
transients, 69 s at tt. The fit carries the 11 points (`pfd_dt`, `pfd_q`), `pfd_zero_s` and
`pfd_trim`. `Detector` interpolates them monotonically (PCHIP) and takes the zero of that
curve; beyond the outermost points the charge is the end point's plus the plain pump current
(up or down, of the code in use) times the further phase error. At another trim code the
curve scales by that code's Icp against the measured code's. A fit whose curve lacks a point,
has a point off its place, does not rise monotonically or does not cross zero within 5 ps of
its zero point does not load.

`signoff sim signoff/txclk.toml model --corner C` on 8954e86 (Icp the mean of up and down at
trim 4; the chord is through dt0 +- 250 ps):

| corner | zero-charge point (ps) | slope at it (Icp) | chord (Icp) | slope / chord | reset pulse (ps) |
|---|---|---|---|---|---|
| tt | -15.2 | 1.369 | 1.081 | 1.266 | 232 |
| ss | -24.6 | 1.326 | 1.105 | 1.200 | 326 |
| ff | -9.0 | 1.443 | 1.064 | 1.357 | 161 |

## Settling times

The Loop's bias settling and preset time constant come from short decks in the same run:

| field | deck | reading |
|---|---|---|
| bias_delay_s, bias_tau_fs_s | bias, vtoi (vctrl at mid) and the ring's six I2 sinks and six I1 sources with drains held (the vtoi bench's loads), fs high, bias_en rising at 20 ns, 2 us | I2 of one sink from zero (the model's level with the bias off): the lag through its 50% time and its 99% settling time (`stepmeas.lag_fit`); no delay where those give a negative one |
| bias_tau_s | the same with fs low, 30 us | the 99% time less that delay, over ln 100 |
| preset_tau_s | lf with the idle pump, vtoi and the stopped ring on vctrl, vctrl and vz from the lo preset's level, the hi gates on at 10 ns, 0.4 us | the later node's 99% time over ln 100 (the model moves both nodes as exp(-t / tau)) |

On 8954e86 (`signoff sim signoff/txclk.toml model --corner C`):

| corner | bias_delay_s | bias_tau_fs_s (ns) | bias_tau_s (us) | preset_tau_s (ns) |
|---|---|---|---|---|
| tt | 0 | 60.8 | 2.43 | 26.5 |
| ss | 0 | 84.4 | 3.12 | 38.3 |
| ff | 0 | 32.2 | 1.88 | 17.8 |

With fs low the replica filter's Rf Cf sets I2's tail, so that lag fits the 99% time, not the
start (design failures, model). The operating point with bias_en low leaves I2 at about 0.9
of its final value, which the bench does not take as the start.

The -3 dB bandwidth is the first fall of |H| through 1/sqrt(2) on the unit circle; peaking
is the largest |H| in dB; crossover and phase margin are read from L.

## The model and loop benches

As `model`, the script measures the blocks through the sign-off header and netlist and writes
fit.json. The ring (bias, vtoi, vco_core, obuf, div2 and its dummy) is measured at the mid preset
in bands 0 and 15 first, whose frequencies give the others' first guesses (f(0) / (1 + k b)),
then in each band the search reads as a trial at N = 8, 10 or 12, when it first reads it; a
band no search reads is not measured, and the fit holds it with no points (reading it is an
error). Whole curves, at the window's ends (0.35 and 0.80 V), the three presets and half way
between neighbouring presets (seven points; the mid point measured again with the others, at
the curve's own step), are measured only for the bands the sequencer can reach at N = 8, 10 and 12 from those mid
frequencies: the band the search ends in, a band whose 48-cycle count lies between 48 and 49
(the RTL's counting window has a free phase, so it reads 48 or 49), and the band one reserve
step away where a reached band comes within 3% of lacking the reserve at a window end. A band
measured at mid only can be read within 5 mV of that point (the mid preset lies 2.5 mV
from it at ff); anywhere else the fit raises an
error, and a band chosen by the RTL that lacks its whole curve stops the bench. Each band runs
in an ngspice process of its own, with the bank's open plates started at their running level
(from the operating point's level they creep for microseconds; design failures, vco_core and
vtoi). Each ring point starts at 0.5 ns and takes f = 6 / (t10 - t4) of op's rising edges, with a time step of 50 a
cycle at 1.05 times its guess and a length of 10 edges at 0.95 times it; a point outside those
runs again from a corrected guess.

The script then measures the pump's up and down current per trim code; R, C1 and C2 fitted to an
AC run at vctrl with the pump and vtoi attached; the preset voltages; the PFD and pump's charge
curve about its zero-charge point and the reset pulse (The detector's curve, with the PFD held
reset for its first nanosecond); the bias's and the presets' settling (Settling times); and
the divider's delay. For N = 8, 10 and 12 the RTL then runs against the model
(tb/lock_run.py), which gives band, trim, lock_us and relock_us, and the fitted loop with that
band and trim gives bw_mhz, peaking_db, fc_mhz and pm_deg.

As `loop`, it makes the same measurements for its own N alone (the bands the search at that N
reads at mid, whole curves for the bands it can end in and their reserve steps, the divider's
delay at that N and at 8, the RTL's ratio from reset, at which its plant runs until the bench
writes N), takes band and trim from the RTL run against that fit (tb/lock_run.py,
stopped once the codes are final; the plant's PFD stays held in that run, since the codes are
final when ACQUIRE starts), and
runs the whole
deck (reltol 1e-3, 100 steps a ring cycle: at 50 the ring's edge errors bent rows locked and
loop_gain, design failures, model) started in lock: 4 periods closed, 10 measured (freq_error_ppm, spur_dbc,
power_mw), a 250 ps step of the reference's phase and 30 more periods (step_left_pct,
step_error_pct against the model, and loop_gain_err_pct: the gain that fits the time-domain
model's step to the transistors', since the sampled loop at the slope at zero charge reads a
250 ps step at about 0.8 of its large-signal gain).

Reading the mid frequencies band by band changes no figure: on this tree `signoff sim
signoff/txclk.toml model --corner tt -j 1` printed every figure of the whole run of 5b52f44
(nine bands at mid instead of fourteen, 3.6 minutes beside six other runs), and `signoff sim
signoff/txclk.toml loop --corner tt --at ratio=8 -j 1` printed its band, trim, v0 and every
row's figure (107.015 ppm, -7.73%, 8.78%, loop gain 1.0366), with whole curves for bands 9 and
10 instead of 8 to 10 and its setup 2.3 minutes instead of 3.2.

## Interface for the RTL's bench

```python
from model import Fit, Loop
loop = Loop(Fit.load("tests/cases/fits/tt.json"), ratio=12)   # ring stopped, vctrl at mid
events = loop.advance(t_end, ref_edges, codes)   # [(time, 'fb' | 'up' | 'dn', level)]
loop.vctrl, loop.freq(), loop.state()
```

| code | values | effect |
|---|---|---|
| band | 0..15 | the ring's curve |
| trim | 0..15 | Icp up and down as measured for that code |
| ratio | 8, 10, 12 | the divider |
| preset | 'lo', 'mid', 'hi', None | drives vctrl and vz to the preset (the fit's preset_tau_s) |
| pfd_en | bool | low holds the PFD reset: no pump current |
| dlim | bool | high (LOCKED and HOLDOVER): the pump's dn ends the fit's dn_cut_s after dn's set; dn stays set until the reset |
| vco_en | bool | low stops the ring and fb |
| bias_en | bool | low: no I2, ring stopped; on rising, I2 starts after the fit's delay and settles with its time constant (shorter with fs) |
| fs | bool | the vtoi fast settle |

Codes take effect at the call's start time; `ref_edges` are the reference's rising edges in
(t_now, t_end]. With the reference lost, dn rises at an fb edge and stays high until pfd_en
drops.

`model.trim_rule.calibrate(fit, ratio)` gives (band, trim, (c_lo, c_hi)) as the sequencer
reaches them; `trim_rule.trim_code(c_lo, c_hi)` is the trim from the two counts.

## The gain trim rule

Counts c_lo and c_hi of fb over 160 reference cycles at the lo and hi presets;
s = c_hi - c_lo, x = (160 - c_lo)/s, s_eff = s (1 + A (0.5 - x)); trim is the code in 0..15
that makes (4 + trim) s_eff nearest G. Since Icp R is a resistor ratio times vdd and the
preset span is a fraction of vdd, (4 + trim) s_eff is proportional to the loop gain at every
corner, and G sets the crossover.

The constants are A = 5/8 and G = 283, found by `trim_rule.find_constants` on the fits remade
by `make fits` (branch trim at 5f96594: Ru of eight filter segments, trim<3:0>), with the
loop's gain taken from the detector's slope at its zero-charge point. G = 283 gives the least
worst crossover error (6.3%) over tt, ss and ff at N = 8, 10 and 12; the rule's codes on
those fits are 2 to 3 at tt, 6 to 9 at ss and 1 to 2 at ff. The unit was chosen with
`trim_rule.unit_search` on the model bench's tt fit with the earlier 40 kohm Ru: 4/7 of that
unit put ff at code 1 and tt at 2, 1/2 of it ff at 2 and tt at 2 to 3, so Ru became eight
segments. A G of 290 to 298 would keep ff N = 8 at code 2 at a worst error of 10.6%; the
finder's choice was kept. Row trim_headroom (model bench) holds the RTL's code at least one
code from either end at every corner and N.

On the fits remade with seven-point curves (`make fits` on f992e43) the finder again gives
A = 5/8 and G = 283, worst crossover error 6.3% (`python3 -m model.trim_rule` on the three
fits), so the RTL's constants stand; the model bench of those fits gives trim_headroom 3 to 4
codes at tt, 6 to 7 at ss and 1 to 2 at ff.

## Results

Model bench, `signoff sim signoff/txclk.toml model --corner C` on 8954e86 (band and trim as the
RTL chose them under tb/lock_run.py; lock_us and relock_us from the same runs). The last two
columns are the same loop with the detector's chord through +-250 ps about its zero point in
place of its slope there (`Linear` with gain chord / slope), as the model read it before
(design failures, model).

| corner | N | band | trim | fc (MHz) | margin (deg) | bw (MHz) | peaking (dB) | lock (us) | relock (us) | bw, chord (MHz) | peaking, chord (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 10 | 1 | 1.4995 | 64.94 | 2.3117 | 1.103 | 20.825 | 3.901 | 1.7960 | 1.293 |
| tt | 10 | 6 | 0 | 1.3853 | 65.32 | 2.1072 | 1.168 | 22.575 | 4.776 | 1.6436 | 1.370 |
| tt | 12 | 4 | 1 | 1.5263 | 64.83 | 2.3604 | 1.090 | 21.700 | 3.876 | 1.8324 | 1.276 |
| ss | 8 | 5 | 1 | 1.4597 | 63.91 | 2.3012 | 0.964 | 20.825 | 3.901 | 1.8913 | 1.085 |
| ss | 10 | 3 | 2 | 1.3561 | 64.54 | 2.1101 | 1.015 | 21.700 | 3.876 | 1.7349 | 1.145 |
| ss | 12 | 1 | 2 | 1.3812 | 64.39 | 2.1561 | 1.002 | 21.700 | 3.876 | 1.7724 | 1.130 |
| ff | 8 | 15 | 0 | 1.6970 | 64.89 | 2.6108 | 1.191 | 21.700 | 4.776 | 1.8902 | 1.462 |
| ff | 10 | 11 | 0 | 1.5234 | 65.21 | 2.3029 | 1.287 | 20.825 | 3.876 | 1.6832 | 1.581 |
| ff | 12 | 7 | 0 | 1.6953 | 64.90 | 2.6076 | 1.192 | 22.575 | 4.776 | 1.8881 | 1.463 |

The slope at the zero-charge point raises the bandwidth by 22 to 38% over the chord's and
lowers the peaking by 0.12 to 0.29 dB; every value lies inside the specification's bandwidth
and peaking rows, the highest bandwidth 2.61 MHz at ff against 3. The trim rule's constant G
was chosen when the model read the chord, so the loop now runs above the architecture's
2.05 MHz aim; G is not changed here.

The sf and fs corners were not run. The model's own rule and the RTL's search differ where a
band's 48-cycle count lies within one count of 48 (in these runs tt N = 8, RTL 10/1 against
the rule's 9/0, and ss N = 10, trim 2 against 3; in earlier runs tt N = 10, ff N = 10 and 12):
the RTL counts whole fb edges in a window whose phase is free, so 48.8 reads 48 or 49, while
the rule takes the floor; the bench takes the RTL's choice for bandwidth and peaking.

A fit of scope codes (the settle bench's) lacks the PFD's curve and reset pulse: it serves the
RTL's band search and gain trim with the plant's PFD held, and the fit refuses the detector's
gain, charge and any loop that could close on it. A fit holds the divider's delay only for the
ratios its bench measured, and reading another is an error (it was read as zero before).

Planted fault iu_from_cgm (DR-2) now fails the project's row pump_gain of the cp bench (Icp R
against (4 + trim) vr / 2; `signoff sim signoff/txclk.toml cp --corner C` with the patch
applied to a copy: 34.6% at ss, -28.6% at ff, -30.9% at sf, 35.8% at fs, -7.5% at tt; the
clean tree 3.5 to 6.1% over the corners), 13 s a corner where the model bench took about
4.7 minutes. The earlier runs on row bandwidth follow.

Planted fault iu_from_cgm (DR-2), the patch applied to a copy of the tree,
`signoff sim signoff/txclk.toml model --corner ff -j 1`: with the earlier bench (every band
in full) bw_mhz 1.399, 1.164, 1.182 and peaking_db 1.80, 2.07, 2.04 for N = 8, 10, 12; with
the shorter bench of d0cf075 (bands 15, 11 and 8, trim 0) bw_mhz 1.3610, 1.2244, 1.1402 and
peaking_db 1.839, 1.989, 2.100, in 3 minutes 53 seconds. The pump's Icp at trim 4 falls from
24.9 to 17.2 uA while the trim, which sees only K', keeps code 0: row bandwidth fails at ff for
every N, and row peaking for N = 12. At ss the same patch raises Icp by 1.28 (18.2 to 23.2 uA
at trim 4, an operating point of the pump alone), and in the whole run of da30954 the rows
stayed inside their limits there (bw_mhz 2.50, 2.30, 2.38). Signoff runs the fault on row
bandwidth at all five corners, one after another on one core: the shorter bench took 3 minutes
54 seconds at tt and 3 minutes 53 seconds at ff; ss, sf and fs were not run with it, and at
about 4 minutes a corner the five take about 20 minutes. In the whole run of 5b52f44 the fault ran 20.5 minutes (06:16 to
06:37) and failed bandwidth at 7 of its 15 values (1.1405 MHz worst, at sf; 2.5239 highest).

## Bench time and the fit's accuracy

The model bench measures 36 ring points at tt (16 at mid, four more for each of bands 4, 6, 7,
9 and 10) where the whole run of da30954 measured 112. Runs compared: the model bench of the
whole run of da30954 at tt (8 cores shared), and `signoff sim signoff/txclk.toml model
--corner tt -j 1` on d0cf075 (8 cores shared with other runs, load about 6).

| figure | da30954 | d0cf075 |
|---|---|---|
| model bench at tt | 10.4 min | 3 min 54 s |
| ring points | 112 | 36 |
| f at the 36 shared points (band, vctrl) | | -0.121 to +0.049% of da30954's, mean -0.083% |
| R, C1, C2, presets, PFD gain and reset, divider delay | | equal (the same decks) |

The ring reads about 0.1% slower because its step is now 50 a cycle at 1.05 times the guess
instead of 1.3 times (bands 0 and 15, run at 1.5 times, read 0.04 and 0.05% faster). The
grid's missing 0.30 and 0.85 V change nothing between the presets: the fits of da30954 at all
five corners without those points give the same band, trim, bandwidth and peaking for every N.

| figure (N = 8, 10, 12) | da30954 | d0cf075 |
|---|---|---|
| band (RTL) | 10, 6, 4 | 10, 7, 4 |
| trim (RTL) | 1, 0, 1 | 1, 1, 1 |
| bw_mhz | 1.8413, 1.6845, 1.8779 | 1.8286, 1.7079, 1.8618 |
| peaking_db | 1.272, 1.348, 1.256 | 1.278, 1.336, 1.263 |
| lock_us | 20.825, 20.825, 20.825 | 20.825, 21.700, 20.825 |
| relock_us | 3.901, 3.901, 3.901 | 3.901, 3.876, 3.901 |

With the bank's open plates started at their running level (00e489f, `signoff sim
signoff/txclk.toml model --corner tt -j 1`, against d0cf075 above) the ring reads 0.00 to
0.10% faster at tt (band 15, every capacitor on, to band 1) with its slope across the window
unchanged to 0.01%; band, trim and bw_mhz at N = 8, 10, 12: 10, 6, 4; 1, 0, 1; 1.8297, 1.6738,
1.8669 (the RTL's search took band 6 at N = 10 this time). The same bench at all five corners
on 00e489f met bandwidth (1.5844 MHz worst, ff), peaking (1.649 dB, ff), lock_time and
relock_time.

At N = 10 band 7 counts 48.19 in the search's window, which reads 48 or 49 with the window's
phase: the RTL kept band 6 in da30954 and band 7 here, and both runs measured the band chosen in
full. With the same band and trim (N = 8 and 12) the bandwidth falls by 0.7 and 0.9%: the
slower ring moves the lock voltage up by 1.5 mV, where K' is 0.7 to 0.8% lower. lock_us moves
in steps of 0.875 us (35 reference cycles).

### Seven points a whole curve

Whole curves now hold seven points: the window's ends, the presets and half way between
neighbouring presets, with the mid point measured again at the curve's own step (design
failures, model: row loop_gain at ss). With five, K' at the lock voltage of ss, N = 12 read
4.3% high, and the transistors' loop gain fitted -10.38% against it. `signoff sim
signoff/txclk.toml model --corner tt -j 1` on 276654c took 4 minutes 59 seconds and measured
39 ring points where the whole run of 8ff70e4 measured 27; at ff it took 4 minutes 45
seconds (8 cores shared with other runs). Band and trim are unchanged at both corners:

| figure (N = 8, 10, 12) | tt, 8ff70e4 | tt, 276654c | ff, 8ff70e4 | ff, 276654c |
|---|---|---|---|---|
| band; trim (RTL) | 8, 5, 3; 3, 3, 4 | the same | 15, 10, 7; 1, 2, 2 | the same |
| bw_mhz | 1.9774, 1.9260, 1.9295 | 1.9445, 1.8976, 1.9290 | 1.7451, 1.9174, 1.9624 | 1.7306, 1.9092, 1.9515 |
| peaking_db | 1.219, 1.239, 1.238 | 1.232, 1.251, 1.238 | 1.547, 1.452, 1.430 | 1.556, 1.457, 1.436 |
| lock_us | 22.575, 22.575, 20.825 | the same | 22.575, 20.825, 22.575 | the same |
| missing_pulse_pct | 1.904, 1.856, 1.880 | 1.868, 1.828, 1.868 | 1.720, 1.892, 1.940 | 1.704, 1.884, 1.928 |
| holdover_pct | 0.0658, 0.0642, 0.0644 | 0.0648, 0.0633, 0.0643 | 0.0467, 0.0513, 0.0524 | 0.0463, 0.0511, 0.0522 |
