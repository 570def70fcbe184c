# Oscillator: vtoi and vco_core (notes for the datasheet)

> Development record of this block, kept as the designer wrote it. The runs named here used
> working copies of the sign-off configuration (signoff/h_*.toml, not kept) that held the same
> benches as signoff/txclk.toml, and scratch decks in scratch folders that are not kept. The
> figures that are signed are those of the whole run, in the results of the last whole sign-off run.
>
> Since written, the benches named here were made faster (fewer or shorter runs); where this
> record and a bench's own description differ about what the bench runs, the bench's is current.

Schematic figures of the ring as first designed (wire estimates `cw_*` in place, before the
layout; the drawn ring and its retune are in the layout's design note). Each figure names the
run that made it. `signoff sim signoff/h_osc.toml BENCH --corner C` is a scratch
configuration (cells vtoi, vco_core, bias; the same benches as the project's configuration).

## vco_core

- Ring of three differential regenerative delay elements after Chen, Liao and Tzou (ISCAS 2000),
  section 3. Each element: two C2MOS inverters cross-coupled as a latch; the input-gated
  devices sit at the rails and the latch-gated devices at the output (the Fig. 8(b)
  arrangement), and each inverter's two input devices take the same input, so a stack can
  only pull its output one way in each half cycle (no path vdd to vss). Four input-controlled
  switches: an NMOS switch per node to its own I2 sink (gate vn2) and a PMOS switch per node
  from an I1 source (gate vp1), I1 = I2/8.
- Stage 1 takes stage 3's outputs crossed; op/on are stage 3's latch nodes. Both nodes of
  every stage carry the same devices and the same bank, so the differential crossing is
  symmetric; one leg at vdd/2 is not (42% high, ss 125 C, first-cut sizing, ideal bias): the
  I2 phase makes each fall slower than each rise, and obuf takes the legs as a pair.
- en low: footers cut every I2 sink, headers every I1 source, and every stage is held at
  outp = vdd, outn = vss; stage 1, whose inputs then ask it to discharge outp, has stronger
  holds so the held state is the only DC solution. When en rises stage 1 discharges p1 at
  once, so the ring starts on the first I2 edge (every run of the vco bench starts it this
  way: 32 starts a temperature at every corner).
- Band bank: cap_cmim through NMOS switches, the same bank on both nodes of a stage; the bit
  weights are spread over the three stages (ring-total 2, 4, 8, 18 units of the least 6 fF
  cmim) so that the least cmim serves an LSB of about 10% of frequency; code +1 always adds cap.
- Local decoupling on vn2 (1 pF to vss) and vp1 (0.5 pF to vdd): without them the ring's
  edges kicked vn2 down 90 mV at start and vp1 drifted 0.1 V over 10 ns (ss, -40 C).
- Frequency against I2 (ideal bias, code 0, tt, a first-cut bank): 662 MHz at 160 uA a sink,
  879 MHz at 320 uA, i.e. f goes as about I2^0.4 (part of each stage delay is the latch's
  regeneration).

## vtoi

- Iout = Vrep/(5 Rv) + vctrl/Rc into the vn2 diode (2.67:1 to each ring sink as first designed,
  3.76:1 after the layout, 0.75:1 since the I2 path was scaled five times, fourth pass below);
  Vrep is the Vsg of
  a PMOS replica with its bulk at its source (about |Vtp|), held across Rv (rppd, ~6.9 kohm; ~35
  kohm before the fourth pass) by
  amplifier A1, whose output reaches the output copy through Rf-Cf (500 kohm rppd, 8 pF cmim:
  40 kHz), a 1:5 copy since the fifth pass (1:1 before). fs shorts Rf through a transmission
  gate. Amplifier A2 holds vctrl across Rc (rppd, ~1.66 kohm since the fifth pass; ~1.86 kohm
  in the fourth, ~9.3 kohm before). Both amplifiers have NMOS pairs in weak inversion: a PMOS pair has no headroom at
  vctrl = 0.80 V with a 1.14 V supply.
- vctrl enters gates only.

## Ports and structure

| vco_core port | function |
|---|---|
| vn2 | gate of the I2 sinks, from vtoi; I2 discharges a high latch node from vdd to about vdd - \|Vtp\|, so a stage's delay is about C \|Vtp\| / I2 |
| vp1 | gate of the small I1 sources (I1 = I2/8) that cancel clock feedthrough |
| en | high runs the ring; low cuts every I2 and I1 path and holds each stage at outp = vdd, outn = vss |
| b3..b0 | band code 8 b3 + 4 b2 + 2 b1 + b0; code + 1 adds cap and slows the ring |
| op, on | differential output, stage 3's latch nodes |

Each delay element is non-inverting; stage 1 takes stage 3's outputs crossed, so the period is
six stage delays. In each C2MOS inverter the input-gated devices sit at the rails and the
latch-gated devices at the output (Fig. 8(b) of the paper), and both input devices of an
inverter take the same input, so there is never a path from vdd to vss.

Bank weights (ring total, in units of the least 6 fF cmim; each stage's bank on both its nodes):

| bit | stage 1 | stage 2 | stage 3 | total |
|---|---|---|---|---|
| b0 | 0 | 6 | 6 | 2 |
| b1 | 12 | 6 | 6 | 4 |
| b2 | 18 | 18 | 12 | 8 |
| b3 | 36 | 33 | 36 | 17.5 |

Bank switches scale with the cap (0.25u per 6 fF, Ron C ~ 40 ps); an open bit's bottom plate
floats and clamps one junction below vss in the first cycle.

| vtoi port | function |
|---|---|
| vctrl | loop filter voltage, 0.35 to 0.80 V; gates only |
| ib | 10 uA sink from the bias block; vtoi presents a PMOS diode |
| vn2 | gate of the ring's I2 sinks (vtoi's diode carries I2 / 0.75 since the fourth pass; I2 / 3.76 after the layout, I2 / 2.67 before it) |
| vp1 | gate of the ring's I1 sources (vtoi's diode carries 2.5 I1; I1 / 2 before the fourth pass) |
| fs | fast settle, active high during the bias wait: shorts the replica filter's resistor |

I2 = (\|Vtp\| / 5 Rv)(1 + (5 Rv / Rc) vctrl / \|Vtp\|): Irep = Vrep / Rv from a PMOS replica
(bulk at source, 5 uA) held across Rv by A1, filtered by Rf-Cf (40 kHz) and copied 1:5 into the
output; Ictl = vctrl / Rc held by A2, unfiltered. The fixed part is about 14 uA at tt, 3% of I2
at the top of the window and 6% at the bottom. A larger one narrows every band's span at
125 C, where the ring's delay is least bound to I2, below the step between bands plus the gain
trim's 5% reserve at each window end (design failures, vco_core and vtoi).

## Figures: vco bench (rows range_low, range_high, band_overlap, band_order)

Command: `signoff sim signoff/h_osc.toml vco --corner C` (both temperatures of the rows'
`at`; 32 transients a temperature, one ngspice process each; wall time 92 to 112 s a corner
with the two temperatures side by side).

| corner | temp | fmin_mhz (<= 300) | fmax_mhz (>= 510; 587 target) | overlap_pct (>= 1) | step_min_pct (>= 0.5) |
|---|---|---|---|---|---|
| tt | -40 | 216.04 | 795.64 | 19.02 | 4.14 |
| tt | 125 | 222.04 | 807.44 | 17.47 | 4.15 |
| ss | -40 | 162.41 | 612.96 | 14.18 | 4.28 |
| ss | 125 | 166.81 | 617.16 | 12.36 | 4.29 |
| ff | -40 | 284.01 | 1003.7 | 22.09 | 3.98 |
| ff | 125 | 289.85 | 1010.3 | 20.70 | 4.00 |
| sf | -40 | 210.51 | 760.75 | 18.04 | 4.12 |
| sf | 125 | 219.35 | 778.76 | 15.97 | 4.14 |
| fs | -40 | 221.20 | 827.07 | 19.81 | 4.15 |
| fs | 125 | 223.83 | 828.96 | 18.71 | 4.16 |

Least margins: range_low at ff 125 C (290 MHz, 3.4% under 300); range_high at ss -40 C
(613 MHz, 4.4% over the 587 MHz headroom target). Largest step between adjacent band centres
(from the tuning CSVs of the tt and ff runs): 9.5% (codes 0 to 1, tt), 9.4% (7 to 8, tt).
Window ratio f(0.80)/f(0.35) at tt: 1.32 to 1.38 over the bands (K' about 0.62 to 0.72 /V,
above the 0.55 /V target). doc/plots/tuning_tt.png comes from the two tt tuning CSVs
(`python3 tools/plot_tuning.py tt-40/tuning.csv tt125/tuning.csv`).

Second pass, the same bench with the K' figures added (41 transients a temperature: bands 0, 8,
15 also at 0.4625, 0.575, 0.6875 V; `signoff sim signoff/h_osc2.toml vco --corner tt`, 2 min
30 s wall): tt -40 C fmin 216.04, fmax 795.64, overlap 19.02, step_min 4.14, kprime_spread
1.887, kprime_min_pv 0.475; tt 125 C 222.04, 807.44, 17.47, 4.15, 1.660, 0.495. ss (same command, --corner ss, 2 min 40 s): -40 C 162.41, 612.96,
14.18, 4.28, kprime_spread 2.305, kprime_min_pv 0.357; 125 C 166.81, 617.16, 12.36, 4.29,
1.840, 0.395. ff (--corner ff): -40 C 284.01, 1003.7, 22.09, 3.98, 1.754, 0.534;
125 C 289.85, 1010.3, 20.70, 4.00, 1.624, 0.550. kprime_spread is over 1.6 at tt, ss and ff
(not run at sf, fs in this pass). Segment K' in
band 0 at tt -40 C: 0.90, 0.71, 0.57, 0.48 /V (the plot's tt curves now show the five points
in bands 0, 8, 15).

## Figures: drift bench (row band_hold)

Command: `signoff sim signoff/h_osc.toml drift --corner C`; 44 transients in one run (all bands at
mid = 0.48 vdd at both temperatures, then the picked bands at the window ends at the other one).

| corner | margin_pct (>= 0) | wall time |
|---|---|---|
| tt | 11.18 | 136 s |
| ss | 8.96 | 129 s |
| ff | 9.42 | 163 s |
| sf | 5.33 | 132 s |
| fs | 13.04 | 141 s |

Least: sf, the 480 MHz target picked at one extreme (run folder drift.csv lists each pick).

## Planted faults (checked on scratch copies with the vco bench)

- band_bits_swapped (b1 and b2 swapped in every bank): tt -40 C step_min_pct = -26.46
  (band_order fails; clean 4.14).
- i2_from_cgm (I2's fixed part from the constant-gm current on ib): ff 125 C fmin_mhz = 314.36
  (range_low fails; clean 289.85).

- After the vtoi repair (third pass), i2_from_cgm on a scratch copy of the committed design:
  ff 125 C fmin_mhz = 312.14 (range_low fails; clean 287.35).

## Figures: vtoi bench (the project's own vtoi figures)

Command: `signoff sim signoff/h_osc.toml vtoi --corner C` (about 6 s a corner).

| corner | i2_noise_100k | i2_noise_1m | i2_noise_10m | i2_gain | i2_bw_mhz | settle_pct |
|---|---|---|---|---|---|---|
| tt | 3.47e-7 | 1.28e-7 | 7.86e-8 | 1.801 | 162 | 0.025 |
| ss | 3.63e-7 | 1.38e-7 | 8.88e-8 | 1.930 | 118 | 0.011 |
| ff | 3.24e-7 | 1.17e-7 | 6.96e-8 | 1.814 | 209 | 0.041 |
| sf | 3.40e-7 | 1.24e-7 | 7.41e-8 | 1.825 | 174 | 0.180 |
| fs | 3.47e-7 | 1.30e-7 | 8.36e-8 | 1.899 | 142 | 0.004 |

- I2 noise is over the architecture's 2.5e-8 per root Hz budget at every frequency: at 10 MHz
  the floor is the thermal noise of the output branch (vn2 diode, Ictl mirror pair, Rc) at
  Iout ~ 75 uA with gm/Id ~ 10; below 1 MHz flicker. The ring's frequency moves as I2^0.4
  (above), so the frequency noise is 0.4x the I2 figure. Two quick variants were tried at tt
  (longer output copies: 2.65e-7 / 1.06e-7 / 7.5e-8, and a wider A2: broke the loop) and are
  not in the design.
- settle_pct: cold start, fs falling at 2.5 us; largest error over 2.55 to 3.5 us.

## Other runs (scratch decks, tt)

- Power at 478 MHz (band 5, vctrl 0.62 V, 10 fF a leg): ring 0.253 mW; vtoi with the bias
  block 0.321 mW.
- en low, DC: ring supply current 1.4 nA.

## Second pass: K' across the control window (finding; the fix is not in the design yet)

- The loop bench's ring run (band 4: 397, 451, 498, 521, 522 MHz at 0.35 .. 0.80 V, tt 27 C)
  ties the bias block's en to the ring's en with fs low and measures within 50 ns, before
  vtoi's replica filter and the bias have settled. The same deck with the bias en tied to the
  supply (scratch run, tt 27 C, no leg load) gave 450, 499, 541, 576, 606 MHz: no flattening,
  but the segment K' still falls from 0.92 to 0.45 /V across the window.
- Three causes found (scratch DC and ring runs of this design):
  1. I2 is linear in vctrl, so d ln I2/d vctrl = b/(a + b vctrl) falls by I2(0.80)/I2(0.35)
     (~1.8) over the window: 1.60 to 1.09 /V (tt -40 C, DC).
  2. A2 loses regulation at the top at 125 C: its 4u/1u mirror load puts the pair's drains
     within 21 to 30 mV of their sources at vctrl 0.80 V, and z leaves vctrl by 33 to 62 mV
     (every corner at 125 C, DC). The extra I2 this gives makes the top segment steeper by
     accident (tt 125 C: segment K' 0.82, 0.62, 0.50, 0.54 /V in band 0, spread 1.66).
  3. In the ring the I2 switch (2.5u/0.13u), not the sink, sets the current at high I2: the
     sink's drain sits at 0.16 V when outn passes 0.9 V (tt 125 C, band 0, vctrl 0.80 V), so
     d ln f/d ln I2 falls from ~0.57 to ~0.42 across the window (tt -40 C, band 4).
- A candidate that fixes all three (vtoi: A2 load 40u/1u, MPC/MPCO 32u/0.5u, Rc 140 squares,
  Rv 40 squares, a square-law term from an NMOS 1u/2.6u on vctrl plus a 0.75u/0.5u one over a
  diode, mirrored into vn2 through 8u/0.5u PMOS; vco_core: XS2/XS4 3.5u) gave kprime_spread
  1.36/1.11 (tt -40/125 C), 1.44/1.11 (ss), 1.30/1.09 (ff), 1.37/1.11 (sf), 1.35/1.11 (fs),
  and passed range_low, range_high, band_overlap and band_order at every corner and both
  temperatures (fmin 295.6 MHz at ff 125 C; fmax 567.6 MHz at ss 125 C, short of the 587 MHz
  target). It failed band_hold: drift margin_pct -1.57 at sf and -1.30 at ss (3.73 at tt, 7.63 at ff;
  fs not run), because its window
  ratio fell to 1.20 to 1.25 at 125 C (K' 0.32 to 0.49 /V). It is therefore not in the design;
  the next step is a larger variable share (Rc and the square-law term ~1.5x) with the fixed part
  cut to keep fmin under 300 MHz at ff 125 C.

## Third pass: review repairs (vtoi's A2, the ring's sinks, I2 noise)

- A2's input pair now has drain room at the top of the window: its mirror load's gate sits one
  NMOS follower's Vgs (4u/0.5u at 5 uA, weak inversion) below the pair's drain, and the Ictl
  devices XMPC/XMPCO are 96u/1u in twelve fingers (three times the W/L for a lower Vsg on o2,
  twelve times the area for flicker). z now follows vctrl at the top, which takes away the
  accidental steepening of the top segment: K' spreads more at 125 C (below).
- The ring's I2 sinks still sit under their switches. Three other arrangements were run and
  not taken (design failures, vco_core and vtoi); row sink_vds stays open.
- vtoi bench: i2_noise now reads the drain current noise of a ring sink as loaded in vco_core
  (vtoi's noise through the sink's gm and the sink's own noise), so it is not comparable with
  the table above; read the same way, the first cut gives 1.36e-7 at 1 MHz, tt.

Runs: `signoff sim signoff/txclk.toml BENCH --corner C --out build/sim-analog/NAME` (schematic).

| bench | corner | figures |
|---|---|---|
| vtoi | tt | i2_noise 3.05e-7 / 1.24e-7 / 8.96e-8 (100 kHz / 1 MHz / 10 MHz), i2_gain 1.789, i2_bw_mhz 170, settle_pct 0.025, pair_vds 0.201 V |
| vtoi | ss | i2_noise 3.12e-7 / 1.34e-7 / 1.01e-7, i2_gain 1.790, i2_bw_mhz 123, settle_pct 0.011, pair_vds 0.143 V |
| vtoi | sf | i2_noise 3.05e-7 / 1.22e-7 / 8.51e-8, i2_gain 1.808, i2_bw_mhz 178, settle_pct 0.184, pair_vds 0.193 V |
| vtoi | ff | i2_noise 2.87e-7 / 1.14e-7 / 7.96e-8, i2_gain 1.798, i2_bw_mhz 214, settle_pct 0.042, pair_vds 0.276 V |
| vtoi | fs | i2_noise 2.94e-7 / 1.25e-7 / 9.46e-8, i2_gain 1.780, i2_bw_mhz 142, settle_pct 0.0045, pair_vds 0.226 V |
| vco | tt -40 / 125 C | fmin 214.25 / 219.90, fmax 788.95 / 785.40, overlap 18.92 / 15.54, step_min 4.135 / 4.159, kprime_spread 1.912 / 2.236, sink_vds 0.076 / 0.088 V |
| vco | ff -40 / 125 C | fmin 281.62 / 287.35, fmax 995.81 / 992.76, overlap 22.01 / 19.58, step_min 3.989 / 4.000, kprime_spread 1.783 / 2.018, sink_vds 0.085 / 0.112 V |
| vco | ss -40 / 125 C | fmin 161.11 / 165.18, fmax 610.19 / 603.08, overlap 14.47 / 10.94, step_min 4.283 / 4.296, kprime_spread 2.147 / 2.471, sink_vds 0.058 / 0.074 V |
| vco | sf -40 / 125 C | fmin 208.17 / 216.75, fmax 754.07 / 757.36, overlap 18.15 / 14.20, step_min 4.128 / 4.148, kprime_spread 2.067 / 2.374, sink_vds 0.071 / 0.087 V |
| vco | fs -40 / 125 C | fmin 219.62 / 221.96, fmax 820.46 / 807.98, overlap 19.65 / 16.85, step_min 4.146 / 4.165, kprime_spread 1.821 / 2.101, sink_vds 0.113 / 0.109 V |
| drift | tt / ss / ff / sf / fs | margin_pct 12.01 / 5.44 / 10.20 / 6.39 / 10.59 |

band_hold's margin at ss fell from 8.96 to 5.44: with A2 regulating, I2 at the top of the
window at 125 C is no longer raised by the lost regulation, so the window is narrower there.

## Fourth pass: the I2 path five times (design review R4-1, R4-4, R4-14)

vtoi's budget is 2 mW (architecture, Budgets). The I2 path is scaled five times in current and
gate area at the same current density: the vn2 diode 21.25u/0.5u in five fingers (the ring's
16u/0.5u sinks are now 0.75:1 copies of it), XMP1 and XMP1O, XMPC and XMPCO (480u/1u), Rv and
Rc five times as wide (6.9 and 1.86 kohm), A2 (100 uA tail, 25 uA follower, XCC2 5 pF) and the
vp1 pair (XMN1 5u, XMP1D 10u). A1's tail is 10 uA: at 5 uA the five-times Irep gates left
settle_pct 0.264% at sf (0.028% at 10 uA). A2's pair is 50u/0.5u, the five-times W/L at a
quarter of the five-times area: at 100u/1u its gate loaded vctrl enough that the model's
filter fit failed (design failures, vco_core and vtoi). The ring's current is unchanged (I2
394 uA a sink at vctrl 0.575 V, tt, against 391).

Runs: `signoff sim signoff/txclk.toml BENCH --corner C` on d6998fb (schematic vtoi and bias,
vco_core extracted).

| bench | corner | figures |
|---|---|---|
| vtoi | tt | i2_noise 1.80e-7 / 6.64e-8 / 4.30e-8 (100 kHz / 1 MHz / 10 MHz), i2_gain 1.784, i2_bw_mhz 240, settle_pct 0.025, pair_vds 0.248 V, power_mw 1.514 |
| vtoi | ss | i2_noise 1.83e-7 / 7.06e-8 / 4.81e-8, i2_gain 1.789, i2_bw_mhz 155, settle_pct 0.011, pair_vds 0.195 V, power_mw 1.347 |
| vtoi | ff | i2_noise 1.70e-7 / 6.10e-8 / 3.83e-8, i2_gain 1.793, i2_bw_mhz 310, settle_pct 0.041, pair_vds 0.320 V, power_mw 1.739 |
| vtoi | sf | i2_noise 1.79e-7 / 6.50e-8 / 4.07e-8, i2_gain 1.806, i2_bw_mhz 235, settle_pct 0.028, pair_vds 0.242 V, power_mw 1.375 |
| vtoi | fs | i2_noise 1.73e-7 / 6.63e-8 / 4.53e-8, i2_gain 1.780, i2_bw_mhz 191, settle_pct 0.0045, pair_vds 0.271 V, power_mw 1.693 |
| vco | tt -40 / 125 C | fmin 198.11 / 213.99, fmax 713.90 / 710.83, overlap 20.01 / 13.47, step_min 3.001 / 3.002, kprime_spread 2.160 / 2.662, sink_vds 0.061 / 0.073 V |
| vco | ss -40 / 125 C | fmin 146.24 / 157.54, fmax 534.92 / 529.82, overlap 15.56 / 8.95, step_min 3.145 / 3.152, kprime_spread 2.555 / 2.825, sink_vds 0.056 / 0.065 V |
| vco | ff -40 / 125 C | fmin 266.11 / 285.45, fmax 928.20 / 927.70, overlap 23.15 / 17.79, step_min 2.833 / 2.841, kprime_spread 1.935 / 2.396, sink_vds 0.079 / 0.090 V |
| vco | sf -40 / 125 C | fmin 190.70 / 209.41, fmax 678.29 / 682.02, overlap 19.56 / 12.31, step_min 2.987 / 3.001, kprime_spread 2.433 / 2.811, sink_vds 0.062 / 0.080 V |
| vco | fs -40 / 125 C | fmin 204.45 / 217.38, fmax 746.92 / 735.76, overlap 20.68 / 14.78, step_min 3.001 / 3.010, kprime_spread 2.016 / 2.503, sink_vds 0.069 / 0.073 V |
| drift | tt / ss / ff / sf / fs | margin_pct 9.341 / 3.97 / 10.789 / 1.37 / 9.336 |
| duty | tt, N = 12 | duty_pct 49.42 to 50.89; mismatch run (30 samples) 48.07 to 52.21 |
| duty | ss, N = 12 | duty_pct 48.92 to 51.54; mismatch run: 29 of 30 samples measured, sample 29 stopped in the bench's band search (band 0 at mid vctrl 477.5 MHz, under 480); main's 877b110 stops in 4 of 30 there (sample 7: 479.8 MHz) |
| duty | ff, N = 8 | duty_pct 49.57 to 50.64; mismatch run 48.76 to 51.36 |
| jitter | tt | rj_ps 8.62 / 7.52 / 7.62 for N = 8 / 10 / 12; I2 path 6.04 / 5.26 / 5.09 ps; the bench's i2_noise_1m 5.51e-8 / 5.49e-8 / 5.33e-8 |

- Every oscillator and band row holds with margin near the previous figures: range_low's worst is
  285.45 MHz at ff, 125 C (285.2 in the whole run of 31c59bb), range_high's 529.82 MHz at ss,
  125 C, band_hold's 1.37% at sf (1.377 before). sink_vds stays open as before.
- I2's noise at 1 MHz, tt, by device (per-device `.noise` of the vtoi bench's circuit, relative
  to I2): the measured ring sink 4.12e-8 (38.5% of the power), the vn2 diode 3.43e-8 (26.6%),
  XMPC and XMPCO 2.4e-8 each (13% each), XMP1O 1.44e-8 (4.7%), Rc 6.7e-9, A2's pair 5.1e-9
  each. The sink's own share is the floor the row cannot go below at today's ring current.
- Planted faults on scratch copies of d6998fb: vtoi_filter_cap_removed, settle_pct 1.28 / 1.19
  / 1.20 / 1.47 / 1.16% at tt / ss / ff / sf / fs (vtoi_settle fails at every corner);
  i2_from_cgm (XMP1O a 26u/1u copy of ib, 6.5 times its 10 uA), fmin_mhz 310.59 at ff, 125 C
  (range_low fails; clean 285.45).
- Not run in this pass: duty at the other corners and N, the loop bench's power
  row (vtoi adds about 1.2 mW at the top of the window to the 2.05 mW measured before, against
  16), the jitter bench at the other corners.

