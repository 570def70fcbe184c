"""Band search and gain trim as the sequencer makes them, on counts from the model."""
import math
from fractions import Fraction

import numpy as np

from .fit import TRIM_CODES

SEARCH_CYCLES = 48
TRIM_CYCLES = 160
# the pump: Icp = Iu (BASE + trim), trim<3:0>
BASE = 4
CODES = TRIM_CODES
# the trim's constants, found from the fits by find_constants() and carried by the RTL as
# parameters
A = Fraction(10, 16)
G = 283


class TrimError(Exception):
    pass


def count(f, ratio, fref, cycles):
    """fb edges the counter sees in `cycles` reference cycles (whole counts)."""
    return int(cycles * f / (ratio * fref))


def band_search(f_mid, target):
    """The search's band from f_mid[b], band b's f (Hz) at the mid preset, read for the trial
    bands only: a trial band is kept when its whole count over 48 cycles exceeds 48 (a band up
    to 1/48 fast reads 48 and is left)."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if int(SEARCH_CYCLES * f_mid[trial] / target) > SEARCH_CYCLES:
            code = trial
    return code


def search_ends(f_mid, target):
    """The bands the search can end in on f_mid[b] (Hz at the mid preset). The counting
    window's phase is free, so a trial whose count lies between 48 and 49 reads either way,
    and both ways are followed."""
    ends = set()

    def walk(code, bit):
        if bit < 0:
            ends.add(code)
            return
        trial = code | (1 << bit)
        x = SEARCH_CYCLES * f_mid[trial] / target
        if x >= SEARCH_CYCLES:
            walk(trial, bit - 1)
        if x < SEARCH_CYCLES + 1:
            walk(code, bit - 1)

    walk(0, 3)
    return sorted(ends)


def reserve_ok(c_lo, c_hi):
    s = c_hi - c_lo
    return 7 * c_lo - s <= 1064 and 7 * c_hi + s >= 1176


def near_reserve(c, m, near_lo):
    """The sequencer's first judgement, from the near end's count c alone and the search's
    count m at mid, the span taken as twice the distance to mid (10 m / 3 on 160 cycles):
    7 c - 2 (10 m / 3 - c) <= 1064 at lo, 7 c + 2 (c - 10 m / 3) >= 1176 at hi."""
    if near_lo:
        return 27 * c <= 20 * m + 3 * 1064
    return 27 * c >= 20 * m + 3 * 1176


def trim_code(c_lo, c_hi, a=A, g=G):
    """The gain trim from the two counts (exact rational arithmetic, as the RTL's)."""
    s = c_hi - c_lo
    if s <= 0:
        raise TrimError(f"counts do not rise from lo to hi: {c_lo}, {c_hi}")
    x = Fraction(TRIM_CYCLES - c_lo, s)
    s_eff = s * (1 + Fraction(a) * (Fraction(1, 2) - x))
    return min(range(CODES), key=lambda t: (abs((BASE + t) * s_eff - g), t))


def headroom(trim):
    """The code's distance to the nearer end of the trim's range, in codes."""
    return min(trim, CODES - 1 - trim)


def counts(fit, band, ratio):
    lo, hi = fit.presets["lo"], fit.presets["hi"]
    return (count(fit.f(band, lo), ratio, fit.fref, TRIM_CYCLES),
            count(fit.f(band, hi), ratio, fit.fref, TRIM_CYCLES))


def calibrate(fit, ratio, a=A, g=G):
    """(band, trim, (c_lo, c_hi)) as the sequencer would reach them on this fit."""
    target = ratio * fit.fref
    mid = fit.presets["mid"]
    band = band_search(fit.at(mid), target)
    for attempt in range(2):
        c_lo, c_hi = counts(fit, band, ratio)
        if reserve_ok(c_lo, c_hi):
            return band, trim_code(c_lo, c_hi, a, g), (c_lo, c_hi)
        s = c_hi - c_lo
        step = 1 if 7 * c_lo - s > 1064 else -1
        if not 0 <= band + step <= 15:
            break
        band += step
    raise TrimError(f"no band holds the target with its reserve at N = {ratio}")


def slope_weight(fits):
    """A in sixteenths from the curves: the local gain K' at the target against the slope
    between the presets, (df/dv at the target) (hi - lo) / (f_hi - f_lo), fitted as a straight
    line in the target's place x for every band and x from -0.1 to 1.1; A = -slope / value at
    x = 0.5."""
    xs, ys = [], []
    for fit in fits:
        lo, hi = fit.presets["lo"], fit.presets["hi"]
        for b in range(16):
            if not fit.full(b):
                continue
            f_lo, f_hi = fit.f(b, lo), fit.f(b, hi)
            for x in np.linspace(-0.1, 1.1, 13):
                v = fit.lock_voltage(b, f_lo + x * (f_hi - f_lo))
                xs.append(x)
                ys.append(fit.kvco(b, v) * (hi - lo) / (f_hi - f_lo))
    p = np.polyfit(xs, ys, 1)
    return Fraction(round(-16 * p[0] / np.polyval(p, 0.5)), 16)


def gain_target(fits, a, ratios=(8, 10, 12), fc=1.25e6):
    """G that puts the trimmed crossover nearest fc over every fit and ratio (the smallest
    worst |log(fc_trimmed / fc)|; the middle of a run of equal ones); and that worst error."""
    from .analysis import Linear
    cases = []
    for fit in fits:
        for n in ratios:
            band, _, (c_lo, c_hi) = calibrate(fit, n, a)
            fcs = [Linear(fit, n, band, t).crossover() for t in range(CODES)]
            cases.append((c_lo, c_hi, fcs))
    worst = {g: max(abs(math.log(fcs[trim_code(c_lo, c_hi, a, g)] / fc))
                    for c_lo, c_hi, fcs in cases) for g in range(40, 4000)}
    best = min(worst.values())
    ties = [g for g in worst if worst[g] <= best + 1e-12]
    return ties[len(ties) // 2], best


def find_constants(fits):
    a = slope_weight(fits)
    g, err = gain_target(fits, a)
    return a, g, err


def rescaled(data, ratio, base=4):
    """A fit's data (Fit's file format, any count of codes on Icp = unit (base + trim)) as a Fit
    whose pump unit is `ratio` times the data's, for every code of this trim (Icp = unit
    (BASE + trim), the unit fitted to the data's own codes), the detector curve scaled with the
    current: the search of the unit, before a pump of that unit is drawn."""
    from .fit import Fit
    data = dict(data)
    steps = base + np.arange(len(data["icp_up"]))
    if "pfd_q" in data:
        t = int(data["pfd_trim"])
        was = 0.5 * (data["icp_up"][t] + data["icp_dn"][t])
    for key in ("icp_up", "icp_dn"):
        unit = float(np.sum(np.array(data[key]) * steps) / np.sum(steps ** 2))
        data[key] = [unit * ratio * (BASE + t) for t in range(CODES)]
    if "pfd_q" in data:
        pfd = CODES // 2
        now = 0.5 * (data["icp_up"][pfd] + data["icp_dn"][pfd])
        data["pfd_q"] = [q * now / was for q in data["pfd_q"]]
        data["pfd_trim"] = pfd
    return Fit(data)


def unit_search(datas, ratios, base=4, ns=(8, 10, 12)):
    """For each unit `ratio` (of the fits' own unit, on Icp = unit (base + trim)): the gain
    target found on the rescaled fits, the rule's codes at every fit and N, and the least
    headroom."""
    out = []
    for ratio in ratios:
        scaled = [rescaled(d, ratio, base) for d in datas]
        a, g, err = find_constants(scaled)
        codes = {(f.corner, n): calibrate(f, n, a, g)[1] for f in scaled for n in ns}
        out.append((ratio, a, g, err, codes, min(headroom(c) for c in codes.values())))
    return out


if __name__ == "__main__":
    import sys
    from .fit import Fit
    a, g, err = find_constants([Fit.load(p) for p in sys.argv[1:]])
    print(f"A = {a} ({a * 16}/16), G = {g}, worst crossover error {100 * (math.exp(err) - 1):.1f}%")
