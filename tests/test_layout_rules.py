"""tools/layout_rules.py (wide-line metal spacing) on small drawn cases and on copies of vco_core."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "layout_rules.py"

# two rectangles (layer, x0, y0, x1, y1) in um, written by the kit's Python
DRAW = """
import sys
import klayout.db as db
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("case")
for spec in sys.argv[2:]:
    layer, x0, y0, x1, y1 = spec.split(",")
    top.shapes(ly.layer(int(layer), 0)).insert(db.DBox(float(x0), float(y0), float(x1), float(y1)))
ly.write(sys.argv[1])
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE (a Python with klayout.db) is not set: the layout rules cannot run"
    return exe


def run_case(tmp_path, *shapes):
    gds = tmp_path / "case.gds"
    subprocess.run([python_exe(), "-c", DRAW, str(gds), *shapes], check=True)
    return subprocess.run([python_exe(), str(TOOL), str(gds), "case"], capture_output=True,
                          text=True)


def plates(layer, gap, width=3.2, height=3.45):
    """two plates one above the other, gap um apart, as the bank's bottom plates stand"""
    return (f"{layer},0,0,{width},{height}", f"{layer},0,{height + gap},{width},{2 * height + gap}")


@pytest.mark.parametrize("gap, markers", [(0.21, 1), (0.235, 1), (0.24, 0)])
def test_metal5_wide_plates(tmp_path, gap, markers):
    result = run_case(tmp_path, *plates(67, gap))
    assert result.returncode == (1 if markers else 0), result.stdout + result.stderr
    assert result.stdout.count("M5.e:") == markers
    assert f"{markers} markers" in result.stdout


def test_narrow_lines_keep_plain_space(tmp_path):
    # both lines 0.39 um wide: not wider than the rule's width
    result = run_case(tmp_path, *plates(67, 0.21, width=3.0, height=0.39))
    assert result.returncode == 0, result.stdout + result.stderr


def test_short_run_keeps_plain_space(tmp_path):
    # wide pads side by side over 0.62 um only
    result = run_case(tmp_path, *plates(67, 0.21, width=0.62, height=0.62))
    assert result.returncode == 0, result.stdout + result.stderr


def test_metal1_has_its_own_values(tmp_path):
    result = run_case(tmp_path, *plates(8, 0.21))
    assert result.returncode == 1
    assert "M1.e: space 0.210 um (at least 0.22)" in result.stdout
    assert run_case(tmp_path, *plates(8, 0.22)).returncode == 0


def test_every_metal_to_metal4(tmp_path):
    for layer, metal in ((10, "M2"), (30, "M3"), (50, "M4")):
        result = run_case(tmp_path, *plates(layer, 0.21))
        assert result.returncode == 1 and f"{metal}.e:" in result.stdout, result.stdout


def test_no_kit_table_cannot_run(tmp_path):
    gds = tmp_path / "case.gds"
    subprocess.run([python_exe(), "-c", DRAW, str(gds), *plates(67, 0.24)], check=True)
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([python_exe(), str(TOOL), str(gds)], capture_output=True, text=True,
                            env=env)
    assert result.returncode == 2
    assert "no kit rule table" in result.stderr


def test_missing_gds_cannot_run(tmp_path):
    result = subprocess.run([python_exe(), str(TOOL), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2



def draw_copy(tmp_path, patch=None):
    """vco_core's layout script run in a copy (optionally patched); returns the copy's GDS"""
    (tmp_path / "layout").mkdir(parents=True)
    (tmp_path / "layout" / "vco_core.py").write_text((ROOT / "layout" / "vco_core.py").read_text())
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    subprocess.run([python_exe(), "layout/vco_core.py"], cwd=tmp_path, check=True,
                   capture_output=True)
    return tmp_path / "build" / "gds" / "vco_core.gds"


def test_vco_core_plates_at_plain_space_are_caught(tmp_path):
    clean = draw_copy(tmp_path / "clean")
    result = subprocess.run([python_exe(), str(TOOL), str(clean), "vco_core"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    bad = draw_copy(tmp_path / "bad", ROOT / "tests" / "cases" / "layout" / "plates_at_m5b.patch")
    result = subprocess.run([python_exe(), str(TOOL), str(bad), "vco_core"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.count("M5.e: space 0.210 um") == 16, result.stdout
