"""Known answers for the jitter bench's measurement: ISF from kicks, phase noise, jitter."""
import importlib
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import jitter_isf as ji  # noqa: E402

F0 = 480e6
T = 1 / F0


# ---- textbook phase noise and jitter

def sine_isf(m=40, h0=3e3, dc=0.0):
    """h(phase) = dc + h0 sin(2 pi phase) in s/C, on m points."""
    ph = np.arange(m) / m
    return dc + h0 * np.sin(2 * math.pi * ph)


def test_white_noise_gives_hajimiri_phase_noise():
    # L = Gamma_rms^2 S_w / (2 q_max^2 (2 pi df)^2), Gamma = 2 pi f0 q_max h (one-sided S_w)
    h0, sw, df = 3e3, 1e-22, 1e6
    h = sine_isf(h0=h0)
    white, flicker = ji.node_parts(h, np.full(h.size, sw), np.zeros(h.size))
    assert flicker == 0
    sx = ji.ring_psd([df], white, flicker)
    gamma_rms_over_q = 2 * math.pi * F0 * h0 / math.sqrt(2)
    want = 10 * math.log10(gamma_rms_over_q ** 2 * sw / (2 * (2 * math.pi * df) ** 2))
    assert ji.dbc(F0, sx)[0] == pytest.approx(want, abs=0.05)


def test_flicker_corner_follows_isf_dc():
    # 1/f^3 corner = flicker corner x (Gamma_dc / Gamma_rms)^2; a zero-mean ISF has none
    sw, fc = 1e-22, 1e6
    for dc in (0.0, 1e3, 2e3):
        h = sine_isf(h0=3e3, dc=dc)
        white, flicker = ji.node_parts(h, np.full(h.size, sw), np.full(h.size, sw * fc))
        want = fc * dc ** 2 / (dc ** 2 + 3e3 ** 2 / 2)
        assert flicker / white == pytest.approx(want, rel=1e-9, abs=1e-6)


def test_flicker_weights_isf_by_root_of_density():
    # the noise only where h > 0: (mean of h sqrt K)^2, not mean(h^2) mean(K)
    h = sine_isf(m=40)
    k = np.where(h > 0, 4e-16, 0.0)
    _, flicker = ji.node_parts(h, np.zeros(h.size), k)
    want = (np.mean(np.where(h > 0, h, 0)) * 2e-8) ** 2
    assert flicker == pytest.approx(want, rel=1e-12)
    assert flicker == pytest.approx((3e3 / math.pi * 2e-8) ** 2, rel=0.01)


def test_jitter_of_white_frequency_noise():
    # S_x = W / (2 pi f)^2: sigma^2 = W / (4 pi^2) (1/f1 - 1/f2)
    f = ji.grid()
    w = 1e-20
    got = ji.rms(f, ji.ring_psd(f, w, 0.0))
    want = math.sqrt(w / (4 * math.pi ** 2) * (1 / 10e3 - 1 / 20e6))
    assert got == pytest.approx(want, rel=0.005)


def test_jitter_of_flicker_frequency_noise():
    # S_x = F / f^3 / (2 pi)^2: sigma^2 = F / (8 pi^2) (1/f1^2 - 1/f2^2)
    f = ji.grid()
    fl = 1e-14
    got = ji.rms(f, ji.ring_psd(f, 0.0, fl))
    want = math.sqrt(fl / (8 * math.pi ** 2) * (1 / 10e3 ** 2 - 1 / 20e6 ** 2))
    assert got == pytest.approx(want, rel=0.01)


def test_relative_current_noise_to_time_error():
    f = ji.grid()
    sx = ji.frequency_noise_psd(f, np.full(f.size, 1e-14), 0.5)
    assert sx[0] == pytest.approx(0.25e-14 / (2 * math.pi * 10e3) ** 2, rel=1e-12)
    # and the sign of the sensitivity does not matter, its size does
    assert np.allclose(ji.frequency_noise_psd(f, np.full(f.size, 1e-14), -1.0), 4 * sx)


def test_dbc_of_known_phase_density():
    # S_phi = 2e-10 rad^2/Hz is L = -100 dBc/Hz
    sx = 2e-10 / (2 * math.pi * F0) ** 2
    assert ji.dbc(F0, [sx])[0] == pytest.approx(-100.0, abs=1e-9)


def test_flicker_and_white_parts_recovered():
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    sw, k = ji.flicker_white(f, 3e-24 + 2e-18 / f)
    assert sw == pytest.approx(3e-24, rel=1e-6)
    assert k == pytest.approx(2e-18, rel=1e-6)


# ---- ISF from a kick train

def kick_train(shifts, kick_phases, gap=2.35, settle=22, tail=8, transient=0.7e-12):
    """Crossing times of a ring of period T with kicks at the given phases of their cycle,
    each shifting the crossings two on by its shift, and a disturbance of the one between."""
    n = settle + int(gap * len(shifts)) + 2 * len(shifts) + tail
    base = 1e-9 + T * np.arange(n)
    tc = base.copy()
    kicks = []
    a = settle
    for dt, ph in zip(shifts, kick_phases):
        kicks.append(tc[a] + ph * T)
        tc[a + 1] += transient
        tc[a + 2:] += dt
        a += 2 + (1 if ph > 0.6 else 0)
    return tc, np.array(kicks)


def test_kick_train_gives_shifts_and_phases_back():
    ph = (np.arange(20) + 0.3) / 20
    h = 2.5e3 * np.sin(2 * math.pi * ph) + 0.4e3           # s/C
    q = 2e-15
    tc, kicks = kick_train(h * q, ph)
    settled = ji.settled_period(tc, kicks[-1] + 2 * T)
    assert settled == pytest.approx(T, rel=1e-12)
    got_ph, got_dt = ji.kick_shifts(tc, kicks, settled)
    assert np.allclose(got_ph, ph, atol=1e-9)
    assert np.allclose(got_dt / q, h, rtol=1e-6)
    # on a grid of bias points: the ISF back by periodic interpolation
    grid = np.arange(40) / 40
    want = 2.5e3 * np.sin(2 * math.pi * grid) + 0.4e3
    assert np.allclose(ji.periodic(got_ph, got_dt / q, grid), want, atol=0.02 * 2.5e3)


def test_kick_shift_sign_is_kept():
    ph = np.full(4, 0.25)
    tc, kicks = kick_train(np.array([1e-12, -1e-12, 2e-12, -2e-12]), ph)
    _, dt = ji.kick_shifts(tc, kicks, T)
    assert np.allclose(dt, [1e-12, -1e-12, 2e-12, -2e-12], atol=1e-18)


def test_kicks_too_close_fail():
    tc = 1e-9 + T * np.arange(40)
    with pytest.raises(ji.JitterError):
        ji.kick_shifts(tc, np.array([tc[5] + 0.1 * T, tc[6] + 0.1 * T]), T)


def test_kick_without_crossings_after_fails():
    tc = 1e-9 + T * np.arange(10)
    with pytest.raises(ji.JitterError):
        ji.kick_shifts(tc, np.array([tc[8] + 0.1 * T]), T)


def test_settled_period_needs_a_tail():
    tc = 1e-9 + T * np.arange(10)
    with pytest.raises(ji.JitterError):
        ji.settled_period(tc, tc[7])


# ---- missing or garbled input fails

def test_echoed_values():
    text = "Circuit\ni2_12 = 5.1e-05\nig_12 = 5.2e-05\n"
    assert ji.echoed(text, ["i2_12", "ig_12"]) == {"i2_12": 5.1e-05, "ig_12": 5.2e-05}


@pytest.mark.parametrize("text", ["i2_12 = 5e-5\n",                 # missing
                                  "i2_12 = \nig_12 = 1\n",          # no value
                                  "i2_12 = nan\nig_12 = 1\n",       # NaN
                                  "i2_12 = 1x\nig_12 = 1\n",        # garbled
                                  "i2_12 = 1\ni2_12 = 2\nig_12 = 1\n"])  # twice
def test_echoed_bad_log_fails(text):
    with pytest.raises(ji.JitterError):
        ji.echoed(text, ["i2_12", "ig_12"])


@pytest.mark.parametrize("bad", [[1.0, np.nan], [1.0, np.inf], []])
def test_nan_fails(bad):
    with pytest.raises(ji.JitterError):
        ji.node_parts(np.array(bad), np.ones(len(bad)), np.ones(len(bad)))


def test_spectra_garbled_line_fails():
    assert ji.spectra("NZ p1 1e4 2e-24\n", "NZ")["p1"][1][0] == 2e-24
    for text in ("NZ p1 1e4\n", "NZ p1 1e4 x\n", "NZ p1 1e4 -2e-24\n", "NZ p1 1e4 nan\n"):
        with pytest.raises(ji.JitterError):
            ji.spectra(text, "NZ")


def test_short_or_uncovered_spectrum_fails():
    f = ji.grid()
    with pytest.raises(ji.JitterError):
        ji.rms(f[:100], np.ones(100))
    with pytest.raises(ji.JitterError):
        ji.loglog(f, np.array([2e4, 1e8]), np.array([1.0, 1.0]))


# ---- the bench's own steps

@pytest.fixture(scope="module")
def bench(signoff_run):
    return importlib.import_module("jitter")


class FakeSource:
    def __init__(self, name, kind, ratio, psd):
        self.name, self.kind, self.ratio, self.psd = name, kind, ratio, psd


def with_sources(monkeypatch, sources):
    module = types.ModuleType("jitter_sources")
    module.loop_sources = lambda fit, points, f: sources
    monkeypatch.setitem(sys.modules, "jitter_sources", module)


def test_loop_sources_read(bench, monkeypatch):
    f = ji.grid()
    with_sources(monkeypatch, [FakeSource("pump", "pump", 12, np.full(f.size, 1e-24))])
    assert bench.loop_side(None, {}, f)[0][:3] == ("pump", "pump", 12)


@pytest.mark.parametrize("name, kind, ratio, value",
                         [("x", "vco", 12, 1e-24), ("x", "pump", 9, 1e-24),
                          ("a b", "pump", 12, 1e-24), ("x", "pump", 12, np.nan),
                          ("x", "pump", 12, -1.0)])
def test_bad_loop_source_fails(bench, monkeypatch, name, kind, ratio, value):
    f = ji.grid()
    with_sources(monkeypatch, [FakeSource(name, kind, ratio, np.full(f.size, value))])
    with pytest.raises((bench.BenchError, ji.JitterError)):
        bench.loop_side(None, {}, f)


def test_output_path_is_unshaped(bench):
    f = ji.grid()
    assert np.all(bench.shaped(None, "out", f) == 1)


class FlatFit:
    def kvco(self, band, v):
        return 200e6


def write_vn2(run, n, density):
    fr = np.logspace(math.log10(5e3), math.log10(3e7), 40)
    rows = "\n".join(f"{x:.6e} {density:.6e}" for x in fr)
    (run / f"nz_{n}_vn2.txt").write_text("frequency onoise_spectrum\n" + rows + "\n")


def test_i2_path_known_numbers(bench):
    # I2 50 uA, gm 0.5 mS (gm/I2 = 10/V), d ln I2 / dvctrl = 2/V, K' = 200 MHz/V at 480 MHz
    write_vn2(bench.RUN, 12, 1e-8)
    text = ("i2_12 = 5e-05\nig_12 = 5.05e-05\n"
            f"ip_12 = {5e-5 * (1 + 2 * bench.DV):.9e}\nim_12 = {5e-5 * (1 - 2 * bench.DV):.9e}\n")
    f = ji.grid()
    s_rel, sens = bench.i2_path(12, text, FlatFit(), 4, 0.5, f)
    assert np.allclose(s_rel, (10 * 1e-8) ** 2, rtol=1e-6)
    assert sens == pytest.approx(200e6 / 480e6 / 2, rel=1e-6)


def test_i2_path_missing_value_fails(bench):
    write_vn2(bench.RUN, 12, 1e-8)
    with pytest.raises(ji.JitterError):
        bench.i2_path(12, "i2_12 = 5e-05\nig_12 = 5.05e-05\nip_12 = 1\n", FlatFit(), 4, 0.5,
                      ji.grid())


def test_i2_path_garbled_noise_file_fails(bench):
    # the run folder is the one the benches' shared module read first in this session
    (bench.RUN / "nz_12_vn2.txt").write_text("frequency onoise_spectrum\n1e4 nan\n1e5 1\n1e6 1\n")
    text = "i2_12 = 5e-05\nig_12 = 5.05e-05\nip_12 = 5.05e-05\nim_12 = 4.95e-05\n"
    with pytest.raises(Exception) as err:
        bench.i2_path(12, text, FlatFit(), 4, 0.5, ji.grid())
    assert "finite" in str(err.value)
