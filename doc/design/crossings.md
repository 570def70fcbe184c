# Corner crossings

The sign-off corners pair slow devices with hot, low-supply, worst-case passives and fast
devices with cold, high-supply, best-case passives (the specification's corners). The crossings
run each block's shortest bench once where those pairings break: slow devices cold, fast
devices hot at the low supply, and the passives (rppd, cap_cmim) crossed against the devices.
They are outside CI; `benches/crossings.sh [CASE ...]` runs them (the Makefile's `crossings`
target; all four cases by default, `BENCHES="bias vtoi"` and `JOBS=1` narrow a run) and
prints one table row a run, saying so when a run fails or misses; it exits non-zero when any
run fails. The crossed passives need corners the locked limits do not hold, so the script
writes a configuration (build/crossings/crossings.toml, not committed) that includes the
sign-off configuration and adds them; each run's output is build/crossings/CASE/BENCH.log.

| case | devices | supply (V) | temperature (C) | passives | how |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs | `--corner ss --at temp=-40` |
| ff_hot | ff | 1.14 | 125 | bcs | `--corner ff --at temp=125 --at vdd=1.14` |
| ff_wcs | ff | 1.26 | -40 | wcs | corner ff_wcs of build/crossings/crossings.toml |
| ss_bcs | ss | 1.14 | 125 | bcs | corner ss_bcs of build/crossings/crossings.toml |

| block | shortest bench |
|---|---|
| bias | bias |
| vtoi | vtoi |
| vco_core | vco |
| pfd | pfden |
| cp, lf | cp |
| div2, div456 | divratio |
| obuf, omux, odrv | mux (N = 12) |

## Results

Run once, `JOBS=1 benches/crossings.sh` on the tree with the analog repairs of 24c6104 merged
(PFD, vtoi), 22:11 to 22:23 UTC on one core; each run's log is
build/crossings/CASE/BENCH.log. The vco bench runs both temperatures in the crossed-passive
cases and the one given by --at in the others.

| case | bench | rows (figure, limit) |
|---|---|---|
| ss_cold | bias | bias_start met 0.176579 us (max 2) |
| ss_cold | vtoi | vtoi_settle MISSED 16.0309 % (max 0.5); vtoi_pair_vds met 0.143857 V (min 0.1); vtoi_bandwidth met 170.127 MHz (min 20); i2_noise MISSED 1.26688e-07 1/sqrt(Hz) (max 2.5e-08) |
| ss_cold | vco | range_low met 161.11 MHz (max 300); range_high met 610.19 MHz (min 510); band_overlap met 14.469 % (min 1); band_order met 4.283 % (min 0.5); sink_vds MISSED 0.0576 V (min 0.25) |
| ss_cold | pfden | pfd_enable_hold met 0.0398308 mV (max 60); pfd_enable_hold_dn met 0.0433902 mV (max 60) |
| ss_cold | cp | pump_match met 0.453342 % (max 5) |
| ss_cold | divratio | ratio_change MISSED 1 periods (max 0) |
| ss_cold | mux | mux_phase met 47.816 % (min 40) |
| ff_hot | bias | bias_start met 0.152724 us (max 2) |
| ff_hot | vtoi | vtoi_settle met 0.00845342 % (max 0.5); vtoi_pair_vds met 0.16307 V (min 0.1); vtoi_bandwidth met 148.17 MHz (min 20); i2_noise MISSED 1.19795e-07 1/sqrt(Hz) (max 2.5e-08) |
| ff_hot | vco | range_low met 275.89 MHz (max 300); range_high met 905.75 MHz (min 510); band_overlap met 16.03 % (min 1); band_order met 3.978 % (min 0.5); sink_vds MISSED 0.0819 V (min 0.25) |
| ff_hot | pfden | pfd_enable_hold met 0.105683 mV (max 60); pfd_enable_hold_dn met 0.124059 mV (max 60) |
| ff_hot | cp | pump_match met 2.80656 % (max 5) |
| ff_hot | divratio | ratio_change MISSED 1 periods (max 0) |
| ff_hot | mux | mux_phase met 48.569 % (min 40) |
| ff_wcs | bias | bias_start met 0.137532 us (max 2) |
| ff_wcs | vtoi | vtoi_settle met 0.0385666 % (max 0.5); vtoi_pair_vds met 0.284024 V (min 0.1); vtoi_bandwidth met 186.545 MHz (min 20); i2_noise MISSED 1.24444e-07 1/sqrt(Hz) (max 2.5e-08) |
| ff_wcs | vco | range_low met 226.05 MHz (max 300); range_high met 912.25 MHz (min 510); band_overlap met 20.219 % (min 1); band_order met 4.297 % (min 0.5); sink_vds MISSED 0.1086 V (min 0.25) |
| ff_wcs | pfden | pfd_enable_hold met 0.0700027 mV (max 60); pfd_enable_hold_dn met 0.0876812 mV (max 60) |
| ff_wcs | cp | pump_match met 0.832559 % (max 5) |
| ff_wcs | divratio | ratio_change MISSED 1 periods (max 0) |
| ff_wcs | mux | mux_phase met 49.195 % (min 40) |
| ss_bcs | bias | bias_start met 0.168676 us (max 2) |
| ss_bcs | vtoi | vtoi_settle met 0.0038691 % (max 0.5); vtoi_pair_vds met 0.138845 V (min 0.1); vtoi_bandwidth met 144.796 MHz (min 20); i2_noise MISSED 1.21518e-07 1/sqrt(Hz) (max 2.5e-08) |
| ss_bcs | vco | range_low met 205.16 MHz (max 300); range_high met 629.52 MHz (min 510); band_overlap met 8.819 % (min 1); band_order met 3.975 % (min 0.5); sink_vds MISSED 0.053 V (min 0.25) |
| ss_bcs | pfden | pfd_enable_hold met 0.0692215 mV (max 60); pfd_enable_hold_dn met 0.0856494 mV (max 60) |
| ss_bcs | cp | pump_match met 1.73099 % (max 5) |
| ss_bcs | divratio | ratio_change MISSED 1 periods (max 0) |
| ss_bcs | mux | mux_phase met 47.803 % (min 40) |

Misses, by block (the run of 24c6104 above; every bench again on f445f5e below):

| block | row | cases missed on 24c6104 | on f445f5e | also at the sign-off corners |
|---|---|---|---|---|
| vtoi | vtoi_settle (16.03 %, max 0.5 %) | ss_cold only | none (0.0042 to 0.0378 %) | no |
| vtoi | i2_noise | all four | all four (6.36e-8 to 6.75e-8) | yes (pending, DR-4) |
| vco_core | sink_vds (min 0.25 V) | all four (0.053 to 0.109 V) | all four (0.0551 to 0.1007 V) | yes (pending) |
| div456 | ratio_change (1 period) | all four | none (0 periods) | no: mended in 1c58517 (r1 r0 loaded at the start of a count) |
| cp | pump_gain (min -10 %, max 10 %) | not run (the row came with 72c8288) | ff_hot only (+11.85 %) | no (7.62 % at fs at worst in the whole run of da35b31) |

vtoi_settle at ss devices and -40 C was the crossings' own find: I2 was 16 % from its settled
value when the band search starts. Its cause was A1's 5 uA tail, which slewed o1 and the
replica filter's capacitor too slowly from the supply ramp where o1 has the furthest to fall;
the 10 uA tail that the fourth i2_noise attempt took mends it (the design failures, vco_core
and vtoi, with three attempts at every corner and at this crossing).

pump_gain at ff devices, 125 C and 1.14 V is the second run's own find: Icp R is 11.85 % over
its design value at code 0 and 10.3 to 11.4 % at the other codes, against 10 %. Traced as far
as one operating point (the cp bench's deck at ff_hot, code 0, up on): the Iu loop holds na at
0.1039 V where vr is 0.0969 V, 7.2 % high, since A1's output o1 sits at 0.16 V (the hot, fast
XMX needs little gate), 95 mV under its mirror diode's drain, so the mirror's halves carry
unequal currents; the unit mirror and the down side give the rest (up alone 2.0 % over four
times the loop's Iu). pump_match reads
4.99 % there, against 5 %. Three attempts on scratch copies (design failures, cp): a
smaller or longer XMX mends pump_gain at ff_hot and the five corners, but pump_match at
ff_hot then reads 5.28 to 5.33 %; the crossing stays on the pending list.

## Results on f445f5e

`BENCHES="B" JOBS=1 benches/crossings.sh` for every bench of the table above, on a copy of
f445f5e (vco_core extracted from `make layout`), one core a script, two scripts at a time,
06:11 to 06:32 UTC on 2026-12-25. Where a bench prints two values of a row (vco in the
crossed-passive cases, one at each temperature; mux), the worse is shown, with the range.

| case | bench | rows (figure, limit) |
|---|---|---|
| ss_cold | bias | bias_start met 0.176579 us (max 2) |
| ss_cold | vtoi | vtoi_settle met 0.0267813 % (max 0.5); vtoi_pair_vds met 0.195378 V (min 0.1); vtoi_bandwidth met 245.93 MHz (min 20); vtoi_power met 1.25307 mW (max 2); i2_noise MISSED 6.74822e-08 1/sqrt(Hz) (max 2.5e-08) |
| ss_cold | vco | range_low met 146.24 MHz (max 300); range_high met 534.92 MHz (min 510); band_overlap met 15.557 % (min 1); band_order met 3.145 % (min 0.5); sink_vds MISSED 0.0558 V (min 0.25) |
| ss_cold | pfden | pfd_enable_hold met 0.0386544 mV (max 60); pfd_enable_hold_dn met 0.041419 mV (max 60) |
| ss_cold | cp | pump_match met 0.450764 % (max 5); pump_gain met 2.94047 % (-10 to 10) |
| ss_cold | divratio | ratio_change met 0 periods (max 0) |
| ss_cold | mux | mux_phase met 47.816 % (min 40; 47.816 to 48.916) |
| ff_hot | bias | bias_start met 0.152724 us |
| ff_hot | vtoi | vtoi_settle met 0.0058137 %; vtoi_pair_vds met 0.206813 V; vtoi_bandwidth met 199.89 MHz; vtoi_power met 1.69314 mW; i2_noise MISSED 6.36419e-08 1/sqrt(Hz) |
| ff_hot | vco | range_low met 272.12 MHz; range_high met 829.87 MHz; band_overlap met 13.204 %; band_order met 2.821 %; sink_vds MISSED 0.0653 V |
| ff_hot | pfden | pfd_enable_hold met 0.103709 mV; pfd_enable_hold_dn met 0.122829 mV |
| ff_hot | cp | pump_match met 4.9889 %; pump_gain MISSED 11.8483 % |
| ff_hot | divratio | ratio_change met 0 periods |
| ff_hot | mux | mux_phase met 48.569 % (48.569 to 49.247) |
| ff_wcs | bias | bias_start met 0.137532 us |
| ff_wcs | vtoi | vtoi_settle met 0.0377924 %; vtoi_pair_vds met 0.326768 V; vtoi_bandwidth met 269.663 MHz; vtoi_power met 1.42182 mW; i2_noise MISSED 6.63462e-08 1/sqrt(Hz) |
| ff_wcs | vco | range_low met 222.54 MHz (206.88 to 222.54); range_high met 846.04 MHz (846.04 to 863.28); band_overlap met 19.865 % (19.865 to 23.437); band_order met 3.197 %; sink_vds MISSED 0.0986 V (0.0986 to 0.1007) |
| ff_wcs | pfden | pfd_enable_hold met 0.0688443 mV; pfd_enable_hold_dn met 0.0866752 mV |
| ff_wcs | cp | pump_match met 1.5129 %; pump_gain met 3.82728 % |
| ff_wcs | divratio | ratio_change met 0 periods |
| ff_wcs | mux | mux_phase met 49.195 % (49.195 to 49.688) |
| ss_bcs | bias | bias_start met 0.168676 us |
| ss_bcs | vtoi | vtoi_settle met 0.00417919 %; vtoi_pair_vds met 0.19028 V; vtoi_bandwidth met 186.545 MHz; vtoi_power met 1.67255 mW; i2_noise MISSED 6.45055e-08 1/sqrt(Hz) |
| ss_bcs | vco | range_low met 195.92 MHz (185.27 to 195.92); range_high met 551.37 MHz (551.37 to 562.44); band_overlap met 6.299 % (6.299 to 12.159); band_order met 2.784 %; sink_vds MISSED 0.0551 V (0.0551 to 0.0644) |
| ss_bcs | pfden | pfd_enable_hold met 0.0673937 mV; pfd_enable_hold_dn met 0.0844434 mV |
| ss_bcs | cp | pump_match met 1.28635 %; pump_gain met 5.58531 % |
| ss_bcs | divratio | ratio_change met 0 periods |
| ss_bcs | mux | mux_phase met 47.803 % (47.803 to 48.808) |

i2_noise and sink_vds miss at the crossings for the causes they miss at the corners, with the
same attempts (the design failures, vco_core and vtoi). i2_noise lies inside the corners'
6.10e-8 to 7.06e-8; sink_vds at ss_bcs (0.0551 V) is 0.7 mV under the corners' least (0.0558 V
at ss, -40 C in the whole run of da35b31, which is the ss_cold point itself: the vco bench runs
each corner at -40 and 125 C).

## Results on 9a33c76 (vtoi and vco)

The vco bench now prints the project row target_reserve, and vtoi's replica copy became 1:5 in
9a33c76, so the two benches that hold vtoi ran again at the four crossings:
`BENCHES="vco vtoi" JOBS=2 benches/crossings.sh` on a tree of 9a33c76 with the fits and tests
of 46d61df (vco_core extracted from `make layout`). The other blocks' benches were not run again,
since their netlists did not change. One more point was run for the 480 MHz case of the design
failures (vco_core and vtoi): `signoff sim build/crossings/crossings.toml vco --corner ss_bcs
--at temp=85`.

| case | bench | rows (figure, limit) |
|---|---|---|
| ss_cold | vco | range_low met 133.35 MHz; range_high met 532.4 MHz; band_overlap met 23.153 %; band_order met 3.146 %; target_reserve met 5.918 % (min 0; 5.918 to 13.222); sink_vds MISSED 0.0649 V |
| ss_cold | vtoi | vtoi_settle met 0.00598 %; vtoi_pair_vds met 0.1877 V; vtoi_bandwidth met 234.9 MHz; vtoi_power met 1.294 mW; i2_noise MISSED 6.95e-08 1/sqrt(Hz) |
| ff_hot | vco | range_low met 256.17 MHz; range_high met 830.56 MHz; band_overlap met 18.392 %; band_order met 2.82 %; target_reserve met 7.333 % (7.333 to 9.579); sink_vds MISSED 0.0669 V |
| ff_hot | vtoi | vtoi_settle met 0.00172 %; vtoi_pair_vds met 0.1960 V; vtoi_bandwidth met 186.5 MHz; vtoi_power met 1.757 mW; i2_noise MISSED 6.50e-08 1/sqrt(Hz) |
| ff_wcs | vco | range_low met 209.15 MHz (192 to 209.15); range_high met 846.91 MHz; band_overlap met 25.404 %; band_order met 3.193 %; target_reserve met 12.757 % (12.757 to 17.424); sink_vds MISSED 0.0706 V |
| ff_wcs | vtoi | vtoi_settle met 0.00834 %; vtoi_pair_vds met 0.3192 V; vtoi_bandwidth met 263.5 MHz; vtoi_power met 1.480 mW; i2_noise MISSED 6.76e-08 1/sqrt(Hz) |
| ss_bcs | vco | range_low met 182.97 MHz (169.63 to 182.97); range_high met 549.66 MHz; band_overlap met 11.814 % (11.814 to 19.528); band_order met 2.783 %; target_reserve met 2.914 % (2.914 to 9.01); sink_vds MISSED 0.0573 V |
| ss_bcs | vtoi | vtoi_settle met 0.00081 %; vtoi_pair_vds met 0.1792 V; vtoi_bandwidth met 170.1 MHz; vtoi_power met 1.719 mW; i2_noise MISSED 6.68e-08 1/sqrt(Hz) |
| ss_bcs, 85 C | vco | range_low met 179.11 MHz; range_high met 548.67 MHz; band_overlap met 13.274 %; band_order met 2.785 %; target_reserve met 4.363 % (4.363 to 5.248); sink_vds MISSED 0.0495 V |

target_reserve is met at every crossing, least at ss_bcs and 125 C (2.914 %, 480 MHz). Before
9a33c76 the same row read -0.378 % there (`BENCHES=vco benches/crossings.sh ss_bcs` on 2a42770):
no band held 480 MHz with the gain trim's reserve, and the model bench's cold start at N = 12
on that corner's fit ended in ERROR. sink_vds and i2_noise miss as before and for the same
causes; sink_vds at ss_bcs and 85 C (0.0495 V) lies under every other point run.
