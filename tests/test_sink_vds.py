"""Checks of the oscillator bench's sink measurement on waveforms with known answers."""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco_sweep  # noqa: E402

VDD = 1.2


def falls(n, dip_at=None):
    """A node at vdd that falls to 0 and rises again n times, 10 ns a cycle."""
    pts = [(0.0, VDD)]
    for k in range(n):
        t = 10e-9 * k
        pts += [(t + 2e-9, VDD), (t + 4e-9, 0.0), (t + 7e-9, 0.0), (t + 8e-9, VDD)]
    return pts


def vds_wave(base, dips):
    """Drain voltage at base with triangular dips {time: value}."""
    pts = [(0.0, base)]
    for t, v in sorted(dips.items()):
        pts += [(t - 0.1e-9, base), (t, v), (t + 0.1e-9, base)]
    pts.append((40e-9, base))
    return pts


def pwl(pts):
    return "pwl(" + " ".join("%g %g" % p for p in pts) + ")"


def run(tmp_path, n_falls_a, n_falls_b, dips_a, dips_b):
    deck = [
        "* sink_lines check",
        ".subckt fk2 g",
        "vd2 s2d g %s" % pwl(vds_wave(0.5, dips_a)),
        "vf2 s2f g 0",
        "vd4 s4d g %s" % pwl(vds_wave(0.5, dips_b)),
        "vf4 s4f g 0",
        ".ends",
        ".subckt fkr g",
        "x2 g fk2",
        "vn n2 g %s" % pwl(falls(n_falls_a)),
        "vp p2 g %s" % pwl(falls(n_falls_b)),
        ".ends",
        "xr 0 fkr",
        ".control",
        "tran 10p 40n 0 10p",
    ] + vco_sweep.sink_lines(VDD) + ['echo "SINK 0 $&vsk"', "quit", ".endc", ".end"]
    p = tmp_path / "deck.sp"
    p.write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=tmp_path)
    m = re.search(r"^SINK 0 (\S+)", r.stdout, flags=re.M)
    assert m, r.stdout + r.stderr
    return float(m.group(1))


# the third fall of each node runs from 22 ns (vdd) to 24 ns (0): 0.9 vdd at 22.2 ns,
# vdd/2 at 23 ns
def test_dip_inside_the_third_fall_is_found(tmp_path):
    assert run(tmp_path, 4, 4, {22.6e-9: 0.3}, {}) == pytest.approx(0.3, abs=0.01)


def test_dips_outside_the_window_are_ignored(tmp_path):
    v = run(tmp_path, 4, 4, {12.6e-9: 0.05, 23.5e-9: 0.1, 22.6e-9: 0.35}, {})
    assert v == pytest.approx(0.35, abs=0.01)


@pytest.mark.parametrize("a, b", [(0.2, 0.4), (0.4, 0.2)])
def test_worse_sink_of_the_two_either_order(tmp_path, a, b):
    assert run(tmp_path, 4, 4, {22.6e-9: a}, {22.6e-9: b}) == pytest.approx(0.2, abs=0.01)


def test_missing_fall_gives_minus_one(tmp_path):
    assert run(tmp_path, 2, 4, {}, {}) == -1
