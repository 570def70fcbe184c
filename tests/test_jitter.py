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


# textbook phase noise and jitter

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


# ISF from a kick train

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


# missing or garbled input fails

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


# the bench's own steps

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


# kicks placed from the measured period, and their spread

def kick_phases(true_period, placed_period, kicks=30):
    """Each node's kick phases on a noiseless ring of true_period, the kicks placed from
    placed_period after a crossing at 10 ns."""
    tc = 10e-9 + true_period * np.arange(-2, 400)
    times, which = ji.kick_schedule(10e-9, placed_period, kicks, 3)
    ph, _ = ji.kick_shifts(tc, times, true_period)
    return [ph[which == j] for j in range(3)]


@pytest.mark.parametrize("off", [1.01, 0.99])
def test_kicks_from_measured_period_spread_evenly_on_a_ring_1pct_off(off):
    for phases in kick_phases(T * off, T * off):
        assert ji.spread_check("node", phases, 30) == pytest.approx(1.0, abs=1e-6)
        assert np.allclose(np.sort(np.diff(np.sort(phases))), 1 / 30, atol=1e-9)


@pytest.mark.parametrize("off", [1.0025, 1.005, 1.0075])
def test_kicks_from_nominal_period_on_a_slow_ring_fail(off):
    # R4-2: placed from N fref on a ring 0.25 to 0.75% slow a node's kicks bunch in part of
    # the cycle (gaps of 13 to 29 kicks)
    with pytest.raises(ji.JitterError, match="phase gap"):
        for phases in kick_phases(T * off, T):
            ji.spread_check("node", phases, 30)


def test_nodes_interleave_and_kicks_stay_off_the_crossings():
    phases = np.concatenate(kick_phases(T, T))
    assert np.allclose(np.sort(phases), (np.arange(90) + 0.5) / 90, atol=1e-9)


def test_largest_gap_wraps_around_the_cycle():
    assert ji.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert ji.largest_gap([0.3, 0.35, 0.4]) == pytest.approx(0.9)
    with pytest.raises(ji.JitterError):
        ji.largest_gap([0.1, 1.2])


def test_spread_check_bound_is_one_and_a_half_kicks():
    even = np.arange(30) / 30
    assert ji.spread_check("node", even, 30) == pytest.approx(1.0)
    wider = np.delete(even, 7)                     # one kick missing: a gap of two
    with pytest.raises(ji.JitterError, match="2.00 steps"):
        ji.spread_check("node", wider, 30)


def test_cycle_weights_known_values():
    w = ji.cycle_weights([0.5, 0.0, 0.25, 0.6])
    assert np.allclose(w, [0.175, 0.325, 0.25, 0.25])
    assert ji.cycle_weights(np.arange(30) / 30) == pytest.approx(np.full(30, 1 / 30))
    for bad in ([0.1, 0.1, 0.2, 0.3], [0.1, 0.2, 0.3, 1.0], [0.1, 0.2, np.nan, 0.4]):
        with pytest.raises(ji.JitterError):
            ji.cycle_weights(bad)


# flicker device by device

def test_devices_on_lobes_of_opposite_sign_add():
    # device a is noisy only where h > 0, device b only where h < 0: each converts its own
    # noise, (h0 sqrt(K) / pi)^2, and the two add; as one process they would cancel
    h0, kd = 3e3, 4e-16
    h = sine_isf(m=40, h0=h0)
    k = np.stack([np.where(h > 1e-9, kd, 0.0), np.where(h < -1e-9, kd, 0.0)], axis=1)
    _, flicker = ji.node_parts(h, np.zeros(h.size), k)
    each = (np.mean(np.where(h > 0, h, 0)) * math.sqrt(kd)) ** 2
    assert flicker == pytest.approx(2 * each, rel=1e-12)
    assert each == pytest.approx((h0 / math.pi * 2e-8) ** 2, rel=0.01)
    _, one = ji.node_parts(h, np.zeros(h.size), k.sum(axis=1))
    assert one < 1e-20 * flicker


def test_devices_on_one_lobe_are_not_counted_twice():
    # two equal devices in parallel: twice one device's power, not four times
    h = sine_isf(m=40, dc=1e3)
    k1 = np.full(h.size, 1e-16)
    _, alone = ji.node_parts(h, np.zeros(h.size), k1)
    _, both = ji.node_parts(h, np.zeros(h.size), np.stack([k1, k1], axis=1))
    assert both == pytest.approx(2 * alone, rel=1e-12)


def test_node_parts_uses_the_cycle_weights():
    # a point where h = 1 s/C, weighted 0.5, and three where h = 0
    h = np.array([1.0, 0.0, 0.0, 0.0])
    white, flicker = ji.node_parts(h, np.ones(4), np.ones(4), [0.5, 0.2, 0.2, 0.1])
    assert white == pytest.approx(0.5)
    assert flicker == pytest.approx(0.25)
    with pytest.raises(ji.JitterError):
        ji.node_parts(h, np.ones(4), np.ones(4), [0.5, 0.2, 0.2, 0.2])


def test_device_fits_known_parts_and_silent_devices():
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    s = np.stack([3e-24 + 2e-18 / f, np.zeros(5), 1e-25 + 0 * f], axis=1)
    sw, k = ji.device_fits(f, s)
    assert sw == pytest.approx([3e-24, 0.0, 1e-25], rel=1e-6)
    assert k == pytest.approx([2e-18, 0.0, 0.0], abs=1e-30)


@pytest.mark.parametrize("bad", [np.array([[1e-24, np.nan]] * 5),
                                 np.array([[1e-24, -1e-24]] * 5),
                                 np.ones((4, 2))])
def test_device_fits_bad_table_fails(bad):
    with pytest.raises(ji.JitterError):
        ji.device_fits(np.array([1e4, 1e5, 1e6, 1e7, 1e8]), bad)


# the bench's netlist reading, device tables, I1 path and period run

NETLIST = """* two levels, as the schematic; a flat one as extracted
.subckt vco_core vdd vss vn2 vp1 en b0 b1 b2 b3 op on
X1 vdd vss on op p1 n1 vn2 vp1 en en dly
XC1 op c1 cap_cmim w=2u l=2u
XW1 c1 b1 vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1   ; a switch
.ends vco_core
.subckt dly vdd vss inp inn outp outn vn2 vp1 en enb
XPA pa inn vdd vdd sg13_lv_pmos w=3u
+ l=0.13u ng=1
XNA outp outn na vss sg13_lv_nmos w=0.35u l=0.13u ng=1
.ends dly
.subckt vtoi vdd vss vctrl ib vn2 vp1 fs
XMN2 vn2 vn2 vss vss sg13_lv_nmos w=4.25u l=0.5u ng=1
XMN1 vp1 vn2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMP1D vp1 vp1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XCD vp1 vdd cap_cmim w=2u l=2u
.ends vtoi
"""


def test_ring_devices_through_the_levels(bench):
    Path(bench.lb.NETLIST).write_text(NETLIST)
    assert bench.ring_vectors() == ["onoise_n.xr.x1.xpa.nsg13_lv_pmos",
                                    "onoise_n.xr.x1.xna.nsg13_lv_nmos",
                                    "onoise_n.xr.xw1.nsg13_lv_nmos"]
    assert bench.vp1_pair_vectors() == ["onoise_n.xvb.xmn1.nsg13_lv_nmos",
                                        "onoise_n.xvb.xmp1d.nsg13_lv_pmos"]


def test_netlist_without_ring_or_pair_fails(bench):
    Path(bench.lb.NETLIST).write_text(NETLIST.replace("vco_core", "other"))
    with pytest.raises(bench.BenchError):
        bench.ring_vectors()
    Path(bench.lb.NETLIST).write_text(NETLIST.replace("vp1 vn2 vss", "q vn2 vss")
                                      .replace("XMP1D vp1 vp1", "XMP1D q q"))
    with pytest.raises(bench.BenchError, match="vp1"):
        bench.vp1_pair_vectors()


def write_table(path, names, rows):
    lines = ["frequency " + " ".join(names)]
    lines += [" ".join(f"{x:.6e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


DEVS = ["onoise_n.xr.a.nsg13_lv_nmos", "onoise_n.xr.b.nsg13_lv_pmos"]


def test_device_table_read(bench):
    f = [1e4, 1e5, 1e6, 1e7, 1e8]
    rows = [[x, math.sqrt(5e-24), math.sqrt(4e-24), math.sqrt(1e-24)] for x in f]
    write_table(bench.RUN / "dev.txt", ["onoise_spectrum", *DEVS], rows)
    _, total, shares = bench.read_devices(bench.RUN / "dev.txt", DEVS)
    assert np.allclose(total, 5e-24) and np.allclose(shares, [[4e-24, 1e-24]] * 5)


@pytest.mark.parametrize("second", [0.5e-24, "nan", "x"])
def test_device_table_short_or_garbled_fails(bench, second):
    # devices that hold 90% of the node's noise, a NaN, a word
    f = [1e4, 1e5, 1e6, 1e7, 1e8]
    cell = second if isinstance(second, str) else f"{math.sqrt(second):.6e}"
    text = "frequency onoise_spectrum " + " ".join(DEVS) + "\n" + "".join(
        f"{x:.6e} {math.sqrt(5e-24):.6e} {math.sqrt(4e-24):.6e} {cell}\n" for x in f)
    (bench.RUN / "dev.txt").write_text(text)
    with pytest.raises(Exception):
        bench.read_devices(bench.RUN / "dev.txt", DEVS)


def test_device_table_missing_device_fails(bench):
    f = [1e4, 1e5, 1e6, 1e7, 1e8]
    write_table(bench.RUN / "dev.txt", ["onoise_spectrum", DEVS[0]], [[x, 1e-12, 1e-12] for x in f])
    with pytest.raises(Exception, match="no column"):
        bench.read_devices(bench.RUN / "dev.txt", DEVS)


def write_vp1(run, n, a, b):
    fr = np.logspace(math.log10(5e3), math.log10(3e7), 40)
    write_table(run / f"nz_{n}_vp1.txt", ["onoise_spectrum", *DEVS],
                [[x, 3 * a, a, b] for x in fr])


def test_i1_path_known_numbers(bench):
    # I1 10 uA with gm / I1 = 6/V; the pair's 3e-8 and 4e-8 V/rtHz (the rest of vp1's noise
    # left out): (6 x 5e-8)^2 relative; d ln f / d vp1 = -0.36/V: sensitivity +0.06
    write_vp1(bench.RUN, 12, 3e-8, 4e-8)
    text = f"i1_12 = 1e-05\ni1g_12 = {1e-5 * (1 - 6 * bench.DG):.9e}\n"
    s_rel, sens = bench.i1_path(12, text, -0.36, DEVS, ji.grid())
    assert np.allclose(s_rel, (6 * 5e-8) ** 2, rtol=1e-5)
    assert sens == pytest.approx(0.06, rel=1e-6)


def test_i1_path_missing_or_wrong_way_fails(bench):
    write_vp1(bench.RUN, 12, 3e-8, 4e-8)
    with pytest.raises(ji.JitterError):
        bench.i1_path(12, "i1_12 = 1e-05\n", -0.36, DEVS, ji.grid())
    # a gate step that raises a PMOS source's current is no working source
    with pytest.raises(bench.BenchError):
        bench.i1_path(12, "i1_12 = 1e-05\ni1g_12 = 1.01e-05\n", -0.36, DEVS, ji.grid())


def write_ring(path, period, cycles):
    t = np.arange(int(cycles * 200)) * period / 200
    s = np.sin(2 * math.pi * t / period + 0.3)
    write_table(path, ["v(op)", "v(on)"], [[x, 0.6 + 0.6 * y, 0.6 - 0.6 * y]
                                           for x, y in zip(t, s)])
    path.write_text(path.read_text().replace("frequency", "time", 1))


def test_period_run_read(bench):
    # the ring 1% slow of 480 MHz; vp1 +-5 mV gives it 0.1% slower and faster: -0.2/V
    n, p = 12, 1.01 / 480e6
    write_ring(bench.RUN / f"period_{n}.txt", p, 33)
    write_ring(bench.RUN / f"vp1p_{n}.txt", p * math.exp(0.2 * bench.DV1), 33)
    write_ring(bench.RUN / f"vp1m_{n}.txt", p * math.exp(-0.2 * bench.DV1), 33)
    period, t_ref, _, tc, dlnf = bench.read_period(n)
    assert period == pytest.approx(p, rel=1e-6)
    assert t_ref in tc and (bench.SETTLE - 0.5) / 480e6 < t_ref < (bench.SETTLE + 1.5) * p
    assert dlnf == pytest.approx(-0.2, rel=1e-3)


def test_period_run_too_short_fails(bench):
    write_ring(bench.RUN / "period_12.txt", 1 / 480e6, 25)
    with pytest.raises(bench.BenchError, match="clear cycles"):
        bench.read_period(12)
