import sys
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parents[1] / "tb"
sys.path.insert(0, str(TB))

import logic  # noqa: E402
from txclk_env import Reference  # noqa: E402

RESULTS = """<?xml version="1.0" encoding="utf-8"?>
<testsuites name="results"><testsuite name="all" package="all">
<testcase name="reset_outputs_known" classname="test_txclk" time="0.1"/>
<testcase name="cold_start/corner=tt/ratio=8" classname="test_txclk" time="2.0">
  <failure message="no lock in 30 us"/></testcase>
<testcase name="c_bringup_walk" classname="test_bringup" time="2.0">
  <error message="crashed"/></testcase>
<testcase name="registers_refuse_bad_writes" classname="test_txclk" time="0.2"/>
</testsuite></testsuites>
"""


def test_results_count_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    tests, failed = logic.results(path)
    assert tests == 4
    assert [name for name, _ in failed] == ["cold_start/corner=tt/ratio=8", "c_bringup_walk"]
    assert failed[0][1] == "no lock in 30 us"


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        logic.results(tmp_path / "results.xml")
    assert stop.value.code != 0


def test_results_garbled_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(SystemExit) as stop:
        logic.results(path)
    assert stop.value.code != 0


def test_reference_edges_known_answer():
    ref = Reference()
    rises, falls = ref.edges(0, 100_000)
    assert rises == [25_000, 50_000, 75_000, 100_000]
    assert falls == [37_500, 62_500, 87_500]
    rises, falls = ref.edges(100_000, 150_000)
    assert rises == [125_000, 150_000] and falls == [112_500, 137_500]


@pytest.mark.parametrize("start, level", [(130_000, 1), (140_000, 0)])
def test_reference_stop_holds_its_level(start, level):
    ref = Reference()
    ref.edges(0, 100_000)
    ref.stop(start, 100_000)
    rises, falls = ref.edges(100_000, 300_000)
    assert all(not start <= t < start + 100_000 for t in rises + falls)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    held = [lv for t, lv in edges if t < start][-1]
    assert held == level
    assert rises[-1] == 300_000


def test_reference_gap_skips_whole_edges():
    ref = Reference()
    ref.edges(0, 100_000)
    ref.stop(123_000, 2 * 25_000)
    rises, _ = ref.edges(100_000, 250_000)
    assert rises == [175_000, 200_000, 225_000, 250_000]


def test_reference_period_change():
    ref = Reference()
    ref.edges(0, 50_000)
    ref.set_period(60_000, 20_000)
    rises, falls = ref.edges(50_000, 120_000)
    # the low phase that starts at 62.5 ns is already half the new period
    assert rises == [72_500, 92_500, 112_500]
    assert falls == [62_500, 82_500, 102_500]


def test_reference_started_late():
    ref = Reference(running=False)
    assert ref.edges(0, 100_000) == ([], [])
    ref.start(110_000)
    rises, falls = ref.edges(100_000, 160_000)
    assert rises == [110_000, 135_000, 160_000] and falls == [122_500, 147_500]


# the holdover figure

from txclk_env import FREF, REF_PS, FastRing, held_error_pct  # noqa: E402


def ring_samples(f_hz, t0=1e-6, span=3e-6, n=241):
    return [(t0 + span * k / (n - 1), 5.0 + f_hz * span * k / (n - 1)) for k in range(n)]


@pytest.mark.parametrize("ratio", [8, 12])
def test_held_error_known_answer(ratio):
    assert held_error_pct(ring_samples(ratio * FREF * 0.9876), ratio) == pytest.approx(-1.24)
    assert held_error_pct(ring_samples(ratio * FREF * 1.02), ratio) == pytest.approx(2.0)
    assert held_error_pct(ring_samples(ratio * FREF), ratio) == pytest.approx(0.0, abs=1e-9)


def test_held_error_takes_the_ring_not_fb():
    # the ring at 8 x 40 MHz read as N = 12 is a third slow, not on frequency
    assert held_error_pct(ring_samples(8 * FREF), 12) == pytest.approx(-100 / 3)


@pytest.mark.parametrize("samples", [[], [(1e-6, 0.0)], [(2e-6, 0.0), (1e-6, 5.0)],
                                     [(1e-6, 5.0), (2e-6, 5.0)]])
def test_held_error_refuses_bad_samples(samples):
    with pytest.raises(ValueError):
        held_error_pct(samples, 8)


# the fast ring stand-in's runs

class Pin:
    value = 0


class Dut:
    refo = fb = dn = sel_pll = Pin()


@pytest.mark.parametrize("fast", [2, 5, 10])
def test_fast_ring_places_each_reference_rise(fast):
    ring = FastRing(Dut(), fast, 2e-10)
    offsets = [-300, -10, 0, 10, 300]
    events, end = ring._schedule(1_000_000, 3_000_000, offsets)
    rises = [t for t, _, n, lv in events if n == "refo" and lv == 1]
    fb_rises = [t for t, _, n, lv in events if n == "fb" and lv == 1]
    fb_falls = [t for t, _, n, lv in events if n == "fb" and lv == 0]
    assert ring.t_fb == round(REF_PS / (1 + fast / 100))
    assert len(ring.targets) == len(offsets)
    for (fall, rise), offset in zip(ring.targets, offsets):
        assert rise - fall == offset
        assert fall in fb_falls and rise in rises
        # fast before the target: the lead fb periods are the fixed period
        k = fb_rises.index(fall - ring.t_fb // 2)
        assert fb_rises[k] - fb_rises[k - ring.lead] == ring.lead * ring.t_fb
    # never a fb period shorter than the fast one, the reference at 40 MHz throughout
    assert min(b - a for a, b in zip(fb_rises, fb_rises[1:])) == ring.t_fb
    assert set(b - a for a, b in zip(rises, rises[1:])) == {REF_PS}
    assert end > fb_rises[-1]
