#!/usr/bin/env python3
"""Bench flow: txclk_ctrl through the stock OpenROAD flow on the kit's sg13g2 cells (slow and
fast Liberty), the kit's KLayout DRC on the routed GDS, and the logic bench's reset case on the
routed netlist in Icarus. Prints setup_slack_ns, hold_slack_ns, ref_delay_ns, drc_violations and
gate_reset_failures."""
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "txclk_ctrl"
TOOLS = ("make", "openroad", "yosys", "klayout", "iverilog", "vvp")

# Global density rules that the block cannot meet alone, even with the flow's metal fill: Activ
# (no front-end fill between full cell rows) and Metal1 to Metal4 (the fill's spacing to the
# routing). Each is left out of the count and listed on signoff/pending; the chip's fill meets
# them over the whole die. GatPoly, Metal5 and the top metals are counted (met with the fill).
DENSITY_RULES = ("AFil.g", "M1.j", "M2.j", "M3.j", "M4.j")

# the refo delay's least delay at the fast corner: the RTL bench's own (txclk_delay's DELAY)
REF_DELAY_MIN_NS = 1.0

# measured: the flow 22.5 minutes (detailed routing 19.6), the DRC 13
FLOW_MINUTES = 40
DRC_MINUTES = 30


class BenchError(Exception):
    pass


def parse_slack(text):
    """{(check, scene): worst slack in ns} from the flow's report (flow/slack.tcl): under each
    '== CHECK SCENE' line, report_checks' slack_only table (a slack for each path group), and
    under '== ref_delay fast' the line 'ref_delay NS'. Every section must give a number."""
    found = {}
    current = None
    for line in text.splitlines():
        head = re.match(r"^==\s+(setup|hold|ref_delay)\s+(slow|fast)\s*$", line)
        if head:
            current = (head.group(1), head.group(2))
            if current in found:
                raise BenchError(f"slack report: {current[0]} {current[1]} given twice")
            found[current] = []
            continue
        if current is None or not line.strip() or line.startswith("---"):
            continue
        if line.split()[0] == "Group":
            continue
        row = re.match(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$", line)
        if row is None:
            raise BenchError(f"slack report: unread line under {current[0]} {current[1]}: {line!r}")
        found[current].append(float(row.group(2)))
    wanted = [(c, s) for c in ("setup", "hold") for s in ("slow", "fast")] + [("ref_delay", "fast")]
    worst = {}
    for key in wanted:
        if key not in found:
            raise BenchError(f"slack report: no section {key[0]} {key[1]}")
        if not found[key]:
            raise BenchError(f"slack report: no number under {key[0]} {key[1]}")
        worst[key] = min(found[key])
    return worst


def parse_drc(text, left_out=DENSITY_RULES):
    """({rule: markers} counted, {rule: markers} left out) from a KLayout report database."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as exc:
        raise BenchError(f"DRC report unreadable: {exc}")
    if root.tag != "report-database":
        raise BenchError(f"DRC report: root element {root.tag}, not report-database")
    items = root.find("items")
    if items is None:
        raise BenchError("DRC report: no items element")
    counted, skipped = {}, {}
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'\"")
        if not category:
            raise BenchError("DRC report: an item without a category")
        into = skipped if category in left_out else counted
        into[category] = into.get(category, 0) + 1
    return counted, skipped


def call(command, handle, minutes, env=None):
    """Runs command in its own process group, output to handle; on a time-out the whole group
    (make's and the deck's children too) is killed. Returns the exit code."""
    process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                               stdin=subprocess.DEVNULL, start_new_session=True)
    try:
        return process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise BenchError(f"{Path(command[0]).name} took over {minutes} minutes")


def run(command, log, minutes, env=None):
    with open(log, "w") as handle:
        code = call(command, handle, minutes, env=env)
    if code != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise BenchError(f"{' '.join(map(str, command[:3]))} exited {code}; see {log}\n{tail}")


def top_params():
    """The trim constants the RTL is built with, as the logic bench builds it."""
    sys.path.insert(0, str(ROOT / "tb"))
    from logic import parameters
    return " ".join(f"{k} {v}" for k, v in parameters().items())


def check_setup():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT", "PYTHON_EXE"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")


def flow(work):
    env = dict(os.environ, TXCLK_TOP_PARAMS=top_params())
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    run(command, work.parent / "orfs.log", FLOW_MINUTES, env=env)
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    reports = work / "reports" / "ihp-sg13g2" / DESIGN / "base"
    for path in (results / "6_final.gds", results / "6_final.v", reports / "txclk_slack.rpt"):
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"the flow wrote no {path}")
    return results, reports


def drc(gds, out):
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    # two parts of one thread each: the deck's thread count defaults to every core
    command = [os.environ["PYTHON_EXE"], str(deck), f"--path={gds}", f"--topcell={DESIGN}",
               "--mp=2", "--density_thr=1", f"--run_dir={out}"]
    # the deck exits 1 on any marker: the report is read instead
    with open(out.parent / "drc.log", "w") as handle:
        call(command, handle, DRC_MINUTES)
    log = (out.parent / "drc.log").read_text(errors="replace")
    if "Total DRC Run time" not in log or "Traceback" in log:
        raise BenchError(f"the DRC run did not finish; see {out.parent / 'drc.log'}")
    reports = sorted(out.glob("*_full.lyrdb")) or sorted(out.glob("*.lyrdb"))
    if len(reports) != 1:
        raise BenchError(f"DRC: expected one report database in {out}, found {len(reports)}")
    return parse_drc(reports[0].read_text())


def gate_reset(netlist, out):
    command = [sys.executable, str(ROOT / "tb" / "gate_reset.py"), str(netlist), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            timeout=10 * 60)
    sys.stdout.write("".join(f"# {l}\n" for l in result.stdout.splitlines() if l.startswith("# ")))
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or failures is None:
        raise BenchError(f"the gate-level reset run failed:\n{result.stderr[-2000:]}")
    return int(failures.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="run folder (default $SIGNOFF_DIR or build/flow)")
    args = parser.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        check_setup()
        # no cache: the flow starts afresh every run
        work = out / "orfs"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        results, reports = flow(work)
        slack = parse_slack((reports / "txclk_slack.rpt").read_text())
        counted, skipped = drc(results / "6_final.gds", out / "drc")
        gate_failures = gate_reset(results / "6_final.v", out / "gate_reset")
    except BenchError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        sys.exit(1)

    for (check, scene), value in sorted(slack.items()):
        print(f"# {check} {scene}: {value:.3f} ns")
    for rule, count in sorted(counted.items()):
        print(f"# DRC {rule}: {count}")
    for rule, count in sorted(skipped.items()):
        print(f"# DRC {rule}: {count} (global density, left out)")
    print(f"setup_slack_ns = {min(slack['setup', 'slow'], slack['setup', 'fast']):.3f}")
    print(f"hold_slack_ns = {min(slack['hold', 'fast'], slack['hold', 'slow']):.3f}")
    print(f"ref_delay_ns = {slack['ref_delay', 'fast']:.3f}")
    print(f"drc_violations = {sum(counted.values())}")
    print(f"gate_reset_failures = {gate_failures}")


if __name__ == "__main__":
    main()
