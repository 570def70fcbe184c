#!/usr/bin/env python3
"""Ring bench of vco_core as drawn: its extracted netlist, driven by the schematic vtoi and bias
(included from analog/, not signed-off cells of this configuration) and loaded as in the top.

Row coverage (ring.cover_pct), at -40 and 125 C (SIGNOFF_TEMP; the header's .temp must agree):

  fmin_mhz    band 15 (slowest) at vctrl 0.35 V
  fmax_mhz    band 0 (fastest) at vctrl 0.80 V
  cover_pct   the lower of 1 - fmin / 300 MHz and fmax / 510 MHz - 1, in %: the least margin by
              which the 16 bands cover the specification's range over the control window

Steps, stop times and loads as in the oscillator bench (vco_sweep). Exits non-zero on any failure.
"""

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
