"""Checks of the acquire and settle benches' own measures on inputs with known answers."""
import importlib
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
TREF = 25e-9


@pytest.fixture(scope="module")
def benches(signoff_run):
    return importlib.import_module("acquire"), importlib.import_module("settle")


def steps(first, later, k_step, n=120):
    t = np.arange(n) * TREF + 40e-9
    phase = np.where(np.arange(n) < k_step, first, later)
    return t, phase


@pytest.mark.parametrize("first", [300e-12, -300e-12])
def test_lock_time_at_the_known_step(benches, first):
    acquire, _ = benches
    t, phase = steps(first, 12e-12, 30)
    final, spread, lock = acquire.settling(t, phase, t[0], t[-41])
    assert final == pytest.approx(12e-12)
    assert spread == pytest.approx(0.0, abs=1e-18)
    assert lock == pytest.approx(30 * TREF)


def test_lock_time_takes_the_last_excursion(benches):
    acquire, _ = benches
    t, phase = steps(200e-12, 0.0, 20)
    phase[50] = -80e-12                 # one late excursion outside the 50 ps bound
    _, _, lock = acquire.settling(t, phase, t[0], t[-41])
    assert lock == pytest.approx(51 * TREF)


def test_not_settled(benches):
    acquire, _ = benches
    t = np.arange(120) * TREF
    phase = np.linspace(-400e-12, 400e-12, 120)       # still moving
    final, spread, lock = acquire.settling(t, phase, t[0], t[-41])
    assert spread > acquire.PHASE_BOUND
    assert lock is None


def test_short_window_fails(benches):
    acquire, _ = benches
    t = np.arange(30) * TREF
    with pytest.raises(acquire.BenchError):
        acquire.settling(t, np.zeros(30), t[0], t[0])


def test_counts_in_bound(benches):
    acquire, _ = benches
    got = acquire.in_bound_counts(np.array([0, 100e-12, 0, -10e-12, 60e-12, 0]), 0.0)
    assert list(got) == [1, 0, 1, 2, 0, 1]


def test_quarter_off(benches):
    acquire, _ = benches
    tckf, d_ref = 45.27e-9, 0.96e-9
    td, t_ckr = acquire.quarter_off(tckf, d_ref)
    assert t_ckr == pytest.approx(tckf - TREF / 4)       # reference early, not late
    k = (t_ckr - d_ref - td) / TREF
    assert k == pytest.approx(round(k), abs=1e-9)
    assert 1e-9 <= td <= 1e-9 + TREF


def test_integer_crossings(benches):
    _, settle = benches
    t = np.linspace(0, 100e-9, 7001)
    f = 480e6
    e = settle.integer_crossings(t, f * t + 0.25)
    assert e.size == 48
    assert e[0] == pytest.approx(0.75 / f, abs=1e-15)
    assert np.allclose(np.diff(e), 1 / f, atol=1e-15)


def test_fit_source_points_and_ends(benches):
    _, settle = benches
    src = settle.fit_source([0.35, 0.80], [400e6, 490e6])
    nums = [float(x) for x in src[len("pwl(v(vctrl), "):-1].split(",")]
    xs, ys = nums[0::2], nums[1::2]
    assert xs == pytest.approx([0.0, 0.35, 0.80, 1.2])
    # the end segments carry the slope 200 MHz/V on
    assert ys == pytest.approx([330e6, 400e6, 490e6, 570e6])


def clocks(path, lag, n=210):
    """wrdata file of the flops' clocks: ckr every TREF, ckf `lag` later, 1 ns edges; vctrl a
    ramp."""
    t = np.arange(0, n * TREF, 0.05e-9)
    def square(delay):
        x = (t - delay) % TREF
        return np.where(x < TREF / 2, 1.2 * np.clip(x / 1e-9, 0, 1), 0.0)
    cols = [t, square(2e-9), square(2e-9 + lag), 0.5 + t * 1e3]
    np.savetxt(path, np.column_stack(cols), header="time v(ckr) v(ckf) v(vctrl)", comments="")


@pytest.mark.parametrize("lag", [40e-12, -40e-12])
def test_trace_phase_sign_and_file(benches, tmp_path, lag):
    acquire, _ = benches
    import loopmeas
    clocks(tmp_path / "w.txt", lag)
    cols = loopmeas.read_wrdata(tmp_path / "w.txt")
    t_ref, phase, final, spread, lock = acquire.trace(cols, "v(ckr)", "v(ckf)", 10e-9,
                                                       150 * TREF, tmp_path / "trace.csv")
    # ckf late is a positive error
    assert final == pytest.approx(lag, abs=1e-13)
    assert np.all(np.sign(phase) == np.sign(lag))
    rows = np.loadtxt(tmp_path / "trace.csv", delimiter=",", skiprows=1)
    assert rows.shape == (t_ref.size, 4)
    assert rows[5, 2] == pytest.approx(0.5 + t_ref[5] * 1e3, rel=1e-6)
    assert lock == pytest.approx(0.0)


def test_trace_too_few_edges(benches, tmp_path):
    acquire, _ = benches
    import loopmeas
    clocks(tmp_path / "w.txt", 0.0, n=100)
    cols = loopmeas.read_wrdata(tmp_path / "w.txt")
    with pytest.raises(acquire.BenchError):
        acquire.trace(cols, "v(ckr)", "v(ckf)", 0.0, 60 * TREF, tmp_path / "trace.csv")


def test_pfd_delays(benches):
    import loop
    tfb, tckf, d_ref = loop.pfd_delays("tfb = 3.0e-8\ntckf = 3.02e-8\ntckr = 2.7e-8\n")
    assert (tfb, tckf) == (3.0e-8, 3.02e-8)
    assert d_ref == pytest.approx(1e-9)          # from the reference's second edge at 26 ns
    with pytest.raises(loop.BenchError):
        loop.pfd_delays("tfb = 3.02e-8\ntckf = 3.0e-8\ntckr = 2.7e-8\n")    # ckf before fb
    with pytest.raises(loop.BenchError):
        loop.pfd_delays("tfb = 3.0e-8\ntckf = 3.02e-8\n")                   # no ckr


RING_SCHEMATIC = (".subckt vco_core vdd vss vn2 vp1 en b0 b1 b2 b3 op on\n.ends\n"
                  ".subckt vco_core_dly vdd vss inp inn outp outn vn2 vp1 en enb\n.ends\n")
RING_EXTRACTED = ".subckt vco_core vdd vss vn2 vp1 en b0 b1 b2 b3 op on\n.ends\n"


def test_bank_ic_open_plates_under_high_nodes(benches, signoff_run):
    import loop
    (signoff_run / "n.spice").write_text(RING_SCHEMATIC)
    (line,) = loop.bank_ic(0b0101)                      # b0 and b2 on
    plates = {p.split("=")[0] for p in line.split()[1:]}
    assert plates == {"v(xt.xvco.xb1p.c1)", "v(xt.xvco.xb1p.c3)",
                      "v(xt.xvco.xb2p.c1)", "v(xt.xvco.xb2p.c3)",
                      "v(xt.xvco.xb3p.c1)", "v(xt.xvco.xb3p.c3)"}
    assert all(p.endswith("=1.2") for p in line.split()[1:])
    assert loop.bank_ic(15) == []
    (ring,) = loop.bank_ic(0b1110, vco="xvco")
    assert ring.split()[1:] == ["v(xvco.xb2p.c0)=1.2", "v(xvco.xb3p.c0)=1.2"]


def test_bank_ic_extracted_ring_names(benches, signoff_run):
    import loop
    (signoff_run / "n.spice").write_text(RING_EXTRACTED)
    try:
        (ring,) = loop.bank_ic(0b1110, vco="xvco")
    finally:
        (signoff_run / "n.spice").write_text(RING_SCHEMATIC)
    assert ring.split()[1:] == ["v(xvco.xb2p_c0)=1.2", "v(xvco.xb3p_c0)=1.2"]
