#!/usr/bin/env python3
"""Plot of a lock transient: control voltage and output frequency against time."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loopmeas  # noqa: E402

WINDOW = (0.35, 0.80)  # the architecture's control window


def vctrl_envelope(t, v, bin_s):
    idx = np.floor((t - t[0]) / bin_s).astype(int)
    nb = idx[-1] + 1
    lo = np.full(nb, np.inf)
    hi = np.full(nb, -np.inf)
    np.minimum.at(lo, idx, v)
    np.maximum.at(hi, idx, v)
    s = np.bincount(idx, weights=v, minlength=nb)
    c = np.bincount(idx, minlength=nb)
    ok = c > 0
    tc = t[0] + (np.arange(nb) + 0.5) * bin_s
    return tc[ok], lo[ok], hi[ok], s[ok] / c[ok]


def period_frequency(edges, ratio):
    if edges.size < ratio + 2:
        raise loopmeas.MeasureError(f"{edges.size} output edges, too few to plot")
    dt = edges[ratio:] - edges[:-ratio]
    return 0.5 * (edges[ratio:] + edges[:-ratio]), ratio / dt


def main(argv=None):
    ap = argparse.ArgumentParser(description="PNG of vctrl and output frequency in a lock.")
    ap.add_argument("file")
    ap.add_argument("--ratio", type=int, required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--out", required=True, help="output column, e.g. v(clk_p)")
    ap.add_argument("--outn", help="complement column for the differential crossing")
    ap.add_argument("--vctrl", default="v(vctrl)")
    ap.add_argument("--fref", type=float, default=loopmeas.FREF)
    ap.add_argument("--title", default=None)
    ap.add_argument("-o", "--output", required=True, help="PNG to write")
    args = ap.parse_args(argv)
    try:
        cols = loopmeas.read_wrdata(args.file)
        t = cols["_scale"]
        vc = loopmeas.column(cols, args.vctrl)
        edges = loopmeas.output_edges(cols, args.out, args.outn, args.vdd)
        tf, f = period_frequency(edges, args.ratio)
    except loopmeas.MeasureError as exc:
        print("plot_lock: error: " + str(exc).replace("=", ":"), file=sys.stderr)
        return 2

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tc, lo, hi, mean = vctrl_envelope(t, vc, 1.0 / args.fref)
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    ax1.fill_between(tc * 1e6, lo, hi, color="tab:blue", alpha=0.3, lw=0,
                     label="min-max in a ref. period")
    ax1.plot(tc * 1e6, mean, color="tab:blue", lw=1.0, label="mean in a ref. period")
    vmin, vmax = lo.min(), hi.max()
    for w in WINDOW:
        if vmin - 0.05 <= w <= vmax + 0.05:
            ax1.axhline(w, color="0.5", ls=":", lw=0.8)
    ax1.set_ylabel("vctrl (V)")
    ax1.grid(alpha=0.3)
    ax1.legend(loc="upper right", fontsize=7, frameon=False)
    ftarget = args.ratio * args.fref
    ax2.plot(tf * 1e6, f / 1e6, color="tab:red", lw=1.0)
    ax2.axhline(ftarget / 1e6, color="0.3", ls="--", lw=0.8,
                label=f"N x fref = {ftarget / 1e6:.0f} MHz")
    ax2.set_ylabel("f out (MHz),\nmean of a ref. period")
    ax2.set_xlabel("time (us)")
    ax2.grid(alpha=0.3)
    ax2.legend(loc="upper right", fontsize=7, frameon=False)
    ax1.set_title(args.title or f"Lock transient, N = {args.ratio}", fontsize=9)
    fig.tight_layout()
    out = pathlib.Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
