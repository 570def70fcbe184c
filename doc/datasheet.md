# lagoon-txclk datasheet (first cut, schematic)

Integer-N charge-pump PLL, IHP SG13G2, 1.2 V sg13_lv devices, rppd and cap_cmim passives.
40 MHz reference in; 320, 400 or 480 MHz differential out (N = 8, 10, 12) to four serializer
clock pins on each leg. Every figure on this page is marked by what it was simulated on:
**schematic** (hand-written transistor netlists with `cw_*` wire estimates, nothing drawn
yet), **model** (none yet: the z-domain model is not built) or **extracted layout** (none
yet). The signed figures of every row, with the corner where each stands worst, are in
doc/results.md, generated from the last whole sign-off run; the rows still open are on
`signoff/pending`.

## Operating conditions

| item | value |
|---|---|
| supply | 1.2 V +-5% (1.14 to 1.26 V) |
| junction temperature | -40 to 125 C |
| corners simulated | tt (1.2 V, 27 C); ss (1.14 V, 125 C, passives wcs); ff (1.26 V, -40 C, passives bcs); sf (1.14 V, -40 C); fs (1.26 V, 125 C) |
| reference | 40 MHz trapezoid, 1 ns 10-90% edges, behind 200 ohm |
| load on each leg | four branches of a 0.5 mm wire as a pi (50 fF, 44 ohm, 50 fF) and a 15 fF pin |

## Loop plan

| item | value | where it comes from |
|---|---|---|
| filter | R 20 kohm rppd, C1 31.8 pF, C2 1.27 pF cap_cmim: zero 250 kHz, pole ~6.5 MHz | design review DR-1 |
| pump | Iu = vr / Ru, Ru 40 kohm of the filter R's segment, vr = 0.085 vdd; Icp = Iu (4 + trim), 10.6 to 29 uA at tt | DR-2 |
| oscillator | three regenerative C2MOS latch stages, I2 from a \|Vtp\| replica over rppd plus vctrl over rppd; 16 bands of cap_cmim | DR-3 |
| crossover | the loop bench picks the trim whose crossover, from the measured Z(f), Icp and K', lies nearest 1.25 MHz | DR-1 |
| presets | lo / mid / hi = 0.333 / 0.48 / 0.625 vdd, driving vctrl and the R-C1 node | architecture |

## Blocks

| block | what it is | development figures (schematic) |
|---|---|---|
| bias | beta-multiplier constant-gm core on rppd with start-up and en clamps; three cascoded 10 uA sinks | start within 1% in 0.08 to 0.16 us; sink 7.1 (sf) to 15.0 uA (fs); 0.03 mW |
| vtoi | I2 = Vrep/Rv + vctrl/Rc: PMOS \|Vtp\| replica across Rv (rppd) filtered at 40 kHz (rppd, cmim), fast-settle switch fs; vctrl across Rc | vctrl to I2 bandwidth 118 to 209 MHz; settle 0.004 to 0.18% at 2.5 us; I2 noise 1.28e-7 /rtHz at 1 MHz (budget 2.5e-8, open) |
| vco_core | three differential regenerative delay elements (two C2MOS inverters cross-coupled, input devices at the rails, I2 sinks and I1 sources switched by the inputs), bank of 6 fF cmim units on every latch node | 16 bands over 162 to 1010 MHz across corners; steps 4 to 9.5%; ring ~0.25 mW at 478 MHz (tt) |
| pfd | reference buffer; three-state PFD of two TSPC flops, a NOR and a two-inverter reset delay; matched up/upb/dn/dnb | reset pulse 144 to 288 ps; dead zone 0 ps; 0.02 mW |
| cp | current steering with cascoded units, trim groups of 1, 2, 4 units switched at their gates; dummy node held at vctrl by a unity-gain amplifier | mismatch 0.5 to 1.6% over codes and window; 0.09 to 0.15 mW |
| lf | series R and C1, shunt C2; preset ladder powered only while a preset is selected; always-on vr string | presets settle in 0.08 to 0.18 us; leakage on vctrl at 125 C about 6 nA |
| div2 | input buffer and a TSPC divide-by-2; an identical div2 on on is the equal dummy (DR-10) | with div456: divides right up to 2769 MHz (ss) |
| div456 | static three-flop synchronous counter, /4 /5 /6 on r1 r0 = 00 01 10 (11 is /6), fb retimed by a fourth flop | no lock-up on a ratio change (row ratio_change) |
| obuf | three stages of equal inverter pairs tied by half-strength cross-coupled pairs: the edge follows the op/on crossing | 0.28 mW at 480 MHz (tt) |
| omux | glitch-free 2:1 clock mux; each side's enable retimed by two own falling-edge flops, cross-coupled requests; pll_dead and ref_dead clear a side at once behind a ~2.5 ns rppd/cmim delay that keeps a frozen high phase whole | 0.085 mW (tt) |
| odrv | four-inverter op path and a transmission-gate-matched on path tied by weak cross-coupled pairs | 0.95 mW with the loads at 480 MHz (tt) |

The development figures come from the block benches while each block was designed; their runs
are recorded in doc/design/. The whole loop's figures are in doc/results.md.

## What the design does not yet do

- The control logic, the z-domain model, the jitter bench, the C bring-up code, the layout of
  the oscillator and the logic's flow are not built (see `signoff/pending`). Bandwidth, peaking,
  lock time, relock time, model agreement and jitter are therefore not yet figures.
- The oscillator's gain K' falls by 1.6 to 2.3 across the control window (doc/failures.md).
- I2's noise is about five times its budget at 1 MHz (doc/failures.md); the jitter row will
  show what that costs once its bench exists.
- No layout: every figure is schematic with estimated wire capacitance.
