#!/usr/bin/env python3
"""Loop measurements on a closed-loop transient: frequency error, reference spur, power."""

import argparse
import math
import sys

import numpy as np

FREF = 40e6
PERIODS = 40
HARMONICS = 3
HYST_FRACTION = 0.1
MIN_EDGE_FRACTION = 0.5


class MeasureError(Exception):
    """The input cannot give the figure."""


LoopMeasError = MeasureError


# input

def read_wrdata(path):
    """ngspice wrdata (singlescale, vecnames) -> dict of name (lower case) -> array."""
    try:
        with open(path, "r") as fh:
            header = fh.readline().split()
            if not header:
                raise MeasureError(f"{path}: empty file or no header line")
            try:
                float(header[0])
                raise MeasureError(f"{path}: first line holds numbers, not column names "
                                    "(set wr_vecnames before wrdata)")
            except ValueError:
                pass
            rows = np.loadtxt(fh, ndmin=2)
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    except ValueError as exc:
        raise MeasureError(f"{path}: malformed numbers ({exc})") from None
    if rows.shape[0] < 3:
        raise MeasureError(f"{path}: fewer than 3 rows of data")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} columns of numbers under "
                            f"{len(header)} names (set wr_singlescale before wrdata)")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    names = [h.lower() for h in header]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name appears twice")
    cols = {n: rows[:, i] for i, n in enumerate(names)}
    t = rows[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: the scale column '{header[0]}' goes backwards")
    if t[-1] <= t[0]:
        raise MeasureError(f"{path}: the scale column spans no time")
    cols["_scale"] = t
    return cols


def column(cols, name):
    key = name.lower()
    if key not in cols:
        have = ", ".join(k for k in cols if k != "_scale")
        raise MeasureError(f"no column '{name}' (have: {have})")
    return cols[key]


def read_edges(path):
    """A list of edge times (s), one a line; '#' starts a comment."""
    try:
        with open(path, "r") as fh:
            vals = []
            for lineno, line in enumerate(fh, 1):
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                try:
                    vals.append(float(text))
                except ValueError:
                    raise MeasureError(f"{path}:{lineno}: not a number: '{text}'") from None
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    e = np.asarray(vals, dtype=float)
    if e.size < 3:
        raise MeasureError(f"{path}: fewer than 3 edges")
    if not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasureError(f"{path}: edge times must be finite and increasing")
    return e


# edges

def rising_edges(t, v, level, hyst):
    """Rising crossings of `level`, linearly interpolated, armed below level - hyst."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    below = v[:-1] < level
    cross = np.nonzero(below & (v[1:] >= level))[0]
    if cross.size == 0:
        return np.zeros(0)
    arm = np.nonzero(v < level - hyst)[0]
    if arm.size == 0:
        return np.zeros(0)
    # last arming sample at or before each crossing's lower sample
    pos = np.searchsorted(arm, cross, side="right") - 1
    last_arm = np.where(pos >= 0, arm[np.maximum(pos, 0)], -1)
    prev_cross = np.concatenate(([-1], cross[:-1]))
    keep = (last_arm >= 0) & (last_arm > prev_cross)
    i = cross[keep]
    dv = v[i + 1] - v[i]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / dv


def output_edges(cols, out, outn, vdd):
    t = cols["_scale"]
    if outn:
        vd = column(cols, out) - column(cols, outn)
        return rising_edges(t, vd, 0.0, HYST_FRACTION * vdd)
    return rising_edges(t, column(cols, out), 0.5 * vdd, HYST_FRACTION * vdd)


def window(t_end, fref=FREF, periods=PERIODS, ref_edges=None):
    """(t0, t1): the last `periods` reference periods."""
    if ref_edges is not None:
        if ref_edges.size < periods + 1:
            raise MeasureError(f"{ref_edges.size} reference edges, the window needs "
                                f"{periods + 1}")
        return ref_edges[-periods - 1], ref_edges[-1]
    return t_end - periods / fref, t_end


def edges_in(edges, t0, t1, ratio, periods):
    e = edges[(edges >= t0) & (edges <= t1)]
    need = max(3, int(MIN_EDGE_FRACTION * ratio * periods))
    if e.size < need:
        raise MeasureError(f"{e.size} output edges in the window "
                            f"[{t0:.6g} s, {t1:.6g} s], at least {need} needed")
    return e


# figures

def mean_frequency(e):
    return (e.size - 1) / (e[-1] - e[0])


def freq_error_ppm(e, ratio, fref=FREF):
    return abs(mean_frequency(e) / (ratio * fref) - 1.0) * 1e6


def spur_levels(e, fref=FREF, harmonics=HARMONICS):
    """Sideband level (dBc) at h x fref, h = 1..harmonics, from the edge times e."""
    k = np.arange(e.size, dtype=float)
    span = e[-1] - e[0]
    if span * fref < 1.0:
        raise MeasureError("the edges span less than one reference period")
    cols = [np.ones_like(k), k / k[-1]]
    for h in range(1, harmonics + 1):
        w = 2.0 * math.pi * h * fref * (e - e[0])
        cols += [np.cos(w), np.sin(w)]
    a = np.column_stack(cols)
    # deviation from the line through the first and last edge keeps the fit well scaled
    y = (e - e[0]) - k * (span / k[-1])
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise MeasureError("too few edges to resolve the reference harmonics")
    fout = mean_frequency(e)
    levels = []
    for h in range(harmonics):
        amp = math.hypot(coef[2 + 2 * h], coef[3 + 2 * h])
        beta = 2.0 * math.pi * fout * amp
        levels.append(20.0 * math.log10(beta / 2.0) if beta > 0 else -300.0)
    return levels


def spur_dbc(e, fref=FREF, harmonics=HARMONICS):
    return max(spur_levels(e, fref, harmonics))


def time_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids, ends interpolated)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("the averaging window lies outside the data")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def power_mw(t, isup, vdd, t0, t1):
    """|time-weighted mean of vdd x isup| over [t0, t1], in mW."""
    return abs(vdd * time_mean(t, isup, t0, t1)) * 1e3


def phase_errors(ref_edges, fb_edges):
    """Per reference edge, the first fb edge after t_ref - Tref/2 minus t_ref (positive: fb
    late). Returns (t_ref, error) arrays; a missing fb edge ends them."""
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("too few reference or fb edges for a phase error")
    tref = np.median(np.diff(ref_edges))
    j = np.searchsorted(fb_edges, ref_edges - 0.5 * tref)
    ok = j < fb_edges.size
    return ref_edges[ok], fb_edges[j[ok]] - ref_edges[ok]


def measure(path, ratio, vdd, out="v(clk_p)", outn="v(clk_n)", ref="v(refo)",
            isup="i(vdd)", vctrl="v(vctrl)", fref=FREF, periods=PERIODS):
    """All figures from one wrdata file: dict of name -> value.

    Columns default to the transistor loop deck's `wrdata ... v(clk_p) v(clk_n) v(vctrl)
    i(vdd) v(refo) v(fb)`; give None (or "") for one the file lacks: outn None takes
    out's crossing of vdd/2, ref None ends the window at the last sample, isup None or
    vctrl None leave power_mw or vctrl_mean out. A named column that is missing is an error.
    Keys: freq_error_ppm, spur_dbc, power_mw, vctrl_mean, fout_mhz, edges, t0, t1."""
    cols = read_wrdata(path)
    t = cols["_scale"]
    edges = output_edges(cols, out, outn, vdd)
    ref_edges = None
    if ref:
        ref_edges = rising_edges(t, column(cols, ref), 0.5 * vdd, HYST_FRACTION * vdd)
    t0, t1 = window(t[-1], fref, periods, ref_edges)
    if t0 < t[0]:
        raise MeasureError(f"the data start at {t[0]:.6g} s, after the window's start "
                           f"{t0:.6g} s")
    e = edges_in(edges, t0, t1, ratio, periods)
    fig = {"freq_error_ppm": float(freq_error_ppm(e, ratio, fref)),
           "spur_dbc": float(spur_dbc(e, fref))}
    if isup:
        fig["power_mw"] = power_mw(t, column(cols, isup), vdd, t0, t1)
    if vctrl:
        fig["vctrl_mean"] = time_mean(t, column(cols, vctrl), t0, t1)
    fig["fout_mhz"] = float(mean_frequency(e) / 1e6)
    fig["edges"] = float(e.size)
    fig["t0"], fig["t1"] = float(t0), float(t1)
    return fig


def measure_edges(path, ratio, fref=FREF, periods=PERIODS):
    edges = read_edges(path)
    t0, t1 = window(edges[-1], fref, periods)
    e = edges_in(edges, t0, t1, ratio, periods)
    return {"freq_error_ppm": float(freq_error_ppm(e, ratio, fref)),
            "spur_dbc": float(spur_dbc(e, fref))}


# command line

def main(argv=None):
    ap = argparse.ArgumentParser(description="Loop figures from a closed-loop transient.")
    ap.add_argument("file", help="ngspice wrdata file (or an edge list with --edges)")
    ap.add_argument("--ratio", type=int, required=True, help="N: 8, 10 or 12")
    ap.add_argument("--vdd", type=float, help="supply (V): edge level vdd/2, power")
    ap.add_argument("--out", default="v(clk_p)", help="output column (v(clk_p))")
    ap.add_argument("--outn", default="v(clk_n)",
                    help="complement column (v(clk_n)): edges of out - outn through 0; "
                         "'' for out's crossing of vdd/2")
    ap.add_argument("--ref", default="v(refo)",
                    help="reference column (v(refo)): window on its rising edges; "
                         "'' to end the window at the last sample")
    ap.add_argument("--isup", default="i(vdd)",
                    help="supply current column (i(vdd)) for power_mw; '' for none")
    ap.add_argument("--fref", type=float, default=FREF, help="reference frequency (Hz)")
    ap.add_argument("--periods", type=int, default=PERIODS,
                    help="window length in reference periods")
    ap.add_argument("--edges", action="store_true", help="file is a list of edge times")
    args = ap.parse_args(argv)
    try:
        if args.ratio < 1 or args.periods < 1 or args.fref <= 0:
            raise MeasureError("ratio, periods and fref must be positive")
        if args.edges:
            fig = measure_edges(args.file, args.ratio, args.fref, args.periods)
        else:
            if args.vdd is None or args.vdd <= 0 or not args.out:
                raise MeasureError("a waveform file needs --vdd and --out")
            res = measure(args.file, args.ratio, args.vdd, args.out, args.outn, args.ref,
                          args.isup, None, args.fref, args.periods)
            fig = {k: res[k] for k in ("freq_error_ppm", "spur_dbc", "power_mw") if k in res}
    except MeasureError as exc:
        # no '=' in the message: the caller's stderr is read for figures
        print("loopmeas: error: " + str(exc).replace("=", ":"), file=sys.stderr)
        return 2
    for name, value in fig.items():
        if not math.isfinite(value):
            print(f"loopmeas: error: {name} is not finite", file=sys.stderr)
            return 2
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
