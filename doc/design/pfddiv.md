# PFD and dividers: notes

> Development record of this block, kept as the designer wrote it. The runs named here used
> working copies of the sign-off configuration (signoff/h_*.toml, not kept) that held the same
> benches as signoff/txclk.toml, and scratch decks in scratch folders that are not kept. The
> figures that are signed are those of the whole run, in the results of the last whole sign-off run.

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
  pump's switch gates (up/upb k = 1, dnp/dnpb k = 0.8; k = 0.8 is where the up and dn pulses
  came out equal into the pump).
- dn cut (design review R4-7, R4-11, R4-12): with dlim high (the logic drives it in LOCKED and
  HOLDOVER) the pump's dn (dnp, dnpb) ends a fixed time after the dn flop sets, while the flop
  itself stays set until the reference edge resets it. The logic's dn is an inverter on the
  flop's node (the 0.2u/0.4u that k = 0.8 takes off it), ungated, so the loss-of-reference rule
  samples the flop's state. From dn's rise an RC (10 kohm rppd, 150 fF cap_cmim) charges dk;
  past an inverter's threshold, and with dlim high, the gate turns the dn output stage's pass
  gate off and pulls its inverter input low: dnp low, dnpb high. The flop's reset empties the
  capacitor at once (an NMOS on the flop's node). The up stage carries the same devices, held
  open, so up and dn stay matched. pfd_en is not the limit: it clears both flops, and a late
  reference edge then sets up until fb's next rise, which drives a lagging loop the wrong way.

| port | dir | function |
|---|---|---|
| ref, fb | in | reference and feedback |
| en | in | low holds both flops reset |
| dlim | in | high: the pump's dn is cut after dn_cut_ns (LOCKED and HOLDOVER) |
| up, upb | out | pump up switch gates |
| dnp, dnpb | out | pump dn switch gates, cut with dlim high |
| dn | out | the dn flop's state for the logic, never cut |
| refo | out | buffered reference to the logic and omux |

The cut's length, pfd bench (`signoff sim signoff/txclk.toml pfd --corner C`, the pfd of
37ea1b6; tt from an identical netlist in a scratch copy): 2.59 ns at tt and 3.70 ns at ss against 4 ns (row
pfd_dn_cut); the logic's dn stayed set for 15.13 and 15.12 ns, until the reference edge. The fault check
`python3 benches/pfd_cut.py --corner C` (the cut run alone, the pump's gates as capacitors, about
1 s) gives 2.58 ns at tt, 3.71 at ss, 1.85 at ff, 2.77 at sf and 2.51 at fs; with the planted
fault pfd_no_dn_cut, 15.34 ns at ss. The
model bench's fit takes the cut as the charge of the cut dn pulse over the pump's dn current
(2.50 ns at tt). The cut's devices cost the gain near lock: pfd_gain_flat 39.67% at tt
against 38.37% without them (same machine, same day), and 32.13% at ss; ff, sf and fs were
not run.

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
- The reset pulse comes from the power run. Q(0) came from it too in the first pass (en's PWL
  corner at 6 ns kept that run on the phase runs' time grid; without the corner its Q(0)
  differed from the 6 ns run's by 1.4e-19 C, 1.5% of a 0.5 ps error's charge); it now comes
  from a held dt = 0 run (held start, below).
- `noopiter`: all 38 operating points of the whole run of da30954 ended in gmin stepping at all
  five corners; the bench now starts there. The phase charges did not change.
- Each fast and slow case averages one beat period from 26 ns: 250 ns (10 reference periods)
  at 10% and 625 ns (25) at 4%, against 500 and 625 ns before.
- The late case averages one reference period from 326 ns, against 20 periods from 26 ns
  before. Its pump current rings for about 300 ns after the start, so the periods are not yet
  equal. The table gives the mean of each period from 26 ns (scratch copies of the da30954
  decks, driven pump only, the first pass's frequency tolerances):

| period from | 26 ns | 51 | 76 | 101 | 126 | 151 | 176 | 201 | 226 | 251 | 276 | 301 | 326 | 351 | 501 | mean of 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (uA) | 11.208 | 11.141 | 11.137 | 11.156 | 11.198 | 11.209 | 11.202 | 11.189 | 11.181 | 11.180 | 11.185 | 11.189 | 11.191 | 11.190 | 11.191 | 11.190 |
| ss (uA) | 9.624 | 9.575 | 9.538 | 9.533 | 9.530 | 9.545 | 9.562 | 9.576 | 9.584 | 9.586 | 9.584 | 9.579 | 9.575 | 9.572 | 9.571 | 9.572 |

  The bench's first cut, one period from 26 ns, printed 11.2105 uA at tt and 9.6284 uA at ss
  against 11.1893 and 9.5723 in the whole run of da30954 (0.19% and 0.59% over); the period
  from 326 ns is within 0.04% of the 20-period mean at both corners in the table.

Tolerances. The phase errors keep reltol 1e-5, abstol 1e-14 and chgtol 1e-18: a 0.5 ps error
carries about 1e-17 C, and the grid change above alone moved Q(0) by 1.4e-19 C. The first pass
kept reltol 1e-3, abstol 1e-12, chgtol 1e-16 and the 100 ps step in the frequency cases. Scratch
runs at tt, one beat each, driven pump only, against a reference at reltol 1e-4, chgtol 1e-17
and a 50 ps step:

| settings | fast 10% | fast 4% | slow 10% | slow 4% | the four's time | most moved against the reference |
|---|---|---|---|---|---|---|
| reference | -9.2723 | -9.2713 | 9.3083 | 9.3061 | 204 s | |
| the first pass's | -9.2737 | -9.2745 | 9.3099 | 9.3117 | 61 s | 0.06% |
| reltol 2e-3 | -9.2724 | -9.2724 | 9.3023 | 9.2980 | 51 s | 0.09% |
| abstol 1e-10, chgtol 1e-15 | -9.2704 | -9.2658 | 9.2984 | 9.2952 | 48 s | 0.12% |
| both | -9.2718 | -9.2752 | 9.2997 | 9.2898 | 43 s | 0.18% |
| the first pass's, 250 ps step | -9.2948 | -9.2902 | 9.3143 | 9.3244 | 45 s | 0.24% |
| the first pass's, 500 ps step | -9.3708 | -9.3244 | 9.3287 | 9.3418 | 47 s | 1.1% |

The first pass kept its settings, as its fast and slow means stood within 0.054% of the
reference and every easing moved them further. The second pass takes the row "both" (second
pass, below). The times in the table come from runs on a shared machine and are good to about
10%.

The first pass (commit 6419c22) gave every phase-error figure, pump current and power of the
whole run of da30954 to the printed digits, and moved the means by up to 0.091% (ss); it took
2.7 to 3.1 minutes at tt, and 3.2 minutes (193 s of analysis) at tt in the whole run of 5b52f44,
where the planted fault pfd_no_reset_delay took 15.6 minutes over the five corners.

### Second pass: held start, operating points, frequency tolerances

Where the first pass's time went (a scratch copy of the 5b52f44 deck at tt with `rusage` after
each analysis, one ngspice thread, 169 s of analysis on the shared machine):

| part | runs | time |
|---|---|---|
| operating points of the reference pump | 3 | 1.2 s |
| power, dt = 0, 27 ns | 1 | 3.6 s |
| phase errors, 6 ns each | 28 | 89.5 s (3.2 s each) |
| frequency cases: fast 10%, fast 4%, slow 10%, slow 4%, late | 5 | 74.6 s (9.4, 22.7, 9.2, 21.8, 11.5 s) |

Each phase run spent about 0.3 s in its operating point (310 Newton iterations, all in gmin
stepping) and about 290 of its 1020 time points between 0 and 1.95 ns: en's edge at 0.5 ns took
180 of them at reltol 1e-5, and that part is the same in every run.

What the second pass changed:

- Held start. The phase runs and the dt = 0 reference run start from the power run's state at
  1.95 ns. After the power run the bench reads seven nodes there (each flip-flop's stack node y,
  the keeper-held states nu and nd, their pass-gate outputs in the output stages, the NOR's
  series node a1), sets `hold=1` and resets: en is then high from the start, `.ic` holds those
  nodes during the operating point, and ref and fb come 1.95 ns early, so each run covers 1.95 to
  6 ns of the first pass's run in 4.05 ns and about 745 time points. The nodes held are the ones
  that only weak or no devices drive. The strongly driven nodes that en's edge left up to 0.1 mV
  off (the flops' first nodes and keeper inverters) are not held: holding them too gave the same
  time points and gain_ratio 1.40990 against 1.40997.
- Why not simply start from DC with en high: y floats while the clock is low, and en's edge
  leaves it at 0.817 V at 1.95 ns (tt) and charging, where DC gives 1.034 V. Runs from that DC
  state gave gain_ratio 1.4543 and gain_wide 1.0331 at tt against 1.4101 and 1.0190, with the
  edges at 0.5, 1 or 2 ns alike.
- `gminfactor=100`: the operating points end in gmin stepping as before, in about 120 Newton
  iterations instead of 310, to the same solution (i(vhold) equal to six digits). Factors 30,
  300 and 1000 took 280, 398 and 294 iterations, and source stepping 201.
- The frequency cases take reltol 2e-3, abstol 1e-10, chgtol 1e-15 at the 100 ps step (the row
  "both" in the table above). The step stays: at 125 ps the slow means came out 1.4% high, at
  200 ps the fast 4% mean 1.6% off, and at 500 ps 0.7% off with each point taking 1.6 times
  as long, so the case took 17.5 s against 22.2 s for twice the points. Scratch runs of the fast 4%
  case at tt (one beat, one thread, a shared machine):

| settings | fast 4% (uA) | time points | time |
|---|---|---|---|
| reference (reltol 1e-4, chgtol 1e-17, 50 ps) | -9.2713 | | |
| the first pass's (reltol 1e-3, abstol 1e-12, chgtol 1e-16, 100 ps) | -9.27465 | 9402 | 22.2 s |
| this deck's (reltol 2e-3, abstol 1e-10, chgtol 1e-15, 100 ps) | -9.27517 | 7590 | 15.7 s |
| reltol 1e-3, abstol 1e-10, chgtol 1e-15, trtol 14 | -9.27082 | 7602 | 16.0 s |
| reltol 4e-3, abstol 1e-10, chgtol 1e-15, trtol 1.75 | -9.2659 | 8200 | 18.1 s |
| reltol 1e-3, abstol 1e-9, chgtol 1e-14 | -9.26534 | 7450 | 27.7 s |
| abstol 1e-10, chgtol 1e-15, 150 ps | -9.27794 | 5937 | 17.0 s |
| abstol 1e-10, chgtol 1e-15, 200 ps | -9.42285 | 4708 | 15.8 s |
| the first pass's, 500 ps | -9.34222 | 4573 | 17.5 s |
| abstol 1e-10, chgtol 1e-15, trtol 2.5, 500 ps | -9.26228 | 6037 | 22.1 s |
| abstol 1e-10, chgtol 1e-15, trtol 1, 500 ps | -9.27453 | 8404 | 28.7 s |

Tried and not taken: a loose start (reltol 1e-3 up to 1.9 ns by `stop when`, then `option
reltol=1e-5` and `resume`): the resumed run kept the loose tolerance, and gain_ratio came out
1.044. reltol 1e-4 in the phase runs (1.8 s a run): gain_ratio 1.40963, but gain_wide 1.01632
(-0.27%) and the 0.5 ps ratios 1.383 and 1.412 against 1.412 and 1.407. A 250 ps maximum step
in the held runs: 721 time points against 749 and no faster (123 s against 121 s for the whole
bench, side by side).

Figures of this deck against the first pass's. First pass: the whole run of 5b52f44 (tt and ss;
the same deck run again here, `signoff sim signoff/txclk.toml pfd --corner C -j 1` in a copy of
commit c973b67, gave every figure to the printed digits). This deck: `signoff sim
signoff/txclk.toml pfd --corner tt -j 1 --out build/sim-pfd3` and `--corner ss --out
build/sim-pfd3-ss`:

| figure | tt, first pass | tt, this deck | moved | ss, first pass | ss, this deck | moved |
|---|---|---|---|---|---|---|
| dead_zone_ps | 0 | 0 | same | 0 | 0 | same |
| gain_ratio | 1.41012 | 1.40997 | -0.011% | 1.38001 | 1.37668 | -0.24% |
| gain_wide | 1.01904 | 1.019 | -0.004% | 1.04526 | 1.04531 | +0.005% |
| gain_step_pct | 38.3777 | 38.3689 | -0.009 points | 32.0254 | 31.7008 | -0.32 points |
| reset_ps | 217.933 | 217.933 | same | 303.047 | 303.047 | same |
| pfd_power_mw | 0.0223665 | 0.0223665 | same | 0.0197688 | 0.0197688 | same |
| icp_up_ua | 18.5788 | 18.5788 | same | 15.9164 | 15.9164 | same |
| icp_dn_ua | 18.641 | 18.641 | same | 15.9763 | 15.9763 | same |
| offset_ps | 19.7574 | 19.7565 | -0.005% | 29.6545 | 29.5908 | -0.21% |
| up_dn_skew_ps | -8.605 | -8.605 | same | -12.003 | -12.003 | same |
| fb_fast10_mean_ua | -9.27475 | -9.27012 | -0.050% | -7.92279 | -7.93467 | +0.15% |
| fb_fast4_mean_ua | -9.27465 | -9.27459 | -0.001% | -7.92923 | -7.93036 | +0.014% |
| fb_slow10_mean_ua | 9.30989 | 9.29728 | -0.14% | 7.97848 | 7.96443 | -0.18% |
| fb_slow4_mean_ua | 9.31229 | 9.28981 | -0.24% | 7.9713 | 7.96468 | -0.083% |
| fb_late15_mean_ua | 11.1933 | 11.1515 | -0.37% | 9.57212 | 9.57278 | +0.007% |
| freq_ratio_min | 0.909574 | 0.908342 | -0.14% | 0.909697 | 0.908094 | -0.18% |

- The reset pulse, skew, pump currents and power are unchanged: they come from the power run,
  whose start is the first pass's.
- At tt the gain figures moved by 0.011% and less, at ss gain_ratio by 0.24%. Both are within
  the solver's own scatter of gain_ratio: a 49 ps instead of a 50 ps maximum step in the phase
  runs gave 1.42070 (+0.75%) at tt and 1.37490 (-0.37%) at ss with the first pass's deck, and
  1.41258 and 1.37482 with this deck (scratch copies of the runs above, phase part only).
  gain_wide stayed within 0.02% in all eight runs. The scatter comes from the 0.5 and 1 ps
  errors (linear values 9e-18 and 1.9e-17 C at tt), whose charges differ by up to 5e-19 C
  between time grids.
- freq_ratio_min (the slow 10% case at both corners) moved by 0.14% and 0.18%, 0.6% and 0.8% of
  its row's margin (0.21 over 0.7). The late case moved by 0.37% at tt; its ratio to Icp x duty
  is 1.00, far from the least.

Run time (`signoff sim ... -j 1`, wall clock, both decks side by side on the shared 8-core
machine, load average 3 to 7): 123.8 s at tt against 170.2 s for the first pass (0.73), and
121.2 s at ss against 167.1 s (0.73). Scaled to the whole run of 5b52f44 (193 s at tt), the
bench takes about 2.3 minutes a corner, and the planted fault about 11.3 minutes over the five.
The parts now (a scratch copy at tt of an intermediate deck that held 15 nodes, with the same
time points, on a loaded machine): the 29 held runs about 68 s (2.35 s each),
the frequency cases about 56 s (9.0, 16.6, 6.5, 15.2 and 8.4 s), the power run and operating
points the rest.

The other corners were not run in full. Scratch copies with the headers of the whole run of
5b52f44 at ff, sf and fs, clean and with the planted fault, ran the operating points, the power
run, the held dt = 0 run and one phase error: every operating point ended its gmin stepping, the
held runs took 661 to 786 time points, and Q(0) / Icp came out 11.58 ps (ff) and 33.85 ps (sf)
as that run's offset_ps, and 8.01 ps at fs against 8.06.

Planted fault, with this deck: `tests/faults/pfd_no_reset_delay.patch` applied (`patch -p1`)
to a copy of commit de77da5 in build/fault-pfd, `signoff sim signoff/txclk.toml pfd --corner
tt -j 1 --out build/sim-fault` there (120 s): dead_zone_ps 0, reset_ps 172.37, gain_ratio
1.591, gain_wide 1.107, gain_step_pct 43.66, freq_ratio_min 0.920, against 0, 172.37, 1.568,
41.58 and 0.914 with the first pass's deck. Without the delay the small phase errors' ratios
scatter by up to 10% (1.727 at +0.5 ps, 1.435 at -1 ps), so its gain_ratio moves with any time
grid. It stays a listed miss, as recorded.
