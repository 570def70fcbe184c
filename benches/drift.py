#!/usr/bin/env python3
"""Drift bench: the band chosen at one temperature extreme must hold the target at the other."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_sweep as vs  # noqa: E402

TEMPS = (-40.0, 125.0)
TARGETS = (320.0, 400.0, 480.0)
K_BELOW_MID = 0.77      # ln(period) fall per volt from 0.35 V to mid (0.63 to 0.92 over the vco
K_ABOVE_MID = 0.53      # bench's bands 0, 8, 15 at every corner); from mid to 0.80 V (0.42 to 0.63)


def sar_pick(fmid, target):
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if fmid[trial] >= target:
            code = trial
    return code


def main():
    e = vs.env()
    vdd = float(e["SIGNOFF_VDD"])
    mid = float("%g" % (0.48 * vdd))
    lo, hi = vs.WINDOW
    fmid = {}
    seed = None
    for t in TEMPS:
        r = vs.run_points([(c, mid) for c in range(vs.BANDS)], t, "drift_mid_%g" % t, seed)
        fmid[t] = {c: r[(c, mid)] for c in range(vs.BANDS)}
        seed = {(c, mid): 1e-6 / fmid[t][c] for c in range(vs.BANDS)}
    picks = {t: {ft: sar_pick(fmid[t], ft) for ft in TARGETS} for t in TEMPS}
    margins = []
    rows = []
    for t in TEMPS:
        other = TEMPS[1] if t == TEMPS[0] else TEMPS[0]
        codes = sorted(set(picks[t].values()))
        seed = {}
        for c in codes:
            tmid = 1e-6 / fmid[other][c]
            seed[(c, lo)] = tmid * math.exp(K_BELOW_MID * (mid - lo))
            seed[(c, hi)] = tmid * math.exp(-K_ABOVE_MID * (hi - mid))
        r = vs.run_points([(c, v) for c in codes for v in (lo, hi)], other,
                          "drift_hold_%g_at_%g" % (t, other), seed)
        for ft in TARGETS:
            c = picks[t][ft]
            flo, fhi = r[(c, lo)], r[(c, hi)]
            m = min(fhi - ft, ft - flo) / ft * 100
            margins.append(m)
            rows.append((t, other, ft, c, fmid[t][c], flo, fhi, m))
    with open(os.path.join(e["SIGNOFF_DIR"], "drift.csv"), "w") as fh:
        fh.write("temp_c,band,f_mid_mhz\n")
        for t in TEMPS:
            for c in range(vs.BANDS):
                fh.write("%g,%d,%.3f\n" % (t, c, fmid[t][c]))
        fh.write("\npick_temp_c,hold_temp_c,target_mhz,band,f_mid_pick_mhz,"
                 "f_lo_hold_mhz,f_hi_hold_mhz,margin_pct\n")
        for row in rows:
            fh.write("%g,%g,%g,%d,%.3f,%.3f,%.3f,%.3f\n" % row)
    print("margin_pct = %.3f" % min(margins))


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failure is a failed bench, never a figure
        with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "drift_error.txt"), "w") as fh:
            fh.write(str(exc) + "\n")
        sys.exit(1)
