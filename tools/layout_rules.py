"""Wide-line metal spacing of a drawn cell: `$PYTHON_EXE tools/layout_rules.py GDS [TOPCELL]`.

Checks the kit's rules M1.e, M1.f and Mn.e, Mn.f (Metal2 to Metal5): the least space beside a
line wider than w over a parallel run of more than r. The kit's KLayout deck draws these as a
separation between the metal and its own wide part; KLayout gives no pair where the two inputs
overlap, so two wide plates at the plain Mn.b space pass it. Values come
from the kit's rule table. Prints each marker; exits 1 on a marker, 2 when it cannot run.
"""
import json
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("layout_rules: this Python has no klayout module (run it with $PYTHON_EXE)")

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {"M1": ((8, 0), "M1"), "M2": ((10, 0), "Mn"), "M3": ((30, 0), "Mn"),
          "M4": ((50, 0), "Mn"), "M5": ((67, 0), "Mn")}


def rule_values():
    """{rule key: value in um} from the kit's table, e.g. Mn_e, Mn_e_w, Mn_e_cr"""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), RULE_TABLE)
    if not os.path.isfile(path):
        sys.exit(f"layout_rules: no kit rule table at {path} (is PDK_ROOT set?)")
    with open(path) as f:
        return json.load(f)["drc_rules"]


def wide_space(region, space, width, run, dbu):
    """edge pairs closer than space over a run above run, one side on a line wider than width"""
    to_dbu = lambda um: int(round(um / dbu))  # noqa: E731
    merged = region.merged()
    half = to_dbu(width / 2)
    wide_edges = merged.sized(-half).sized(half).edges()
    pairs = merged.space_check(to_dbu(space), False, db.Metrics.Projection, None,
                               to_dbu(run) + 1, None)
    hits = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            on_wide = db.Edges(edge) & wide_edges
            if on_wide.length() > to_dbu(run):
                hits.append(pair)
                break
    return hits


def check(gds, topcell=None):
    """[(rule, marker text)] for every wide-line spacing marker in the cell"""
    values = rule_values()
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(topcell) if topcell else layout.top_cell()
    if top is None:
        sys.exit(f"layout_rules: no cell {topcell} in {gds}")
    markers = []
    for metal, (gds_layer, key) in METALS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(*gds_layer)))
        for rule in ("e", "f"):
            names = [f"{key}_{rule}", f"{key}_{rule}_w", f"{key}_{rule}_cr"]
            missing = [n for n in names if n not in values]
            if missing:
                sys.exit(f"layout_rules: the kit's rule table has no {', '.join(missing)}")
            space, width, run = (float(values[n]) for n in names)
            for pair in wide_space(region, space, width, run, layout.dbu):
                box = pair.bbox()
                x = (box.left + box.right) / 2 * layout.dbu
                y = (box.bottom + box.top) / 2 * layout.dbu
                gap = pair.distance() * layout.dbu
                markers.append((f"{metal}.{rule}", f"space {gap:.3f} um (at least {space}) beside a "
                                f"line wider than {width} um, run over {run} um, at ({x:.3f}, {y:.3f})"))
    return markers


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    gds = argv[1]
    if not os.path.isfile(gds):
        print(f"layout_rules: no GDS at {gds}", file=sys.stderr)
        return 2
    markers = check(gds, argv[2] if len(argv) == 3 else None)
    for rule, text in markers:
        print(f"{rule}: {text}")
    rules = ", ".join(f"{m}.e, {m}.f" for m in METALS)
    print(f"layout_rules: {gds}: {len(markers)} markers ({rules})")
    return 1 if markers else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SystemExit as stop:
        if isinstance(stop.code, str):
            print(stop.code, file=sys.stderr)
            sys.exit(2)
        raise
