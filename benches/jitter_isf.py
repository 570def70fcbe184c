"""The ring's phase noise from its impulse sensitivity and the noise at its bias points."""
import math
import re

import numpy as np


class JitterError(Exception):
    """An input that cannot give the figure."""


def finite(name, x):
    """x as a float array; a NaN, an infinity or an empty input fails."""
    a = np.asarray(x, float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise JitterError(f"{name}: not a finite number")
    return a


# ngspice text

def echoed(text, names):
    """`name = number` lines of an ngspice log for each of names; a missing, repeated or
    unreadable one fails."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m and m[1] in names:
            if m[1] in found:
                raise JitterError(f"{m[1]} printed twice")
            try:
                found[m[1]] = float(m[2])
            except ValueError:
                raise JitterError(f"{m[1]} = {m[2]!r} is not a number")
    missing = [n for n in names if n not in found]
    if missing:
        raise JitterError(f"no value of {', '.join(missing[:3])} in the log")
    for n in names:
        finite(n, found[n])
    return found


def spectra(text, tag):
    """Lines `tag <freq> <psd>` of a log: {name: (freqs, psd)} keyed by the line's second
    word, e.g. `NZ p1_3 1e4 2.1e-24`. A non-positive or garbled PSD fails."""
    out = {}
    for line in text.splitlines():
        if not line.startswith(tag + " "):
            continue
        parts = line.split()
        if len(parts) != 4:
            raise JitterError(f"garbled noise line {line!r}")
        try:
            f, s = float(parts[2]), float(parts[3])
        except ValueError:
            raise JitterError(f"garbled noise line {line!r}")
        if not (math.isfinite(f) and math.isfinite(s) and f > 0 and s > 0):
            raise JitterError(f"noise line {line!r}: not a positive density")
        out.setdefault(parts[1], ([], []))
        out[parts[1]][0].append(f)
        out[parts[1]][1].append(s)
    return {k: (np.array(a), np.array(b)) for k, (a, b) in out.items()}


# crossings and kicks

def settled_period(tc, t_from, least=4):
    """The ring's period from its crossings after t_from, a straight-line fit over at least
    `least` periods."""
    tc = finite("crossings", tc)
    tail = tc[tc > t_from]
    if tail.size < least + 1:
        raise JitterError(f"{max(tail.size - 1, 0)} clear periods after the kicks, "
                          f"{least} needed")
    return float(np.polyfit(np.arange(tail.size), tail, 1)[0])


def kick_shifts(tc, kicks, period):
    """(phase, dt) of each kick time in `kicks` against the crossing times tc and the settled
    period (see the module's text): phase in [0, 1), dt in s. A kick with no crossing before
    it or two after it, or two kicks fewer than two periods apart, fails."""
    tc = finite("crossings", tc)
    kicks = finite("kicks", kicks)
    period = float(finite("period", period))
    if np.any(np.diff(tc) <= 0) or not period > 0:
        raise JitterError("crossings not in order")
    idx = np.searchsorted(tc, kicks, side="right") - 1
    if np.any(np.diff(idx) < 2):
        raise JitterError("kicks fewer than two periods apart")
    if idx[0] < 0 or idx[-1] + 2 >= tc.size:
        raise JitterError("a kick without a crossing before it or two after it")
    return (kicks - tc[idx]) / period, tc[idx + 2] - tc[idx] - 2 * period


def periodic(phases, values, grid):
    """values at phases (in [0, 1)) interpolated on the periodic grid (linear, wrapped)."""
    ph, val = finite("phases", phases), finite("values", values)
    if ph.size < 4:
        raise JitterError("fewer than four points of a periodic function")
    order = np.argsort(ph)
    ph, val = ph[order], val[order]
    if np.any(np.diff(ph) <= 0) or ph[0] < 0 or ph[-1] >= 1:
        raise JitterError("phases repeat or lie outside one period")
    return np.interp(np.asarray(grid, float), ph, val, period=1.0)


# noise at the bias points

def flicker_white(freqs, psd):
    """(S_w, K) of S(f) = S_w + K / f fitted to the densities at freqs, in relative error
    (weights 1/S): the flicker and white parts of a node's noise. A negative part is
    clipped to zero (it lies within the fit's error)."""
    f, s = finite("freqs", freqs), finite("psd", psd)
    if f.size < 2 or f.size != s.size or np.any(s <= 0):
        raise JitterError("a noise fit needs two or more positive densities")
    a = np.stack([np.ones_like(f), 1 / f], axis=1) / s[:, None]
    sw, k = np.linalg.lstsq(a, np.ones_like(s), rcond=None)[0]
    return max(float(sw), 0.0), max(float(k), 0.0)


def device_fits(freqs, psd):
    """(S_w, K) of each device, arrays of D, from psd (F x D: each device's share of a node's
    noise at freqs); a device with no share (all zero) gives zeros, one with a zero among
    positive values or a negative value fails."""
    f, s = finite("freqs", freqs), finite("psd", psd)
    if s.ndim != 2 or s.shape[0] != f.size or f.size < 2:
        raise JitterError("device noise is not a frequency by device table")
    sw, k = np.zeros(s.shape[1]), np.zeros(s.shape[1])
    for d in range(s.shape[1]):
        col = s[:, d]
        if np.all(col == 0):
            continue
        sw[d], k[d] = flicker_white(f, col)
    return sw, k


def cycle_weights(phases):
    """Weights of the periodic trapezoid rule on phases in [0, 1) (any order, sum 1)."""
    ph = finite("phases", phases)
    order = np.argsort(ph)
    s = ph[order]
    if s.size < 4 or np.any(np.diff(s) <= 0) or s[0] < 0 or s[-1] >= 1:
        raise JitterError("phases repeat, lie outside one period or are fewer than four")
    before = np.diff(np.concatenate([[s[-1] - 1], s]))
    after = np.diff(np.concatenate([s, [s[0] + 1]]))
    w = np.empty_like(s)
    w[order] = 0.5 * (before + after)
    return w


def largest_gap(phases):
    """The widest gap between neighbouring phases around the cycle, in cycles."""
    s = np.sort(finite("phases", phases))
    if s.size < 2 or s[0] < 0 or s[-1] >= 1:
        raise JitterError("phases outside one period, or fewer than two")
    return float(np.max(np.diff(np.concatenate([s, [s[0] + 1]]))))


def spread_check(name, phases, kicks, bound=1.5):
    """The widest gap of a node's kick phases in planned steps (1/kicks of a cycle); fails when
    it exceeds bound."""
    gap = largest_gap(phases) * kicks
    if gap > bound:
        raise JitterError(f"{name}: the kicks leave a phase gap of {gap:.2f} steps (1/{kicks} "
                          f"of a cycle each), over {bound}: the ring's period moved between "
                          "the period run and the kicks")
    return gap


def kick_schedule(t_ref, period, kicks, nodes=3, offset=None):
    """Kick times and node index: kick k on node k % nodes at t_ref + k g period, with
    g = 2 + 1/nodes + 1/(nodes kicks) periods, so that each node's kicks step through the cycle
    by 1/kicks and each kick's shift is whole at the second crossing after it. t_ref is a
    rising crossing and period the ring's measured period; offset (cycles, default half the
    finest interleave, 1 / (2 nodes kicks)) keeps the kicks off the crossings."""
    if not (period > 0 and kicks >= 4 and nodes >= 1):
        raise JitterError("kick schedule needs a positive period and four or more kicks")
    gap = 2 + 1 / nodes + 1 / (nodes * kicks)
    off = 1 / (2 * nodes * kicks) if offset is None else offset
    k = np.arange(nodes * kicks)
    return t_ref + (k * gap + off) * period, k % nodes


def node_parts(h, sw, k, weights=None):
    """White (A^2 s^2 / C^2: s^2 Hz) and flicker (s^2 Hz^2) coefficients of one node from its
    ISF h (s/C, M points), the node's white density S_w (A^2/Hz, M) and each device's flicker
    coefficient K (A^2; M, or M x D for D devices) on the same phase grid, weighted by weights
    (cycle_weights; default equal): S_x(f) = (white + flicker / f) / (2 pi f)^2. The devices'
    flicker terms add as powers."""
    h, sw, k = finite("isf", h), finite("white", sw), finite("flicker", k)
    if k.ndim == 1:
        k = k[:, None]
    if not h.size == sw.size == k.shape[0] or k.ndim != 2:
        raise JitterError("isf and noise on different grids")
    if np.any(sw < 0) or np.any(k < 0):
        raise JitterError("negative noise density")
    w = np.full(h.size, 1 / h.size) if weights is None else finite("weights", weights)
    if w.size != h.size or abs(w.sum() - 1) > 1e-9 or np.any(w <= 0):
        raise JitterError("cycle weights do not match the grid or do not sum to one")
    per_device = (w * h) @ np.sqrt(k)
    return float(np.sum(w * h * h * sw)), float(np.sum(per_device ** 2))


def ring_psd(f, white, flicker):
    """Time-error PSD (s^2/Hz) of the free ring from summed node coefficients."""
    f = finite("f", f)
    return (white + flicker / f) / (2 * math.pi * f) ** 2


def frequency_noise_psd(f, s_rel, sens):
    """Time-error PSD (s^2/Hz) from a relative current noise s_rel (1/Hz, on f) and the
    ring's sensitivity sens = (df/f) / (dI/I)."""
    f, s_rel = finite("f", f), finite("relative noise", s_rel)
    sens = float(finite("sensitivity", sens))
    if f.size != s_rel.size:
        raise JitterError("relative noise not on the frequency grid")
    return sens ** 2 * s_rel / (2 * math.pi * f) ** 2


def loglog(f_new, f, y):
    """y(f) (positive) interpolated in log-log on f_new, which must lie within f."""
    f, y, f_new = finite("f", f), finite("y", y), finite("f_new", f_new)
    if np.any(y <= 0) or f_new[0] < f[0] * (1 - 1e-9) or f_new[-1] > f[-1] * (1 + 1e-9):
        raise JitterError("spectrum does not cover the band, or is not positive")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(y)))


# phase noise and jitter

def grid(f1=10e3, f2=20e6, points=241):
    return np.logspace(math.log10(f1), math.log10(f2), points)


def dbc(f0, sx):
    """L(f) in dBc/Hz of a carrier at f0 from a time-error PSD sx (s^2/Hz)."""
    sx = finite("time-error psd", sx)
    return 10 * np.log10((2 * math.pi * f0) ** 2 * sx / 2)


def rms(f, sx):
    """sqrt of the integral of sx over f (trapezoid in log f), in the unit of sqrt(sx Hz)."""
    f, sx = finite("f", f), finite("psd", sx)
    if f.size < 200 or f.size != sx.size or np.any(np.diff(f) <= 0) or np.any(sx < 0):
        raise JitterError("integration needs 200 or more increasing points and a density >= 0")
    y = sx * f
    return math.sqrt(float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(np.log(f)))))
