"""Known answers for the model and loop benches' measurements (benches/stepmeas.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import stepmeas  # noqa: E402
from model import Fit, analysis  # noqa: E402
from test_model import fit_data  # noqa: E402

T = 25e-9


def test_edge_delay():
    ck = np.arange(20) * 2e-9
    out = ck[[3, 9, 15]] + 0.35e-9
    assert stepmeas.edge_delay(ck, out) == pytest.approx(0.35e-9, rel=1e-9)
    with pytest.raises(stepmeas.StepError):
        stepmeas.edge_delay(ck[:1], out)


def lag(t, t0, delay, tau, y0=0.0, yf=1.0):
    x = np.clip(t - t0 - delay, 0, None)
    return y0 + (yf - y0) * (1 - np.exp(-x / tau))


def test_lag_fit_known_delay_and_tau():
    t = np.linspace(0, 3e-6, 30001)
    for delay, tau in ((40e-9, 100e-9), (0.0, 250e-9)):
        y = lag(t, 20e-9, delay, tau, 2e-6, 40e-6)
        d, k = stepmeas.lag_fit(t, y, 20e-9)
        assert d == pytest.approx(delay, abs=0.3e-9)
        assert k == pytest.approx(tau, rel=2e-3)
        # a falling trace reads the same
        d, k = stepmeas.lag_fit(t, -y, 20e-9)
        assert d == pytest.approx(delay, abs=0.3e-9) and k == pytest.approx(tau, rel=2e-3)
    # the swing from a level given: past half of it at the start, no delay and the 99% time
    y = lag(t, 20e-9, 0.0, 100e-9, 0.9, 1.0)
    d, k = stepmeas.lag_fit(t, y, 20e-9, 0.0)
    assert d == 0.0
    assert k == pytest.approx(100e-9 * math.log(10) / math.log(100), rel=2e-3)


def test_settle_time_last_exit_from_the_band():
    t = np.linspace(0, 1e-6, 10001)
    # an overshoot of 5% that rings down: the last exit, not the first entry
    y = 1 - np.exp(-t / 20e-9) * np.cos(2 * math.pi * t / 100e-9)
    got = stepmeas.settle_time(t, y, 0.0, 0.01)
    err = np.abs(y - y[-1])
    assert got == pytest.approx(t[np.nonzero(err > 0.01)[0][-1]], abs=2e-10)
    assert stepmeas.settle_time(t, 1 - np.exp(-t / 50e-9), 0.0, 0.01) == pytest.approx(
        50e-9 * math.log(100), rel=1e-3)


def test_settling_traces_that_cannot_give_a_time():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(stepmeas.StepError):          # still moving at the end
        stepmeas.lag_fit(t, lag(t, 0.0, 0.0, 0.5e-6), 0.0)
    with pytest.raises(stepmeas.StepError):          # no swing
        stepmeas.settle_time(t, np.ones_like(t), 0.0, 0.01)
    with pytest.raises(stepmeas.StepError):          # a garbled value
        y = lag(t, 0.0, 0.0, 50e-9)
        y[300] = np.nan
        stepmeas.lag_fit(t, y, 0.0)
    with pytest.raises(stepmeas.StepError):          # time not rising
        stepmeas.settle_time(t[::-1], lag(t, 0.0, 0.0, 50e-9), 0.0, 0.01)
    with pytest.raises(stepmeas.StepError):          # too short
        stepmeas.settle_time(t[:5], t[:5], 0.0, 0.01)


def edges_with_step(left, before=12, offset=30e-12, step=250e-12):
    """Reference edges and phases t_fb - t_ref of a loop whose part left follows `left`."""
    n = before + 1 + len(left)
    t_ref = np.arange(n) * T + np.where(np.arange(n) >= before, step, 0.0)
    phase = np.full(n, offset)
    phase[before] = offset - step
    phase[before + 1:] = offset - step * np.asarray(left)
    return t_ref, phase


def test_step_response_known_answer():
    left = np.linspace(0.9, 0.0, 30)
    t_ref, phase = edges_with_step(left)
    got = stepmeas.step_response(t_ref, phase, 11.5 * T, 250e-12, 10, 30)
    assert got == pytest.approx(left, abs=1e-12)


def test_step_response_wrong_sign_leaves_more():
    # fb moving away from the reference: more than the whole step left
    left = np.linspace(1.1, 2.0, 30)
    t_ref, phase = edges_with_step(left)
    got = stepmeas.step_response(t_ref, phase, 11.5 * T, 250e-12, 10, 30)
    assert got[9] > 1


def test_step_response_needs_the_edges():
    t_ref, phase = edges_with_step(np.zeros(30))
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_response(t_ref[:-2], phase[:-2], 11.5 * T, 250e-12, 10, 30)
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_response(t_ref, phase, 2.5 * T, 250e-12, 10, 30)


def test_fit_gain_recovers_both_ways():
    fit = Fit(fit_data())

    def resp(a):
        return analysis.Linear(fit, 12, 3, 4, gain=a).step_left(30)

    for true in (1.5, 0.7):
        assert stepmeas.fit_gain(resp(true), resp) == pytest.approx(true, rel=0.01)
    with pytest.raises(stepmeas.StepError):
        stepmeas.fit_gain(resp(1.0) + 5.0, resp)


def test_largest_difference():
    assert stepmeas.largest_difference([0.5, 0.2], [0.4, 0.5]) == pytest.approx(0.3)
    assert stepmeas.largest_difference([0.4, 0.5], [0.5, 0.2]) == pytest.approx(0.3)
    with pytest.raises(stepmeas.StepError):
        stepmeas.largest_difference([0.1], [0.1, 0.2])


def test_window_before(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(a)\n" + "".join(f"{k * 1e-9:.3e} {k}\n" for k in range(100)))
    out = stepmeas.window_before(p, 49.5e-9, 10, 40e6)
    rows = Path(out).read_text().splitlines()
    assert rows[0] == "time v(a)" and len(rows) == 51
    with pytest.raises(stepmeas.StepError):
        stepmeas.window_before(p, -1.0, 10, 40e6)


def test_reference_with_a_second_td(tmp_path, monkeypatch):
    bench = model_bench(tmp_path, monkeypatch)
    line = bench.ref_pwl(3e-9, 60e-9, 250e-12, 110e-9)[0]
    pts = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)
    rise = pts[1:][(pts[1:, 1] == 0) & (np.roll(pts[1:, 1], -1) > 0)][:, 0]
    # edges every 25 ns from td; those from t_step on come 250 ps later
    assert rise == pytest.approx([3e-9, 28e-9, 53e-9, 78.25e-9, 103.25e-9], abs=1e-15)
    high = pts[pts[:, 1] > 0]
    assert np.all(high[:, 1] == pytest.approx(1.2))


def model_bench(tmp_path, monkeypatch):
    import importlib.util
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.mark.parametrize("sign", [1, -1])
def test_voltage_step_secant_and_fit(tmp_path, monkeypatch, sign):
    bench = model_bench(tmp_path, monkeypatch)
    target, k_true, v_lock = 320e6, 150e6, 0.45
    f = lambda v: target + k_true * (v - v_lock)
    v0 = v_lock + sign * 3e-3
    # one point: the fit's slope (here 1.4 x the true one) moves v0 short of the lock
    v1 = bench.voltage_step([(v0, f(v0))], target, 1.4 * k_true)
    assert v1 == pytest.approx(v0 - sign * 3e-3 / 1.4)
    # two points far enough apart: the secant lands on the lock
    v2 = bench.voltage_step([(v0, f(v0)), (v1, f(v1))], target, 1.4 * k_true)
    assert v2 == pytest.approx(v_lock, abs=1e-9)


def test_voltage_step_keeps_the_fit_slope(tmp_path, monkeypatch):
    bench = model_bench(tmp_path, monkeypatch)
    target, k = 480e6, 280e6
    # 100 ppm apart: too close for a secant
    pts = [(0.50, target * (1 + 150e-6)), (0.50 - 1e-4, target * (1 + 50e-6))]
    assert bench.voltage_step(pts, target, k) == pytest.approx(0.4999 - target * 50e-6 / k)
    # a secant of the wrong sign is not taken
    pts = [(0.50, target * (1 + 1e-3)), (0.49, target * (1 + 2e-3))]
    assert bench.voltage_step(pts, target, k) == pytest.approx(0.49 - target * 2e-3 / k)
    # the window's ends bound the step
    assert bench.voltage_step([(0.79, target * 0.9)], target, k) == 0.80


# an open loop fails rows correction and model_agreement (design review R3-3)

def limit(name):
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "txclk.limits.toml").read_text()).get("spec", [])
    (row,) = [r for r in rows if r.get("name") == name]
    return float(row["max"])


def phases_at_refs(fb, refs, T):
    """t_fb - t_ref of the first fb rising edge after t_ref - T/2, as the loop bench reads."""
    fb = np.asarray(fb)
    return np.array([fb[np.searchsorted(fb, r - T / 2)] - r for r in refs])


def model_free_run(fit, ratio, band, ppm, refs, pfd_en):
    """fb of the model started locked, its ring `ppm` off (vctrl and vz moved alike), the PFD
    on or held off, against the reference edges refs."""
    from model import Loop
    loop = Loop(fit, ratio=ratio, start_locked=(band, 4))
    dv = ppm * 1e-6 * ratio * fit.fref / fit.kvco(band, loop.vctrl)
    loop.x[0] += dv
    loop.x[1] += dv
    fb, t = [], 0.0
    codes = {"pfd_en": pfd_en}
    for r in list(refs) + [refs[-1] + T]:
        fb += [e[0] for e in loop.advance(r, [r] if pfd_en else [], codes)
               if e[1] == "fb" and e[2] == 1]
        codes = {}
    return np.array(fb)


@pytest.mark.parametrize("ppm", [-40.6, 0.0, 65.0])
def test_open_loop_trace_fails_correction_and_agreement(tmp_path, monkeypatch, ppm):
    # R3-3: the PFD held off, the ring free at -40.6 to +65 ppm (the second free runs'
    # spread), reads row `locked` as met; correction and model_agreement must fail it
    bench = model_bench(tmp_path, monkeypatch)
    from model import Loop
    fit = Fit(fit_data())
    ratio, band = 12, 3
    n_before = bench.N_HELD + 4
    refs = [(k + 1) * T + (bench.STEP if k >= n_before else 0.0)
            for k in range(n_before + bench.N_AFTER + 1)]
    t_step = refs[n_before] - 5e-9
    model_step = Loop(fit, ratio=ratio, start_locked=(band, 4)).step_response(
        bench.STEP, bench.N_HELD, bench.N_AFTER)
    left_max, error_max = limit("correction"), limit("model_agreement")
    # the model's own free run, and the pure drift of a free ring
    fb = model_free_run(fit, ratio, band, ppm, refs, pfd_en=False)
    drift = refs[0] + 30e-12 + np.arange(len(refs) + 1) * T * (1 - ppm * 1e-6)
    for edges in (fb, drift):
        phase = phases_at_refs(edges, refs, T)
        step = stepmeas.step_response(refs, phase, t_step, bench.STEP, bench.N_HELD,
                                      bench.N_AFTER)
        left_pct = 100 * step[bench.LEFT_AT - 1]
        error_pct = 100 * stepmeas.largest_difference(step, model_step)
        assert left_pct > left_max
        assert error_pct > error_max
    # the same loop with its PFD on corrects and agrees
    fb = model_free_run(fit, ratio, band, 0.0, refs, pfd_en=True)
    step = stepmeas.step_response(refs, phases_at_refs(fb, refs, T), t_step, bench.STEP,
                                  bench.N_HELD, bench.N_AFTER)
    assert 100 * step[bench.LEFT_AT - 1] < left_max
    assert 100 * stepmeas.largest_difference(step, model_step) < 1


# the model bench's check of the measured detector curve

def test_detector_check(tmp_path, monkeypatch):
    bench = model_bench(tmp_path, monkeypatch)
    x = np.array(bench.PFD_OFFSETS)
    i = 20e-6
    zero = -15e-12
    q = i * (1.3 * x - 0.3 * x ** 3 / 250e-12 ** 2)
    det = bench.detector_check(zero, zero + x, q, i, i, 230e-12)
    assert det.zero == pytest.approx(zero, abs=1e-16)
    assert det.slope == pytest.approx(1.3 * i, rel=1e-3)
    bad = [
        (zero, zero + x, q + i * 2e-9),                   # a flop left set: a whole pulse more
        (zero, zero + x, -q),                             # a pump pulling the wrong way
        (zero, zero + x, 3 * q),                          # three times a pump's charge
        (zero, zero + x[:-1], q[:-1]),                    # a point missing
        (400e-12, 400e-12 + x, q),                        # zero beyond the reset pulse
    ]
    for args in bad:
        with pytest.raises(bench.BenchError):
            bench.detector_check(*args, i, i, 230e-12)


def test_fit_gain_against_the_time_domain_model():
    # a curved detector (slope at zero 1.3 times its chord): the loop bench's gain fit runs
    # the time-domain model, whose 250 ps step has the curve's large-signal charge
    from model import Loop
    from test_model import CUBIC, ZERO
    fit = Fit(fit_data(zero=ZERO, cubic=CUBIC))

    def resp(a):
        return Loop(fit, ratio=12, start_locked=(3, 4), gain=a).step_response(250e-12, 10, 30)

    for true in (1.4, 0.7):
        assert stepmeas.fit_gain(resp(true), resp) == pytest.approx(true, rel=0.01)
    # the sampled loop at the slope at zero reads the model's own step as a lower gain
    lin = stepmeas.fit_gain(resp(1.0), lambda a: analysis.Linear(fit, 12, 3, 4,
                                                                 gain=a).step_left(30))
    assert lin < 0.9
