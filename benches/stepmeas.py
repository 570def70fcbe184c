"""Measurements of the model and loop benches: divider delay, settling times, the part of a
reference phase step left at the PFD, the model's agreement and the fitted loop gain."""
import math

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


def _series(t, y, t0):
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 10 or t.size != y.size or not np.all(np.isfinite(y)):
        raise StepError("a settling trace needs 10 or more finite points")
    if not np.all(np.diff(t) > 0) or not t[0] <= t0 < t[-1]:
        raise StepError("a settling trace's time must rise through its start")
    return t, y


def settle_time(t, y, t0, band, y0=None, settled=2e-3):
    """The time after which y stays within `band` of the swing (from y0, else y(t0), to the
    last value) about the last value, interpolated; the trace's last tenth after t0 must lie
    within `settled` of the swing, or it has not settled."""
    t, y = _series(t, y, t0)
    y0 = float(np.interp(t0, t, y)) if y0 is None else float(y0)
    yf = float(y[-1])
    span = yf - y0
    if not abs(span) > 1e-12 * max(1.0, abs(yf)):
        raise StepError("the trace does not move from its start")
    tail = t >= t[-1] - 0.1 * (t[-1] - t0)
    if np.max(np.abs(y[tail] - yf)) > settled * abs(span):
        raise StepError(f"the trace has not settled by {t[-1]:.4g} s")
    err = np.abs(y - yf) / abs(span)
    out = np.nonzero((err > band) & (t >= t0))[0]
    if out.size == 0:
        return float(t0)
    k = out[-1]
    # the last point outside the band and the first inside it
    return float(t[k] + (err[k] - band) / (err[k] - err[k + 1]) * (t[k + 1] - t[k]))


def lag_fit(t, y, t0, y0=None):
    """Delay and time constant of the lag y0 + swing (1 - exp(-(t - t0 - delay) / tau)) (y0
    y(t0) where not given) that meets y's first 50% crossing after t0 and its 99% settling
    time (settle_time); where those give a negative delay, or y lies past half its swing at
    t0, no delay and the tau that meets the 99% time."""
    t, y = _series(t, y, t0)
    t99 = settle_time(t, y, t0, 0.01, y0)
    y0 = float(np.interp(t0, t, y)) if y0 is None else float(y0)
    yf = float(y[-1])
    r = (y - y0) / (yf - y0)
    if np.interp(t0, t, r) >= 0.5:
        return 0.0, (t99 - t0) / math.log(100)
    half = r >= 0.5
    k = int(np.argmax(half & (t > t0)))
    if not half[k] or t[k] <= t0:
        raise StepError("the trace never reaches half its swing")
    t50 = float(t[k - 1] + (0.5 - r[k - 1]) / (r[k] - r[k - 1]) * (t[k] - t[k - 1]))
    tau = (t99 - t50) / math.log(50)
    delay = t50 - t0 - tau * math.log(2)
    if not tau > 0 or delay < 0:
        return 0.0, (t99 - t0) / math.log(100)
    return float(delay), float(tau)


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
