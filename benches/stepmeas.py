"""Measurements of the model and loop benches: divider delay, detector gain, the part of a
reference phase step left at the PFD, the model's agreement and the fitted loop gain."""
import numpy as np
from scipy.optimize import minimize_scalar


class StepError(Exception):
    """The input cannot give the figure."""


def edge_delay(ck, out):
    """Mean delay from each rising edge of out to the last ck rising edge before it (s)."""
    ck, out = np.asarray(ck, float), np.asarray(out, float)
    out = out[out > ck[0]] if ck.size else out
    if ck.size < 2 or out.size < 1:
        raise StepError("too few clock or output edges for a delay")
    j = np.searchsorted(ck, out) - 1
    return float(np.mean(out - ck[j]))


def pfd_gain(dt, q, icp):
    """Detector gain (charge per second of phase error over icp) and the charge at zero error,
    a straight line through q(dt)."""
    dt, q = np.asarray(dt, float), np.asarray(q, float)
    if dt.size < 3 or dt.size != q.size or icp <= 0 or not np.all(np.isfinite(q)):
        raise StepError("pfd gain needs 3 or more finite charges and a positive current")
    slope, q0 = np.polyfit(dt, q, 1)
    return float(slope / icp), float(q0)


def window_before(path, t_end, periods, fref):
    """A copy of a wrdata file cut at t_end (next to it, '_held' added), so that the loop
    measures take the `periods` reference periods before t_end."""
    path = str(path)
    out = path.replace(".txt", "_held.txt")
    with open(path) as src, open(out, "w") as dst:
        dst.write(src.readline())
        rows = 0
        for line in src:
            if float(line.split()[0]) > t_end:
                break
            dst.write(line)
            rows += 1
    if rows < 2:
        raise StepError(f"{path}: no data before {t_end:.4g} s")
    return out


def step_response(t_ref, phase, t_step, step, held, after):
    """(phase before - phase) / step at the 1st .. after-th reference edge after the first
    stepped one (the first at or after t_step); the phase before is the mean of the last four
    before the step. phase = t_fb - t_ref per reference edge."""
    t_ref, phase = np.asarray(t_ref, float), np.asarray(phase, float)
    k = int(np.searchsorted(t_ref, t_step))
    if k < max(4, held) or k + after >= t_ref.size:
        raise StepError(f"{k} edges before the step and {t_ref.size - k} from it: need "
                        f"{max(4, held)} and {after + 1}")
    before = np.mean(phase[k - 4:k])
    return (before - phase[k + 1:k + 1 + after]) / step


def largest_difference(a, b):
    a, b = np.asarray(a, float), np.asarray(b, float)
    if a.size == 0 or a.size != b.size:
        raise StepError("responses of unequal length")
    return float(np.max(np.abs(a - b)))


def fit_gain(measured, response, lo=0.25, hi=4.0):
    """The loop gain multiplier a for which response(a) fits the measured step best (least
    squares); an optimum on the search's edge is an error."""
    measured = np.asarray(measured, float)
    res = minimize_scalar(lambda la: float(np.sum((response(np.exp(la)) - measured) ** 2)),
                          bounds=(np.log(lo), np.log(hi)), method="bounded",
                          options={"xatol": 1e-4})
    a = float(np.exp(res.x))
    if not lo * 1.01 < a < hi / 1.01:
        raise StepError(f"loop gain fit ends on its bound ({a:.3g})")
    return a
