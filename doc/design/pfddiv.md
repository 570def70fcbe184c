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
each from the same operating point), dt = 0, +-0.5, 1, 2, 3, 5, 10, 20, 50 ps. The linear
value is Iup dt (dt > 0) or Idn |dt| (dt < 0), with Iup and Idn from a second, identical pump
whose switches are held by static levels (operating points), so a broken PFD cannot shrink
the value it is judged against. The charge of a phase error is Q(dt) - Q(0).
dead_zone_ps = the largest |dt| in the search whose charge is under half its linear value
(0 if none): the edge of the dead zone, the stricter reading of the row's words.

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
