# Model: the z-domain loop fitted at each corner

The model is the loop of the architecture's Model section in Python (numpy, scipy): the pump's
charge into the exact response of R, C1 and C2, the ring as a phase integrator with its
measured f(band, vctrl), the PFD's measured gain and reset pulse, and the divider's delay.
The model bench measures the blocks at the corner and writes them to `fit.json`; everything
the model computes comes from that file.

## Files

| file | holds |
|---|---|
| `model/fit.py` | `Fit`: the fit file, f(band, vctrl) (PCHIP through the measured points, straight beyond them), Kv, Icp per trim code, the lock voltage |
| `model/loop.py` | `Loop`: the loop edge by edge for the RTL's bench (fb, up, dn from the codes) |
| `model/analysis.py` | `Linear`: the loop sampled once a reference period: open and closed loop (also as a python-control system), crossover, phase margin, -3 dB bandwidth, peaking, the step, noise transfers (ref, vco, pump, R); the filter fit |
| `model/trim_rule.py` | the band search and the gain trim rule as the sequencer makes them, and the search for the rule's constants |
| `benches/model.py` | benches `model` and `loop` |
| `benches/stepmeas.py` | the benches' measurements: divider delay, detector gain, step left, agreement, fitted loop gain |
| `tools/plot_step.py` | the step plot from the loop bench's `step.txt` (doc/plots/step_tt_n12.png: the run at tt, N = 12, reltol 1e-3 of the loop design notes) |
| `tests/cases/fits/{tt,ss,ff}.json` | fits written by the model bench of da30954, which measured every band across the window (generator named inside); the logic bench reads every band at the presets, which the shorter bench's fits do not hold |

## Equations

Between two edges the pump's current i is constant, and the state x = [vctrl, vz, theta]
moves exactly (solved in the eigenbasis of the filter's 2 x 2 matrix, with the ring's phase
as its integral):

    C2 dvctrl/dt = i - (vctrl - vz)/R - Gv (vctrl - vp)
    C1 dvz/dt    = (vctrl - vz)/R - Gz (vz - vp)
    dtheta/dt    = m (f(va) + Kv(va) (vctrl - va))

theta is the ring's phase in cycles; f is linearised at the interval's start va (intervals are
at most 12.5 ns, 5 ns while a preset or the bias settles); m is the bias's settling (0 off, 1
settled, time constant from the fit); Gv = C2/tau and Gz = C1/tau only with a preset on
(tau = 25 ns, the lf preset gates). fb rises when theta passes a multiple of N and falls half
way, after the divider's delay. The PFD is three-state: ref sets up, fb sets dn, both reset
one reset pulse after the later; pfd_en low holds both reset. A single side's current is
g Icp, with g the measured detector gain.

The sampled loop for bandwidth and peaking (`Linear`) keeps vctrl, vz and the ring's excess
phase; each reference edge puts a charge g Icp (t_fb - t_ref) on vctrl, d after the phase was
sampled (divider delay plus half the reset pulse):

    x[k+1] = Phi x[k] + Gamma q[k],  Phi = exp(F T),  Gamma = exp(F (T - d)) [1/C2, 0, 0]
    L(z) = g Icp / f0 . c (zI - Phi)^-1 Gamma,   H(z) = L / (1 + L)

The -3 dB bandwidth is the first fall of |H| through 1/sqrt(2) on the unit circle; peaking
is the largest |H| in dB; crossover and phase margin are read from L.

## The model and loop benches

As `model`, the script measures the blocks through the sign-off header and netlist and writes
fit.json. The ring (bias, vtoi, vco_core, obuf, div2 and its dummy) is measured at the mid preset
in bands 0 and 15 first, whose frequencies give the others' first guesses (f(0) / (1 + k b)),
then in each band the search reads as a trial at N = 8, 10 or 12, when it first reads it; a
band no search reads is not measured, and the fit holds it with no points (reading it is an
error). Whole curves, at the window's ends (0.35 and 0.80 V) and the three presets,
are measured only for the bands the sequencer can reach at N = 8, 10 and 12 from those mid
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
against phase error (gain, offset and reset pulse, with the PFD held reset for its first
nanosecond); and the divider's delay. For N = 8, 10 and 12 the RTL then runs against the model
(tb/lock_run.py), which gives band, trim, lock_us and relock_us, and the fitted loop with that
band and trim gives bw_mhz, peaking_db, fc_mhz and pm_deg.

As `loop`, it makes the same measurements for its own N alone (the bands the search at that N
reads at mid, whole curves for the bands it can end in and their reserve steps), takes band and
trim from the RTL run against that fit (tb/lock_run.py, stopped once the codes are final), and
runs the whole
deck (reltol 1e-3, 100 steps a ring cycle: at 50 the ring's edge errors bent rows locked and
loop_gain, design failures, model) started in lock: 4 periods closed, 10 measured (freq_error_ppm, spur_dbc,
power_mw), a 250 ps step of the reference's phase and 30 more periods (step_left_pct,
step_error_pct against the model, loop_gain_err_pct).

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
| trim | 0..7 | Icp up and down as measured for that code |
| ratio | 8, 10, 12 | the divider |
| preset | 'lo', 'mid', 'hi', None | drives vctrl and vz to the preset (tau 25 ns) |
| pfd_en | bool | low holds the PFD reset: no pump current |
| vco_en | bool | low stops the ring and fb |
| bias_en | bool | low: no I2, ring stopped; on rising, I2 settles with the fit's time constant (shorter with fs) |
| fs | bool | the vtoi fast settle |

Codes take effect at the call's start time; `ref_edges` are the reference's rising edges in
(t_now, t_end]. With the reference lost, dn rises at an fb edge and stays high until pfd_en
drops.

`model.trim_rule.calibrate(fit, ratio)` gives (band, trim, (c_lo, c_hi)) as the sequencer
reaches them; `trim_rule.trim_code(c_lo, c_hi)` is the trim from the two counts.

## The gain trim rule

Counts c_lo and c_hi of fb over 160 reference cycles at the lo and hi presets;
s = c_hi - c_lo, x = (160 - c_lo)/s, s_eff = s (1 + A (0.5 - x)); trim is the code in 0..7
that makes (4 + trim) s_eff nearest G. Since Icp R is a resistor ratio times vdd and the
preset span is a fraction of vdd, (4 + trim) s_eff is proportional to the loop gain at every
corner, and G sets the crossover.

The constants are A = 1/2 and G = 181. A is the slope of K'(target) / K'(mean between the
presets) against the target's place, fitted over every band of the tt and ss fits (0.51 at
tt, 0.43 at ss, 0.31 at ff alone: 8/16 taken). With A = 1/2, every G from 175 to 186 gives
the same band and trim in all nine cases (tt, ss, ff; N = 8, 10, 12); 181 is their middle
(`python3 -m model.trim_rule tests/cases/fits/*.json` searches them). The rule puts tt at
codes 0 and 1, ss at 1 and 2, ff at 0: at ff the trim has no code below the one it uses.

## Results

Model bench, `signoff sim signoff/txclk.toml model --corner C -j 1` (band and trim as the RTL
chose them under tb/lock_run.py; lock_us and relock_us from the same runs).

| corner | N | band | trim | fc (MHz) | margin (deg) | bw (MHz) | peaking (dB) | lock (us) | relock (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 10 | 1 | 1.284 | 65.6 | 1.930 | 1.23 | 20.8 | 3.90 |
| tt | 10 | 6 | 0 | 1.174 | 65.7 | 1.744 | 1.32 | 20.8 | 3.88 |
| tt | 12 | 4 | 1 | 1.302 | 65.5 | 1.961 | 1.22 | 20.8 | 3.88 |
| ss | 8 | 6 | 2 | 1.205 | 65.3 | 1.838 | 1.11 | 20.8 | 3.88 |
| ss | 10 | 3 | 2 | 1.223 | 65.2 | 1.869 | 1.09 | 20.8 | 3.88 |
| ss | 12 | 1 | 2 | 1.241 | 65.2 | 1.901 | 1.08 | 21.7 | 3.88 |
| ff | 8 | 15 | 0 | 1.337 | 65.3 | 1.987 | 1.42 | 21.7 | 3.90 |
| ff | 10 | 12 | 0 | 1.107 | 64.6 | 1.618 | 1.63 | 20.8 | 3.88 |
| ff | 12 | 8 | 0 | 1.124 | 64.7 | 1.645 | 1.61 | 21.7 | 3.90 |

The sf and fs corners were not run. The model's own rule and the RTL's search differ by one
band where a band's 48-cycle count lies within one count of 48 (tt N = 10, ff N = 10 and 12):
the RTL counts whole fb edges in a window whose phase is free, so 48.8 reads 48 or 49, while
the rule takes the floor; the bench takes the RTL's choice for bandwidth and peaking.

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
