"""Checks of the pfd bench's figures on charges with known answers, run through ngspice."""

import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = (ROOT / "benches" / "pfd.sp", ROOT / "benches" / "pfd_freq.sp")
DTS = np.array([0.5, 1, 2, 3, 4, 5, 6, 8, 10, 20, 50, 100, 150, 200]) * 1e-12
FPER = np.array([22.7272727, 24.0384615, 27.7777778, 26.0416667, 25.0]) * 1e-9
ICP = 18.6e-6
Q0 = 3e-16


def figure_block():
    blocks = []
    for deck in DECKS:
        text = deck.read_text()
        a = text.index("setplot const\nlet icp = 0.5*(iup + idn)")
        b = text.index("rusage time accept")
        blocks.append(text[a:b])
    return "\n".join(blocks)


def duties():
    d = [1 - min(25e-9, t) / (2 * max(25e-9, t)) for t in FPER[:4]]
    return np.array(d + [15e-9 / 25e-9])


def vec(name, values):
    # compose would read '-1 -1' as a difference: one element at a time
    out = ["let %s = vector(%d)" % (name, len(values))]
    out += ["let %s[%d] = %.12g" % (name, i, v) for i, v in enumerate(values)]
    return out


def run(tmp_path, qp, qn, fmean, iup=ICP, idn=ICP):
    lines = ["* pfd figures check", "v1 a 0 0", "r1 a 0 1", ".control", "op", "setplot const"]
    lines += vec("dts", DTS) + vec("qp", qp) + vec("qn", qn) + vec("fper", FPER)
    lines += vec("fdel", [2e-9] * 4 + [17e-9]) + vec("fsgn", [-1, -1, 1, 1, 1])
    lines += vec("fmean", fmean)
    lines += ["let nd = %d" % len(DTS), "let nf = 5", "let rps = vector(nd)",
              "let rns = vector(nd)", "let q0 = %.12g" % Q0, "let iup = %.12g" % iup,
              "let idn = %.12g" % idn, "let reset_ps = 200", "let pfd_power_mw = 0.02",
              "let skew_ps = 0"]
    lines += [figure_block(), "quit", ".endc", ".end"]
    p = tmp_path / "deck.sp"
    p.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=tmp_path)
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", r.stdout, flags=re.M):
        out[m.group(1)] = float(m.group(2))
    assert "freq_ratio_min" in out, r.stdout + r.stderr
    return out


def good_fmean(scale=1.0):
    return np.array([-1, -1, 1, 1, 1]) * ICP * duties() * scale


def test_linear_detector(tmp_path):
    f = run(tmp_path, Q0 + ICP * DTS, Q0 - ICP * DTS, good_fmean(0.9))
    assert f["dead_zone_ps"] == 0
    assert f["gain_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert f["gain_step_pct"] == pytest.approx(0.0, abs=0.1)
    assert f["freq_ratio_min"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("side", ["up", "dn"])
def test_dead_zone_crossing_interpolated(tmp_path, side):
    dz = ICP * np.maximum(DTS - 2.5e-12, 0.0)   # charge/linear = 0.5 at 5 ps
    qp = Q0 + (dz if side == "up" else ICP * DTS)
    qn = Q0 - (dz if side == "dn" else ICP * DTS)
    f = run(tmp_path, qp, qn, good_fmean())
    assert f["dead_zone_ps"] == pytest.approx(5.0, abs=0.05)


def test_gain_step(tmp_path):
    extra = 0.4 * ICP * np.minimum(DTS, 50e-12)  # 1.4 Icp up to 50 ps, 1.0 beyond
    f = run(tmp_path, Q0 + ICP * DTS + extra, Q0 - ICP * DTS - extra, good_fmean())
    assert f["gain_ratio"] == pytest.approx(1.4, abs=1e-3)
    assert f["gain_wide"] == pytest.approx(1.0, abs=1e-3)
    assert f["gain_step_pct"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("k", range(5))
def test_wrong_sign_in_any_case_fails(tmp_path, k):
    fm = good_fmean()
    fm[k] = -fm[k]
    f = run(tmp_path, Q0 + ICP * DTS, Q0 - ICP * DTS, fm)
    assert f["freq_ratio_min"] == pytest.approx(-1.0, abs=1e-3)


def test_collapse_fails(tmp_path):
    fm = good_fmean()
    fm[2] *= 0.02
    f = run(tmp_path, Q0 + ICP * DTS, Q0 - ICP * DTS, fm)
    assert f["freq_ratio_min"] == pytest.approx(0.02, abs=1e-3)


def test_no_pump_current_fails_dead_zone(tmp_path):
    f = run(tmp_path, Q0 + ICP * DTS, Q0 - ICP * DTS, good_fmean(), iup=0.5e-6)
    assert f["dead_zone_ps"] == pytest.approx(200.0)
