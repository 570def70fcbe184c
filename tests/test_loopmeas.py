"""Checks of benches/loopmeas.py on inputs with known answers."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402

CASE = ROOT / "tests" / "cases" / "loopmeas_pm.txt"
SCRIPT = ROOT / "benches" / "loopmeas.py"


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out[name.strip()] = float(value)
    return out


def test_pm_case_spur_within_half_db():
    edges = loopmeas.read_edges(CASE)
    t0, t1 = loopmeas.window(edges[-1])
    e = loopmeas.edges_in(edges, t0, t1, 12, 40)
    levels = loopmeas.spur_levels(e)
    for got, want in zip(levels, (-40.0, -50.0, -60.0)):
        assert abs(got - want) < 0.5
    assert abs(loopmeas.spur_dbc(e) - (-40.0)) < 0.5


def test_pm_case_cli():
    res = run_cli(CASE, "--edges", "--ratio", 12)
    assert res.returncode == 0, res.stderr
    assert res.stderr == ""
    fig = figures(res.stdout)
    assert set(fig) == {"freq_error_ppm", "spur_dbc"}
    assert abs(fig["spur_dbc"] - (-40.0)) < 0.5
    # 20 ppm offset; the window's end edges carry the modulation and the jitter (< 2 ppm)
    assert abs(fig["freq_error_ppm"] - 20.0) < 2.0


def write_waveform(path, level_dbc=-45.0, ppm=-30.0, isup=-1.5e-3, vdd=1.2, tstop=2e-6,
                   step=20e-12, outside=True):
    """Differential 480 MHz clock, PM at 40 MHz, written as ngspice wrdata would. With
    `outside`, the clock runs 2000 ppm fast, the supply current is 20 times larger and vctrl
    0.10 V lower until 5 ns before the measured window (the 40 reference periods up to the last
    reference edge), and the current is 20 times larger again from 2 ns after its end: a
    window or a power interval that reaches a period too far moves every figure."""
    f = 480e6 * (1 + ppm * 1e-6)
    beta = 2 * 10 ** (level_dbc / 20)
    t = np.arange(0.0, tstop, step)
    # reference rising edges: 40 MHz, sin(2 pi 40M t - 0.3) rising through 0
    ref_edges = (0.3 / (2 * math.pi) + np.arange(int(tstop * 40e6) + 1)) / 40e6
    ref_edges = ref_edges[ref_edges < tstop - step]
    t0, t1 = ref_edges[max(0, ref_edges.size - 41)], ref_edges[-1]
    before = (t < t0 - 5e-9) if outside else np.zeros(t.size, bool)
    after = (t > t1 + 2e-9) if outside else np.zeros(t.size, bool)
    freq = np.where(before, 480e6 * (1 + 2000e-6), f)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))))
    phase = 2 * math.pi * cycles - beta * np.sin(2 * math.pi * 40e6 * t + 0.4)
    s = np.tanh(2 * np.sin(phase))
    p = vdd / 2 * (1 + s)
    n = vdd / 2 * (1 - s)
    ref = vdd / 2 * (1 + np.tanh(20 * np.sin(2 * math.pi * 40e6 * t - 0.3)))
    fb = vdd / 2 * (1 + np.tanh(20 * np.sin(2 * math.pi * 40e6 * t - 0.2)))
    cur = np.where(before | after, 20 * isup, isup)
    vctrl = 0.55 + 0.01 * np.sin(2 * math.pi * 40e6 * t) - np.where(before, 0.10, 0.0)
    cols = np.column_stack([t, p, n, vctrl, cur, ref, fb])
    # the columns and names of the transistor loop deck's wrdata
    np.savetxt(path, cols, fmt="%.12e",
               header="time v(clk_p) v(clk_n) v(vctrl) i(vdd) v(refo) v(fb)", comments="")
    return t0, t1


def test_waveform_figures(tmp_path):
    wav = tmp_path / "loop.txt"
    write_waveform(wav)
    res = run_cli(wav, "--ratio", 12, "--vdd", 1.2)     # the default columns
    assert res.returncode == 0, res.stderr
    fig = figures(res.stdout)
    assert set(fig) == {"freq_error_ppm", "spur_dbc", "power_mw"}
    assert abs(fig["spur_dbc"] - (-45.0)) < 0.5
    assert abs(fig["freq_error_ppm"] - 30.0) < 2.0
    assert abs(fig["power_mw"] - 1.8) < 0.002


def test_single_ended_matches_differential(tmp_path):
    wav = tmp_path / "loop.txt"
    write_waveform(wav)
    a = figures(run_cli(wav, "--ratio", 12, "--vdd", 1.2, "--outn", "", "--ref", "",
                        "--isup", "").stdout)
    b = figures(run_cli(wav, "--ratio", 12, "--vdd", 1.2).stdout)
    assert abs(a["spur_dbc"] - b["spur_dbc"]) < 0.5


@pytest.mark.parametrize("content", [
    "",                                                   # empty
    "0.0 1.0\n1e-9 1.0\n2e-9 0.0\n",                       # no header line
    "time v(clk_p)\n0 0.0\n1e-9 1.2 3.0\n2e-9 0.0\n",      # ragged row
    "time v(clk_p)\n0 0.0\n1e-9 abc\n2e-9 0.0\n",          # not a number
    "time v(clk_p)\n0 0.0\n1e-9 nan\n2e-9 0.0\n",          # not finite
    "time v(clk_p)\n2e-9 0.0\n1e-9 1.2\n3e-9 0.0\n",       # time goes backwards
])
def test_malformed_input_fails(tmp_path, content):
    bad = tmp_path / "bad.txt"
    bad.write_text(content)
    res = run_cli(bad, "--ratio", 12, "--vdd", 1.2, "--out", "v(clk_p)", "--outn", "",
                  "--ref", "", "--isup", "")
    assert res.returncode != 0
    assert res.stdout == ""
    assert " = " not in res.stderr


def test_missing_column_fails(tmp_path):
    wav = tmp_path / "loop.txt"
    write_waveform(wav, tstop=1.2e-6)
    for missing in (["--out", "v(op)"], ["--outn", "v(on)"], ["--ref", "v(ref)"],
                    ["--isup", "i(vvdd)"]):
        res = run_cli(wav, "--ratio", 12, "--vdd", 1.2, *missing)
        assert res.returncode != 0 and res.stdout == ""


def test_dead_output_fails(tmp_path):
    t = np.arange(0.0, 2e-6, 20e-12)
    dead = tmp_path / "dead.txt"
    np.savetxt(dead, np.column_stack([t, np.zeros_like(t)]), header="time v(clk_p)",
               comments="")
    res = run_cli(dead, "--ratio", 12, "--vdd", 1.2, "--outn", "", "--ref", "", "--isup", "")
    assert res.returncode != 0 and res.stdout == ""


def test_short_run_fails(tmp_path):
    wav = tmp_path / "short.txt"
    write_waveform(wav, tstop=0.5e-6)      # shorter than 40 reference periods
    res = run_cli(wav, "--ratio", 12, "--vdd", 1.2)
    assert res.returncode != 0 and res.stdout == ""
    res = run_cli(wav, "--ratio", 12, "--vdd", 1.2, "--ref", "")
    assert res.returncode != 0 and res.stdout == ""


def test_wrong_ratio_fails_loudly_or_reports_the_error(tmp_path):
    """A clock at 480 MHz judged at N = 8 is 50% off: a figure far over the limit."""
    wav = tmp_path / "loop.txt"
    write_waveform(wav)
    fig = figures(run_cli(wav, "--ratio", 8, "--vdd", 1.2).stdout)
    assert fig["freq_error_ppm"] > 4.9e5


def test_module_call_as_the_loop_bench_makes_it(tmp_path):
    """benches/loop.py: loopmeas.measure(wave, ratio=, fref=, vdd=, periods=)."""
    wav = tmp_path / "loop_wave.txt"
    t0, t1 = write_waveform(wav)
    res = loopmeas.measure(wav, ratio=12, fref=40e6, vdd=1.2, periods=40)
    assert abs(res["spur_dbc"] - (-45.0)) < 0.5
    assert abs(res["freq_error_ppm"] - 30.0) < 2.0
    assert abs(res["power_mw"] - 1.8) < 0.002
    assert abs(res["vctrl_mean"] - 0.55) < 1e-3
    assert abs(res["t0"] - t0) < 0.1e-9 and abs(res["t1"] - t1) < 0.1e-9


def test_window_reaching_outside_moves_the_figures(tmp_path):
    """The same file measured over 41 periods reaches into the part before the window: the
    test waveform's outside is far enough off to show it."""
    wav = tmp_path / "loop_wave.txt"
    write_waveform(wav)
    res = loopmeas.measure(wav, ratio=12, fref=40e6, vdd=1.2, periods=41)
    assert abs(res["freq_error_ppm"] - 30.0) > 10.0
    assert abs(res["power_mw"] - 1.8) > 0.1
    assert abs(res["vctrl_mean"] - 0.55) > 1e-3
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.measure(wav, ratio=12, fref=40e6, vdd=1.2, periods=40, isup="i(vvdd)")
