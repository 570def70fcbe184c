"""Checks of the acquire bench's d_cosim deck without ngspice: the lock-rise reading from
written output files, a lock that never rises, an RTL that did not run, and the RTL's build."""
import importlib
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
CASES = ROOT / "tests" / "cases" / "cosim"


@pytest.fixture(scope="module")
def cosim(signoff_run):
    # the benches read the run folder when imported: drop what this module imported, so that
    # a later module imports them again under its own folder
    before = set(sys.modules)
    yield importlib.import_module("acquire_cosim")
    for name in set(sys.modules) - before:
        del sys.modules[name]


def read(cosim, name):
    return importlib.import_module("loopmeas").read_wrdata(CASES / name)


def test_lock_rise_from_pfd_en(cosim):
    res = cosim.read_lock(read(cosim, "lock_rises.txt"), 8, 3)
    assert res["locked"]
    assert res["lock_rise"] == pytest.approx(4.45e-6, abs=1e-9)
    assert res["t_pfd_en"] == pytest.approx(2.875e-6, abs=1e-9)
    assert res["bias_cycles"] == pytest.approx(100, abs=0.01)
    assert res["states"] == [0, 1, 4, 5]


def test_two_pins_crossing_at_once_is_no_state(cosim):
    # st0 falls as st2 rises (BIAS_WAIT to ACQUIRE): the instant between reads OFF
    cols = read(cosim, "lock_rises.txt")
    t = cols["_scale"]
    word = [cosim.word_runs(t[k:k + 1], [cols["v(st2)"][k:k + 1], cols["v(st1)"][k:k + 1],
                                           cols["v(st0)"][k:k + 1]])[0][0]
            for k in range(len(t))]
    assert 0 in word[np.searchsorted(t, 1e-6):]
    assert cosim.read_lock(cols, 8, 3)["states"].count(0) == 1


def test_lock_never_rises_gives_a_lower_bound_over_the_limit(cosim):
    res = cosim.read_lock(read(cosim, "lock_never.txt"), 8, 3)
    assert not res["locked"]
    assert res["lock_rise"] == pytest.approx(6.5e-6, abs=1e-9)
    assert res["lock_rise"] > cosim.LOCK_BUDGET


def test_a_run_too_short_to_judge_fails(cosim):
    cols = read(cosim, "lock_never.txt")
    keep = cols["_scale"] <= 2.875e-6 + 3e-6
    short = {k: v[keep] for k, v in cols.items()}
    with pytest.raises(cosim.BenchError, match="too short"):
        cosim.read_lock(short, 8, 3)


def test_frozen_outputs_fail(cosim):
    # a missing .vvp leaves every output at its start and ngspice exits 0 (tools, d_cosim)
    with pytest.raises(cosim.BenchError, match="did not run"):
        cosim.read_lock(read(cosim, "frozen.txt"), 8, 3)


def test_other_codes_on_the_pins_fail(cosim):
    with pytest.raises(cosim.BenchError, match="trim 3 on the pins"):
        cosim.read_lock(read(cosim, "lock_rises.txt"), 8, 4)


def test_a_search_in_the_sequence_fails(cosim):
    cols = read(cosim, "lock_rises.txt")
    t = cols["_scale"]
    cols["v(st1)"] = np.where((t > 1.0e-6) & (t < 1.2e-6), 1.2, 0.0)
    with pytest.raises(cosim.BenchError, match="state sequence"):
        cosim.read_lock(cols, 8, 3)


def test_the_rtl_builds(cosim, signoff_run):
    vvp = cosim.compile_rtl(signoff_run)
    assert vvp.is_file() and vvp.stat().st_size > 0


def test_a_failed_build_leaves_no_vvp(cosim, signoff_run, monkeypatch):
    monkeypatch.setattr(cosim, "WRAPPER", signoff_run / "missing.sv")
    with pytest.raises(cosim.BenchError, match="iverilog failed"):
        cosim.compile_rtl(signoff_run)
    assert not (signoff_run / f"{cosim.TOP}.vvp").exists()


def test_apb_source_writes_the_manual_codes(cosim, signoff_run):
    path = signoff_run / "apb.txt"
    cosim.apb_source(path, cosim.apb_writes(8, 3, 8), 1e-6)
    rows = [line.split() for line in path.read_text().splitlines()]
    assert all(len(r) == 1 + len(cosim.APB) for r in rows)
    # the access cycles: psel, penable and pwrite high, address and data on the bus
    access = {(int("".join(b[0] for b in r[7:12]), 2), int("".join(b[0] for b in r[12:]), 2))
              for r in rows if r[4:7] == ["1s", "1s", "1s"]}
    assert access == {(0x08, 8 << 8), (0x0C, 3 << 8), (0x00, 0x61)}
