"""Checks of the oscillator bench's halted runs (vco_sweep.stop_lines) on a known waveform."""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco_sweep  # noqa: E402

HS = 10e-12
TS = 18e-9       # run limit: the 5th rising crossing of op - on comes near 4.3 ns


def run(tmp_path, first=None, ts=TS):
    """A 1 GHz differential sine through RC filters; with first, the run ends by stop_lines.
    Returns (ta, tb, time of the last point, number of points)."""
    deck = [
        "* stop_lines check",
        "vp sp 0 sin(0 0.6 1G 0 0 -90)",
        "vn sn 0 sin(0 0.6 1G 0 0 90)",
        "rp sp op 1k",
        "cp op 0 50f",
        "rn sn on 1k",
        "cn on 0 80f",
        ".option method=trap",
        ".control",
        "set numdgt=15",
        "let hs = %g" % HS,
        "let ts = %g" % ts,
        'set hs = "$&hs"',
        'set ts = "$&ts"',
    ]
    if first is None:
        deck.append("tran $hs $ts 0 $hs")
    else:
        deck += vco_sweep.stop_lines("%g" % first)
    deck += [
        "let vdif = v(op) - v(on)",
        "let ta = 0",
        "let tb = 0",
        "meas tran ta when vdif=0 rise=3",
        "meas tran tb when vdif=0 rise=5",
        "let tl = time[length(time) - 1]",
        "let np = length(time)",
        "print ta tb tl np",
        "quit",
        ".endc",
        ".end",
    ]
    p = tmp_path / "deck.sp"
    p.write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    got = {}
    for name in ("ta", "tb", "tl", "np"):
        m = re.findall(r"^%s\s+=\s+(\S+)" % name, r.stdout, flags=re.M)
        assert m, r.stdout + r.stderr
        got[name] = float(m[-1])
    return got["ta"], got["tb"], got["tl"], got["np"]


def test_halted_run_measures_as_the_whole_run(tmp_path):
    ta, tb, tl, _ = run(tmp_path)
    assert tl == pytest.approx(TS)
    sa, sb, sl, _ = run(tmp_path, first=3.5e-9)
    assert (sa, sb) == (ta, tb)
    assert tb < sl <= tb + HS * 1.001


def test_first_halt_before_any_crossing(tmp_path):
    ta, tb, _, _ = run(tmp_path)
    sa, sb, sl, _ = run(tmp_path, first=0.1e-9)
    assert (sa, sb) == (ta, tb)
    assert tb < sl <= tb + HS * 1.001


def test_first_halt_past_the_fifth_crossing_only_costs_time(tmp_path):
    ta, tb, _, _ = run(tmp_path)
    sa, sb, sl, _ = run(tmp_path, first=6e-9)
    assert (sa, sb) == (ta, tb)
    # the first halt counts time points, the start's shorter steps among them: at or before 6 ns
    assert tb < sl <= 6e-9 + HS


def test_run_too_short_ends_at_its_limit(tmp_path):
    _, tb, tl, _ = run(tmp_path, first=1e-9, ts=3e-9)
    assert tb == 0
    assert tl == pytest.approx(3e-9)
