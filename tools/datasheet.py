#!/usr/bin/env python3
"""Fill the datasheet's generated blocks from a whole sign-off run and the sources.

    python3 tools/datasheet.py REPORT --label "whole run of <commit>"
    python3 tools/datasheet.py REPORT --label "..." --check    # exit 1 when a block differs
    python3 tools/datasheet.py --only corners,rows,registers   # the blocks that need no run

    python3 tools/datasheet.py build/jitter --only jitter --label "jitter run of <commit>"

REPORT is the report.json of a `signoff run signoff/txclk.toml`. The jitter block is filled alone
from the folder of `make jitter` (its spec/values.csv), since the jitter bench runs outside the
whole run. Blocks of doc/datasheet.md, each between `<!-- NAME: begin -->` and
`<!-- NAME: end -->` and each saying what made it:

- results: every row of the specification (the locked limits and the project's rows in their
  order) with its limit, worst figure, where it stands, its margin, the range of its values,
  the kind of simulation and its state; from report.json, with signoff/pending for the rows open.
- jitter: row jitter's least and greatest figure at each corner, from spec/values.csv of the
  jitter run (`--only jitter`).
- layout: vco_core's DRC, LVS, extraction and coverage row, from the report.json of
  signoff/vco_core.toml that the same whole run wrote beside it (../vco_core/report.json).
- corners: the locked corners of the specification.
- rows: what each row measures, from the specification's rows.
- registers: the register tables from the C header (tools/regmap.py).

The margin table (`<!-- margins: ... -->`) compares the runs before and after vco_core was
drawn; tools/margins.py makes it from those two runs, and this script leaves it alone.

A row missing from the report, a figure that cannot be read, a failed row without a figure that
is not on signoff/pending, a bench of unknown kind, a missing file or a missing block stops the
script with an error, and nothing is written.
"""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import regmap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
LIMITS = ROOT / "signoff" / "txclk.limits.toml"
CONFIG = ROOT / "signoff" / "txclk.toml"
# configurations run outside the whole run (`make acquire`, `make settle`, `make jitter`): their
# own rows and benches count too
OUTSIDE = (ROOT / "signoff" / "outside.toml",)
PENDING = ROOT / "signoff" / "pending"

# the kind of a bench whose figure is not a transistor deck's, or whose deck holds the ring as a
# behavioural model fitted to the extracted one
KIND = {
    "model": "model",
    "logic": "model, RTL",
    "flow": "extracted layout (OpenROAD)",
    "settle": "schematic, behavioural ring",
}
# the model bench's figures that come from the RTL run against the fitted model (tb/lock_run.py)
FIGURE_KIND = {
    "model.lock_us": "model, RTL",
    "model.relock_us": "model, RTL",
    "model.holdover_pct": "model, RTL",
    "model.missing_pulse_pct": "model, RTL",
    "model.trim_headroom": "model, RTL",
    "acquire.lock_rise_us": "extracted layout, RTL through d_cosim",
}
EXTRACTED = "extracted layout"
SCHEMATIC = "schematic"

# signoff's text of a row: "<worst> <unit> (<bound>) at <where>; <n> values from <a> to <b>[, <k>
# outside]"
FIGURE = re.compile(r"^(?P<worst>[-+0-9.eE]+)(?: (?P<unit>.*?))? \((?P<bound>at (?:least|most) "
                    r"[^)]*)\) at (?P<where>[^;]+?)(?:; (?P<n>\d+) values from (?P<lo>[-+0-9.eE]+)"
                    r" to (?P<hi>[-+0-9.eE]+)(?:, (?P<out>\d+) outside)?)?$")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<state>met|missed) on the \w+: (?P<text>.+)$")
STRETCH_UNMEASURED = re.compile(r"^stretch row (?P<name>\w+), not measured: (?P<text>.+)$")


class SheetError(ValueError):
    pass


def rows_of_spec(limits=LIMITS, config=CONFIG, outside=OUTSIDE):
    """The rows of the locked limits, then the project's own rows, in their order: those of the
    whole run's configuration, then those of the configurations run outside it."""
    rows = []
    for path in (limits, config, *outside):
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    if not rows:
        raise SheetError(f"no [[spec]] rows in {limits} or {config}")
    return rows


def corners_of_spec(limits=LIMITS):
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    if not corners:
        raise SheetError(f"no [[corner]] in {limits}")
    return corners


def pending_keys(path=PENDING):
    """{key: reason} of signoff/pending."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found[key] = reason.strip()
    return found


def kinds(config=CONFIG, outside=OUTSIDE):
    """{bench: kind} from the configurations: a bench holding a drawn cell simulates its
    extracted layout; the benches of KIND are what KIND says."""
    found = {}
    for path in (config, *outside):
        found.update(_kinds_of(tomllib.loads(Path(path).read_text())))
    return found


def _kinds_of(data):
    drawn = {c["name"] for c in data.get("cell", []) if c.get("layout")}
    found = {}
    for bench in data.get("bench", []):
        cells = set(bench.get("cell", []))
        if bench["name"] in KIND:
            found[bench["name"]] = KIND[bench["name"]]
        elif cells & drawn:
            found[bench["name"]] = EXTRACTED
        elif cells:
            found[bench["name"]] = SCHEMATIC
    return found


def kind_of(row, known):
    if row["figure"] in FIGURE_KIND:
        return FIGURE_KIND[row["figure"]]
    bench = row["figure"].split(".")[0]
    if bench in known:
        return known[bench]
    if bench in KIND:
        return KIND[bench]
    raise SheetError(f"row {row['name']}: no kind known for bench {bench} (not in the "
                     "configuration with cells, and not a model, logic or flow bench)")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    raise SheetError(f"row {row['name']} has no bound")


def margin(row, worst):
    """Distance of worst from the nearer bound, positive when met."""
    sides = []
    if "min" in row:
        sides.append(worst - row["min"])
    if "max" in row:
        sides.append(row["max"] - worst)
    return min(sides)


def number(value):
    """A margin to four significant digits."""
    return f"{float(f'{value:.4g}'):g}"


def figure(row, text):
    """The parts of signoff's text for one row; SheetError when it cannot be read."""
    match = FIGURE.match(text.strip())
    if not match:
        raise SheetError(f"row {row['name']}: unreadable figure: {text}")
    parts = match.groupdict()
    unit = row.get("unit", "")
    if (parts["unit"] or "") != unit:
        raise SheetError(f"row {row['name']}: unit {parts['unit']!r} where the row has {unit!r}")
    return parts


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        return report, {item["name"]: item for item in spec["items"]}, spec.get("notes", [])
    except (OSError, json.JSONDecodeError) as error:
        raise SheetError(f"cannot read the report {path}: {error}") from None
    except (KeyError, TypeError):
        raise SheetError(f"{path}: no spec section with items (checks.spec.items)") from None


def results(report_path, label, rows=None, known=None, pending=None):
    """The results block: one line a row of the specification."""
    report, items, notes = read_report(report_path)
    rows = rows if rows is not None else rows_of_spec()
    known = known if known is not None else kinds()
    pending = pending if pending is not None else pending_keys()
    stretch = {}
    for note in notes:
        match = STRETCH.match(note)
        if match:
            stretch[match["name"]] = (match["state"], match["text"])
        match = STRETCH_UNMEASURED.match(note)
        if match:
            # a stretch row whose bench runs outside the whole run has none in it
            outside = ("there is no [[bench]]" in match["text"]
                       and "outside the whole run" in pending.get(match["name"], ""))
            stretch[match["name"]] = ("outside the whole run" if outside
                                      else "not measured, bench error", "")
    verdict = report.get("verdict")
    if not verdict:
        raise SheetError(f"{report_path}: no verdict")
    lines = [f"Generated by tools/datasheet.py from report.json of the {label} (verdict "
             f"{verdict}); do not edit by hand.", "",
             "| row | limit | worst | where | margin | all values | kind | state |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        kind = kind_of(row, known)
        if row.get("stretch"):
            if name not in stretch:
                raise SheetError(f"stretch row {name}: not in the report's notes")
            state, text = stretch[name]
            state = f"stretch, {state}"
            if state == "stretch, outside the whole run":
                lines.append(f"| {name} | {limit_text(row)} | - | - | - | - | {kind} | {state} |")
                continue
        else:
            if name not in items:
                # a project's row of a configuration run outside the whole run: open, from the
                # pending list's row of its name
                if "outside the whole run" not in pending.get(name, ""):
                    raise SheetError(f"row {name}: not in the report")
                lines.append(f"| {name} | {limit_text(row)} | - | - | - | - | {kind} | "
                             f"outside the whole run, open |")
                continue
            item = items[name]
            text = item.get("text", "")
            status = item.get("status")
            state = {"pass": "met", "fail": "missed", "error": "not measured, bench error"}.get(status)
            if state is None:
                raise SheetError(f"row {name}: status {status!r}")
            if status == "fail" and f"txclk:spec:{name}" in pending:
                state = "missed, open"
        # a run that gave no value voids the row: it is shown as not measured, never as a figure
        if state.endswith("bench error"):
            lines.append(f"| {name} | {limit_text(row)} | - | - | - | - | {kind} | {state} |")
            continue
        if not FIGURE.match(text.strip()):
            if state == "missed, open":
                reason = pending[f"txclk:spec:{name}"]
                where = ("outside the whole run" if "outside the whole run" in reason
                         else "not measured")
                lines.append(f"| {name} | {limit_text(row)} | - | - | - | - | {kind} | "
                             f"{where}, open |")
                continue
            raise SheetError(f"row {name}: no figure in the report ({text})")
        parts = figure(row, text)
        worst = float(parts["worst"])
        unit = f" {row['unit']}" if row.get("unit") else ""
        points = (f"{parts['lo']} to {parts['hi']} ({parts['n']})" if parts["n"]
                  else f"{parts['worst']} (1)")
        lines.append(f"| {name} | {limit_text(row)} | {parts['worst']}{unit} | {parts['where']} | "
                     f"{number(margin(row, worst))} | {points} | {kind} | {state} |")
    return "\n".join(lines) + "\n"


def jitter(report_path, label, row="jitter"):
    """Row jitter's least and greatest figure at each corner, from spec/values.csv of a run
    folder, given as the folder or as a report.json in it."""
    base = Path(report_path)
    path = (base if base.is_dir() else base.parent) / "spec" / "values.csv"
    try:
        with open(path) as handle:
            values = [v for v in csv.DictReader(handle) if v["row"] == row]
    except (OSError, KeyError) as error:
        raise SheetError(f"cannot read {path}: {error}") from None
    by_corner = {}
    for value in values:
        try:
            by_corner.setdefault(value["where"], []).append((float(value["value"]),
                                                             value["value"]))
        except (TypeError, ValueError):
            raise SheetError(f"{path}: unreadable value of row {row}: {value}") from None
    if not by_corner:
        raise SheetError(f"{path}: no value of row {row}")
    unit = values[0]["unit"]
    lines = [f"Generated by tools/datasheet.py from spec/values.csv of the {label}; do not edit "
             "by hand.", "",
             f"| corner | least ({unit}) | greatest ({unit}) | values |", "|---|---|---|---|"]
    for where, found in by_corner.items():
        lines.append(f"| {where} | {min(found)[1]} | {max(found)[1]} | {len(found)} |")
    return "\n".join(lines) + "\n"


def layout(report_path, label, checks=("drc", "lvs", "pex", "spec")):
    """vco_core's own sign-off in the same whole run: the report.json of signoff/vco_core.toml,
    which a whole run writes beside the loop's (build/signoff/vco_core/report.json)."""
    path = Path(report_path).resolve().parent.parent / "vco_core" / "report.json"
    try:
        report = json.loads(path.read_text())
        found = {name: report["checks"][name] for name in checks}
        verdict = report["verdict"]
    except (OSError, json.JSONDecodeError) as error:
        raise SheetError(f"cannot read vco_core's report {path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise SheetError(f"{path}: no {error} in vco_core's report") from None
    lines = [f"Generated by tools/datasheet.py from vco_core's report.json of the {label} "
             f"(verdict {verdict}); do not edit by hand.", "",
             "| check | item | state | result |", "|---|---|---|---|"]
    for name, check in found.items():
        if not check.get("items"):
            raise SheetError(f"{path}: check {name} has no items")
        for item in check["items"]:
            state = {"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status"))
            text = " ".join(item.get("text", "").split()).replace("|", "/")
            text = re.sub(r" in \S*build/\S+", "", text)
            lines.append(f"| {name} | {item['name']} | {state} | {text} |")
    return "\n".join(lines) + "\n"


def corners(limits=LIMITS):
    lines = ["Generated by tools/datasheet.py from the specification's locked corners; do not "
             "edit by hand.", "",
             "| corner | devices | supply (V) | temperature (C) | passives |",
             "|---|---|---|---|---|"]
    for corner in corners_of_spec(limits):
        passives = corner.get("res") or "typical"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {passives} |")
    return "\n".join(lines) + "\n"


def row_text(rows=None):
    rows = rows if rows is not None else rows_of_spec()
    lines = ["Generated by tools/datasheet.py from the specification's rows; do not edit by hand.",
             "", "| row | measures | points |", "|---|---|---|"]
    for row in rows:
        about = " ".join(row.get("about", "").split())
        if not about:
            raise SheetError(f"row {row['name']} has no text (about)")
        parts = [", ".join(row.get("corners", ["every corner"]))]
        for key, value in row.get("at", {}).items():
            listed = [str(v) for v in (value if isinstance(value, list) else [value])]
            parts.append(f"{key} " + (" and ".join(listed) if len(listed) < 3
                                      else ", ".join(listed[:-1]) + f" and {listed[-1]}"))
        if row.get("samples"):
            parts.append(f"{row['samples']} mismatch samples")
        where = ", at ".join(parts[:2]) + "".join(f", {part}" for part in parts[2:])
        lines.append(f"| {row['name']} | {about.replace('|', '/')} | {where} |")
    return "\n".join(lines) + "\n"


# the whole run's blocks; the jitter block is the jitter run's, filled alone (--only jitter)
RUN_BLOCKS = ("results", "layout")
JITTER_BLOCK = "jitter"
SOURCE_BLOCKS = ("corners", "rows", "registers")


def blocks(report_path, label, names=RUN_BLOCKS + SOURCE_BLOCKS):
    """{block name: text} of the named blocks; the run's blocks need its report."""
    made = {}
    for name in names:
        if name in (*RUN_BLOCKS, JITTER_BLOCK) and (report_path is None or label is None):
            raise SheetError(f"block {name} needs a report and its --label")
        if name == "results":
            made[name] = results(report_path, label)
        elif name == "jitter":
            made[name] = jitter(report_path, label)
        elif name == "layout":
            made[name] = layout(report_path, label)
        elif name == "corners":
            made[name] = corners()
        elif name == "rows":
            made[name] = row_text()
        elif name == "registers":
            made[name] = regmap.table(regmap.parse(regmap.HEADER.read_text()))
        else:
            raise SheetError(f"no block named {name}")
    return made


def markers(name):
    return f"<!-- {name}: begin -->", f"<!-- {name}: end -->"


assert markers("registers") == (regmap.BEGIN, regmap.END)


def fill(text, made):
    """The document's text with each block replaced; SheetError when a block's markers are
    missing or repeated."""
    for name, block in made.items():
        begin, end = markers(name)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise SheetError(f"the datasheet needs one pair of markers {begin} {end}")
        head, rest = text.split(begin, 1)
        text = f"{head}{begin}\n{block}{end}{rest.split(end, 1)[1]}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report", nargs="?",
                        help="report.json of a whole `signoff run signoff/txclk.toml`, or "
                             "the folder of `make jitter` with --only jitter")
    parser.add_argument("--label", help="how the run is named, e.g. 'whole run of da35b31'")
    parser.add_argument("--only", default=",".join(RUN_BLOCKS + SOURCE_BLOCKS),
                        help="the blocks to fill, comma-separated (corners,rows,registers need "
                             "no run; jitter alone, from the jitter run)")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when a block differs from what the run gives")
    args = parser.parse_args(argv)
    try:
        text = Path(args.datasheet).read_text()
        names = [name.strip() for name in args.only.split(",") if name.strip()]
        made = fill(text, blocks(args.report, args.label, names))
    except (SheetError, regmap.MapError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    if args.check:
        if made != text:
            print(f"datasheet.py: blocks of {args.datasheet} differ from what they are made "
                  "from; run tools/datasheet.py", file=sys.stderr)
            return 1
        return 0
    Path(args.datasheet).write_text(made)
    return 0


if __name__ == "__main__":
    sys.exit(main())
