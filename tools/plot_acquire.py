#!/usr/bin/env python3
"""Plot of an acquisition from the presets: control voltage, phase error and the lock count."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loopmeas  # noqa: E402

WINDOW = (0.35, 0.80)  # the architecture's control window
FREF = 40e6
LOCK_COUNT = 4 * 32    # four 32-cycle windows (the architecture, Logic: lock)


def read_trace(path):
    try:
        with open(path) as fh:
            names = fh.readline().strip().split(",")
            rows = np.loadtxt(fh, delimiter=",", ndmin=2)
    except (OSError, ValueError) as exc:
        raise loopmeas.MeasureError(f"{path}: {exc}") from None
    need = ["t_ref_s", "phase_s", "vctrl_v", "periods_in_bound"]
    if names != need or rows.shape[1] != len(need) or rows.shape[0] < 3:
        raise loopmeas.MeasureError(f"{path}: expected the columns {', '.join(need)}")
    return {n: rows[:, k] for k, n in enumerate(need)}


def per_period(t, v, bin_s):
    idx = np.floor((t - t[0]) / bin_s).astype(int)
    nb = idx[-1] + 1
    lo = np.full(nb, np.inf)
    hi = np.full(nb, -np.inf)
    np.minimum.at(lo, idx, v)
    np.maximum.at(hi, idx, v)
    c = np.bincount(idx, minlength=nb)
    mean = np.bincount(idx, weights=v, minlength=nb)
    ok = c > 0
    return t[0] + (np.arange(nb)[ok] + 0.5) * bin_s, lo[ok], hi[ok], mean[ok] / c[ok]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Plot an acquisition from the presets.")
    ap.add_argument("run", help="the bench's run folder")
    ap.add_argument("--stem", default="acquire", help="file stem: acquire or settle")
    ap.add_argument("-o", "--output", required=True, help="PNG to write")
    args = ap.parse_args(argv)
    run = pathlib.Path(args.run)
    try:
        tr = read_trace(run / f"{args.stem}_trace.csv")
        cols = loopmeas.read_wrdata(run / f"{args.stem}_wave.txt")
        t = cols["_scale"]
        vc = loopmeas.column(cols, "v(vctrl)")
    except loopmeas.MeasureError as exc:
        print(f"plot_acquire: error: {exc}", file=sys.stderr)
        return 2

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(3, 1, sharex=True, figsize=(7, 6), dpi=100)
    tc, lo, hi, mean = per_period(t, vc, 1 / FREF)
    ax[0].fill_between(tc * 1e6, lo, hi, color="tab:blue", alpha=0.3, lw=0)
    ax[0].plot(tc * 1e6, mean, color="tab:blue", lw=1)
    for edge in WINDOW:
        if lo.min() - 0.05 < edge < hi.max() + 0.05:
            ax[0].axhline(edge, color="grey", ls=":", lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ax[1].plot(tr["t_ref_s"] * 1e6, tr["phase_s"] * 1e12, ".", ms=3, color="tab:red")
    ax[1].axhline(0, color="grey", lw=0.6)
    ax[1].set_yscale("symlog", linthresh=50, linscale=0.5)
    ax[1].set_yticks([-1000, -100, 0, 100, 1000])
    ax[1].set_yticklabels(["-1000", "-100", "0", "100", "1000"])
    ax[1].set_ylabel("ckf - ckr (ps)")
    ax[2].step(tr["t_ref_s"] * 1e6, tr["periods_in_bound"], where="post", color="tab:green")
    ax[2].axhline(LOCK_COUNT, color="grey", ls="--", lw=0.8)
    ax[2].set_ylabel("periods in 50 ps")
    ax[2].set_xlabel("time (us)")
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
