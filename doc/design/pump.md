# Bias, charge pump and loop filter (bias, cp, lf)

> Development record of this block, kept as the designer wrote it. The runs named here used
> working copies of the sign-off configuration (signoff/h_*.toml, not kept) that held the same
> benches as signoff/txclk.toml, and scratch decks in scratch folders that are not kept. The
> figures that are signed are those of the whole run, in the results of the last whole sign-off run.

Schematic figures from the bias and cp benches, every corner of the specification
(tt 1.2 V 27 C; ss 1.14 V 125 C wcs; ff 1.26 V -40 C bcs; sf 1.14 V -40 C; fs 1.26 V 125 C).
Runs: `signoff sim signoff/h_pump.toml BENCH --corner C` (BENCH bias or cp),
one ngspice thread; bias ~2 s a corner, cp 10-15 s a corner.

## bias (analog/bias.spice)

Beta-multiplier constant-gm core: NMOS MN1 (8u/4u) and MN2 (4 x MN1) on Rs (2 x rppd
1u x 18.6u, ~9.6 kohm), PMOS mirror 8u/1u. Three sinks: copies of MN1 (8u/4u) under NMOS
cascodes (8u/1u, gate vcn from a weak diode), the mains at Vds ~0.24 V. Start-up: MS1 copies
the core current into node x against a weak long pull-down MS2 (~1.2 uA); while the core is
off, x is low and MS3 pushes current into vn; running, x sits near vdd and MS3 is off. en low
clamps vp to vdd, vn, vcn and the sinks to vss, and x to vdd.

Bench benches/bias.sp: (a) supply ramped 0 -> vdd in 1 us, en tied to the supply; (b) steady
supply, en rises at 1 us. start_us: time after the ramp's end / en's rise until all three sinks
stay within 1% of their final value (mean over 5.5..6 us); the worse case. Each sink drives a
diode-connected PMOS 4u/1u to the supply, as vtoi does. Integration gear: trap left an undamped
point-to-point ringing in the sink currents after the 50 ps en edge (4% at sf), no settling of
the block.

| corner | start_us (max 2) | sink current uA | block power mW | en low: sink / block supply leakage nA |
|---|---|---|---|---|
| tt | 0.164 | 9.92 | 0.029 | 0.87 / 8.6 |
| ss | 0.083 | 12.40 | 0.033 | 11.9 / 112.6 |
| ff | 0.143 | 8.92 | 0.029 | 0.10 / 1.2 |
| sf | 0.161 | 7.13 | 0.021 | 0.01 / 0.16 |
| fs | 0.118 | 14.96 | 0.044 | 46.9 / 374.8 |

The sink current follows the constant-gm law, 1 / (mu Rs^2): 7.1 uA at -40 C (sf) to 15.0 uA at
125 C (fs). At tt a sink gives 9.86 / 9.92 / 9.96 / 9.98 uA at a pin voltage of 0.3 / 0.6 /
0.9 / 1.2 V, and 9.63 / 10.07 uA at a supply of 1.14 / 1.26 V (DC sweeps, scratch deck, pin
held by a source); the consumers' diodes hold their pins near 0.55-0.65 V. Leakage with en low
is subthreshold leakage of the off devices (largest at fs, 125 C).

Planted fault tests/faults/bias_no_startup.patch (start-up removed), applied to a scratch copy:
start_us = 5 (no case settles to a started sink inside the 5 us window) at tt, ff and sf; at
ss (0.80 us) and fs (0.44 us) the hot leakage starts the core by itself. The clean design passes
at every corner.

## cp (analog/cp.spice)

Iu = vr / Ru: amplifier A1 (PMOS input pair, vr ~0.1 V) drives an NMOS into the PMOS
reference diode so that a cascoded PMOS unit forces vr across Ru = 4 x the filter's 10 kohm
segment (rppd w = 1u, l = 38.5u). Up: cascoded PMOS units 2u/2u (cascode 4u/0.5u); down:
cascoded NMOS units 1u/2u (cascode 2u/1u), mirrored from a low-voltage cascode diode fed by four
PMOS units. Base 4 units, trim groups of 1, 2 and 4 units; an off group has its source gate and
its cascode gate parked at the rail (two off devices in series). Steering switches send the
current into vctrl or into the dummy node vdm; A2 (NMOS and PMOS input pairs summed at vdm,
20 uA tails) holds vdm at vctrl. No bias pin: every amplifier runs from copies of Iu; two
leakers (~1 uA each) start the Iu loop.

Detector and pump gain (pfd bench, tt): 1.41 Icp per ps of phase error up to 5 ps, 1.02 Icp
from 100 to 200 ps. su and sd step at every switching (break-before-make at the crossing, and
vdm about 8 mV from vctrl) and settle through the switches' weak-inversion gm with a time
constant of 100 to 200 ps, longer than part of the 220 ps reset pulse; part of the slope
comes from the PFD's own pulse widths. The loop model takes the measured gain. Attempts and
the finding are in the design failures (cp).

Bench benches/cp.sp: DC, vctrl held by a source, vr from lf's ladder.
mismatch_pct = max |Iup - Idn| / mean over the 8 codes and vctrl 0.35..0.80 V (25 mV steps).
icp_ua_tK: mean of Iup and Idn at 0.575 V. idle_na: current into vctrl with up = dn = 0.
vdm_err_mv: |vdm - vctrl| idle. power_mw: the pump alone, idle, code 7.

| corner | mismatch_pct (max 5) | icp t0 / t3 / t7 uA | idle nA | vdm err mV | power mW |
|---|---|---|---|---|---|
| tt | 0.70 | 10.64 / 18.61 / 29.24 | 0.01 | 13.4 | 0.118 |
| ss | 1.25 | 9.12 / 15.94 / 25.03 | 0.61 | 22.4 | 0.092 |
| ff | 0.74 | 12.48 / 21.84 / 34.31 | 0.02 | 8.9 | 0.152 |
| sf | 0.51 | 10.17 / 17.79 / 27.94 | 0.01 | 12.7 | 0.105 |
| fs | 1.62 | 11.15 / 19.48 / 30.59 | 0.73 | 14.5 | 0.132 |

The bench prints all eight codes at each corner (icp_ua_t0 .. t7, mismatch_pct_t0 .. t7).
Icp moves with the rppd corner (wcs / bcs) as 1 / Ru, so Icp R stays a resistor ratio times
0.085 vdd (the design review, DR-2).
Device mismatch (not a row; scratch runs of the cp bench's tt deck with the kit's mos_tt_mismatch
section, seeds 1 to 6): mismatch_pct 2.92, 2.62, 2.58, 3.10, 1.79, 1.84.
Power-up transient (scratch deck, tt, vdd ramp 0 -> 1.2 V in 1 us): the Iu loop starts at
~1.1 us and settles by ~1.5 us after one overshoot.

## lf (analog/lf.spice)

R = 2 x 10 kohm rppd (w = 1u, l = 38.5u; 19.9 kohm), C1 = 4 x cap_cmim 72.7u x 72.7u (31.8 pF),
C2 = cap_cmim 29.1u x 29.1u (1.27 pF). Preset ladder: rppd w = 6u, ~1.6 kohm,
switched at both ends; the vr string: rppd w = 0.5u, ~480 kohm, always on, 2 pF. Figures from
the cp bench's own lf instances:

| corner | preset_us | lo / mid / hi / vr, fraction of vdd | leakage from vctrl, nA | lf power, no preset, mW |
|---|---|---|---|---|
| tt | 0.123 | 0.3331 / 0.4800 / 0.6248 / 0.0850 | 0.03 | 0.0031 |
| ss | 0.177 | 0.3340 / 0.4793 / 0.6225 / 0.0850 | 5.8 | 0.0025 |
| ff | 0.083 | 0.3337 / 0.4820 / 0.6281 / 0.0850 | 0.07 | 0.0038 |
| sf | 0.137 | 0.3338 / 0.4813 / 0.6266 / 0.0850 | 0.05 | 0.0028 |
| fs | 0.107 | 0.3338 / 0.4799 / 0.6238 / 0.0850 | 6.4 | 0.0034 |

preset_us: lo -> hi and hi -> lo steps, time until vctrl and the R-C1 node stay within 1% of the
step. At 6.4 nA the leakage costs a static phase offset of 6.4 nA / 10 uA x 25 ns = 16 ps at the
lowest pump current (arithmetic, not simulated).
While a preset is selected the ladder draws ~0.74 mA at 1.2 V (op, tt).


