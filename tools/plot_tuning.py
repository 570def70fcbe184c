#!/usr/bin/env python3
"""Plot of the oscillator's 16 tuning curves at one corner (doc/plots/tuning_tt.png)."""

import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("csv", nargs="+")
    ap.add_argument("-o", default="doc/plots/tuning_tt.png")
    a = ap.parse_args()
    data = {}
    for path in a.csv:
        with open(path) as fh:
            for r in csv.DictReader(fh):
                key = (r["corner"], float(r["temp_c"]))
                data.setdefault(key, {}).setdefault(int(r["band"]), []).append(
                    (float(r["vctrl_v"]), float(r["f_mhz"])))
    if not data:
        raise SystemExit("no data")
    fig, ax = plt.subplots(figsize=(5.2, 3.8), dpi=90)
    styles = ["-", "--", ":", "-."]
    for i, key in enumerate(sorted(data, key=lambda k: k[1])):
        bands = data[key]
        for b in sorted(bands):
            pts = sorted(bands[b])
            ax.plot([p[0] for p in pts], [p[1] for p in pts], styles[i % 4],
                    color=plt.cm.viridis(b / 15.0), lw=1.0,
                    label=("%s %g C" % key) if b == 0 else None)
    ax.axhspan(300, 510, color="0.9", zorder=0)
    for f in (320, 400, 480):
        ax.axhline(f, color="0.5", lw=0.6, ls=":")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (MHz)")
    inner = sorted(b for b in set(b for key in data for b in data[key])
                   if any(len(data[key].get(b, [])) > 2 for key in data))
    ax.set_title("Bands 0 (top) to 15; tt, schematic (band%s %s at five points)"
                 % ("s" if len(inner) > 1 else "", ", ".join(str(b) for b in inner)), fontsize=9)
    ax.set_xlim(0.33, 0.82)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(a.o) or ".", exist_ok=True)
    fig.savefig(a.o)


if __name__ == "__main__":
    main()
