"""Checks of the output benches' edge, duty, half-period and runt finders (benches/outbench.py)."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from outbench import crossings, duty_cycle, freq_text, half_periods, runts  # noqa: E402

VDD = 1.2


def clock(t, period=2e-9):
    """A square wave with 100 ps ramps, high in the first half of each period."""
    ph = (t % period) / period
    v = np.clip((0.5 - np.abs(ph - 0.25) * 2 + 0.5) * 10 - 4.5, 0, 1) * VDD
    return v


def test_crossings_sense_and_time():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where(t < 1e-9, 0.0, VDD)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 4e-9], [0, 0, VDD, VDD, 0, 0])
    tc, rising = crossings(t, v, VDD / 2)
    assert tc == pytest.approx([1.05e-9, 3.05e-9], abs=1e-15)
    assert list(rising) == [True, False]


def test_clean_clock_has_no_runt():
    t = np.linspace(0, 20e-9, 20001)
    assert runts(t, clock(t), VDD).size == 0


@pytest.mark.parametrize("level, at", [(0.4, 3.3e-9), (0.8, 6.4e-9)])
def test_runt_found(level, at):
    """A bump to 0.4 V in a low phase (it crosses vdd/4, not vdd/2) and a dip to 0.8 V in a
    high phase (3 vdd/4, not vdd/2): each is one runt, at its time."""
    t = np.linspace(0, 20e-9, 20001)
    v = clock(t)
    bump = (t > at) & (t < at + 0.2e-9)
    v[bump] = level
    got = runts(t, v, VDD)
    assert got.size == 1
    assert got[0] == pytest.approx(at, abs=2e-12)


def test_two_runts_in_one_phase():
    t = np.linspace(0, 20e-9, 20001)
    v = clock(t)
    for at in (3.2e-9, 3.6e-9):
        v[(t > at) & (t < at + 0.1e-9)] = 0.45
    assert runts(t, v, VDD).size == 2


def test_full_pulse_is_no_runt():
    """A narrow pulse that does reach vdd/2 is a short phase, not a runt."""
    t = np.linspace(0, 20e-9, 20001)
    v = clock(t)
    v[(t > 3.3e-9) & (t < 3.4e-9)] = 0.7
    assert runts(t, v, VDD).size == 0


def ngspice_fres(tmp_path, edges, t_end=21e-9, t_to="2.10000e-08", swing=VDD):
    """fres from freq_text on a node op that rises and falls at the given (rise, fall) times
    (100 ps ramps centred on each time), measured after 10 ns."""
    pts = [(0.0, 0.0)]
    for tr, tf in edges:
        pts += [(tr - 50e-12, 0.0), (tr + 50e-12, swing), (tf - 50e-12, swing),
                (tf + 50e-12, 0.0)]
    pts.append((t_end + 1e-9, 0.0))
    deck = tmp_path / "freq.sp"
    deck.write_text("freq_text check\nvop op 0 pwl(%s)\nrop op 0 1k\n.control\n"
                    "let vdd0 = %r\nlet fres = 0\ntran 10p %g\n%secho \"FRES $&fres\"\n"
                    ".endc\n.end\n"
                    % (" ".join("%.6g %.6g" % p for p in pts), VDD, t_end,
                       freq_text("v(op)", "10e-9", t_to)))
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=tmp_path)
    m = re.search(r"^FRES (\S+)", r.stdout, flags=re.M)
    assert m and "rror" not in r.stdout + r.stderr, r.stdout + r.stderr
    return float(m.group(1))


def test_freq_from_rises_after_10ns(tmp_path):
    """500 MHz after 10 ns; the slower edges before it are left out."""
    edges = [(1e-9, 2e-9), (4e-9, 5e-9), (7e-9, 8e-9)]
    edges += [(t, t + 1e-9) for t in (11e-9, 13e-9, 15e-9, 17e-9, 19e-9)]
    assert ngspice_fres(tmp_path, edges) == pytest.approx(500e6, rel=1e-4)


def test_freq_takes_rising_edges(tmp_path):
    """Rises every 2.5 ns, falls at uneven places: 400 MHz, from the rises alone."""
    rises = [10.5e-9, 13e-9, 15.5e-9, 18e-9, 20.5e-9]
    widths = [0.4e-9, 1.9e-9, 0.8e-9, 1.6e-9, 0.3e-9]
    edges = [(t, t + w) for t, w in zip(rises, widths)]
    assert ngspice_fres(tmp_path, edges) == pytest.approx(400e6, rel=1e-4)


def test_freq_stops_at_t_to(tmp_path):
    """500 MHz up to 21 ns, 1 GHz after it in a 30 ns run: 500 MHz."""
    edges = [(t, t + 1e-9) for t in (11e-9, 13e-9, 15e-9, 17e-9, 19e-9)]
    edges += [(t, t + 0.5e-9) for t in (21.5e-9, 22.5e-9, 23.5e-9, 24.5e-9, 25.5e-9)]
    assert ngspice_fres(tmp_path, edges, t_end=30e-9) == pytest.approx(500e6, rel=1e-4)


def test_two_rises_give_no_freq(tmp_path):
    edges = [(12e-9, 14e-9), (18e-9, 20e-9)]
    assert ngspice_fres(tmp_path, edges) == 0


@pytest.mark.parametrize("swing, found", [(0.3, False), (0.45, True)])
def test_small_swing_gives_no_freq(tmp_path, swing, found):
    """Under 0.3 vdd (0.36 V) of swing no frequency is taken."""
    edges = [(t, t + 1e-9) for t in (11e-9, 13e-9, 15e-9, 17e-9, 19e-9)]
    f = ngspice_fres(tmp_path, edges, swing=swing)
    assert f == (pytest.approx(500e6, rel=1e-4) if found else 0)


def pulses(period, high, t_end=40e-9, t_first=1e-9, ramp=100e-12, lo=0.0, hi=VDD):
    """Samples of a clock whose rises cross mid-swing at t_first + k period and whose falls
    cross it high later, with linear ramps."""
    pts = [(0.0, lo)]
    t = t_first
    while t + period < t_end:
        pts += [(t - ramp / 2, lo), (t + ramp / 2, hi), (t + high - ramp / 2, hi),
                (t + high + ramp / 2, lo)]
        t += period
    pts.append((t_end, lo))
    tp, vp = np.array(pts).T
    tt = np.linspace(0, t_end, 40001)
    return tt, np.interp(tt, tp, vp)


@pytest.mark.parametrize("high, want", [(0.6e-9, 30.0), (1.4e-9, 70.0)])
def test_duty_cycle_high_fraction(high, want):
    """30% and 70% of a 2 ns period: the high time, not the low one, and the period itself."""
    t, v = pulses(2e-9, high)
    d, per, h = duty_cycle(t, v, VDD / 2, 12)
    assert d == pytest.approx(want, abs=0.01)
    assert per == pytest.approx(2e-9, rel=1e-4)
    assert h == pytest.approx(high, rel=1e-3)


def test_duty_cycle_of_a_difference_at_zero():
    """The crossing of two legs 180 degrees apart, at 0 V: the leg p's own duty."""
    t, p = pulses(2e-9, 0.9e-9)
    _, n = pulses(2e-9, 1.1e-9, t_first=1.9e-9)
    w = t > 4e-9   # after the first edge, where p alone rises from 0
    d, _, _ = duty_cycle(t[w], (p - n)[w], 0.0, 12)
    assert d == pytest.approx(45.0, abs=0.05)


def test_duty_cycle_too_few_edges():
    t, v = pulses(2e-9, 1e-9, t_end=27e-9)   # 12 rising edges, 13 needed
    with pytest.raises(ValueError, match="rising edges"):
        duty_cycle(t, v, VDD / 2, 12)


def test_half_periods():
    """op-like: 0.85 ns high, 1.23 ns low, between 0.1 and 1.1 V (mid-swing 0.6 V)."""
    t, v = pulses(2.08e-9, 0.85e-9, lo=0.1, hi=1.1)
    th, hi, lo = half_periods(t, v)
    assert th == pytest.approx(0.6, abs=1e-6)
    assert hi == pytest.approx(0.85e-9, rel=1e-3)
    assert lo == pytest.approx(1.23e-9, rel=1e-3)


def test_half_periods_too_few():
    t, v = pulses(2e-9, 1e-9, t_end=8.5e-9)   # four rises, three whole periods
    with pytest.raises(ValueError, match="too few"):
        half_periods(t, v)
