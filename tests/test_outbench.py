"""Checks of the output benches' edge and runt finders (benches/outbench.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from outbench import crossings, runts  # noqa: E402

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
