"""Known answers for the jitter bench's loop-side sources."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# loaded from its file: benches/ first on the path would hide the package model/ behind
# benches/model.py for the tests collected after this one
_spec = importlib.util.spec_from_file_location("jitter_sources",
                                               ROOT / "benches" / "jitter_sources.py")
js = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(js)

FREF = 40e6
GRID = np.logspace(3, 11, 41)           # the stages' sweep, dec 5 from 1 kHz to 100 GHz
OFFSETS = np.logspace(4, math.log10(20e6), 200)


def lorentz(w, fp):
    """A white density w behind one pole fp: its integral is w fp pi / 2."""
    return w / (1 + (GRID / fp) ** 2)


# slew conversion and folding

def test_white_node_noise_and_slew_give_known_rms():
    # 1e-16 V^2/Hz to 1 GHz: 1.571e-7 V^2, over 1e10 V/s: 39.6 fs an edge
    sigma2, flicker = js.edge_terms(GRID, lorentz(1e-16, 1e9), 1e10)
    assert math.sqrt(sigma2) == pytest.approx(math.sqrt(1e-16 * 1e9 * math.pi / 2) / 1e10,
                                              rel=0.02)
    assert flicker < 1e-3 * sigma2


def test_slew_twice_as_fast_halves_the_time_error():
    a, _ = js.edge_terms(GRID, lorentz(1e-16, 1e9), 1e10)
    b, _ = js.edge_terms(GRID, lorentz(1e-16, 1e9), 2e10)
    assert math.sqrt(b) == pytest.approx(0.5 * math.sqrt(a), rel=1e-9)


def test_white_part_folds_into_half_the_reference():
    # each edge's variance sigma^2 spreads over 0 .. fref / 2: 10 kHz .. 20 MHz holds nearly all
    sigma2 = (0.3e-12) ** 2
    psd = js.edge_psd(OFFSETS, sigma2, 0.0, FREF)
    assert psd[0] == pytest.approx(sigma2 / 20e6, rel=1e-12)
    assert js.rms(OFFSETS, psd) == pytest.approx(0.3e-12 * math.sqrt(1 - 1e4 / 20e6), rel=1e-3)


def test_output_edges_fold_into_half_the_output_rate():
    # at N = 12 the output's edges come at 480 MHz: 20 MHz holds 1/12 of their variance
    sigma2 = (0.3e-12) ** 2
    psd = js.edge_psd(OFFSETS, sigma2, 0.0, 12 * FREF)
    assert js.rms(OFFSETS, psd) == pytest.approx(0.3e-12 * math.sqrt((20e6 - 1e4) / 240e6),
                                                 rel=1e-3)


def test_flicker_part_is_kept_not_folded():
    a, slew = 1e-12, 1e10            # V^2 (A / f), V/s
    s_v = lorentz(1e-16, 1e9) + a / GRID / (1 + (GRID / 1e9) ** 2)
    sigma2, flicker = js.edge_terms(GRID, s_v, slew)
    assert flicker == pytest.approx(a / slew ** 2, rel=0.02)
    # the white part is the same as without the flicker term
    assert sigma2 == pytest.approx(js.edge_terms(GRID, lorentz(1e-16, 1e9), slew)[0], rel=0.02)
    psd = js.edge_psd(OFFSETS, 0.0, flicker, FREF)
    assert psd[0] == pytest.approx(a / slew ** 2 / 1e4, rel=0.02)


def test_offsets_beyond_half_the_edge_rate_fail():
    with pytest.raises(js.SourceError):
        js.edge_psd(np.array([1e4, 30e6]), 1e-26, 0.0, FREF)


def test_node_noise_that_has_not_rolled_off_fails():
    with pytest.raises(js.SourceError, match="rolled off"):
        js.edge_terms(GRID, np.full(GRID.size, 1e-16), 1e10)


@pytest.mark.parametrize("slew", [0.0, -1e10, float("nan")])
def test_slew_not_positive_fails(slew):
    with pytest.raises(js.SourceError):
        js.edge_terms(GRID, lorentz(1e-16, 1e9), slew)


def test_node_noise_with_a_nan_fails():
    s = lorentz(1e-16, 1e9)
    s[5] = float("nan")
    with pytest.raises(js.SourceError):
        js.edge_terms(GRID, s, 1e10)


# integration

def test_rms_of_a_flat_density():
    psd = np.full(OFFSETS.size, 1e-30)
    assert js.rms(OFFSETS, psd) == pytest.approx(math.sqrt(1e-30 * (20e6 - 1e4)), rel=1e-6)


def test_rms_of_a_one_over_f_density():
    # 1e-20 / f: 1e-20 ln(2000)
    assert js.rms(OFFSETS, 1e-20 / OFFSETS) == pytest.approx(math.sqrt(1e-20 * math.log(2000)),
                                                            rel=1e-3)


def test_rms_outside_the_grid_fails():
    with pytest.raises(js.SourceError):
        js.rms(OFFSETS, np.ones(OFFSETS.size), lo=1e3)


# pump and filter

PUMP_GRID = np.logspace(3, 10, 36)


def test_pump_white_noise_is_weighted_by_the_duty():
    d, w = 0.01, 1e-23
    s_on = np.full(PUMP_GRID.size, w)
    s_off = np.full(PUMP_GRID.size, 1e-40)
    psd = js.pump_psd(OFFSETS, PUMP_GRID, s_on, s_off, d, FREF)
    assert psd == pytest.approx(np.full(OFFSETS.size, d * w), rel=1e-9)


def test_pump_slow_noise_is_weighted_by_the_duty_squared():
    d, w, e = 0.01, 1e-23, 1e-17
    s_on = w + e / PUMP_GRID
    s_off = np.full(PUMP_GRID.size, 1e-40)
    psd = js.pump_psd(OFFSETS, PUMP_GRID, s_on, s_off, d, FREF)
    expect = d ** 2 * e / OFFSETS + d * w
    assert psd == pytest.approx(expect, rel=0.02)


def test_pump_off_state_counts_for_the_rest_of_the_period():
    d, off = 0.01, 1e-25
    s_on = np.full(PUMP_GRID.size, 1e-40)
    psd = js.pump_psd(OFFSETS, PUMP_GRID, s_on, np.full(PUMP_GRID.size, off), d, FREF)
    assert psd == pytest.approx(np.full(OFFSETS.size, (1 - d) * off + d * 1e-40), rel=1e-6)


@pytest.mark.parametrize("duty", [0.0, 0.6, -0.01])
def test_pump_duty_out_of_range_fails(duty):
    s = np.full(PUMP_GRID.size, 1e-24)
    with pytest.raises(js.SourceError):
        js.pump_psd(OFFSETS, PUMP_GRID, s, s, duty, FREF)


def test_filter_resistor_is_4ktr():
    # 20 kohm at 27 C: 3.314e-16 V^2/Hz
    psd = js.resistor_psd(OFFSETS, 20e3, 27.0)
    assert psd == pytest.approx(np.full(OFFSETS.size, 4 * 1.380649e-23 * 300.15 * 20e3),
                                rel=1e-12)
    assert psd[0] == pytest.approx(3.314e-16, rel=1e-3)


# ngspice's tables

def write(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    return path


GOOD = (" frequency  onoise_a  onoise_b\n"
        " 1.0e3  1.0e-16  2.0e-16\n 1.0e4  1.0e-16  2.0e-16\n 1.0e5  1.0e-16  2.0e-16\n")


def test_table_is_read(tmp_path):
    t = js.read_table(write(tmp_path, GOOD), ["onoise_a", "onoise_b"])
    assert t["frequency"][1] == 1e4 and t["onoise_b"][2] == 2e-16


def test_table_missing_a_column_fails(tmp_path):
    with pytest.raises(js.SourceError, match="no column onoise_c"):
        js.read_table(write(tmp_path, GOOD), ["onoise_c"])


def test_table_with_a_garbled_number_fails(tmp_path):
    with pytest.raises(js.SourceError, match="malformed"):
        js.read_table(write(tmp_path, GOOD.replace("2.0e-16\n 1.0e5", "2.0e-1x\n 1.0e5")),
                      ["onoise_a"])


def test_table_with_a_short_row_fails(tmp_path):
    with pytest.raises(js.SourceError):
        js.read_table(write(tmp_path, GOOD.replace("  2.0e-16\n 1.0e4", "\n 1.0e4")),
                      ["onoise_a"])


def test_table_missing_fails(tmp_path):
    with pytest.raises(js.SourceError, match="cannot read"):
        js.read_table(tmp_path / "none.txt", ["onoise_a"])


# the stages and their decks

def test_every_stage_sweeps_one_node_and_names_typed_devices():
    for group, stages in js.edge_groups(1.2).items():
        for st in stages:
            assert list(st.held.values()).count("sw") == 1, st.name
            assert st.edge in ("rise", "fall")
            assert all(kind in ("n", "p") for _, kind in st.devices)


def test_device_vector_names_psp_through_osdi():
    assert js.device_vector("xpfd.xMr1n", "n") == "onoise_n.xpfd.xmr1n.nsg13_lv_nmos"
    assert js.device_vector("xodrv.xmpa4", "p") == "onoise_n.xodrv.xmpa4.nsg13_lv_pmos"


def test_stage_deck_holds_the_input_and_reads_its_own_devices():
    st = js.ref_stages()[0][1]
    deck, vecs = js.stage_deck(st, js.PARTS["ref"], 1.2, 12, 0.53, "ref1")
    assert "vh0 xpfd.r1 0 dc 0 ac 0" in deck
    assert "noise v(xpfd.r2) vh0" in deck
    assert vecs == ["onoise_n.xpfd.xmr2n.nsg13_lv_nmos", "onoise_n.xpfd.xmr2p.nsg13_lv_pmos"]


def test_bad_offsets_fail_before_any_run():
    with pytest.raises(js.SourceError):
        js.loop_sources(None, {}, np.array([1e4, 1e3]))


# a run's echoed values

class FakeRun:
    """loop.py's ngspice and values, the deck's log replaced by `text`."""

    def __init__(self, lb, text):
        self.VDD, self.RUN, self.values, self.text = 1.2, lb.RUN, lb.values, text

    def ngspice(self, name, deck):
        return self.text


@pytest.fixture(scope="module")
def lb(signoff_run):
    return js._bench()


def test_stage_bias_off_half_the_supply_fails(lb):
    st = js.ref_stages()[0][0]
    with pytest.raises(js.SourceError, match="bias point"):
        js.measure_stage(FakeRun(lb, "vnode = 0.9\n"), st, 12, 0.53, "ref0")


def test_stage_without_its_bias_value_fails(lb):
    st = js.ref_stages()[0][0]
    with pytest.raises(lb.BenchError, match="missing"):
        js.measure_stage(FakeRun(lb, "vnode = \n"), st, 12, 0.53, "ref0")


def test_stage_without_its_noise_table_fails(lb):
    st = js.ref_stages()[0][0]
    with pytest.raises(js.SourceError, match="cannot read"):
        js.measure_stage(FakeRun(lb, "vnode = 0.6\n"), st, 12, 0.53, "ref0")


def test_slews_read_and_a_reversed_edge_fails(lb):
    stages = js.ref_stages()[0]
    text = "".join(f"sl_ref_{k} = {1e10 * (k + 1):g}\n" for k in range(len(stages)))
    slews = js.measure_slews(FakeRun(lb, text), "ref", stages, 12, 0.53, FREF)
    assert slews == [1e10 * (k + 1) for k in range(len(stages))]
    with pytest.raises(js.SourceError, match="60%"):
        js.measure_slews(FakeRun(lb, text.replace("sl_ref_2 = 3e+10", "sl_ref_2 = -3e+10")),
                         "ref", stages, 12, 0.53, FREF)
    with pytest.raises(lb.BenchError, match="missing"):
        js.measure_slews(FakeRun(lb, text.replace("sl_ref_3", "sl_ref_x")), "ref", stages,
                         12, 0.53, FREF)


def test_source_of_an_unknown_kind_fails():
    assert js.Source("pump", "pump", 8, np.ones(3)).kind == "pump"
    with pytest.raises(js.SourceError):
        js.Source("pump", "vco", 8, np.ones(3))
