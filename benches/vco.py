#!/usr/bin/env python3
"""Oscillator bench: 16 bands at both ends of the control window, one corner, one temperature."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_sweep as vs  # noqa: E402

KBANDS = (0,)           # band whose local gain is measured at five points (the fastest band)


def main():
    e = vs.env()
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    htemp = vs.header_temp()
    if abs(temp - htemp) > 1e-6:
        raise RuntimeError("SIGNOFF_TEMP %g and the header's .temp %g differ" % (temp, htemp))
    lo, hi = vs.WINDOW
    grid = [lo + (hi - lo) * k / 4.0 for k in range(5)]
    grid = [float("%g" % v) for v in grid]
    pts = [(c, v) for c in range(vs.BANDS) for v in (lo, hi)]
    pts += [(c, v) for c in KBANDS for v in grid[1:4]]
    f, sink = vs.run_points(pts, temp, "vco_%g" % temp, probe=[(0, hi)])
    flo = [f[(c, lo)] for c in range(vs.BANDS)]
    fhi = [f[(c, hi)] for c in range(vs.BANDS)]
    cen = [(a + b) / 2 for a, b in zip(flo, fhi)]
    overlap = min((fhi[k + 1] - flo[k]) / cen[k] * 100 for k in range(vs.BANDS - 1))
    step = min((cen[k] - cen[k + 1]) / cen[k] * 100 for k in range(vs.BANDS - 1))
    spread = 0.0
    kmin = float("inf")
    for c in KBANDS:
        ks = [math.log(f[(c, grid[i + 1])] / f[(c, grid[i])]) / (grid[i + 1] - grid[i])
              for i in range(4)]
        kmin = min(kmin, min(ks))
        spread = max(spread, max(ks) / min(ks) if min(ks) > 0 else 1e9)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with open(os.path.join(e["SIGNOFF_DIR"], "tuning.csv"), "w") as fh:
        fh.write("corner,temp_c,band,vctrl_v,f_mhz\n")
        for c in range(vs.BANDS):
            for v in (grid if c in KBANDS else (lo, hi)):
                fh.write("%s,%g,%d,%g,%.3f\n" % (corner, temp, c, v, f[(c, v)]))
    print("fmin_mhz = %.2f" % flo[-1])
    print("fmax_mhz = %.2f" % fhi[0])
    print("overlap_pct = %.3f" % overlap)
    print("step_min_pct = %.3f" % step)
    print("kprime_spread = %.3f" % spread)
    print("kprime_min_pv = %.4f" % kmin)
    print("sink_vds_v = %.4f" % sink[(0, hi)])
    for target in vs.TARGETS_MHZ:
        print("reserve_margin_pct = %.3f" % vs.reserve_margin(flo, fhi, target))


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failure is a failed bench, never a figure
        with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "vco_error.txt"), "w") as fh:
            fh.write(str(exc) + "\n")
        sys.exit(1)
