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

Misses, by block:

| block | row | cases missed | also at the sign-off corners |
|---|---|---|---|
| vtoi | vtoi_settle (16.03 %, max 0.5 %) | ss_cold only | not run here |
| vtoi | i2_noise | all four | yes (pending, DR-4) |
| vco_core | sink_vds (0.053 to 0.109 V, min 0.25 V) | all four | not run here (the row came with 24c6104) |
| div456 | ratio_change (1 period) | all four | yes, at tt (the design failures, Benches) |

vtoi_settle at ss devices and -40 C is the crossings' own find: I2 is 16 % from its settled
value when the band search starts, where the sign-off corners meet 0.5 %. It is for vtoi's
owner to mend, or to list.
