# lagoon-txclk datasheet

Integer-N charge-pump PLL, IHP SG13G2, 1.2 V sg13_lv devices, rppd and cap_cmim passives.
40 MHz reference in; 320, 400 or 480 MHz differential out (N = 8, 10, 12) to four serializer
clock pins on each leg; lock, loss-of-lock and loss-of-reference flags; an APB register block
and C bring-up code. Every figure on this page is marked by what it was simulated on:
**schematic** (hand-written transistor netlists; vco_core from its extracted layout wherever a
bench holds the ring, as marked), **model** (the z-domain loop fitted at the corner to the
block benches) or **RTL** (the SystemVerilog in Icarus against the model). vco_core is the one
drawn block (doc/design/layout.md). The signed figures of every row, with the corner where each
stands worst, are in doc/results.md, generated from the last whole sign-off run; the rows still
open are on `signoff/pending`.

## Operating conditions

| item | value |
|---|---|
| supply | 1.2 V +-5% (1.14 to 1.26 V) |
| junction temperature | -40 to 125 C |
| corners simulated | tt (1.2 V, 27 C); ss (1.14 V, 125 C, passives wcs); ff (1.26 V, -40 C, passives bcs); sf (1.14 V, -40 C); fs (1.26 V, 125 C) |
| reference | 40 MHz trapezoid, 1 ns 10-90% edges, behind 200 ohm |
| load on each leg | four branches of a 0.5 mm wire as a pi (50 fF, 44 ohm, 50 fF) and a 15 fF pin |

## Operation

CTRL.enable raises the bias, vtoi's fast settle and the ring at once, with vctrl held at the mid
preset, so the divider runs before any reference edge. After 2.5 us the sequencer searches the
band by successive approximation on 48-cycle fb counts at the mid preset, counts fb over 160
cycles at the lo and hi presets, checks that the target lies 5% inside both window ends, sets
the pump trim from the slope, and releases vctrl to the loop. Four exact 32-cycle counts raise
lock. A window off by more than one count raises lol and starts a new search with the output
in bypass. Four fb edges without a reference edge raise lor and hold band, trim and vctrl
(HOLDOVER); the clock keeps running, and eight reference edges after its return the loop
reacquires without a search. While the reference is missing, the first fb falling edge in
LOCKED or HOLDOVER that finds dn high with no reference edge since the previous fall stops the
pump, half a period later (two such falls in the other states), so the held clock stays within
DR-6's 3% of its frequency. The logic's reference manual (doc/design/logic.md) gives the
states, the crossings and the cases of its bench.

Every transistor bench that needs band and trim (model, loop, acquire, settle) takes them from
the RTL, run in Icarus against the fit that the bench measured at its corner in the same run,
from a fixed reference phase; the bench prints the RTL's counts and the margin of each decision
in counts. Row `locked` shows the loop holding its frequency once in lock; an open loop started
in lock also meets it. Rows `correction`, `model_agreement` and `loop_gain` show the loop
correcting a 250 ps step of the reference's phase.

| figure | value | source |
|---|---|---|
| cold start to lock, every corner, N = 8, 10, 12 | 20.8 to 25.1 us | RTL against the model, model bench (whole run of da35b31) |
| cold start with a band step after the first count | 25.1 and 26.6 us | RTL against the model, logic bench (run of d546064) |
| cold start with the bias as slow as row bias_start allows | the same band and counts within one, lock in 20.8 to 21.7 us | RTL against the model, logic bench (run of e65a441) |
| relock after the reference returns | 3.9 us | RTL against the model, model bench (whole run of da35b31) |
| loop bandwidth and peaking after trim | 1.73 to 2.15 MHz, 1.04 to 1.56 dB, from the detector's slope at its zero-charge point | model (whole run of da35b31) |
| transistor loop started in lock, 250 ps reference phase step | 0.01 to 13.5% of the step left after 10 periods; within 8.0% of the model; loop gain -7.7 to +2.0% of the model's; 0.35 to 74.7 ppm over the 10 periods before the step | schematic, vco_core extracted, loop bench at the RTL's codes, 100 steps a ring cycle (whole run of da35b31) |
| acquisition from the RTL's codes at tt, N = 8, 10, 12 | 0.82 to 29.1 ppm over the last 40 of 160 periods, settled 2.05 to 2.43 us after the first compared edge | schematic, vco_core extracted, acquire bench (whole run of da35b31) |
| settling with a behavioural ring and dividers, RTL's codes, every corner | 0.025 to 40.9 ppm at all 15 points, settled 1.65 to 3.03 us after the first compared edge | schematic with the ring and dividers behavioural, settle bench (whole run of da35b31) |
| held clock over a loss of reference (row holdover), every corner, N = 8, 10, 12 | 0.046 to 0.084% of its frequency | RTL against the model, model bench (whole run of da35b31) |

## Loop plan

| item | value | where it comes from |
|---|---|---|
| filter | R 20 kohm rppd, C1 31.8 pF, C2 1.27 pF cap_cmim: zero 250 kHz, pole ~6.5 MHz | design review DR-1 |
| pump | Iu = vr / Ru, Ru 80 kohm (eight of the filter R's segments), vr = 0.085 vdd; Icp = Iu (4 + trim), trim<3:0>; Icp R within 3.7 to 5.8% of (4 + trim) vr / 4 at every trim code at tt, ss and ff (project row pump_gain, cp bench, schematic, on 5f96594; sf and fs not yet run) | DR-2, R4-5, R4-10 |
| oscillator | three regenerative C2MOS latch stages, I2 from a \|Vtp\| replica over rppd plus vctrl over rppd; 16 bands of cap_cmim | DR-3 |
| gain trim | counts c_lo, c_hi at the presets; s = c_hi - c_lo, x = (160 - c_lo)/s; trim is the code whose (4 + trim) s (1 + A (0.5 - x)) lies nearest G; A = 5/8, G = 283, found from the tt, ss and ff fits on the detector's slope at its zero-charge point | DR-2, DR-14, R4-5 |
| band reserve | 7 c_lo - s <= 1064 and 7 c_hi + s >= 1176 (the target 5% inside the window ends 0.35 and 0.80 V) | DR-12 |
| presets | lo / mid / hi = 0.333 / 0.48 / 0.625 vdd, driving vctrl and the R-C1 node | architecture |
| detector | the net charge per reference edge measured at its zero-charge point and +-5, 10, 25, 100 and 250 ps about it (PFD and pump in transistors); bandwidth, peaking and the noise transfer use the slope at the zero-charge point, the step and the plant the whole curve, and long pulses the plain pump current | design review R3-4, R3-11 |

## Blocks

| block | what it is | development figures (schematic) |
|---|---|---|
| bias | beta-multiplier constant-gm core on rppd with start-up and en clamps; three cascoded 10 uA sinks | start within 1% in 0.08 to 0.16 us; sink 7.1 (sf) to 15.0 uA (fs); 0.03 mW |
| vtoi | I2 = Vrep/Rv + vctrl/Rc: PMOS \|Vtp\| replica across Rv (rppd) filtered at 40 kHz (rppd, cmim), fast-settle switch fs; vctrl across Rc | vctrl to I2 bandwidth 123 to 214 MHz; settle 0.005 to 0.18% at 2.5 us; I2 noise 1.14e-7 to 1.34e-7 /rtHz at 1 MHz with the ring's sinks (budget 2.5e-8, open); A2's pair keeps 0.14 to 0.28 V (whole run of 5b52f44) |
| vco_core | three differential regenerative delay elements (two C2MOS inverters cross-coupled, input devices at the rails, I2 sinks and I1 sources switched by the inputs), bank of 6.75 fF cmim units on every latch node; drawn (doc/design/layout.md) | extracted: 16 bands over 146 to 924 MHz across corners and temperatures, steps at least 2.8%, overlap at least 9.1% (vco bench, whole run of 31c59bb) |
| pfd | reference buffer; three-state PFD of two flops that hold their state until reset, a NOR and a two-inverter reset delay; matched up/upb/dnp/dnpb; in LOCKED and HOLDOVER (input dlim) the pump's dn is cut 2.59 ns (tt) to 3.70 ns (ss) after it sets while the logic's dn stays set (pfd bench, 37ea1b6) | detects frequency: fb 10% fast or slow gives -9.27 / +9.30 uA mean pump current, 15 ns late +11.15 uA, reset pulse 218 ps, 0.022 mW (pfd bench at tt, whole run of 64625f2); dead zone 0 ps at every corner (whole run of 5b52f44) |
| cp | current steering with cascoded units, trim groups of 1, 2, 4, 8 units switched at their gates; dummy node held at vctrl by a unity-gain amplifier | mismatch 0.5 to 1.6% over codes and window; 0.09 to 0.15 mW |
| lf | series R and C1, shunt C2; preset ladder powered only while a preset is selected; always-on vr string | presets settle in 0.08 to 0.18 us; leakage on vctrl at 125 C about 6 nA |
| div2 | input buffer and a TSPC divide-by-2; an identical div2 on on is the equal dummy (DR-10) | with div456: divides right up to 2769 MHz (ss) |
| div456 | static three-flop synchronous counter, /4 /5 /6 on r1 r0 = 00 01 10 (11 is /6), r1 r0 loaded at the start of a count, fb retimed by a fourth flop | every period a whole count of the old or the new ratio on a change (row ratio_change) |
| obuf | three stages of equal inverter pairs tied by half-strength cross-coupled pairs: the edge follows the op/on crossing | 0.28 mW at 480 MHz (tt) |
| omux | glitch-free 2:1 clock mux; each side's enable retimed by two own falling-edge flops, cross-coupled requests; pll_dead and ref_dead clear a side at once behind a ~2.5 ns rppd/cmim delay that keeps a frozen high phase whole | 0.085 mW (tt) |
| odrv | four-inverter op path and a transmission-gate-matched on path tied by weak cross-coupled pairs | 0.95 mW with the loads at 480 MHz (tt) |

The development figures come from the block benches while each block was designed; their runs
are recorded in doc/design/ and the design failures.

## Layout and extraction

vco_core is drawn by layout/vco_core.py with the kit's device cells, passes the kit's DRC deck
and LVS, and is extracted (capacitance only) into every bench that holds the ring. Its drawn
latch nodes carry 12.5 to 13.7 fF of wire against the 4 fF that the schematic estimated, so the
ring was retuned on the extracted netlist (bank 1.125x, I2 1.41x; doc/design/layout.md). The
table gives each row's worst figure and margin with the schematic ring (before the layout) and
with the extracted, retuned ring.

<!-- margins: begin -->
Generated by tools/margins.py from the whole sign-off run of 72c8288 (schematic) and the whole sign-off run of 31c59bb (rows with one run voided by a bench error show '-') (vco_core extracted from its layout); do not edit by hand. Margin: distance of the worst figure from the nearer bound, in the row's unit, positive when met.

| row | limit | unit | schematic: worst (where) | margin | extracted: worst (where) | margin | change |
|---|---|---|---|---|---|---|---|
| acquire | <= 100 | ppm | 50.841 (tt ratio=8) | 49.16 | 48.46 (tt ratio=8) | 51.54 | +2.381 |
| range_low | <= 300 | MHz | 287.35 (ff temp=125) | 12.65 | 285.2 (ff temp=125) | 14.8 | +2.15 |
| range_high | >= 510 | MHz | 603.08 (ss temp=125) | 93.08 | 528.87 (ss temp=125) | 18.87 | -74.21 |
| band_overlap | >= 1 | % | 10.941 (ss temp=125) | 9.941 | 9.078 (ss temp=125) | 8.078 | -1.863 |
| band_order | >= 0.5 | % | 3.989 (ff temp=-40) | 3.489 | 2.828 (ff temp=-40) | 2.328 | -1.161 |
| band_hold | >= 0 | % | 5.438 (ss) | 5.438 | 1.377 (sf) | 1.377 | -4.061 |
| bandwidth | >= 1.5 and <= 3 | MHz | 2.6197 (sf) | 0.3803 | 2.6521 (fs) | 0.3479 | -0.0324 |
| peaking | <= 2 | dB | 1.287 (ff) | 0.713 | 1.264 (ff) | 0.736 | +0.023 |
| lock_time | <= 30 | us | 22.575 (tt) | 7.425 | 22.575 (ss) | 7.425 | +0 |
| relock_time | <= 10 | us | 4.751 (ff) | 5.249 | 4.751 (ff) | 5.249 | +0 |
| locked | <= 100 | ppm | 95.008 (ss ratio=8) | 4.992 | - | - | - |
| correction | <= 60 | % | 0.64 (tt ratio=10) | 59.36 | - | - | - |
| model_agreement | <= 20 | % | 6.79 (ff ratio=8) | 13.21 | - | - | - |
| settle | <= 100 | ppm | 42.839 (ss ratio=12) | 57.16 | 32.647 (ss ratio=12) | 67.35 | +10.19 |
| spur | <= -32 | dBc | -58.49 (tt ratio=10) | 26.49 | - | - | - |
| power | <= 16 | mW | 2.016 (tt ratio=12) | 13.98 | 2.051 (tt ratio=12) | 13.95 | -0.035 |
| jitter | <= 14 | ps | - | - | - | - | - |
| duty | >= 47 and <= 53 | % | 51.784 (sf ratio=10) | 1.216 | 51.808 (sf ratio=12) | 1.192 | -0.024 |
| duty_mismatch | >= 47 and <= 53 | % | 52.274 (tt ratio=12 sample 29) | 0.726 | 52.027 (tt ratio=12 sample 28) | 0.973 | +0.247 |
| mux_phase | >= 40 | % | 47.637 (sf ratio=12) | 7.637 | 47.637 (sf ratio=12) | 7.637 | +0 |
| bias_start | <= 2 | us | 0.16431 (tt) | 1.836 | 0.16431 (tt) | 1.836 | +0 |
| dead_zone | <= 5 | ps | 0 (tt) | 5 | 0 (tt) | 5 | +0 |
| pump_match | <= 5 | % | 1.6243 (fs) | 3.376 | 1.6243 (fs) | 3.376 | +0 |
| divider_speed | >= 600 | MHz | 2769 (ss) | 2169 | 2769 (ss) | 2169 | +0 |
| logic_tests | <= 0 |  | 0 (tt) | 0 | 0 (tt) | 0 | +0 |
| flow_setup | >= 0 | ns | - | - | - | - | - |
| flow_hold | >= 0 | ns | - | - | - | - | - |
| flow_drc | <= 0 |  | - | - | - | - | - |
| holdover | <= 3 | % | 1.3283 (tt) | 1.672 | 1.3283 (tt) | 1.672 | +0 |
| pump_gain | >= -10 and <= 10 | % | 6.1158 (fs) | 3.884 | 6.1158 (fs) | 3.884 | +0 |
| vtoi_settle | <= 0.5 | % | 0.18402 (sf) | 0.316 | 0.1842 (sf) | 0.3158 | -0.00018 |
| pfd_frequency | >= 0.7 |  | 0.90557 (fs) | 0.2056 | 0.90557 (fs) | 0.2056 | +0 |
| pfd_gain_flat | <= 10 | % | 47.877 (ff) | -37.88 | 47.877 (ff) | -37.88 | +0 |
| sink_vds | >= 0.25 | V | 0.0576 (ss temp=-40) | -0.1924 | 0.0505 (ss temp=-40) | -0.1995 | -0.0071 |
| vtoi_pair_vds | >= 0.1 | V | 0.14327 (ss) | 0.04327 | 0.14327 (ss) | 0.04327 | +0 |
| vtoi_bandwidth | >= 20 | MHz | 123.24 (ss) | 103.2 | 120.43 (ss) | 100.4 | -2.81 |
| i2_noise | <= 2.5e-08 | 1/sqrt(Hz) | 1.3356e-07 (ss) | -1.086e-07 | 1.3176e-07 (ss) | -1.068e-07 | +1.8e-09 |
| pfd_enable_hold | <= 60 | mV | 0.084177 (fs) | 59.92 | 0.084177 (fs) | 59.92 | +0 |
| pfd_enable_hold_dn | <= 60 | mV | 0.10065 (fs) | 59.9 | 0.10065 (fs) | 59.9 | +0 |
| ratio_change | <= 0 | periods | 0 (tt) | 0 | 0 (tt) | 0 | +0 |
| loop_gain | >= -10 and <= 10 | % | 5.41 (fs ratio=12) | 4.59 | - | - | - |
<!-- margins: end -->

## Random jitter

Random jitter is an estimate: the ring's period measured first; 30 charge kicks a node placed
from that period in one noiseless transient give the impulse sensitivity (the bench fails when
a node's kicks leave a phase gap over 1.5 kicks); `.noise` at the kicks' phases gives each
device's share, and flicker is summed device by device; vtoi's I2 path and I1's path (the vp1
pair) are sources of their own with their own sensitivities; the loop-side sources (pump,
filter R, reference buffer, PFD, divider, output path) follow. Each is shaped by the loop
fitted at the corner and integrated from 10 kHz to 20 MHz (bench jitter).

| run | N = 8 | N = 10 | N = 12 |
|---|---|---|---|
| before: whole run of 31c59bb, tt (old bench, I2 path at 1x) | 14.42 | 12.76 | 12.44 |
| repaired bench, I2 path at 1x (`signoff sim ... jitter --corner tt` on 6ea2ce8) | 15.39 | 13.39 | 13.27 |
| old bench, I2 path at 5x (`signoff sim ... jitter --corner tt` on d6998fb) | 8.62 | 7.52 | 7.62 |
| repaired bench, I2 path at 5x (`signoff sim ... jitter --corner tt` on ffcb5ba) | 9.69 | 9.59 | 9.11 |
| whole run of da35b31, tt | 9.71 | 9.60 | 9.11 |
| whole run of da35b31, ss | 10.49 | 10.52 | 10.52 |
| whole run of da35b31, ff | 9.33 | 8.44 | 8.44 |
| whole run of da35b31, sf | 10.06 | 9.34 | 9.45 |
| whole run of da35b31, fs | 9.55 | 9.87 | 10.10 |

Row jitter (14 ps) is met at every corner and N; the stretch row (10 ps) is missed at five of
the fifteen points, 10.52 ps worst at ss. The plot below is from the whole run of da35b31
(tt, N = 12).

![phase noise by source](plots/phase_noise_tt_n12.png)

## Registers

Byte offsets on paddr<4:0>; 16-bit registers, APB on pclk. A write that sets a reserved or
read-only bit, a write with ratio 11, a write to COUNT or ID, and any access to another offset
get pslverr and change nothing. The same map is the C header `sw/txclk_regs.h`.

| offset | name | bits | access | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | 0 enable | RW | power up and run the sequencer |
| | | 1 start | W, reads 0 | restart the calibration |
| | | 2 bypass | RW | output from the reference once locked (reset 1) |
| | | 4:3 ratio | RW | 00 N = 8, 01 N = 10, 10 N = 12; 11 refused |
| | | 5 manual_band, 6 manual_trim | RW | use BAND.manual, TRIM.manual |
| 0x04 | STATUS | 0 lock | R | lock (live, low while lor) |
| | | 1 lol | R, W1C | loss of lock seen (sticky) |
| | | 2 lor | R | loss of reference (live, from the fb domain) |
| | | 3 band_err | R, W1C | calibration failed, ERROR entered (sticky) |
| | | 6:4 state | R | sequencer state |
| | | 8:7 cause | R | why ERROR was last entered: 0 band, 1 count windows, 2 acquisition, 3 reference |
| 0x08 | BAND | 3:0 in use | R | band code driven |
| | | 11:8 manual | RW | manual band code (reset 8) |
| 0x0C | TRIM | 3:0 in use | R | trim code driven |
| | | 11:8 manual | RW | manual trim code (reset 8) |
| 0x10 | COUNT | 8:0 | R | last count window's fb edges |
| 0x14 | ID | 15:0 | R | 0x7C01 |

## C bring-up

| function | does |
|---|---|
| txclk_power_up | checks ID, clears sticky flags, writes CTRL, waits for lock |
| txclk_set_ratio | writes the ratio, waits for the old lock to drop and the new one |
| txclk_set_bypass | writes CTRL.bypass |
| txclk_recover | waits for lor to clear, restarts from ERROR, clears lol, waits for lock |
| txclk_power_down | bypass, then enable low, waits for OFF |
| txclk_wait_lock | polls STATUS for LOCKED or band_err |

Registers are reached through two callbacks (read, write); every wait is a count of STATUS
polls given by the caller; every failure is an error code (1 argument, 2 bus, 3 ID, 4
time-out, 5 band error, 6 no reference, 7 loss of lock).

## What the design does not yet do

- The logic's OpenROAD flow is not built (see `signoff/pending`); only vco_core is drawn.
- Random jitter meets its row at every corner but misses the stretch row at five of fifteen
  points (10.52 ps at ss; whole run of da35b31).
- The detector gain near lock is 1.41 Icp against 1.02 at 100-200 ps (project row
  pfd_gain_flat, open); the model takes the measured curve, and the trim's gain target is found
  on the slope at zero charge (design review R4-5).
- The ring's I2 sinks keep 0.06 to 0.11 V of Vds at the top of the window (project row
  sink_vds, open), and K' falls by 1.8 to 2.5 across the window.
- I2's noise is 2.4 to 2.8 times its budget at 1 MHz after the I2 path was scaled five times
  (row i2_noise, open; vtoi bench on d6998fb): the ring's own sinks give 4.1e-8 of the 2.5e-8
  alone, so the ring's own current is the next lever.
- The band bank's switched-off capacitors leave their bottom plates floating, so the ring runs
  up to 0.1% slow for microseconds after a start; the plate bias is not built (design
  failures, vco_core and vtoi).
- Started in lock, the transistor loop reads up to 74.7 ppm over the 10 periods before the
  phase step (sf, N = 10, against 100; whole run of da35b31). At 100 steps a ring cycle about
  25 ppm of that figure may still be integration error (200 steps read 17.0 against 41.9 ppm
  at tt, N = 8; design failures, model), and the dividers' starting state, which the operating
  point sets, moved it from 0.15 to 18.0 ppm at tt, N = 8 (design failures, Benches).
- The model's divider delay is the mean over every fb edge of its run, including the first,
  which comes from the divider's start state: at N = 10 and 12 it reads 490.2 ps where the
  steady edges give 494.3 ps (tt, model bench; design failures, model).
