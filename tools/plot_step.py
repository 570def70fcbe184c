#!/usr/bin/env python3
"""Plot of the response to a 250 ps step of the reference's phase, transistors against model."""
import argparse
import sys

import numpy as np


def read(path):
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SystemExit(f"plot_step: {path}: {exc}")
    if d.shape[1] != 4 or d.shape[0] < 5:
        raise SystemExit(f"plot_step: {path}: expected 4 columns and 5 or more rows")
    return d


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("step")
    ap.add_argument("--title", default="")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args()
    d = read(a.step)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    ax.plot(d[:, 0], 100 * d[:, 1], "o", ms=3.5, label="transistors")
    ax.plot(d[:, 0], 100 * d[:, 2], "-", lw=1.2, label="model (edge by edge)")
    ax.plot(d[:, 0], 100 * d[:, 3], "--", lw=1.0, label="model (linear, sampled)")
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel("reference periods after the step")
    ax.set_ylabel("step left at the PFD (%)")
    ax.set_title(f"250 ps reference phase step{', ' + a.title if a.title else ''}", fontsize=9)
    ax.legend(fontsize=7, frameon=False)
    ax.grid(alpha=0.3)
    fig.text(0.99, 0.01, "tools/plot_step.py", fontsize=5, ha="right", color="0.5")
    fig.tight_layout()
    fig.savefig(a.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
