"""The ring bench's coverage figure, the vco bench's reserve margin and the oscillator benches' names
for nets inside vco_core."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402
import vco_sweep  # noqa: E402


def test_cover_low_end_sets_it():
    # 1 - 285/300 = 5%, 561/510 - 1 = 10%: the low end is the lesser
    assert ring.cover_pct(285.0, 561.0) == pytest.approx(5.0)


def test_cover_high_end_sets_it():
    assert ring.cover_pct(240.0, 535.5) == pytest.approx(5.0)


def test_cover_missed_range_is_negative():
    assert ring.cover_pct(306.0, 600.0) == pytest.approx(-2.0)
    assert ring.cover_pct(250.0, 499.8) == pytest.approx(-2.0)


@pytest.mark.parametrize("fmin, fmax", [(0.0, 500.0), (300.0, float("nan")), (-1.0, 600.0)])
def test_cover_refuses_bad_input(fmin, fmax):
    with pytest.raises(ValueError):
        ring.cover_pct(fmin, fmax)


SCHEMATIC = """.subckt vco_core vdd vss vn2 vp1 en b0 b1 b2 b3 op on
X1 vdd vss on op p1 n1 vn2 vp1 ena enb vco_core_dly
.ends vco_core
.subckt vco_core_dly vdd vss inp inn outp outn vn2 vp1 en enb
.ends vco_core_dly
"""
EXTRACTED = """.subckt vco_core vdd vss vn2 vp1 en b0 b1 b2 b3 op on
X0 x2_s2d vn2 x2_s2f vss sg13_lv_nmos w=16u l=0.5u
.ends
"""


def test_ring_flat_tells_the_netlists_apart():
    assert vco_sweep.ring_flat(SCHEMATIC) is False
    assert vco_sweep.ring_flat(EXTRACTED) is True


def test_ring_flat_needs_vco_core():
    with pytest.raises(RuntimeError):
        vco_sweep.ring_flat(".subckt vtoi a b\n.ends\n")


def test_ring_net_names():
    assert vco_sweep.ring_net("x2.s2d", False) == "x2.s2d"
    assert vco_sweep.ring_net("x2.s2d", True) == "x2_s2d"
    assert vco_sweep.ring_net("xb1p.c1", True) == "xb1p_c1"


def test_sink_lines_flat_names():
    text = "\n".join(vco_sweep.sink_lines(1.2, flat=True))
    assert "v(xr.x2_s2d) - v(xr.x2_s2f)" in text
    assert "xr.x2.s2d" not in text


def test_reserve_margin_known_answer():
    # band 1 holds 400 MHz 6% from its low end and 10% from its high end: margin 1%
    flo = [430.0, 376.0, 340.0]
    fhi = [520.0, 440.0, 390.0]
    assert vco_sweep.reserve_margin(flo, fhi, 400.0) == pytest.approx(1.0)


def test_reserve_margin_takes_the_best_band_in_either_order():
    # band a: 3% from its low end; band b: 4% from its high end; b is the better
    a = (466.0, 560.0)
    b = (420.0, 499.2)
    for bands in ((a, b), (b, a)):
        flo, fhi = [x[0] for x in bands], [x[1] for x in bands]
        assert vco_sweep.reserve_margin(flo, fhi, 480.0) == pytest.approx(-1.0)


def test_reserve_margin_target_outside_every_band():
    # 600 MHz lies 50 MHz over the fastest band's high end: -8.33% from it, -13.33% past the reserve
    assert vco_sweep.reserve_margin([450.0, 400.0], [550.0, 500.0], 600.0) == pytest.approx(
        -50.0 / 6.0 - 5.0)


@pytest.mark.parametrize("flo, fhi, target", [
    ([], [], 400.0),
    ([400.0], [390.0], 400.0),
    ([400.0, 300.0], [450.0], 400.0),
    ([float("nan")], [450.0], 400.0),
    ([380.0], [float("inf")], 400.0),
    ([380.0], [450.0], 0.0),
])
def test_reserve_margin_refuses_bad_input(flo, fhi, target):
    with pytest.raises(ValueError):
        vco_sweep.reserve_margin(flo, fhi, target)
