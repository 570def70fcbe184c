#!/usr/bin/env python3
"""Plot of the output's phase noise by source at one N, from the jitter bench's jitter_pn.json."""
import argparse
import json
import math

import numpy as np


def read(path, ratio):
    try:
        data = json.loads(open(path).read())
        f = np.asarray(data["f"], float)
        entry = data["ratios"][str(ratio)]
        f0 = float(entry["f0"])
        sources = {k: np.asarray(v["shaped"], float) for k, v in entry["sources"].items()}
        kinds = {k: v["kind"] for k, v in entry["sources"].items()}
        transfer = {k: np.asarray(v, float) for k, v in entry["transfer"].items()}
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise SystemExit(f"plot_phase_noise: {path}: {exc}")
    for name, y in [*sources.items(), *transfer.items()]:
        if y.shape != f.shape or not np.all(np.isfinite(y)):
            raise SystemExit(f"plot_phase_noise: {path}: {name} is not a finite curve on f")
    if not sources:
        raise SystemExit(f"plot_phase_noise: {path}: no sources at N = {ratio}")
    return f, f0, sources, kinds, transfer


def dbc(f0, sx):
    return 10 * np.log10(np.maximum((2 * math.pi * f0) ** 2 * sx / 2, 1e-30))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("spectra")
    ap.add_argument("--ratio", type=int, default=12)
    ap.add_argument("--title", default="")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args()
    f, f0, sources, kinds, transfer = read(a.spectra, a.ratio)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(5.6, 5.2), dpi=90, sharex=True,
                                 gridspec_kw={"height_ratios": [2.2, 1]})
    for name, sx in sources.items():
        ax.semilogx(f, dbc(f0, sx), lw=1.0, label=f"{name} ({kinds[name]})")
    ax.semilogx(f, dbc(f0, sum(sources.values())), "k", lw=1.8, label="total")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_title(f"Phase noise by source{', ' + a.title if a.title else ''}\n"
                 "(an estimate from the ISF and .noise)", fontsize=8.5)
    ax.legend(fontsize=6.5, frameon=False, ncol=2)
    ax.grid(alpha=0.3, which="both")
    for kind, h in transfer.items():
        if kind == "out":
            continue
        scale = {"pump": " (s per A)", "r": " (s per V)"}.get(kind, "")
        y = 20 * np.log10(np.maximum(h / np.max(h), 1e-12))
        bx.semilogx(f, y, lw=1.0, label=f"{kind}{scale}")
    bx.set_ylim(-60, 5)
    bx.set_xlabel("offset frequency (Hz)")
    bx.set_ylabel("|transfer| / peak (dB)")
    bx.legend(fontsize=6.5, frameon=False, ncol=3)
    bx.grid(alpha=0.3, which="both")
    fig.text(0.99, 0.005, "tools/plot_phase_noise.py", fontsize=5, ha="right", color="0.5")
    fig.tight_layout()
    fig.savefig(a.output)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
