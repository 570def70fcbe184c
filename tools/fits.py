#!/usr/bin/env python3
"""Copy the model bench's fit of one corner into tests/cases/fits/, the logic bench's input."""
import hashlib
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "tests" / "cases" / "fits"
CORNERS = ("tt", "ss", "ff", "ss_bcs")
# the crossed corner is a corner of the configuration that benches/crossings.sh writes
CONFIGS = {"ss_bcs": "build/crossings/crossings.toml"}


def sources():
    """The analog sources that a fit is made from: every block netlist and the top
    (analog/*.spice), and the drawn ring's layout script, whose extraction the bench simulates;
    {path from the root: sha256 of its content}."""
    paths = sorted(ROOT.glob("analog/*.spice")) + [ROOT / "layout" / "vco_core.py"]
    return {p.relative_to(ROOT).as_posix(): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in paths}


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "analog", "layout"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "no commit"
    return done.stdout.strip() + (" with uncommitted analog changes" if dirty.stdout.strip() else "")


def main(argv):
    if len(argv) != 3 or argv[0] not in CORNERS:
        sys.exit(f"usage: fits.py {{{','.join(CORNERS)}}} RUN_FOLDER STAMP")
    corner, run, stamp = argv[0], Path(argv[1]), Path(argv[2])
    run_fit = run / "fit.json"
    if (run / "model_error.txt").is_file():
        sys.exit(f"fits.py: the model bench failed at {corner}: "
                 f"{(run / 'model_error.txt').read_text().strip()}")
    if not run_fit.is_file() or run_fit.stat().st_mtime < stamp.stat().st_mtime:
        sys.exit(f"fits.py: the model bench wrote no fit at {corner} in this run ({run_fit})")
    data = json.loads(run_fit.read_text())
    if data.get("corner") != corner:
        sys.exit(f"fits.py: {run_fit} holds corner {data.get('corner')}, not {corner}")
    config = CONFIGS.get(corner, "signoff/txclk.toml")
    data["generator"] = (f"`make fits`: benches/model.py, written by `signoff sim "
                         f"{config} model --corner {corner}` on {commit()}, copied "
                         "here by tools/fits.py as the logic bench's input; do not edit by hand")
    data["sources"] = sources()
    FITS.mkdir(parents=True, exist_ok=True)
    (FITS / f"{corner}.json").write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {FITS.relative_to(ROOT)}/{corner}.json")


if __name__ == "__main__":
    main(sys.argv[1:])
