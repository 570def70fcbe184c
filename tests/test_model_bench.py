"""Known answers for the model bench's ring measurement and its choice of bands."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trim_rule  # noqa: E402

TARGET = 400e6


@pytest.fixture(scope="module")
def bench(signoff_run):
    # the bench's file name is the package's, so it is loaded under another
    sys.path.insert(1, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def mids(counts):
    """f at mid for 16 bands whose 48-cycle counts at TARGET are `counts`."""
    return [c * TARGET / 48 for c in counts]


# the ring's frequency from its edges

def test_ring_frequency_known_period(bench):
    # three long periods while the ring settles, then 2 ns: only edges 4 to 10 count
    edges = np.concatenate([[0.0, 2.3e-9, 4.5e-9], 6.6e-9 + 2e-9 * np.arange(9)])
    f, retry = bench.ring_frequency(edges, 480e6)
    assert retry is None
    assert f == pytest.approx(500e6, rel=1e-12)


def test_ring_frequency_too_few_edges(bench):
    edges = 1e-9 + 2.5e-9 * np.arange(6)
    f, retry = bench.ring_frequency(edges, 480e6)
    assert f is None and retry == pytest.approx(400e6)
    f, retry = bench.ring_frequency([1e-9, 3e-9], 480e6)
    assert f is None and retry == pytest.approx(160e6)
    f, retry = bench.ring_frequency([], 480e6)
    assert f is None and retry == pytest.approx(160e6)


def test_ring_frequency_faster_than_its_step(bench):
    edges = 1e-9 + 2e-9 * np.arange(12)
    f, retry = bench.ring_frequency(edges, 470e6)
    assert f is None and retry == pytest.approx(500e6)
    f, retry = bench.ring_frequency(edges, 480e6)
    assert retry is None and f == pytest.approx(500e6)


def test_ring_frequency_garbled_edges(bench):
    edges = (1e-9 + 2e-9 * np.arange(12))[::-1]
    with pytest.raises(bench.BenchError):
        bench.ring_frequency(edges, 480e6)


# the bands the search can end in

def test_search_reach_clear_counts(bench):
    counts = [80 - 3.1 * b for b in range(16)]     # band 9: 52.1, band 10: 49.0, band 11: 45.9
    f = mids(counts)
    assert bench.search_reach(f, TARGET) == [10]
    assert trim_rule.band_search(f, TARGET) == 10


def test_search_reach_count_between_48_and_49(bench):
    counts = [80 - 3.1 * b for b in range(16)]
    counts[11] = 48.0
    f = mids(counts)
    assert bench.search_reach(f, TARGET) == [10, 11]
    counts[11] = 48.99
    assert bench.search_reach(mids(counts), TARGET) == [10, 11]
    counts[11] = 47.99
    assert bench.search_reach(mids(counts), TARGET) == [10]


def test_search_reach_every_trial_followed(bench):
    # band 8 is the first trial: read either way, it leads to 8 or to the search below it
    counts = [60 - 1.5 * b for b in range(16)]     # band 7: 49.5, band 8: 48.0
    assert bench.search_reach(mids(counts), TARGET) == [7, 8]
    # no band fast: the search ends in band 0
    assert bench.search_reach(mids([40 - b for b in range(16)]), TARGET) == [0]


def test_search_reach_holds_the_rule(bench):
    rng = np.random.default_rng(7)
    for _ in range(200):
        f = np.sort(rng.uniform(200e6, 800e6, 16))[::-1]
        reach = bench.search_reach(list(f), TARGET)
        rule = trim_rule.band_search(list(f), TARGET)
        assert rule in reach
        # the others read 48 or 49
        assert all(48 <= 48 * f[b] / TARGET < 49 for b in reach if b != rule)


def test_mid_table_measures_the_bands_read_once(bench, monkeypatch):
    counts = [80 - 3.1 * b for b in range(16)]
    calls = []

    def ring_table(points, guess, tag, **kw):
        calls.append([b for b, _ in points])
        return {(b, v): counts[b] * TARGET / 48 for b, v in points}

    monkeypatch.setattr(bench, "ring_table", ring_table)
    vmid = round(bench.PRESETS["mid"] * bench.VDD, 4)
    table = bench.MidTable({(0, vmid): counts[0] * TARGET / 48,
                            (15, vmid): counts[15] * TARGET / 48}, "m")
    assert bench.search_reach(table, TARGET) == [10]
    # the trials 8, 12, 10, 11 and nothing else, each once
    assert sorted(b for c in calls for b in c) == [8, 10, 11, 12]
    assert bench.search_reach(table, TARGET) == [10] and len(calls) == 4
    assert table[0] == pytest.approx(counts[0] * TARGET / 48) and len(calls) == 4
    with pytest.raises(IndexError):
        table[16]


# the reserve step

def curve(f_low, f_high):
    return ([0.35, 0.3996, 0.576, 0.75, 0.80], [f_low, 0.9 * TARGET, TARGET, 1.1 * TARGET, f_high])


def test_reserve_reach(bench):
    curves = {5: curve(0.80 * TARGET, 1.20 * TARGET)}
    assert bench.reserve_reach(curves, 5, TARGET) == []
    # too fast at the low end: the slower band (+1); too slow at the high end: -1
    curves = {5: curve(0.94 * TARGET, 1.20 * TARGET)}
    assert bench.reserve_reach(curves, 5, TARGET) == [6]
    curves = {5: curve(0.80 * TARGET, 1.06 * TARGET)}
    assert bench.reserve_reach(curves, 5, TARGET) == [4]
    # within the slack of lacking it
    curves = {5: curve(0.93 * TARGET, 1.20 * TARGET)}
    assert bench.reserve_reach(curves, 5, TARGET) == [6]
    curves = {5: curve(0.91 * TARGET, 1.20 * TARGET)}
    assert bench.reserve_reach(curves, 5, TARGET) == []
    # no band beyond the bank's ends
    curves = {15: curve(0.94 * TARGET, 1.20 * TARGET), 0: curve(0.80 * TARGET, 1.06 * TARGET)}
    assert bench.reserve_reach(curves, 15, TARGET) == []
    assert bench.reserve_reach(curves, 0, TARGET) == []


def test_reserve_reach_needs_a_curve(bench):
    with pytest.raises(bench.BenchError):
        bench.reserve_reach({5: ([0.576], [TARGET])}, 5, TARGET)


def test_vgrid_holds_the_presets_and_window(bench):
    assert bench.vgrid() == [0.35, 0.3996, 0.4878, 0.576, 0.663, 0.75, 0.80]


# the RTL's codes as the benches read them

LOCK_RUN_TEXT = """first_ps = 25000
search_trials = 4
trim_counts = 2
near1_band = 6
near1_lo = 1
near1_count = 149
near1_mid_count = 52
near1_held = 1
pair1_band = 6
pair1_c_lo = 149
pair1_c_hi = 189
pair1_lo_reserve = 1
pair1_hi_reserve = 1
pair1_trim_rule = 2
band = 6
trim = 2
c_lo = 149
c_hi = 189
# within one count: search trial 4, band 7, count 48, expected 48.193 against 49, margin 0.807
"""

EVENT_TEXT = "missing_pulse_pct = 2.6880\nholdover_pct = 0.0919\n"


def fake_run(bench, monkeypatch, text, code=0):
    """subprocess.run standing in for tb/lock_run.py: writes `text` as its stdout."""
    import subprocess

    def run(args, stdout, stderr, **_):
        stdout.write(text)
        stderr.write("logic: failed\n" if code else "")
        return subprocess.CompletedProcess(args, code)
    monkeypatch.setattr(bench.subprocess, "run", run)


def test_rtl_codes_reads_the_run(bench, monkeypatch, tmp_path):
    fake_run(bench, monkeypatch, LOCK_RUN_TEXT + "lock_us = 20.825\nrelock_us = 3.901\n"
             + EVENT_TEXT)
    found, close, lines = bench.rtl_codes(tmp_path / "fit.json", 10, "lock", "t")
    assert (found["band"], found["trim"], found["lock_us"]) == (6, 2, 20.825)
    assert (found["missing_pulse_pct"], found["holdover_pct"]) == (2.688, 0.0919)
    assert len(close) == 1 and "search trial 4" in close[0]
    assert "c_lo = 149" in lines


def test_rtl_codes_without_relock_fails(bench, monkeypatch, tmp_path):
    fake_run(bench, monkeypatch, LOCK_RUN_TEXT + "lock_us = 20.825\n" + EVENT_TEXT)
    with pytest.raises(bench.BenchError):
        bench.rtl_codes(tmp_path / "fit.json", 10, "lock", "t")


@pytest.mark.parametrize("name", ["missing_pulse_pct", "holdover_pct"])
def test_rtl_codes_without_event_figure_fails(bench, monkeypatch, tmp_path, name):
    text = "".join(line + "\n" for line in EVENT_TEXT.splitlines() if not line.startswith(name))
    fake_run(bench, monkeypatch, LOCK_RUN_TEXT + "lock_us = 20.825\nrelock_us = 3.901\n" + text)
    with pytest.raises(bench.BenchError):
        bench.rtl_codes(tmp_path / "fit.json", 10, "lock", "t")


def test_rtl_codes_failed_run_fails(bench, monkeypatch, tmp_path):
    fake_run(bench, monkeypatch, LOCK_RUN_TEXT, code=1)
    with pytest.raises(bench.BenchError):
        bench.rtl_codes(tmp_path / "fit.json", 10, "codes", "t")


def test_rtl_codes_garbled_line_fails(bench, monkeypatch, tmp_path):
    fake_run(bench, monkeypatch, LOCK_RUN_TEXT + "band is six\n")
    with pytest.raises(bench.BenchError):
        bench.rtl_codes(tmp_path / "fit.json", 10, "codes", "t")


def test_rtl_codes_missing_script_fails(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError):
        bench.rtl_codes(tmp_path / "fit.json", 10, "codes", "t")


@pytest.mark.parametrize("line,wrong", [("pair1_trim_rule = 2", "pair1_trim_rule = 3"),
                                        ("trim = 2", "trim = 4"),
                                        ("near1_held = 1", "near1_held = 0"),
                                        ("pair1_hi_reserve = 1", "pair1_hi_reserve = 0")])
def test_rule_against_the_rtl_counts(bench, line, wrong):
    found, _ = bench.read_lock_run(LOCK_RUN_TEXT)
    bench.check_rule(found)
    found, _ = bench.read_lock_run(LOCK_RUN_TEXT.replace(line, wrong))
    with pytest.raises(bench.BenchError):
        bench.check_rule(found)


def test_rule_check_needs_a_pair(bench):
    text = "\n".join(line for line in LOCK_RUN_TEXT.splitlines() if not line.startswith("pair1"))
    found, _ = bench.read_lock_run(text)
    with pytest.raises(bench.BenchError):
        bench.check_rule(found)


# the zero-charge point's secant, run in ngspice's control language

def run_secant(bench, tmp_path, qa, qb, dta=-30e-12, dtb=-20e-12):
    deck = tmp_path / "secant.sp"
    lines = [f"let dta = {dta}", f"let dtb = {dtb}", f"let qa = {qa}", f"let qb = {qb}",
             "let dtc = 0", *bench.secant(("dta", "qa"), ("dtb", "qb")), 'echo "dtc = $&dtc"']
    deck.write_text("* secant\nr1 a 0 1\nv1 a 0 1\n.control\n" + "\n".join(lines)
                    + "\nquit\n.endc\n.end\n")
    import subprocess
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert "Error" not in done.stdout + done.stderr
    (dtc,) = [float(line.split("=")[1]) for line in done.stdout.splitlines()
              if line.startswith("dtc =")]
    return dtc


def test_secant_known_line(bench, tmp_path):
    # q = 1e-5 (dt + 24 ps): zero at -24 ps, from either side
    assert run_secant(bench, tmp_path, -6e-17, 4e-17) == pytest.approx(-24e-12, abs=1e-16)
    assert run_secant(bench, tmp_path, 4e-17, -6e-17, dta=-20e-12, dtb=-30e-12) == \
        pytest.approx(-24e-12, abs=1e-16)


def test_secant_equal_charges_keep_the_last_point(bench, tmp_path):
    assert run_secant(bench, tmp_path, -1.16471e-19, -1.16471e-19) == pytest.approx(-20e-12)


def test_secant_held_within_the_search(bench, tmp_path):
    # a nearly flat pair points far away: held at the search's bound
    dtc = run_secant(bench, tmp_path, 1e-17, 1.0001e-17)
    assert abs(dtc) == pytest.approx(bench.PFD_SEARCH)


# a KLU operating point that fails is run once more with the sparse solver

def fake_once(bench, fails):
    """ngspice_once standing in: writes each deck's log, fails as `fails` says for a deck."""
    calls = []

    def once(name, body):
        calls.append((name, body))
        reason = fails(name, body)
        (bench.lb.RUN / f"{name}.log").write_text(reason or "ffree = 1\n")
        (bench.lb.RUN / f"{name}.err").write_text("")
        if reason:
            raise bench.lb.BenchError(f"ngspice failed in {name}")
        return "ffree = 1\n"
    return calls, once


def test_klu_op_failure_reruns_sparse(bench, monkeypatch):
    op = "Error: Transient op failed, timestep too small\n"
    calls, once = fake_once(bench, lambda name, body: op if " klu" in body else None)
    monkeypatch.setattr(bench.lb, "ngspice_once", once)
    assert bench.lb.ngspice("free1", "x\n.option method=trap reltol=0.001 klu\ntran 1n 2n") == "ffree = 1\n"
    assert [c[0] for c in calls] == ["free1", "free1_sparse"]
    assert " klu" not in calls[1][1] and "reltol=0.001" in calls[1][1]


def test_other_failures_are_not_rerun(bench, monkeypatch):
    mid = "doAnalyses: TRAN:  Timestep too small; time = 3e-08\n"
    calls, once = fake_once(bench, lambda name, body: mid)
    monkeypatch.setattr(bench.lb, "ngspice_once", once)
    with pytest.raises(bench.lb.BenchError):
        bench.lb.ngspice("loop", ".option method=trap klu\ntran 1n 2n")
    assert [c[0] for c in calls] == ["loop"]
    op = "Error: Transient op failed, timestep too small\n"
    calls, once = fake_once(bench, lambda name, body: op)
    monkeypatch.setattr(bench.lb, "ngspice_once", once)
    with pytest.raises(bench.lb.BenchError):
        bench.lb.ngspice("pump", ".option method=trap\ntran 1n 2n")
    assert [c[0] for c in calls] == ["pump"]


# the align run's stop time from the last free run's ckf

def write_ckf(path, edges, t_end=80e-9):
    t = np.arange(0.0, t_end, 10e-12)
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + 5e-9)] = 1.2
    path.write_text("time v(xt.xpfd.ckf)\n" + "".join(f"{a:.6e} {b:.4f}\n" for a, b in zip(t, v)))


def test_align_stop_second_edge_and_a_period(bench, tmp_path):
    path = tmp_path / "free_ckf.txt"
    write_ckf(path, [14.3e-9, 39.3e-9, 64.3e-9])
    # the second edge (39.3 ns) plus one reference period and 1 ns, up to 0.1 ns
    assert bench.align_stop(path) == pytest.approx(65.3e-9, abs=0.11e-9)


def test_align_stop_capped_or_full_without_two_edges(bench, tmp_path):
    path = tmp_path / "free_ckf.txt"
    write_ckf(path, [30e-9, 70e-9])
    assert bench.align_stop(path) == bench.lb.ALIGN_STOP
    write_ckf(path, [30e-9])
    assert bench.align_stop(path) == bench.lb.ALIGN_STOP
