"""The behavioural loop (benches/loop_behavioural.sp) locks with the filter of the plan.

The architecture, Build order 1: the loop closed on behavioural blocks at N = 12 shows that the
filter and the control window work before any transistor does. This test runs the deck with
plain ngspice (no kit models) in a scratch folder and checks what it prints: it locks, its
control voltage sits inside the window 0.35..0.80 V, the mean frequency over the last 40
reference periods is within 100 ppm, and the crossover is the plan's 1.25 MHz within 10%.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "loop_behavioural.sp"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the behavioural loop cannot run")
    folder = tmp_path_factory.mktemp("loopb")
    (folder / "vdd.sp").write_text("supply\n.param vdd = 1.2\n")
    done = subprocess.run(["ngspice", "-b", "vdd.sp", str(DECK)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return figures(done.stdout)


def test_locks(run):
    assert "lock_us" in run and 0 < run["lock_us"] < 4


def test_control_voltage_inside_window(run):
    assert 0.35 <= run["vctrl_locked"] <= 0.80


def test_frequency(run):
    assert run["freq_error_ppm"] <= 100


def test_crossover(run):
    assert abs(run["fc_mhz"] / 1.25 - 1) <= 0.10
