# Output path: obuf, omux, odrv; duty and mux benches

> Development record of this block, kept as the designer wrote it. The runs named here used
> working copies of the sign-off configuration (signoff/h_*.toml, not kept) that held the same
> benches as signoff/txclk.toml, and scratch decks in scratch folders that are not kept. The
> figures that are signed are those of the whole run, in the results of the last whole sign-off run.
>
> Since written, the benches named here were made faster (fewer or shorter runs); where this
> record and a bench's own description differ about what the bench runs, the bench's is current.
> The duty bench's description is its entry under Benches, which is kept current.

Plain facts; each figure names the run that made it. Runs used the scratch configuration
signoff/h_out.toml (not committed; copies h_out_<tag>.toml for parallel runs), of the same
benches and cells as the entries proposed for the project's configuration. The machine was
shared with five other workers, so wall times are indicative.

## Blocks

- `analog/obuf.spice` (vdd vss ip in ib o): ring op/on to single-ended CMOS. Three stages,
  each two equal inverters (one a leg) tied by a cross-coupled pair of half their strength,
  then an output inverter on each side (o, and an equal dummy). The ring's legs are not mirror
  images inside one edge (the high node falls first, by I2; the low node rises on
  regeneration; they cross near 0.25 V, each leg has ~40% duty at its mid-swing), but
  in(t) = ip(t + T/2), so their crossings are half a period apart. The pairs make each stage's
  two outputs switch at one instant set by both legs; the block maps onto itself when ip and in
  are swapped. ib: a diode-connected PMOS terminates bias.ib_out's 10 uA (the block itself
  needs no bias current).
- `analog/omux.spice` (vdd vss pll ref bypass pll_dead ref_dead rstb o sel_pll): glitch-free
  2:1 clock mux. bypass = 1 selects ref, 0 selects pll. Requests cross-coupled with the other
  side's enable: d_p = not(bypass or en_r), d_r = not(not bypass or en_p). Two falling-edge
  flops a side (omux_dff: static transmission-gate master-slave with asynchronous clear),
  clocked by the side's own buffered clock; the second flop's output is the enable, and the
  buffered clock that clocks the flops is the one that enters the gate NAND(clock, enable), so
  an enable always moves while its clock is low. o = NAND(NAND(pc, en_p), NAND(rc, en_r)),
  buffered. sel_pll = en_p.
  - omux_dff (second pass): each latch is a transmission gate into its storage node, a clear
    gate (NAND with clrb in the master, NOR with clr in the slave) and a clocked-inverter
    keeper that is on only in the latch's hold phase, so the keeper is cut whenever the input
    gate is open (no ratioed fight, no floating node in hold). The two clock phases are made
    once a side (pc, then pcb one inverter later; rc, rcb), shared by both flops. Planned-wire
    capacitors cw_* on the storage nodes (0.5 fF), flop outputs (1 fF), the clock phases
    (3 to 4 fF) and between the input inverters (1 fF). The clear delay ends in two inverters
    (c, cb) instead of three. 140 transistors flattened (147 in the first pass).
  - Dead side: pll_dead clears the pll side's two flops, ref_dead the ref side's, without any
    clock edge, through an rppd/cap_cmim delay (24 kohm, 150 fF: ~2.5 ns to the inverter's
    threshold at tt). The delay is there because pll_dead is vco_en low, which comes with the
    ring's freeze: a clock frozen just after its rising edge would otherwise give a runt. With
    the delay the high phase in progress lasts at least ~1.8 ns at ff (estimated from the rppd
    and cap_cmim spreads, -20% and -10%; not simulated alone), over
    40% of the 320 MHz period (1.25 ns).
  - Reset: rstb low clears all four flops (through the same delay): o low, sel_pll 0. After
    rstb rises, the side chosen by bypass turns on after two falling edges of its own clock, so
    with bypass = 1 the output starts on a whole reference phase.
- `analog/odrv.spice` (vdd vss i op on): op path four inverters (0.5/1, 1.5/3, 4.5/9, 16/32 um
  n/p, fanout ~3); on path a transmission gate of the first inverter's sizes, then the same
  three inverters; weak cross-coupled pairs (1/4) tie the paths at the second and third stage
  outputs. Drives the common load (four branches of 0.5 mm pi wire and a 15 fF pin a leg).

## Benches

- `benches/duty.py` (command bench, figure duty.duty_pct, rows duty and duty_mismatch, the
  specification's output duty cycle, 47 to 53 %). This entry is the bench's description; the
  bench's own header points here.
  - Deck (the architecture, Blocks and ports): bias (ib_vtoi to vtoi.ib, ib_out to obuf.ib),
    vtoi, vco_core; div2 on op and an equal dummy div2 on on (DR-10); obuf, omux in pll mode
    (bypass 0; an ideal 40 MHz clock with 1 ns edges on omux.ref, where the product has the
    PFD's refo), odrv, and the common four-branch load on clk_p and on clk_n. obuf, omux and
    odrv each have a supply source of their own, for their power (logged). vctrl is held by an
    ideal source (the filter's role in this bench).
  - Start: DC operating point with vco_en low (bias and vtoi settled, the ring held), vco_en up
    at 1 ns, rstb up at 2 ns. Operating points go straight to source stepping (noopiter,
    gminsteps = 0): the direct Newton attempt fails on this deck, and dynamic gmin stepping
    reached the same point (node voltages within 1 uV, tt, band 4) in 1.6 s against 0.35 s.
  - One ngspice process reads the circuit once; between runs only the band sources b0..b3 and
    vctrl are altered, so every run has the same devices (a mismatch sample keeps its own).
  - Band: the highest code at which the ring runs at or above the target with vctrl at mid
    (0.48 vdd), the band search's rule. It is settled by its two neighbours measured at mid:
    code c at or above the target and c + 1 below it (or c = 15 at or above), or band 0 when it
    too runs below the target at mid, where the RTL's search also ends. The first code
    tried comes from the ring's shape at tt (band 0 at 716 MHz at mid; the period grows by 10.5%
    of band 0's for each unit of bank cap; bit weights 1, 2, 4 and 8.75 units, from the bank
    table of the oscillator's notes). Each later code comes from the measured codes that
    bracket the target (period linear in bank cap between the two, or the tt shape scaled to
    the one measured) and lies strictly inside the bracket, so the trials end in at most 16
    (the bench's bound). The guesses set only the order of the trials, not the band.
  - vctrl: the first point is mid + ln(ft / f(mid)) / 0.67 V^-1 (the ring's relative gain at
    tt; the oscillator's notes give 0.62 to 0.72 /V across the bands), then secant steps from
    it and (mid, f(mid)) inside the control window, 0.35 to 0.80 V, until the ring is within
    0.3% of the target, at most three. vctrl is applied rounded to 1 uV.
  - Runs: a band trial is 21 ns. The ring's frequency comes from op's rising crossings of its
    mid-swing between 10 ns and the run's end (at least three, linear between points, first to
    last); a run that shows fewer, or a swing under 0.3 vdd, goes on to 45 ns. Each vctrl run
    is started as the duty run (to 21 ns plus 13.5 periods of a ring 2% slow) and stopped at
    21 ns for its measurement; the duty run is the last vctrl run, resumed. The frequency is
    taken with vector operations in the control section (outbench's freq_text): a loop over
    the samples took about a second a run on this deck's plot.
  - Figures: the mean over 12 output periods from 21 ns, printed three times: duty_pct of clk_p
    at vdd/2, of clk_n at vdd/2, and of the differential crossing clk_p - clk_n = 0 (clk_p
    high); beside them op_high_ps, op_low_ps, on_high_ps, on_low_ps, the ring's half-periods at
    each leg's mid-swing. Block power (obuf, omux, odrv with its loads) goes to duty_bench.log.
    In the run of 5b52f44 clk_p first rose at 9.7 to 12.3 ns (sel_pll up at 8.5 to 10.7 ns;
    waveforms read at eight of the fifteen points, all five corners, and seven samples); the
    bench fails if sel_pll is low in the window.
  - Time: three transients at tt, N = 12 (two band trials, one vctrl run). With
    `signoff sim signoff/txclk.toml duty --corner tt --at ratio=12 -j 1 --samples 0` on the
    shared machine: 23.7 to 26.8 s in five runs, and 37.7 s in one under a load of about 6.6.
    Back to back with the bench before this change (six transients: four band trials, two vctrl
    runs), at a load of 6.5 to 7.5: 59.2 and 56.9 s against 23.8 and 23.7 s.
- `benches/mux.py` (command bench, figure mux.min_phase_pct, row mux_phase): obuf driven by an
  ideal differential loop clock (120 ps ramps) at N x 40 MHz, an ideal 40 MHz reference with
  1 ns edges straight into omux.ref (the reference path through the pfd is not in this bench),
  omux, odrv with the common loads. One transient of 20 windows from a fixed seed
  (numpy default_rng(7100 + N), the same at every corner): 8 switches each way, each after a
  seeded stretch of one loop-clock low phase (a new phase of pll against ref) and at a seeded
  instant against ref; the loop clock frozen high (in the first tenth of its high phase, the
  hard case for the clear) and low, with pll_dead and bypass raised at the freeze; the
  reference frozen high and low with ref_dead raised and bypass dropped at the freeze.
  Figure: shortest high or low phase of clk_p and of clk_n at vdd/2 after reset, % of the loop
  clock's period; set to 0 if, in any window, the output does not follow the selected clock
  (16 ns check after the longest settling time: every source edge answered within 2 ns by an
  output edge of the same sense, no extra edge). A leg with a runt (a pulse that crosses
  vdd/4 or 3 vdd/4 and turns back before vdd/2) also gets 0. Integration: trap with xmu = 0.3
  for every run (a run that stops fails the bench), time step cap T/10, and extra points on
  each reference ramp's own straight line at 3/8, 1/2 and 5/8 of the ramp (where omux's input
  buffer switches), so the step control has breakpoints there; see the design failures for
  why each is there.
- `benches/outbench.py`: the part the two command benches share (environment, log, failure
  exit, the include lines, one ngspice run with stdin closed and its log and stderr scanned
  for errors, threshold crossings, runts) and the duty bench's measures (duty cycle over n
  periods, half-periods at mid-swing, the ring-frequency text for the control section);
  tests/test_outbench.py checks each on waveforms with known answers (the frequency text
  through ngspice).
- Planted fault `tests/faults/omux_no_dead_clear.patch`: pll_dead and ref_dead no longer reach
  the clears (rstb still does).

## Figures

### duty (row duty, 47 to 53 %), first pass (the first omux; second-pass check below)

Command: `signoff sim signoff/h_out_s.toml duty mux -j 2 --samples 0` (all corners, N = 8, 10,
12; the duty part of that sweep finished, the mux part was stopped and rerun, see below). One
duty run takes 60 to 90 s (single runs: sf N = 12 91 s, fs N = 12 59 s, ss N = 12 69 s, ff
N = 12 85 s, with `signoff sim signoff/h_out.toml duty --corner C --at ratio=12 --samples 0`).
Duty in %, clk_p at vdd/2, clk_n at vdd/2, crossing clk_p - clk_n; ring half-periods in ps at
each leg's mid-swing; band and vctrl from the bench's search; power in mW (duty_bench.log).

| corner | N | clk_p | clk_n | crossing | op high/low | on high/low | band, vctrl | obuf, omux, odrv+loads |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 49.630 | 50.838 | 49.417 | 1284.4 / 1834.1 | 1284.1 / 1834.5 | 10, 0.557 V | 0.208, 0.057, 0.632 |
| tt | 10 | 49.757 | 50.779 | 49.510 | 1028.7 / 1467.0 | 1028.1 / 1467.7 | 7, 0.562 V | 0.245, 0.070, 0.789 |
| tt | 12 | 49.708 | 50.848 | 49.434 | 851.6 / 1226.1 | 851.2 / 1226.5 | 4, 0.523 V | 0.282, 0.085, 0.949 |
| ss | 8 | 49.645 | 50.948 | 49.360 | 1293.2 / 1824.5 | 1292.5 / 1825.1 | 6, 0.532 V | 0.176, 0.050, 0.566 |
| ss | 10 | 49.299 | 51.388 | 48.963 | 1001.7 / 1491.6 | 1001.0 / 1492.2 | 3, 0.509 V | 0.213, 0.062, 0.705 |
| ss | 12 | 49.387 | 51.467 | 48.977 | 817.7 / 1259.2 | 816.8 / 1260.0 | 1, 0.495 V | 0.248, 0.075, 0.840 |
| ff | 8 | 49.763 | 50.570 | 49.604 | 1312.7 / 1805.4 | 1312.3 / 1805.9 | 15, 0.487 V | 0.251, 0.065, 0.707 |
| ff | 10 | 49.553 | 50.855 | 49.355 | 1033.5 / 1459.6 | 1033.3 / 1459.7 | 11, 0.555 V | 0.293, 0.080, 0.885 |
| ff | 12 | 49.548 | 50.911 | 49.324 | 856.4 / 1223.2 | 855.7 / 1223.8 | 8, 0.599 V | 0.335, 0.095, 1.061 |
| sf | 8 | 49.539 | 51.369 | 49.086 | 1283.4 / 1829.6 | 1282.7 / 1830.3 | 9, 0.533 V | 0.188, 0.051, 0.570 |
| sf | 10 | 49.381 | 51.715 | 48.804 | 1042.9 / 1446.3 | 1042.0 / 1447.2 | 6, 0.519 V | 0.218, 0.063, 0.713 |
| sf | 12 | 49.522 | 51.833 | 48.836 | 844.9 / 1228.3 | 844.0 / 1229.1 | 3, 0.469 V | 0.251, 0.076, 0.852 |
| fs | 8 | 49.416 | 50.620 | 49.425 | 1269.6 / 1849.3 | 1269.2 / 1849.8 | 11, 0.594 V | 0.246, 0.065, 0.705 |
| fs | 10 | 49.449 | 50.583 | 49.444 | 1020.3 / 1471.5 | 1019.9 / 1471.9 | 7, 0.523 V | 0.285, 0.080, 0.881 |
| fs | 12 | 49.646 | 50.361 | 49.659 | 839.8 / 1239.6 | 839.7 / 1239.7 | 5, 0.595 V | 0.330, 0.095, 1.054 |

Power budgets (the architecture, Budgets; tt, 480 MHz): obuf 0.282 mW (0.6), omux 0.085 mW
(0.3), odrv and loads 0.949 mW (2.0). op and on half-periods agree within 1 ps at every point
(DR-10: div2 on op, its dummy on on).
clk_p edges at tt, N = 12 (same run): 10-90% rise 122 ps, fall 111 ps.

### duty, second pass (present omux, the duty bench of that time)

`signoff sim signoff/h_out2.toml duty --corner C --at ratio=N --samples 0`: tt, N = 12:
49.391 to 50.920 % (op 851.58 / 1226.1 ps, on 851.1 / 1226.6 ps; 77 s); sf, N = 10: 48.709
to 51.861 % (op 1042.6 / 1446.2 ps, on 1041.6 / 1447.2 ps; 74 s). The other 13 points and
the mismatch samples were not rerun in this pass.

### duty, present bench against the run of 5b52f44

The present bench (band from its two neighbours, vctrl's first point from the ring's gain,
source stepping, duty window from 21 ns) against the whole sign-off run of 5b52f44 (its run
folders, read). Present runs, one core each, one after another:
`signoff sim signoff/txclk.toml duty --corner C --at ratio=N -j 1 --samples S`, A: tt, N = 8,
S = 0 (21.9 s); B: tt, N = 10, S = 0 (22.2 s); C: ss, N = 12, S = 0 (28.1 s); D: tt, N = 12,
S = 2 (the duty point and mismatch samples 1 and 2, seeds 1 and 2 as in the run of 5b52f44;
74.1 s for the three). Figures as printed; change is present minus 5b52f44.

| figure | corner or sample | run of 5b52f44 | present bench | change | present run |
|---|---|---|---|---|---|
| duty_pct clk_p | tt, N = 8 | 49.657 | 49.487 | -0.170 | A |
| duty_pct clk_n | tt, N = 8 | 50.827 | 50.969 | +0.142 | A |
| duty_pct crossing | tt, N = 8 | 49.433 | 49.273 | -0.160 | A |
| op_high_ps | tt, N = 8 | 1280.64 | 1281.72 | +1.080 | A |
| op_low_ps | tt, N = 8 | 1836.64 | 1838.43 | +1.790 | A |
| on_high_ps | tt, N = 8 | 1280.26 | 1281.47 | +1.210 | A |
| on_low_ps | tt, N = 8 | 1837.06 | 1838.65 | +1.590 | A |
| duty_pct clk_p | tt, N = 10 | 49.582 | 49.552 | -0.030 | B |
| duty_pct clk_n | tt, N = 10 | 50.907 | 50.925 | +0.018 | B |
| duty_pct crossing | tt, N = 10 | 49.335 | 49.321 | -0.014 | B |
| op_high_ps | tt, N = 10 | 1028.84 | 1028.94 | +0.100 | B |
| op_low_ps | tt, N = 10 | 1467.71 | 1467.96 | +0.250 | B |
| on_high_ps | tt, N = 10 | 1028.35 | 1028.47 | +0.120 | B |
| on_low_ps | tt, N = 10 | 1468.17 | 1468.35 | +0.180 | B |
| duty_pct clk_p | tt, N = 12 | 49.669 | 49.678 | +0.009 | D |
| duty_pct clk_n | tt, N = 12 | 50.933 | 50.889 | -0.044 | D |
| duty_pct crossing | tt, N = 12 | 49.387 | 49.406 | +0.019 | D |
| op_high_ps | tt, N = 12 | 851.56 | 852.64 | +1.080 | D |
| op_low_ps | tt, N = 12 | 1226.09 | 1227.51 | +1.420 | D |
| on_high_ps | tt, N = 12 | 851.00 | 852.17 | +1.170 | D |
| on_low_ps | tt, N = 12 | 1226.61 | 1227.99 | +1.380 | D |
| duty_pct clk_p | ss, N = 12 | 49.373 | 49.402 | +0.029 | C |
| duty_pct clk_n | ss, N = 12 | 51.520 | 51.477 | -0.043 | C |
| duty_pct crossing | ss, N = 12 | 48.948 | 48.986 | +0.038 | C |
| op_high_ps | ss, N = 12 | 817.23 | 819.17 | +1.940 | C |
| op_low_ps | ss, N = 12 | 1259.58 | 1261.94 | +2.360 | C |
| on_high_ps | ss, N = 12 | 816.59 | 818.20 | +1.610 | C |
| on_low_ps | ss, N = 12 | 1260.19 | 1262.84 | +2.650 | C |
| duty_pct clk_p | tt, N = 12, sample 1 | 49.879 | 49.888 | +0.009 | D |
| duty_pct clk_n | tt, N = 12, sample 1 | 50.831 | 50.834 | +0.003 | D |
| duty_pct crossing | tt, N = 12, sample 1 | 49.531 | 49.545 | +0.014 | D |
| op_high_ps | tt, N = 12, sample 1 | 845.72 | 846.71 | +0.990 | D |
| op_low_ps | tt, N = 12, sample 1 | 1232.40 | 1233.76 | +1.360 | D |
| on_high_ps | tt, N = 12, sample 1 | 847.87 | 848.84 | +0.970 | D |
| on_low_ps | tt, N = 12, sample 1 | 1230.22 | 1231.59 | +1.370 | D |
| duty_pct clk_p | tt, N = 12, sample 2 | 49.523 | 49.579 | +0.056 | D |
| duty_pct clk_n | tt, N = 12, sample 2 | 50.979 | 50.962 | -0.017 | D |
| duty_pct crossing | tt, N = 12, sample 2 | 49.283 | 49.333 | +0.050 | D |
| op_high_ps | tt, N = 12, sample 2 | 851.50 | 851.79 | +0.290 | D |
| op_low_ps | tt, N = 12, sample 2 | 1225.87 | 1225.75 | -0.120 | D |
| on_high_ps | tt, N = 12, sample 2 | 849.46 | 849.41 | -0.050 | D |
| on_low_ps | tt, N = 12, sample 2 | 1227.93 | 1228.12 | +0.190 | D |

Search and time (band, vctrl and ring frequency from the search's last run; the output
frequency is measured in the duty window, which opened at 30 ns in the run of 5b52f44 and opens
at 21 ns now; ngspice's total analysis time, from the deck's log, the run of 5b52f44 on 8
loaded cores):

| corner or sample | band, vctrl, ring in the search (5b52f44) | the same (present) | transients, output in the duty window (5b52f44) | the same (present) | ngspice analysis s (5b52f44 / present) |
|---|---|---|---|---|---|
| tt, N = 8 | 10, 0.5510 V, 320.31 MHz | 10, 0.5498 V, 320.10 MHz | 6, 320.71 MHz | 3, 320.43 MHz | 43.1 / 20.3 |
| tt, N = 10 | 7, 0.5721 V, 400.11 MHz | 7, 0.5719 V, 400.03 MHz | 6, 400.60 MHz | 3, 400.33 MHz | 52.5 / 20.5 |
| tt, N = 12 | 4, 0.5325 V, 480.66 MHz | 4, 0.5308 V, 480.10 MHz | 6, 481.51 MHz | 3, 480.60 MHz | 51.8 / 22.8 |
| ss, N = 12 | 1, 0.5047 V, 480.81 MHz | 1, 0.5011 V, 479.85 MHz | 6, 481.51 MHz | 5, 480.39 MHz | 38.3 / 26.4 |
| tt, N = 12, sample 1 | 4, 0.5402 V, 480.52 MHz | 4, 0.5388 V, 480.05 MHz | 6, 481.21 MHz | 3, 480.56 MHz | 53.7 / 21.4 |
| tt, N = 12, sample 2 | 4, 0.5085 V, 480.74 MHz | 4, 0.5085 V, 480.70 MHz | 6, 481.29 MHz | 3, 481.29 MHz | 49.3 / 25.8 |

Every point kept its band. duty_pct moved by 0.06 points or less, except at tt, N = 8 (up to
0.17). The half-periods grew by about 1 to 2.6 ps (0.1%), as the ring is measured earlier in
its slow speed-up after the start (480.60 against 481.51 MHz in the window at tt, N = 12).
tt, N = 8 was run once more with dynamic gmin stepping at the operating points (otherwise the
present bench; vctrl 0.5497 V, 320.05 MHz): 49.382, 51.064, 49.171. The circuit and the
stimuli are those of 5b52f44 (no change to analog/ or the stimuli since), and in the waveform
of 5b52f44 the window from 21 ns gives clk_p's duty within 0.006 points of the window from
30 ns; so three runs that differ in the operating point's algorithm and up to 1.3 mV of vctrl
spread by 0.3 points at tt, N = 8. Single periods in the window scatter by 0.17 to 0.27 points
(standard deviation), with 43 ps time steps on edges of about 120 ps. This spread, not the
search, sets how well two runs agree; it is about a third of the least margin in the run of
5b52f44 (duty_mismatch 52.088 at sample 11, against 53).

The mux bench, which shares outbench, gave its earlier figures after the change (`signoff sim
signoff/txclk.toml mux --corner tt --at ratio=12 -j 1 --samples 0`, 50.8 s): 49.391 and
48.674, as in the run of 5b52f44.

Operating points by source stepping alone were also tried, each alone (not the bench), at
bands 0, 5, 8 and 15 with the headers of the run of 5b52f44 for ff, sf, fs (N = 12), ss and ff
(N = 8) and mismatch samples 7 and 20: all converged (1.4 to 3.3 s a deck of four). The duty
bench itself was not run at ff, sf or fs.

### duty_mismatch (row duty_mismatch, 30 samples at tt, N = 12, 47 to 53 %), first pass

Command: `signoff sim signoff/h_out_m.toml duty -j 2 --corner tt --at ratio=12 --samples 30`
(19 min 23 s with two cores, 31 runs). duty_pct over the 90 values: 48.422 to 51.899 (signoff
prints sigma 0.808; sample 1 gives the extremes: clk_p 48.729, clk_n 51.899,
crossing 48.422). op_high_ps 831.6 to 846.3, on_high_ps 829.2 to 845.8.

### mux (row mux_phase, at least 40 %), second pass

Present omux and bench (trap, xmu 0.45, cap T/10, reference ramp points). Command, one point
a run, two runs at a time: `signoff sim signoff/h_out2.toml mux --corner C --at ratio=N
--samples 0` (h_out2b.toml: same content, second run folder). Figure: the two printed values
(clk_p, clk_n), %; wall time of the run in brackets.

| corner | N = 8 | N = 10 | N = 12 |
|---|---|---|---|
| tt | 49.237 to 49.590 (186 s, plain trap, see below) | 48.739 to 49.265 (190 s) | 48.605 to 49.129 (222 s) |
| ss | 48.274 to 48.963 (155 s) | 47.473 to 48.248 (196 s) | 47.273 to 48.191 (197 s) |
| ff | 49.367 to 49.699 (161 s) | 49.062 to 49.443 (195 s) | 48.921 to 49.416 (236 s) |
| sf | not run | not run | 47.662 to 49.001 (218 s) |
| fs | not run | not run | 49.094 to 49.127 (208 s) |

tt, N = 8 was run with the ramp points but plain trap (before xmu 0.45 was put back); the
other points with the final bench. sf and fs at N = 8 and 10 were not run in this pass (time).

Planted fault `omux_no_dead_clear` (regenerated against the present omux; applies with
`patch -p1 --dry-run`) on a scratch copy ((scratch folder, not kept), patch applied, same bench):
`signoff sim signoff/h_out2f.toml mux --corner tt --at ratio=10 --samples 0` (167 s): 0,
against 48.739 clean at tt, N = 10 (8 "does not follow" lines in mux_bench.log, clk_p and clk_n).

## Design failures met

- obuf, first cut (one-third-strength cross-coupled pairs, two stages, o from one side):
  duty bench, tt, N = 12: clk_p 52.77%, clk_n 47.83%, crossing 52.48% (limit 53). Cause: the
  ring's legs cross near 0.25 V and are not mirror images within an edge, and the weak pairs
  left ya and yb 116 ps apart (replay of the ring's waveform), so o took its rise from one
  leg's early edge and its fall from the other leg's late one. Fix: half-strength pairs in
  three stages (replay: o 50.1% tt, 50.0% sf; duty bench tt N = 12: 49.27 to 51.04%).
- mux bench, first version: 4 min 28 s at tt, N = 12 (time step cap T/50, 2.56 us, 83k points).
  Cause: one transient of 20 windows on ~180 PSP devices. Fix: cap T/10 (the step control keeps
  fine steps on edges; the figure moved 0.2%), shorter check spans: 2 to 3 min a run. Still over
  the 2 min target at N = 12.
- mux bench, ff, N = 8: "timestep too small" at node ref, and the duty bench's operating point
  failed at node refo (band 7, tt). Cause: the ideal reference behind 200 ohm straight onto an
  inverter gate of ~3 fF (a 0.6 ps time constant). Fix: omux.ref is driven by the ideal
  source directly (in the product refo comes from the pfd's buffer, not through 200 ohm).
- mux bench, ff, N = 8: the output "did not follow" pll in the first ref-to-pll window. Cause:
  the bench's check began 58 ns after the switch, but the seeded stretch of one loop-clock low
  phase adds up to a period to the two loop-clock falling edges: the worst case is two reference
  periods plus three loop periods plus gate delays, ~61 ns at N = 8. Fix (bench): the check
  starts at 53 ns + 3.5 T after the switch.
- mux bench, ff, N = 8 and 12 (final scenario): ngspice stopped with "timestep too small" at
  1.31 us (node xmux.p1, omux's pll input inverter) and 1.23 us (xbuf.za, obuf's second
  stage). Cause: plain trapezoidal integration on very fast edges at ff, -40 C, 1.26 V.
  Fix (bench): trap with xmu = 0.45; both ff runs then completed (49.35 and 49.05 %), and
  every mux figure below comes from the bench with that option.
- omux / mux bench, tt, N = 8 (first pass, trap with xmu 0.45): the reference side's first
  flop (q1r) flipped at the reference's rising edge at 128 ns, so the ref side did not turn
  off and three later switches to ref followed neither clock. Cause (probe replay of the same
  deck with the flop's nodes written, second pass): the time step from 127.81 to 128.13 ns was
  312 ps, the bench's cap T/10, and covered the whole switching of the buffered reference (rc
  0.3 V -> 1.13 V, ckb 1.2 V -> 0.04 V in that one step); the slave's state at the end of the
  step (s 1.21 -> 0.35 V, q1r 0 -> 1.04 V) was the other solution of the latch's loop that
  Newton found, not a response of the circuit. The reference's 1.25 ns linear ramp gave the
  step control no breakpoint near the buffer's switching. The first pass's flop also had a
  weak point (read from its netlist, not simulated alone): in the overlap of ck and the
  lagging ckb, both slave gates pass only through NMOS devices at a 1.2 V node, so s was held
  by nothing. Fix: (bench) extra points on each reference ramp's own straight line at 3/8,
  1/2, 5/8 of the ramp; (circuit) latches with clocked-inverter keepers that are off whenever
  the input gate is on, both phases made once a side in a fixed order, planned-wire capacitors
  on the internal nodes. With the present omux and the old step control (plain trap, no
  ramp points), ff, N = 10 also did not switch to ref after the loop clock was stopped (ref
  on only after ~90 ns); the same deck cut at 480 ns and run with a 25 ps step switched at the
  second reference falling edge after the clear (en_r up at 415.5 ns).
- mux bench, ff, N = 10, second pass, plain trap with the ramp breakpoints: "timestep too
  small" at 602.9 ns, node pllc (obuf's output, 10 fF planned wire), while the loop clock was
  stopped. Cause: plain trapezoidal integration's undamped point-to-point ringing (not a
  node without capacitance: pllc carries 10 fF). Fix (bench): xmu = 0.45 kept; ff, N = 10 then
  gave 49.062 %.
- omux transistor count: the aim was well under 100 flattened; reached 140 (147 before).
  Cause: four static flops with asynchronous clear at 20 transistors each (80) plus the
  clock buffers, clear delays, requests, gate and buffers (60). Not fixed in this pass.
- mux bench run time: the aim was ~1.2 min a run; runs took 2.6 to 3.2 min (two runs at a
  time on the shared machine). Cause: ~1.9 us of transient with every loop-clock edge resolved
  (about 1200 to 1800 edges); the windows are set by the mux's own switching time (two
  reference periods each way). Not fixed in this pass.
- duty bench, ss, N = 12: "ring too slow to measure" at band 8 in the band search. Cause: a
  21 ns search run gave fewer than three rising edges after 10 ns on a slow band at 125 C.
  Fix (bench): a point that shows fewer than three edges is run once more at 45 ns.

### mux, one integration method and runts

The bench now runs trap with xmu = 0.3 for every run, with no second method, and counts runts.
`signoff sim signoff/txclk.toml mux --corner tt --at ratio=12`: 48.674 to 49.391 % (clk_p
shortest phase 1029.0 ps, clk_n 1014.0 ps; no runt). The planted fault omux_no_dead_clear on a
patched copy, same command: 0 (the output does not follow after four of the eight switches;
the run goes through at xmu = 0.3, where it stopped at 0.4).
