"""Known answers for the model and loop benches' measurements (benches/stepmeas.py)."""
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


def test_pfd_gain_slope_and_offset():
    dt = np.array([-250, -100, -25, 0, 25, 100, 250]) * 1e-12
    q = 0.9 * 20e-6 * dt + 3e-16
    g, q0 = stepmeas.pfd_gain(dt, q, 20e-6)
    assert g == pytest.approx(0.9) and q0 == pytest.approx(3e-16)
    # the sign follows the charge: a pump that pulls the wrong way reads negative
    assert stepmeas.pfd_gain(dt, -q, 20e-6)[0] == pytest.approx(-0.9)
    with pytest.raises(stepmeas.StepError):
        stepmeas.pfd_gain(dt[:2], q[:2], 20e-6)
    with pytest.raises(stepmeas.StepError):
        stepmeas.pfd_gain(dt, q * np.nan, 20e-6)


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
