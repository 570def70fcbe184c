"""Known answers for the model's bias start delay (a bias that starts late)."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import Fit, Loop  # noqa: E402
from model.loop import LoopError  # noqa: E402

START = {"band": 4, "bias_en": True, "vco_en": True, "fs": True, "preset": "mid"}


def tt_fit(**fields):
    data = json.loads((ROOT / "tests" / "cases" / "fits" / "tt.json").read_text())
    data.update(fields)
    return Fit(data)


def fb_rises(loop, t_end):
    return np.array([t for t, name, lv in loop.advance(t_end, [], {}) if name == "fb" and lv])


def test_delay_shifts_the_start_exactly():
    plain = Loop(tt_fit(), ratio=12)
    late = Loop(tt_fit(bias_delay_s=1e-6), ratio=12)
    plain.advance(5e-9, [], START)
    late.advance(5e-9, [], START)
    a, b = fb_rises(plain, 3e-6), fb_rises(late, 4e-6)
    assert a.size > 10 and b.size == a.size
    assert b - a == pytest.approx(np.full(a.size, 1e-6), abs=1e-12)


def test_no_current_during_the_delay_then_the_lag():
    fit = tt_fit(bias_delay_s=1e-6)
    loop = Loop(fit, ratio=12)
    loop.advance(5e-9, [], START)
    assert fb_rises(loop, 1e-6).size == 0
    assert loop.state()["m"] == 0 and loop.freq() == 0
    loop.advance(1e-6 + fit.bias_tau_fs, [], {})
    assert loop.state()["m"] == pytest.approx(1 - math.exp(-1), abs=1e-3)
    # fs low: the lag of the bias alone
    loop.advance(1e-6 + fit.bias_tau_fs + fit.bias_tau, [], {"fs": False})
    assert loop.state()["m"] == pytest.approx(1 - math.exp(-2), abs=1e-3)


def test_delay_restarts_with_bias_en():
    # codes take effect at the start of the interval advanced
    fit = tt_fit(bias_delay_s=0.5e-6)
    loop = Loop(fit, ratio=12)
    loop.advance(5e-9, [], START)
    loop.advance(2e-6, [], {})
    assert loop.state()["m"] > 0.99
    loop.advance(2.1e-6, [], {"bias_en": False})
    assert loop.state()["m"] == 0
    loop.advance(2.59e-6, [], {"bias_en": True})
    assert loop.state()["m"] == 0
    loop.advance(2.6e-6 + fit.bias_tau_fs, [], {})
    assert loop.state()["m"] == pytest.approx(1 - math.exp(-1), abs=1e-3)


def test_no_delay_is_the_plain_lag():
    fit = tt_fit()
    loop = Loop(fit, ratio=12)
    loop.advance(5e-9, [], START)
    loop.advance(fit.bias_tau_fs, [], {})
    assert loop.state()["m"] == pytest.approx(1 - math.exp(-1), abs=1e-3)


@pytest.mark.parametrize("delay", [-1e-9, float("nan"), "soon"])
def test_bad_delay_fails(delay):
    with pytest.raises((LoopError, ValueError)):
        Loop(tt_fit(bias_delay_s=delay), ratio=12)
