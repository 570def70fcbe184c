# PFD and dividers: notes

> Development record of this block, kept as the designer wrote it. The runs named here used
> working copies of the sign-off configuration (signoff/h_*.toml, not kept) that held the same
> benches as signoff/txclk.toml, and scratch decks in scratch folders that are not kept. The
> figures that are signed are those of the whole run, in doc/results.md.

Blocks: `analog/pfd.spice`, `analog/div2.spice`, `analog/div456.spice`. Benches: `benches/pfd.sp`
(row dead_zone), `benches/div.sp` (row divider_speed). Every figure below names its run; all
runs are schematic (wire estimates `cw_*` in place), one ngspice thread, seed 1.

## pfd

- Reference buffer: four inverters, first one small (0.5u/1.0u) so the 200 ohm source sees a
  few fF. refo and the detector's clock leave the second inverter on separate branches; fb
  passes an identical chain with a dummy where ref has its refo branch, so ref and fb reach the
  flip-flops with equal delay and dt = 0 in the bench is the detector's own zero.
- Detector: two resettable flip-flops (D = 1), a NOR of their active-low states, two
  inverters of reset delay, rst to both. Each flop's first node precharges while its clock is
  low; the clock's rise sets the output node, which has no clocked pull-up: only the reset
  clears it, and a weak keeper (0.15u/1u against 2 um set and reset devices) holds it through
  a reference or feedback period. So a flop that is set stays set until the other edge
  arrives, which is the three-state detector's frequency detection. en low pulls each flop's
  first node low (up = dn = 0, upb = dnb = 1) whatever the clocks do.
- Outputs: true output = pass gate + inverter, complement = inverter + inverter, sized for the
  pump's switch gates (up/upb k = 1, dn/dnb k = 0.8; k = 0.8 is where the up and dn pulses
  came out equal into the pump).

The first cut precharged the output node from the clock, so each pulse ended with its own
clock's fall: a phase detector with no frequency detection (design failures, pfd).

Bench method (`benches/pfd.sp`): the PFD drives the pump (`analog/cp.spice`, trim 3,
vr = 0.085 vdd) into vctrl held at 0.575 V; ref is the project's reference stimulus, fb the
same wave from its own 200 ohm source shifted by dt. One transient a phase error (0 to 6 ns,
each from the same operating point), dt = 0, +-0.5, 1, 2, 3, 4, 5, 6, 8, 10, 20, 50, 100,
150, 200 ps (the first cut ran 0.5 to 50 ps). en rises at 0.5 ns, so each run starts with both
flip-flops reset. The linear
value is Iup dt (dt > 0) or Idn |dt| (dt < 0), with Iup and Idn from a second, identical pump
whose switches are held by static levels (operating points), so a broken PFD cannot shrink
the value it is judged against. The charge of a phase error is Q(dt) - Q(0); Q(0) now comes
from the 27 ns power run, on the same time grid up to 6 ns (pfd bench: run time, below).
dead_zone_ps is the 0.5 crossing of charge over linear value, interpolated between the last
phase error under half and the next (0 if none, either sign); the first cut printed the
largest tested step under half, a bound up to 2x low. The table below is the first cut's.

`signoff sim signoff/h_pfddiv.toml pfd --corner C --out
build/signoff/h_pfddiv.sim.pfd_C` (C = tt ss ff sf fs), two runs at a time on a shared machine:

| corner | dead_zone_ps | gain_ratio | reset_ps | offset_ps | Iup / Idn uA | pfd_power_mw | run time |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.447 | 205.5 | 18.6 | 18.58 / 18.64 | 0.022 | 76 s |
| ss | 0 | 1.388 | 288.3 | 28.4 | 15.92 / 15.98 | 0.019 | 74 s |
| ff | 0 | 1.500 | 144.1 | 10.4 | 21.78 / 21.87 | 0.025 | 80 s |
| sf | 0 | 1.616 | 194.4 | 39.9 | 17.77 / 17.80 | 0.019 | 73 s |
| fs | 0 | 1.367 | 201.4 | 6.3 | 19.40 / 19.57 | 0.025 | 67 s |


- gain_ratio is the charge per ps of phase error near zero (|dt| <= 5 ps) over the pump's
  static current: the detector and pump's gain at lock is 1.37 to 1.62 x Icp / 2 pi, not
  Icp / 2 pi. The loop model should take this figure, not the static Icp.
- offset_ps = Q(0) / Icp: the pump delivers a net positive charge at zero phase error, so the
  loop locks with fb 6 to 40 ps early. The up and dn pulses are within 6.2 ps of each other at
  every corner (tuf - tur against tdf - tdr in the runs above) and with the reset delay
  removed the offset stayed much the same (17.3 ps at tt): it comes from the pump's
  transient up/down difference, not from the PFD.
- reset_ps at ss (288 ps) is over the architecture's 250 ps budget for the spur; tt 206 ps.
- en and refo (`benches/pfd_en.sp`, no row of its own: `signoff sim signoff/h_pfddiv.toml
  pfden --corner C`, about 15 s): en low for 60 ns with both clocks running, fb 3 ns late,
  then en high; pump gates as capacitors, refo into 50 fF.

| corner | up / dn max, en low (mV) | first up (ns) / dn (ps) | refo delay (ps) | refo rise / fall 10-90% (ps) |
|---|---|---|---|---|
| tt | 0.32 / 0.37 | 3.20 / 194 | 383 | 108 / 89 |
| ss | 0.28 / 0.30 | 3.26 / 247 | 489 | 135 / 119 |
| ff | 0.30 / 0.36 | 3.14 / 125 | 308 | 84 / 82 |
| sf | 0.26 / 0.32 | 3.18 / 173 | 478 | 107 / 98 |

## div2 and div456

- div2: two-inverter input buffer (first stage 0.4u/0.8u, the ring leg's load), a
  nine-transistor true-single-phase flip-flop with its output fed back, output inverter.
- div456: three-flop shift counter on ck with d1 = not(q2 (s2 + not q1) + q3 s3),
  s2 = not r1, s3 = r0 + r1: /4 at 00, /5 at 01, /6 at 10, and /6 at 11. Every one of the
  eight states reaches the count within two clocks in every mode (enumerated in Python over
  the next-state rule), so no ratio change can lock it up. A fourth flop retimes q1 into fb.
  Flops are static master-slave.
- Ratio change (`benches/div_ratio.sp`, no row of its own: `signoff sim
  signoff/h_pfddiv.toml divratio --corner C`): 600 MHz into div2, r1 r0 go 00 -> 01 -> 11 ->
  10 at 41.3, 70.1, 97.9 ns; fb periods 8, 8, 10, 10, 12, 12, 12 input cycles at tt, and
  bad_periods = 0 of 7 at tt, ss and ff: each change took effect within one fb period.

Bench method (`benches/div.sp`): three div2 + div456 chains (00, 01, 10) on one clock with
60 ps edges whose frequency steps by 15% from 450 MHz to 4211 MHz, 12 cycles a step, after
16 cycles at 400 MHz; each fb interval must be exactly N input cycles (a slip is caught by
counting cycles on a phase ramp), fb must swing to within 10% of the rails. fmax is the step
below the first failing one, the least over the ratios; the sweep's top when none fails.

`signoff sim signoff/h_pfddiv.toml div --corner C --out
build/signoff/h_pfddiv.sim.div_C`, two runs at a time:

| corner | fmax_mhz | per ratio (8 / 10 / 12) | run time |
|---|---|---|---|
| tt | 4211 (sweep top) | 4211 / 4211 / 4211 | 53 s |
| ss | 2769 | 3184 / 2769 / 3184 | 47 s |
| ff | 4211 (sweep top) | 4211 / 4211 / 4211 | 57 s |
| sf | 3184 | 3184 / 3184 / 4211 | 50 s |
| fs | 4211 (sweep top) | 4211 / 4211 / 4211 | 50 s |

- Bench check (scratch copy, tt): with r1 cut from div456's s3 decode the bench gave 0 MHz
  (ratio 12 fails at once), against 4211 MHz clean.

- Power (scratch deck at tt, not kept): div2 on op, its equal dummy on on and
  div456 at /12, 480 MHz in: 0.074 mW (architecture budget for the dividers: 0.4 mW).

## Planted fault

`tests/faults/pfd_no_reset_delay.patch` removes the two reset-delay inverters (the NOR drives
rst). Applied to a scratch copy (`patch -p1`) and run with the pfd bench at every corner, it
does not make dead_zone fail: the loop without the delay still gives pulses the pump follows.

| corner | dead_zone_ps | gain_ratio | reset_ps | offset_ps |
|---|---|---|---|---|
| tt | 0 | 1.617 | 161.6 | 17.3 |
| ss | 0 | 1.570 | 224.7 | 29.5 |
| ff | 0 | 1.715 | 111.5 | 7.5 |
| sf | 0 | 1.941 | 156.7 | 41.6 |
| fs | 0 | 1.621 | 151.3 | 1.2 |

## pfd: the flip-flops that hold until reset (review repair)

The pfd bench now runs, besides the phase errors (0.5 to 200 ps, both signs), fb 10% and 4%
fast and slow and fb 15 ns late, each averaged over whole beat periods, and prints the
interpolated dead-zone edge and the gain at 0 to 5 ps against 100 to 200 ps.
`signoff sim signoff/txclk.toml pfd --corner tt --out build/sim-analog/pfd3` (schematic,
one ngspice thread, 365 s of analysis with other work running on the machine):

| figure | tt |
|---|---|
| fb 10% fast / 4% fast, mean pump current | -9.27 / -9.27 uA |
| fb 10% slow / 4% slow | +9.31 / +9.31 uA |
| fb 15 ns late | +11.19 uA |
| freq_ratio_min (row pfd_frequency, at least 0.7) | 0.910 |
| dead_zone_ps (row dead_zone) | 0 |
| gain_ratio / gain_wide / gain_step_pct (row pfd_gain_flat, at most 10) | 1.410 / 1.019 / 38.4 |
| reset_ps, offset_ps, up_dn_skew_ps | 217.9, 19.8, -8.6 |
| Iup / Idn | 18.58 / 18.64 uA |
| pfd_power_mw | 0.0224 |

pfd_en at tt (same build): en low, up 0.063 mV and dn 0.059 mV; first up 3.21 ns, first dn
202 ps; refo delay 383 ps, rise 108 ps, fall 89 ps.

With the planted fault pfd_no_reset_delay applied to a copy of the design, the pfd bench at
tt prints dead_zone_ps 0 (reset pulse 172 ps, gain_ratio 1.57): the reset loop alone gives
pulses that the pump follows, so the interpolated dead zone does not catch it and the fault
remains a listed miss.

## pfd bench: run time

The pfd bench took 6.1 minutes at tt in the whole run of da30954 (365 s of analysis), and the
planted fault pfd_no_reset_delay reruns it at every corner on one core (25.4 minutes in that
run). Where the time went, read from that run's deck with `rusage` after each transient (a
scratch copy at tt, one ngspice thread, 330 s of analysis on a lightly loaded machine):

| part | runs | transient time |
|---|---|---|
| power, dt = 0, 27 ns | 1 | 7.7 s |
| Q(0) and reset pulse, dt = 0, 6 ns | 1 | 4.3 s |
| phase errors, 6 ns each | 28 | 144 s (4.2 to 6.9 s each) |
| frequency cases, 500 and 625 ns at a 100 ps step | 5 | 155 s (27 to 35 s each) |
| operating points, each ending in gmin stepping | 38 | about 19 s |

Device evaluation was 90% of the analysis time (ngspice's matrix load time), and the reference
pump, 91 of the circuit's 256 transistors, is static in every transient: a 6 ns phase run took
2.57 s without it against 3.99 s with it, to the same charge.

What the bench does now:

- The reference pump stands in an `.if` block. After the three operating points that give
  Iup, Idn and the idle current, `alterparam refpump=0` and `reset` rebuild the circuit without
  it, so every transient runs on the PFD and the driven pump alone, on the time grid it had
  before: every phase-error charge matches the earlier deck's to the printed digits.
- Q(0) and the reset pulse come from the power run. en's PWL corner at 6 ns is a time-step
  breakpoint, so that run keeps the phase runs' time grid up to 6 ns. Without the corner the
  power run's Q(0) differed from the 6 ns run's by 1.4e-19 C, 1.5% of a 0.5 ps error's charge.
- `noopiter`: all 38 operating points of the whole run of da30954 ended in gmin stepping at all
  five corners; the bench now starts there. The phase charges did not change.
- Each fast and slow case averages one beat period from 26 ns: 250 ns (10 reference periods)
  at 10% and 625 ns (25) at 4%, against 500 and 625 ns before.
- The late case averages one reference period from 326 ns, against 20 periods from 26 ns
  before. Its pump current rings for about 300 ns after the start, so the periods are not yet
  equal. The table gives the mean of each period from 26 ns (scratch copies of the da30954
  decks, driven pump only, the bench's frequency tolerances):

| period from | 26 ns | 51 | 76 | 101 | 126 | 151 | 176 | 201 | 226 | 251 | 276 | 301 | 326 | 351 | 501 | mean of 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (uA) | 11.208 | 11.141 | 11.137 | 11.156 | 11.198 | 11.209 | 11.202 | 11.189 | 11.181 | 11.180 | 11.185 | 11.189 | 11.191 | 11.190 | 11.191 | 11.190 |
| ss (uA) | 9.624 | 9.575 | 9.538 | 9.533 | 9.530 | 9.545 | 9.562 | 9.576 | 9.584 | 9.586 | 9.584 | 9.579 | 9.575 | 9.572 | 9.571 | 9.572 |

  The bench's first cut, one period from 26 ns, printed 11.2105 uA at tt and 9.6284 uA at ss
  against 11.1893 and 9.5723 in the whole run of da30954 (0.19% and 0.59% over); the period
  from 326 ns is within 0.04% of the 20-period mean at both corners in the table.

Tolerances. The phase errors keep reltol 1e-5, abstol 1e-14 and chgtol 1e-18: a 0.5 ps error
carries about 1e-17 C, and the grid change above alone moved Q(0) by 1.4e-19 C. The frequency
cases keep reltol 1e-3, abstol 1e-12, chgtol 1e-16 and the 100 ps step. Scratch runs at tt, one
beat each, driven pump only, against a reference at reltol 1e-4, chgtol 1e-17 and a 50 ps step:

| settings | fast 10% | fast 4% | slow 10% | slow 4% | the four's time | most moved against the reference |
|---|---|---|---|---|---|---|
| reference | -9.2723 | -9.2713 | 9.3083 | 9.3061 | 204 s | |
| the bench's | -9.2737 | -9.2745 | 9.3099 | 9.3117 | 61 s | 0.06% |
| reltol 2e-3 | -9.2724 | -9.2724 | 9.3023 | 9.2980 | 51 s | 0.09% |
| abstol 1e-10, chgtol 1e-15 | -9.2704 | -9.2658 | 9.2984 | 9.2952 | 48 s | 0.12% |
| both | -9.2718 | -9.2752 | 9.2997 | 9.2898 | 43 s | 0.18% |
| the bench's, 250 ps step | -9.2948 | -9.2902 | 9.3143 | 9.3244 | 45 s | 0.24% |
| the bench's, 500 ps step | -9.3708 | -9.3244 | 9.3287 | 9.3418 | 47 s | 1.1% |

The earlier deck's fast and slow means stood within 0.054% of the reference, so every easing
tried would move them by more than their accuracy; none is taken. The times come from runs on a
shared machine and are good to about 10%.

Figures of this deck against the earlier one. Earlier deck: the whole run of da30954 (tt and ss).
This deck (commit 6419c22, differing from the final one in comments only): `signoff sim
signoff/txclk.toml pfd --corner tt -j 1 --out build/sim-pfd2` and `--corner ss --out
build/sim-pfd2-ss`:

| figure | tt, earlier deck | tt, this deck | moved | ss, earlier deck | ss, this deck | moved |
|---|---|---|---|---|---|---|
| dead_zone_ps | 0 | 0 | same | 0 | 0 | same |
| gain_ratio | 1.41012 | 1.41012 | same | 1.38001 | 1.38001 | same |
| gain_wide | 1.01904 | 1.01904 | same | 1.04526 | 1.04526 | same |
| gain_step_pct | 38.3776 | 38.3777 | last digit | 32.0254 | 32.0254 | same |
| reset_ps | 217.933 | 217.933 | same | 303.047 | 303.047 | same |
| pfd_power_mw | 0.0223665 | 0.0223665 | same | 0.0197688 | 0.0197688 | same |
| icp_up_ua | 18.5788 | 18.5788 | same | 15.9164 | 15.9164 | same |
| icp_dn_ua | 18.641 | 18.641 | same | 15.9763 | 15.9763 | same |
| offset_ps | 19.7574 | 19.7574 | same | 29.6545 | 29.6545 | same |
| up_dn_skew_ps | -8.605 | -8.605 | same | -12.003 | -12.003 | same |
| fb_fast10_mean_ua | -9.27334 | -9.27475 | -0.015% | -7.9186 | -7.92279 | -0.053% |
| fb_fast4_mean_ua | -9.27448 | -9.27465 | -0.002% | -7.92832 | -7.92923 | -0.011% |
| fb_slow10_mean_ua | 9.31233 | 9.30989 | -0.026% | 7.98575 | 7.97848 | -0.091% |
| fb_slow4_mean_ua | 9.31109 | 9.31229 | +0.013% | 7.97197 | 7.9713 | -0.008% |
| fb_late15_mean_ua | 11.1893 | 11.1933 | +0.036% | 9.57225 | 9.57212 | -0.001% |
| freq_ratio_min | 0.909813 | 0.909574 | -0.026% | 0.910392 | 0.909697 | -0.076% |

- The phase-error figures, pump currents and power are equal to the printed digits.
- At tt every mean moved by less than the bench's own 0.06% against the reference.
- At ss the 10% means moved by 0.053% and 0.091%, and freq_ratio_min, which is the slow 10%
  case at both corners, by 0.076%. This is the start-up ring again: it makes the first 10% beat
  differ from the second by about 0.1% and 0.18% at ss (twice the move, as the earlier figure is
  the mean of the two beats and this one the first beat's). The earlier deck's two beats carried
  half of that offset, and this deck's one beat carries all of it. Two beats at 10% again would
  cost about 20 s at each corner. No reference run was made at ss.

Run time of the whole bench (`signoff sim ... -j 1`, wall clock, with three to four other
simulations on the 8 cores): 184 s at tt (181 s of analysis) and 160 s at ss (158 s), and 171 s
at tt (169 s) for the final deck (`--out build/sim-pfd2-final`, the same figures), against
365 s of analysis at tt in the whole run of da30954. The first cut (reference pump out, one
beat, one late period from 26 ns) took 180 s and 166 s at tt in two runs. The bench is about
2.7 to 3.1 minutes, over the 2.5 minutes wanted for the CI time (the pending list, ci_time): the
28 phase runs take about 95 s at the tolerances they need, and the frequency cases about 75 s
(from the scratch runs' transient times, scaled by the reference pump's share).

Planted fault, with this deck: `tests/faults/pfd_no_reset_delay.patch` applied (`patch -p1`)
to a copy of commit 6419c22 in build/fault-pfd, `signoff sim signoff/txclk.toml pfd --corner
tt -j 1 --out build/sim-fault` there (173 s): dead_zone_ps 0, reset_ps 172.37, gain_ratio
1.568, gain_step_pct 41.58, freq_ratio_min 0.914. It stays a listed miss, as recorded.
