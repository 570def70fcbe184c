"""Plot a drawn cell's layers, outline and port labels to a small PNG."""
import argparse
import json
import os
import subprocess
import sys

# layer, datatype, name, colour, opacity; drawn in this order
LAYERS = [
    (31, 0, "NWell", "#c8c8c8", 0.35),
    (1, 0, "Activ", "#3cb043", 0.55),
    (14, 0, "pSD", "#e8d44d", 0.15),
    (5, 0, "GatPoly", "#d62728", 0.75),
    (8, 0, "Metal1", "#1f77b4", 0.40),
    (10, 0, "Metal2", "#9467bd", 0.45),
    (30, 0, "Metal3", "#ff7f0e", 0.45),
    (50, 0, "Metal4", "#8c564b", 0.40),
    (67, 0, "Metal5", "#7f7f7f", 0.20),
    (36, 0, "MIM", "#17becf", 0.30),
    (126, 0, "TopMetal1", "#e377c2", 0.25),
]
LABEL_LAYERS = [(8, 25), (10, 25), (30, 25), (126, 25)]


def read_geometry(gds, cell_name):
    """merged polygons per layer, texts and the outline, read with the klayout module"""
    import klayout.db as db

    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(cell_name) if cell_name else ly.top_cell()
    if cell is None:
        sys.exit(f"plot_layout: no cell {cell_name or '(top)'} in {gds}")
    bb = cell.dbbox()
    if bb.empty():
        sys.exit(f"plot_layout: cell {cell.name} in {gds} is empty")
    geo = {"cell": cell.name, "bbox": [bb.left, bb.bottom, bb.right, bb.top], "layers": {},
           "texts": []}
    for lnum, dt, *_ in LAYERS:
        li = ly.find_layer(lnum, dt)
        if li is None:
            continue
        region = db.Region(cell.begin_shapes_rec(li))
        region.merge()
        geo["layers"][f"{lnum}/{dt}"] = [
            [(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()] for poly in (q.resolved_holes() for q in region.each())]
    for lnum, dt in LABEL_LAYERS:
        li = ly.find_layer(lnum, dt)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                p = it.trans() * sh.text.trans.disp
                geo["texts"].append((sh.text.string, p.x * ly.dbu, p.y * ly.dbu))
            it.next()
    return geo


def load(gds, cell_name):
    """the klayout module where this Python has it, else the kit's Python ($PYTHON_EXE)"""
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        exe = os.environ.get("PYTHON_EXE")
        if not exe:
            sys.exit("plot_layout: no klayout module here and PYTHON_EXE is not set")
        cmd = [exe, os.path.abspath(__file__), gds, "--dump"] + (["--cell", cell_name] if cell_name else [])
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode != 0:
            sys.exit(f"plot_layout: reading {gds} under {exe} failed:\n{r.stderr}")
        return json.loads(r.stdout)
    return read_geometry(gds, cell_name)


def plot(geo, out, dpi):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PatchCollection
    from matplotlib.patches import Polygon

    x0, y0, x1, y1 = geo["bbox"]
    w, h = x1 - x0, y1 - y0
    scale = 11.0 / max(w, h)
    fig, ax = plt.subplots(figsize=(w * scale + 2.6, h * scale + 0.6))
    handles = []
    for lnum, dt, name, colour, alpha in LAYERS:
        polys = geo["layers"].get(f"{lnum}/{dt}", [])
        if not polys:
            continue
        ax.add_collection(PatchCollection([Polygon(p, closed=True) for p in polys],
                                          facecolor=colour, edgecolor=colour, linewidth=0.2,
                                          alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=min(1, alpha + 0.2),
                                     label=name))
    ax.add_patch(plt.Rectangle((x0, y0), w, h, fill=False, edgecolor="black", linewidth=0.8))
    placed = []  # labels that would overlap move aside, with a leader line
    step = 0.045 * max(w, h)
    for text, x, y in sorted(geo["texts"], key=lambda t: (t[2], t[1])):
        tx, ty = x, y
        while any(abs(tx - px) < step and abs(ty - py) < 0.4 * step for px, py in placed):
            tx -= step
        placed.append((tx, ty))
        ax.annotate(text, (x, y), xytext=(tx, ty), fontsize=7, fontweight="bold", ha="center",
                    va="center", bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="black", lw=0.4),
                    arrowprops=None if (tx, ty) == (x, y) else dict(arrowstyle="-", lw=0.4))
    ax.set_xlim(min([x0] + [p[0] for p in placed]) - 3, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{geo['cell']}: {w:.1f} x {h:.1f} um", fontsize=9)
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7,
              frameon=False)
    fig.tight_layout()
    fig.savefig(out, dpi=dpi)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("-o", "--out")
    ap.add_argument("--cell", default=None, help="top cell (default: the only top cell)")
    ap.add_argument("--dpi", type=int, default=110)
    ap.add_argument("--dump", action="store_true", help="print the geometry as JSON and stop")
    a = ap.parse_args()
    if not os.path.isfile(a.gds):
        sys.exit(f"plot_layout: no file {a.gds}")
    if a.dump:
        json.dump(read_geometry(a.gds, a.cell), sys.stdout)
        return
    if not a.out:
        sys.exit("plot_layout: -o OUT is needed")
    plot(load(a.gds, a.cell), a.out, a.dpi)


if __name__ == "__main__":
    main()
