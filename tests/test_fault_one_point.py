"""tests/faults/one_point.py against a stand-in `signoff` that prints what `signoff sim` prints."""
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent / "faults" / "one_point.py"

MET = "row band_order, met on the schematic: 2.986 % (at least 0.5) at tt temp=-40.0"
MISSED = "row band_order, missed on the schematic: -25.554 % (at least 0.5) at tt temp=-40.0"
OTHER = "row sink_vds, missed on the schematic: 0.0798 V (at least 0.25) at tt temp=-40.0"


def run(tmp_path, lines, code):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir(exist_ok=True)
    out = tmp_path / "out.txt"
    out.write_text("".join(line + "\n" for line in lines))
    fake.write_text(f"#!/bin/sh\necho \"$@\" > {tmp_path}/args.txt\ncat {out}\nexit {code}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    env = dict(os.environ, PATH=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    done = subprocess.run([sys.executable, str(SCRIPT), "band_order", "vco", "--corner", "tt",
                           "--at", "temp=-40"], env=env, capture_output=True, text=True,
                          cwd=tmp_path)
    return done


def test_met_passes_though_another_row_misses(tmp_path):
    done = run(tmp_path, [MET, OTHER], 1)
    assert done.returncode == 0
    assert "row band_order missed" not in done.stdout
    args = (tmp_path / "args.txt").read_text().split()
    assert args == ["sim", "signoff/txclk.toml", "vco", "--corner", "tt", "--at", "temp=-40",
                    "--out", "build/fault_band_order"]


def test_missed_fails_and_says_so(tmp_path):
    done = run(tmp_path, [MISSED, OTHER], 1)
    assert done.returncode == 1
    assert "row band_order missed" in done.stdout


@pytest.mark.parametrize("lines", [[OTHER], [], ["row band_order_x, missed on the schematic"]])
def test_no_verdict_is_no_catch(tmp_path, lines):
    done = run(tmp_path, lines, 1)
    assert done.returncode == 2
    assert "row band_order missed" not in done.stdout


def test_neither_met_nor_missed_is_no_catch(tmp_path):
    done = run(tmp_path, ["row band_order, void at tt temp=-40.0"], 1)
    assert done.returncode == 2
    assert "row band_order missed" not in done.stdout
