#!/usr/bin/env python3
"""Ring bench of vco_core as drawn: row coverage on its extracted netlist."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_sweep as vs  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVERS = [os.path.join(ROOT, "analog", name) for name in ("vtoi.spice", "bias.spice")]
F_LOW = 300.0     # MHz, the specification's range
F_HIGH = 510.0


def cover_pct(fmin, fmax):
    """Least coverage margin in % of the band edge (negative when a range end is missed)."""
    if not (fmin > 0 and fmax > 0):
        raise ValueError("frequencies must be positive: %r, %r" % (fmin, fmax))
    return 100.0 * min(1.0 - fmin / F_LOW, fmax / F_HIGH - 1.0)


def main():
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    htemp = vs.header_temp()
    if abs(temp - htemp) > 1e-6:
        raise RuntimeError("SIGNOFF_TEMP %g and the header's .temp %g differ" % (temp, htemp))
    lo, hi = vs.WINDOW
    slow, fast = (vs.BANDS - 1, lo), (0, hi)
    f = vs.run_points([fast, slow], temp, "ring_%g" % temp, includes=DRIVERS)
    print("fmin_mhz = %.2f" % f[slow])
    print("fmax_mhz = %.2f" % f[fast])
    print("cover_pct = %.3f" % cover_pct(f[slow], f[fast]))


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # any failure is a failed bench, never a figure
        with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ring_error.txt"), "w") as fh:
            fh.write(str(exc) + "\n")
        sys.exit(1)
