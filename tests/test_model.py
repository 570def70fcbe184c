"""Known answers for the z-domain model (model/)."""
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import Fit, Loop, analysis, trim_rule  # noqa: E402
from model.fit import FitError  # noqa: E402
from model.loop import LoopError  # noqa: E402

VOLTS = [0.30, 0.35, 0.3996, 0.576, 0.75, 0.80, 0.85]


def curve(b):
    f0 = 456e6 * 0.93 ** b
    return [f0 * math.exp(0.8 * (v - 0.3) - 0.3 * (v - 0.3) ** 2) for v in VOLTS]


OFFSETS = np.array([-250, -100, -25, -10, -5, 0, 5, 10, 25, 100, 250]) * 1e-12


def fit_data(icp=2.5e-6, gain=1.0, zero=0.0, cubic=0.0):
    """A fit whose detector (measured at trim 4) has the charge gain Icp x + cubic Icp x^3 /
    (250 ps)^2 at x = dt - zero."""
    x = OFFSETS
    i4 = icp * 8
    return {"corner": "tt", "vdd": 1.2, "fref": 40e6,
            "bands": [{"band": b, "vctrl": VOLTS, "f": curve(b)} for b in range(16)],
            "icp_up": [icp * (4 + t) for t in range(trim_rule.CODES)],
            "icp_dn": [icp * (4 + t) for t in range(trim_rule.CODES)],
            "r": 20e3, "c1": 31.8e-12, "c2": 1.27e-12,
            "presets": {"lo": 0.3996, "mid": 0.576, "hi": 0.75},
            "pfd_trim": 4, "pfd_zero_s": zero, "pfd_dt": list(zero + x),
            "pfd_q": list(i4 * (gain * x + cubic * x ** 3 / 250e-12 ** 2)),
            "reset_s": 200e-12, "dn_cut_s": 3e-9,
            "bias_delay_s": 0.0, "bias_tau_fs_s": 0.15e-6, "bias_tau_s": 0.3e-6,
            "preset_tau_s": 25e-9,
            "div_delay": {"8": 3e-10, "10": 3e-10, "12": 3e-10}}


# slope at zero 1.3 times the chord through +-250 ps: 1.3 (1 + c) = 1 with gain 1
CUBIC = 1 / 1.3 - 1
ZERO = -12e-12


@pytest.fixture
def fit():
    return Fit(fit_data())


# the fit

def test_fit_curve_and_gain(fit):
    assert fit.f(3, 0.576) == pytest.approx(curve(3)[3], rel=1e-9)
    v0 = fit.lock_voltage(3, 400e6)
    assert fit.f(3, v0) == pytest.approx(400e6, rel=1e-9)
    # df/dv of the test curve: f (0.8 - 0.6 (v - 0.3))
    assert fit.kvco(3, 0.576) == pytest.approx(curve(3)[3] * (0.8 - 0.6 * 0.276), rel=0.02)


def test_fit_rejects_bad_input(tmp_path):
    data = fit_data()
    del data["c2"]
    with pytest.raises(FitError):
        Fit(data)
    data = fit_data()
    data["bands"][5]["f"] = data["bands"][5]["f"][::-1]
    with pytest.raises(FitError):
        Fit(data)
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(FitError):
        Fit.load(tmp_path / "bad.json")
    with pytest.raises(FitError):
        Fit.load(tmp_path / "missing.json")


def test_fit_one_point_band_only_near_its_point():
    data = fit_data()
    data["bands"][6] = {"band": 6, "vctrl": [0.576], "f": [curve(6)[3]]}
    fit = Fit(data)
    assert not fit.full(6) and fit.full(5)
    assert fit.f(6, 0.576) == pytest.approx(curve(6)[3], rel=1e-12)
    assert fit.f(6, 0.5785) == pytest.approx(curve(6)[3], rel=4e-3)
    for v in (0.3996, 0.75, 0.582):
        with pytest.raises(FitError):
            fit.f(6, v)
    with pytest.raises(FitError):
        fit.lock_voltage(6, 380e6)
    # the benches stop on a ValueError
    assert issubclass(FitError, ValueError)


def test_fit_band_not_measured_fails_where_read():
    # the search's trial bands at N = 10 keep their curves, every other band has none
    trials, code = [], 0
    for bit in (3, 2, 1, 0):
        trials.append(code | (1 << bit))
        if int(48 * curve(trials[-1])[3] / 400e6) > 48:
            code = trials[-1]
    data = fit_data()
    unmeasured = [b for b in range(16) if b not in trials and b != code]
    for b in unmeasured:
        data["bands"][b] = {"band": b, "vctrl": [], "f": []}
    fit = Fit(data)
    assert not fit.full(unmeasured[0]) and fit.full(code)
    with pytest.raises(FitError):
        fit.f(unmeasured[0], 0.576)
    with pytest.raises(FitError):
        fit.kvco(unmeasured[0], 0.576)
    assert trim_rule.calibrate(fit, 10)[:2] == trim_rule.calibrate(Fit(fit_data()), 10)[:2]


def test_fit_needs_every_field():
    for key in ("pfd_dt", "pfd_q", "pfd_zero_s", "pfd_trim", "bias_tau_s", "bias_tau_fs_s",
                "bias_delay_s", "preset_tau_s"):
        data = fit_data()
        del data[key]
        with pytest.raises(FitError, match=key):
            Fit(data)
    data = fit_data()
    data["bias_tau_fs_s"] = 0.0
    with pytest.raises(FitError):
        Fit(data)



def test_divider_delay_only_where_measured():
    data = fit_data()
    data["div_delay"] = {"10": 4e-10}
    fit = Fit(data)
    assert fit.delay(10) == pytest.approx(4e-10)
    with pytest.raises(FitError, match="N = 8"):
        fit.delay(8)
    with pytest.raises(FitError):
        Loop(fit, ratio=8, start_locked=(3, 4))
    with pytest.raises(FitError):
        analysis.Linear(fit, 12, 3, 4)
    Loop(fit, ratio=10, start_locked=(3, 4))
    data["div_delay"] = {}
    with pytest.raises(FitError, match="divider"):
        Fit(data)

# the detector's curve

def test_detector_slope_at_zero_and_chord():
    fit = Fit(fit_data(zero=ZERO, cubic=CUBIC))
    det, i4 = fit.detector, fit.icp(4)
    assert det.zero == pytest.approx(ZERO, abs=1e-16)
    # PCHIP's slope at a point: the secants over +-5 ps, which the cubic bends by 0.03%
    assert det.slope == pytest.approx(i4, rel=1e-3)
    assert det.chord == pytest.approx(i4 / 1.3, rel=1e-9)
    # at another code both scale with its Icp
    assert fit.pfd_slope(0) == pytest.approx(det.slope * 4 / 8, rel=1e-12)
    assert fit.pfd_chord(7) == pytest.approx(det.chord * 11 / 8, rel=1e-12)


def test_detector_charge_on_and_beyond_the_curve():
    data = fit_data(zero=ZERO, cubic=CUBIC)
    fit = Fit(data)
    q, dt = data["pfd_q"], data["pfd_dt"]
    for k in (0, 3, 5, 8, 10):
        assert fit.pfd_charge(dt[k], 4) == pytest.approx(q[k], rel=1e-12, abs=1e-30)
        assert fit.pfd_charge(dt[k], 1) == pytest.approx(q[k] * 5 / 8, rel=1e-12, abs=1e-30)
    # long pulses: the end point plus the code's plain pump current
    iu, idn = fit.icp_up[2], fit.icp_dn[2]
    assert fit.pfd_charge(2e-9, 2) == pytest.approx(q[-1] * 6 / 8 + iu * (2e-9 - dt[-1]))
    assert fit.pfd_charge(-3e-9, 2) == pytest.approx(q[0] * 6 / 8 + idn * (-3e-9 - dt[0]))
    # the two sides unequal: each takes its own current
    data["icp_up"][4], data["icp_dn"][4] = 30e-6, 10e-6
    lop = Fit(data)
    assert lop.pfd_charge(1e-9, 4) - lop.pfd_charge(dt[-1], 4) == pytest.approx(
        30e-6 * (1e-9 - dt[-1]))
    assert lop.pfd_charge(-1e-9, 4) - lop.pfd_charge(dt[0], 4) == pytest.approx(
        10e-6 * (-1e-9 - dt[0]))


def test_detector_curve_must_be_whole_and_monotone():
    good = fit_data(zero=ZERO, cubic=CUBIC)
    Fit(good)
    cases = []
    d = copy.deepcopy(good)
    del d["pfd_dt"][7], d["pfd_q"][7]                      # a missing point
    cases.append(d)
    d = copy.deepcopy(good)
    d["pfd_q"][8], d["pfd_q"][9] = d["pfd_q"][9], d["pfd_q"][8]   # not monotone
    cases.append(d)
    d = copy.deepcopy(good)
    d["pfd_q"][2] = d["pfd_q"][3]                          # flat
    cases.append(d)
    d = copy.deepcopy(good)
    d["pfd_q"][4] = float("nan")
    cases.append(d)
    d = copy.deepcopy(good)
    d["pfd_dt"][9] += 3e-12                                # a point off its place
    cases.append(d)
    d = copy.deepcopy(good)
    d["pfd_q"] = [x + 2e-16 for x in d["pfd_q"]]           # no zero within +-5 ps
    cases.append(d)
    d = copy.deepcopy(good)
    d["pfd_zero_s"] = ZERO + 5e-12                         # the points not about the zero
    cases.append(d)
    d = copy.deepcopy(good)
    d["pfd_q"] = d["pfd_q"][:-1]                           # one charge short
    cases.append(d)
    for d in cases:
        with pytest.raises(FitError):
            Fit(d)


def test_bandwidth_follows_the_slope_at_zero():
    curved = Fit(fit_data(zero=ZERO, cubic=CUBIC))
    at_slope = Fit(fit_data(gain=1.0))
    at_chord = Fit(fit_data(gain=1 / 1.3))
    bw = {name: analysis.Linear(f, 12, 3, 4).bandwidth()
          for name, f in (("curved", curved), ("slope", at_slope), ("chord", at_chord))}
    assert bw["curved"] == pytest.approx(bw["slope"], rel=2e-3)
    assert bw["curved"] > 1.15 * bw["chord"]
    pk = [analysis.Linear(f, 12, 3, 4).peaking_db() for f in (curved, at_slope)]
    assert pk[0] == pytest.approx(pk[1], abs=0.01)


def pair_charge(fit, dt, trim):
    """A locked loop's one pulse pair with the reference dt ahead of fb (dt < 0: behind): the
    phase error the pair had and the charge it put on C1 and C2."""
    loop = Loop(fit, 12, start_locked=(3, trim))
    probe = copy.deepcopy(loop)
    t_fb = next(t for t, name, lv in probe.advance(60e-9, [], {}) if name == "fb" and lv)
    before = fit.c2 * loop.vctrl + fit.c1 * loop.state()["vz"]
    t_end = t_fb + abs(dt) + 2e-9
    ev = loop.advance(t_end, [t_fb - dt], {})
    up = [t for t, name, lv in ev if name == "up" and lv]
    dn = [t for t, name, lv in ev if name == "dn" and lv]
    assert len(up) == len(dn) == 1 and not loop.up and not loop.dn
    after = fit.c2 * loop.vctrl + fit.c1 * loop.state()["vz"]
    return dn[0] - up[0], after - before


@pytest.mark.parametrize("dt", [2e-9, 240e-12, 30e-12, -8e-12, -60e-12, -1.5e-9])
def test_loop_pulse_pair_carries_the_curve(dt):
    data = fit_data(zero=ZERO, cubic=CUBIC)
    data["icp_up"][1] *= 1.05                             # a pump mismatch at the code used
    fit = Fit(data)
    got_dt, q = pair_charge(fit, dt, 1)
    # a long up pulse speeds the ring, so fb comes a little early
    assert got_dt == pytest.approx(dt, rel=0.01, abs=0.5e-12)
    assert q == pytest.approx(fit.pfd_charge(got_dt, 1), rel=1e-6)


def test_locked_loop_sits_at_the_zero_point():
    fit = Fit(fit_data(zero=ZERO, cubic=CUBIC))
    loop = Loop(fit, 12, start_locked=(3, 4))
    T = 1 / fit.fref
    ev = []
    for k in range(1, 200):
        ev += loop.advance(k * T, [k * T], {})
    up = np.array([t for t, name, lv in ev if name == "up" and lv])
    dn = np.array([t for t, name, lv in ev if name == "dn" and lv])
    assert np.mean((dn - up)[-20:]) == pytest.approx(ZERO, abs=0.2e-12)


# the filter fit

def test_filter_fit_known_answer():
    f = np.logspace(4, 8, 41)
    z = analysis.filter_z(f, 18e3, 30e-12, 1.4e-12)
    r, c1, c2 = analysis.fit_filter(f, z)
    assert (r, c1, c2) == pytest.approx((18e3, 30e-12, 1.4e-12), rel=1e-3)


def test_filter_fit_rejects_other_networks():
    f = np.logspace(4, 8, 41)
    z = 1e3 / (1 + 1j * f / 1e6)            # a lowpass R C: no integrator
    with pytest.raises(analysis.AnalysisError):
        analysis.fit_filter(f, z)
    with pytest.raises(analysis.AnalysisError):
        analysis.fit_filter(f[:3], analysis.filter_z(f[:3], 2e4, 3e-11, 1e-12))


# the sampled loop

def test_crossover_matches_continuous_loop(fit):
    lin = analysis.Linear(fit, 12, 3, 4)
    fc = lin.crossover()
    z = abs(analysis.filter_z(fc, fit.r, fit.c1, fit.c2))
    kprime = lin.kv / lin.f0
    # |L| = Icp |Z| K' fref / (2 pi f) away from the reference's own frequency
    assert fit.icp(4) * z * kprime * fit.fref / (2 * math.pi * fc) == pytest.approx(1, rel=0.05)


def test_gain_moves_bandwidth_and_crossover(fit):
    a = analysis.Linear(fit, 12, 3, 4)
    b = analysis.Linear(fit, 12, 3, 4, gain=2.0)
    assert b.crossover() / a.crossover() == pytest.approx(2, rel=0.25)
    assert b.bandwidth() > 1.4 * a.bandwidth()
    assert a.bandwidth() > a.crossover()
    assert 0 < a.peaking_db() < 3
    assert 45 < a.phase_margin() < 80


def test_step_left_falls_from_one(fit):
    left = analysis.Linear(fit, 12, 3, 4).step_left(30)
    assert 0.7 < left[0] < 1.0
    assert abs(left[-1]) < 0.1
    assert np.all(np.diff(left[:6]) < 0)


def test_event_loop_matches_linear_step(fit):
    for n, band in ((8, 9), (12, 3)):
        lin = analysis.Linear(fit, n, band, 4).step_left(30)
        ev = Loop(fit, ratio=n, start_locked=(band, 4)).step_response(250e-12, 10, 30)
        assert np.max(np.abs(ev - lin)) < 0.03


def test_pump_mismatch_sign():
    # a pump twice as strong halves the part left a few periods on
    a = Loop(Fit(fit_data()), 12, start_locked=(3, 4)).step_response(250e-12, 10, 30)
    b = Loop(Fit(fit_data(gain=2.0)), 12, start_locked=(3, 4)).step_response(250e-12, 10, 30)
    assert b[3] < 0.75 * a[3]


# the loop in time

def test_fb_runs_at_f_over_n(fit):
    loop = Loop(fit, ratio=10)
    codes = {"band": 3, "bias_en": True, "vco_en": True, "preset": "mid"}
    loop.advance(3e-6, [], codes)                 # bias settled
    ev = loop.advance(3.5e-6, [], {})
    rise = np.array([t for t, name, lv in ev if name == "fb" and lv == 1])
    assert np.mean(np.diff(rise)) == pytest.approx(10 / fit.f(3, 0.576), rel=1e-3)
    assert [e[0] for e in ev] == sorted(e[0] for e in ev)


def codes_fit_data():
    data = fit_data()
    data["scope"] = "codes"
    for key in ("pfd_dt", "pfd_q", "pfd_zero_s", "pfd_trim", "reset_s", "dn_cut_s"):
        del data[key]
    return data


def test_codes_fit_serves_only_a_held_pfd():
    fit = Fit(codes_fit_data())
    assert fit.f(3, 0.576) == pytest.approx(curve(3)[3], rel=1e-9)
    with pytest.raises(FitError, match="scope codes"):
        fit.pfd_slope(4)
    with pytest.raises(FitError, match="scope codes"):
        fit.pfd_charge(10e-12, 4)
    with pytest.raises(LoopError):
        Loop(fit, ratio=10)
    with pytest.raises(FitError):
        analysis.Linear(fit, 10, 3, 4)
    # the RTL enables the PFD: the held loop gives fb alone, as the full fit's held loop does
    codes = {"band": 3, "bias_en": True, "vco_en": True, "pfd_en": True}
    ev = Loop(fit, ratio=10, pfd_held=True).advance(3e-6, [1e-6, 1.025e-6], codes)
    ref = Loop(Fit(fit_data()), ratio=10, pfd_held=True).advance(3e-6, [1e-6, 1.025e-6], codes)
    assert ev and all(name == "fb" for _, name, _ in ev)
    assert ev == ref
    with pytest.raises(LoopError):
        Loop(Fit(fit_data()), ratio=10, start_locked=(3, 4), pfd_held=True)


def test_codes_fit_holds_no_detector_and_a_loop_fit_needs_one():
    data = codes_fit_data()
    data["reset_s"] = 2e-10
    with pytest.raises(FitError, match="reset_s"):
        Fit(data)
    data = fit_data()
    data["scope"] = "other"
    with pytest.raises(FitError, match="scope"):
        Fit(data)


def test_ring_stopped_and_pfd_held(fit):
    loop = Loop(fit, ratio=12)
    assert loop.freq() == 0
    assert loop.advance(1e-6, [], {"band": 3}) == []
    ev = loop.advance(2e-6, [1.5e-6], {"vco_en": True, "bias_en": True, "pfd_en": False})
    assert all(name == "fb" for _, name, _ in ev)


def test_reference_lost_holds_dn(fit):
    loop = Loop(fit, ratio=12, start_locked=(3, 4))
    ev = loop.advance(100e-9, [], {"dlim": False})
    dn = [(t, lv) for t, name, lv in ev if name == "dn"]
    assert dn and dn[0][1] == 1 and len(dn) == 1
    assert loop.vctrl < fit.lock_voltage(3, 480e6) - 0.05
    ev = loop.advance(120e-9, [], {"pfd_en": False})
    assert ev[0][1:] == ("dn", 0)


def test_dn_cut_ends_the_pump_not_dn(fit):
    # with dlim high (start_locked) dn stays set, but the pump's dn stops after dn_cut_s
    cut = Loop(fit, ratio=12, start_locked=(3, 4))
    held = Loop(fit, ratio=12, start_locked=(3, 4))
    v0 = cut.vctrl
    ev = cut.advance(100e-9, [], {})
    held.advance(100e-9, [], {"dlim": False})
    dn = [(t, lv) for t, name, lv in ev if name == "dn"]
    assert dn and dn[0][1] == 1 and len(dn) == 1 and cut.dn
    drop_cut, drop_held = v0 - cut.vctrl, v0 - held.vctrl
    assert drop_cut > 0 and drop_cut < 0.3 * drop_held


def test_preset_settles(fit):
    loop = Loop(fit, ratio=12)
    loop.advance(0.2e-6, [], {"preset": "hi"})
    assert loop.vctrl == pytest.approx(0.75, abs=1e-3)
    assert loop.state()["vz"] == pytest.approx(0.75, abs=2e-3)


def test_bad_codes_fail(fit):
    loop = Loop(fit, ratio=12)
    with pytest.raises(LoopError):
        loop.advance(1e-9, [], {"ratio": 9})
    with pytest.raises(LoopError):
        loop.advance(1e-9, [2e-9], {})


# the trim rule

def test_trim_code_known_answers():
    # s = 40, x = 0.5: s_eff = 40; (4 + t) 40 nearest G
    assert trim_rule.trim_code(140, 180, a=0, g=240) == 2
    assert trim_rule.trim_code(140, 180, a=0, g=440) == 7
    assert trim_rule.trim_code(140, 180, a=0, g=760) == 15
    assert trim_rule.trim_code(140, 180, a=0, g=2000) == 15
    # the target near lo (x = 0) steepens the slope by A / 2
    assert trim_rule.trim_code(160, 200, a=1, g=300) == 1
    assert trim_rule.trim_code(120, 160, a=1, g=180) == 5
    with pytest.raises(trim_rule.TrimError):
        trim_rule.trim_code(180, 170)


def test_headroom_counts_to_the_nearer_end():
    assert [trim_rule.headroom(t) for t in (0, 1, 7, 8, 14, 15)] == [0, 1, 7, 7, 1, 0]


def test_reserve_rule_edges():
    # 7 c_lo - s <= 1064 and 7 c_hi + s >= 1176
    assert trim_rule.reserve_ok(158, 200)
    assert not trim_rule.reserve_ok(159, 201)
    assert trim_rule.reserve_ok(120, 162)
    assert not trim_rule.reserve_ok(119, 161)


def test_band_search():
    f_mid = [500e6 * 0.93 ** b for b in range(16)]
    # band 3 runs at 402 MHz: its count 48.3 reads 48, not over 48, so band 2 is kept
    assert trim_rule.band_search(f_mid, 400e6) == 2
    assert trim_rule.band_search(f_mid, 390e6) == 3
    assert trim_rule.band_search(f_mid, 600e6) == 0
    assert trim_rule.band_search(f_mid, 100e6) == 15


def test_slope_weight_from_curvature():
    straight = fit_data()
    for b in straight["bands"]:
        b["f"] = [456e6 * 0.93 ** b["band"] * (1 + 0.8 * (v - 0.3)) for v in VOLTS]
    assert trim_rule.slope_weight([Fit(straight)]) == 0
    # K' falling across the window: the local slope near lo is steeper than the mean
    assert trim_rule.slope_weight([Fit(fit_data())]) > 0


def test_control_system_matches_open_loop(fit):
    lin = analysis.Linear(fit, 12, 3, 4)
    f = np.array([1e5, 1e6, 5e6])
    resp = lin.system()(np.exp(2j * math.pi * f * lin.T))
    assert np.ravel(resp) == pytest.approx(lin.open_loop(f), rel=1e-9)


def test_band_steps_slower_when_the_low_end_lacks_reserve():
    # a band too fast even at the window's low end gives way to the next code (more cap)
    seen = 0
    for fref in np.linspace(30e6, 40e6, 201):
        data = fit_data()
        data["fref"] = float(fref)
        # a flat curve, so that a band fast at mid can still be too fast at the low end
        data["bands"] = [{"band": b, "vctrl": VOLTS,
                          "f": [456e6 * 0.93 ** b * math.exp(0.25 * (v - 0.3)) for v in VOLTS]}
                         for b in range(16)]
        fit = Fit(data)
        mid = fit.presets["mid"]
        searched = trim_rule.band_search([fit.f(b, mid) for b in range(16)], 12 * fref)
        c_lo, c_hi = trim_rule.counts(fit, searched, 12)
        if 7 * c_lo - (c_hi - c_lo) <= 1064 or searched == 15:
            continue
        if not trim_rule.reserve_ok(*trim_rule.counts(fit, searched + 1, 12)):
            continue
        seen += 1
        band, _, _ = trim_rule.calibrate(fit, 12)
        assert band == searched + 1
    assert seen > 0
