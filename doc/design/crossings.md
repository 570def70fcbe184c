# Corner crossings

The sign-off corners pair slow devices with hot, low-supply, worst-case passives and fast
devices with cold, high-supply, best-case passives (the specification's corners). The crossings
run each block's shortest bench once where those pairings break: slow devices cold, fast
devices hot at the low supply, and the passives (rppd, cap_cmim) crossed against the devices.
They are outside CI; `benches/crossings.sh` runs them (the Makefile's `crossings` target) and
prints one row a run.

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

