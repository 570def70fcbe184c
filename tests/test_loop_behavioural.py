"""The behavioural loop (benches/loop_behavioural.sp) locks with the filter of the plan."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop_behavioural.sp"
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402

FREF = 40e6
PM_A = 50e-12
PM_FREQS = (0.8e6, 1.25e6, 2.0e6)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run_deck(folder, params=None):
    """Run the deck in `folder` with some of its .param lines replaced; return its stdout."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the behavioural loop cannot run")
    text = DECK.read_text()
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^\.param {name}\s*=\s*\S+", f".param {name} = {value}", text,
                              flags=re.M)
        assert count == 1, f"no .param {name} in the deck"
    (folder / "deck.sp").write_text(text)
    (folder / "vdd.sp").write_text("supply\n.param vdd = 1.2\n")
    done = subprocess.run(["ngspice", "-b", "vdd.sp", "deck.sp"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return figures(run_deck(tmp_path_factory.mktemp("loopb")))


def test_locks(run):
    assert "lock_us" in run and 0 < run["lock_us"] < 4


def test_control_voltage_inside_window(run):
    assert 0.35 <= run["vctrl_locked"] <= 0.80


def test_frequency(run):
    assert run["freq_error_ppm"] <= 100


def phase_amplitude(edges, fm, t_from):
    """Complex amplitude at fm of the edges' deviation from a straight line (s)."""
    e = edges[edges > t_from]
    k = np.arange(e.size)
    a = np.column_stack([np.ones(e.size), k, np.cos(2 * math.pi * fm * e),
                         np.sin(2 * math.pi * fm * e)])
    coef, *_ = np.linalg.lstsq(a, e, rcond=None)
    return complex(coef[2], -coef[3])


def test_phase_amplitude_known_answer():
    fm = 1e6
    k = np.arange(200)
    t = k / FREF
    for shift in (0.3, -1.2):
        e = t + 40e-12 * np.cos(2 * math.pi * fm * t + shift)
        got = phase_amplitude(e, fm, -1)
        assert abs(got) == pytest.approx(40e-12, rel=1e-3)
        assert np.angle(got) == pytest.approx(shift, abs=0.02)


def open_loop(folder, fm):
    run_deck(folder, {"pm_a": PM_A, "pm_f": fm, "vstart": 0.55})
    cols = loopmeas.read_wrdata(folder / "loop_behavioural.txt")
    t = cols["_scale"]
    ref = loopmeas.rising_edges(t, loopmeas.column(cols, "v(ref)"), 0.6, 0.12)
    fb = loopmeas.rising_edges(t, loopmeas.column(cols, "v(fb)"), 0.6, 0.12)
    t_from = 2e-6                       # the start near lock has died out
    h = phase_amplitude(fb, fm, t_from) / phase_amplitude(ref, fm, t_from)
    return h / (1 - h)


def test_crossover_from_the_response(tmp_path):
    """The deck run again near lock with the reference's phase modulated by 50 ps at three
    frequencies: H = fb's phase over the reference's, L = H / (1 - H), and |L| = 1 found
    between the frequencies must be the plan's 1.25 MHz within 10%."""
    gains = []
    for k, fm in enumerate(PM_FREQS):
        folder = tmp_path / f"pm{k}"
        folder.mkdir()
        gains.append(abs(open_loop(folder, fm)))
    logs = np.log(np.array(gains))
    assert logs[0] > 0 > logs[-1], gains          # |L| falls through 1 inside the sweep
    k = int(np.nonzero(logs < 0)[0][0])
    x0, x1 = math.log(PM_FREQS[k - 1]), math.log(PM_FREQS[k])
    fc = math.exp(x0 - logs[k - 1] * (x1 - x0) / (logs[k] - logs[k - 1]))
    assert abs(fc / 1.25e6 - 1) <= 0.10, fc
