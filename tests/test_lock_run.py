"""The RTL's codes script (tb/lock_run.py) and the Python trim rule against the RTL's decisions."""
import importlib.util
import json
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import lock_run as lr  # noqa: E402
import logic  # noqa: E402
from model import trim_rule  # noqa: E402

FITS = ROOT / "tests" / "cases" / "fits"
A, G = trim_rule.A, trim_rule.G


# margins on known counts

def test_search_margin_known_and_signed():
    assert lr.search_margin(50.5, True) == pytest.approx(1.5)
    assert lr.search_margin(48.929, True) == pytest.approx(-0.071)
    assert lr.search_margin(46.5, False) == pytest.approx(2.5)
    # a decision the expected count contradicts reads negative
    assert lr.search_margin(50.5, False) == pytest.approx(-1.5)


def test_near_margin_known_and_signed():
    m = 50
    edge = (20 * m + 3 * 1064) / 27            # 27 c = 20 m + 3192 at lo
    assert lr.near_margin(edge - 2, m, True, True) == pytest.approx(2 * 27 / 47)
    assert lr.near_margin(edge + 2, m, True, False) == pytest.approx(2 * 27 / 47)
    assert lr.near_margin(edge + 2, m, True, True) == pytest.approx(-2 * 27 / 47)
    edge = (20 * m + 3 * 1176) / 27            # 27 c = 20 m + 3528 at hi
    assert lr.near_margin(edge + 1, m, False, True) == pytest.approx(27 / 47)
    assert lr.near_margin(edge - 1, m, False, True) == pytest.approx(-27 / 47)


def test_reserve_margins_known_and_signed():
    # 8 c_lo - c_hi = 1055: one count inside 1064 when each count may move by one
    lo, hi = lr.reserve_margins(155.625, 190.0, True, True)
    assert lo == pytest.approx(1.0)
    assert hi == pytest.approx((8 * 190 - 155.625 - 1176) / 9)
    # the hi end: 8 c_hi - c_lo = 1176 - 18, two counts short
    lo, hi = lr.reserve_margins(150.0, (1176 - 18 + 150) / 8, True, False)
    assert hi == pytest.approx(2.0)
    lo_swapped, _ = lr.reserve_margins(155.625, 190.0, False, True)
    assert lo_swapped == pytest.approx(-1.0)


def test_trim_margin_known():
    # known answers at A = 1/2, G = 181, whatever the rule's present constants
    A, G = Fraction(1, 2), 181
    # s = 40 with c_lo at 160: s_eff = 40 (1 + A / 2) = 50, code 0 down to 2G / 9
    assert lr.s_eff(160, 200, A) == pytest.approx(50.0)
    assert lr.trim_margin(160, 200, 0, A, G) == pytest.approx((50 - 2 * G / 9) / 2)
    # s_eff = 26 lies in code 3's range [2G / 15, 2G / 13), nearer its top
    x_hi = (26 + 0.75 * 160 + 80) / 1.25
    assert lr.s_eff(160, x_hi, A) == pytest.approx(26.0)
    assert lr.trim_margin(160, x_hi, 3, A, G) == pytest.approx((2 * G / 13 - 26) / 2)
    assert lr.trim_margin(160, x_hi, 4, A, G) == pytest.approx((2 * G / 15 - 26) / 2)
    assert lr.trim_margin(160, x_hi, 2, A, G) < 0


def test_trim_margin_holds_the_rule_on_whole_counts():
    """On whole counts the rule's code has a margin of zero or more, its neighbours zero or
    less: a swapped boundary or sign shows here."""
    for c_lo in range(100, 220, 7):
        for c_hi in range(c_lo - 3, c_lo + 80, 2):
            if c_hi <= c_lo:
                continue
            code = trim_rule.trim_code(c_lo, c_hi, A, G)
            assert lr.trim_margin(c_lo, c_hi, code, A, G) >= -1e-9
            for other in (code - 1, code + 1):
                if 0 <= other < trim_rule.CODES and lr.s_eff(c_lo, c_hi, A) > 0:
                    assert lr.trim_margin(c_lo, c_hi, other, A, G) <= 1e-9


def test_bad_trim_code_fails():
    with pytest.raises(lr.MarginError):
        lr.trim_margin(150, 190, trim_rule.CODES, A, G)


# the record read back

class FakeFit:
    """f at each preset chosen to give known expected counts at N = 10."""
    fref = 40e6
    presets = {"lo": 0.4, "mid": 0.576, "hi": 0.75}

    def __init__(self, mid, lo, hi):
        self.mid, self.lo, self.hi = mid, lo, hi

    def f(self, band, v):
        target = 10 * self.fref
        if v == self.presets["mid"]:
            return self.mid[band] * target / 48
        table = self.lo if v == self.presets["lo"] else self.hi
        return table[band] * target / 160


def record():
    trials = [{"band": 8, "count": 44, "bad": 0, "band0": 0, "t_us": 4.0},
              {"band": 4, "count": 60, "bad": 0, "band0": 0, "t_us": 5.0},
              {"band": 6, "count": 52, "bad": 0, "band0": 0, "t_us": 6.0},
              {"band": 7, "count": 48, "bad": 0, "band0": 0, "t_us": 7.0}]
    return {"first_ps": 25000, "t_enable_us": 0.3, "trials": trials,
            "trim_counts": [{"band": 6, "preset": "lo", "step": "near", "count": 149, "bad": 0,
                             "t_us": 10.0},
                            {"band": 6, "preset": "hi", "step": "far", "count": 189, "bad": 0,
                             "t_us": 14.0}],
            "near": [{"band": 6, "near_lo": 1, "count": 149, "mid_count": 52, "held": 1}],
            "judged": [{"band": 6, "count_lo": 149, "count_hi": 189, "lo_reserve": 1,
                        "hi_reserve": 1, "slope_ok": 1, "trim_rule": 0, "mid_count": 52}],
            "steps": [], "codes": {"band": 6, "trim": 0, "t_us": 17.585}}


def fake_fit():
    mid = {8: 43.6, 4: 59.4, 6: 51.5, 7: 48.2}
    return FakeFit(mid, {6: 149.7}, {6: 188.3})


def test_report_lines_and_close_decisions():
    lines, close = lr.report(record(), fake_fit(), 10, A, G)
    found = dict(line.split(" = ") for line in lines)
    assert found["trial4_margin"] == "0.800"          # 49 - 48.2: not kept
    assert found["trial2_margin"] == "10.400"
    assert found["trial1_kept"] == "0" and found["trial2_kept"] == "1"
    assert found["band"] == "6" and found["trim"] == "0"
    assert found["c_lo"] == "149" and found["c_hi"] == "189"
    assert found["codes_us"] == "17.285"
    assert found["count1_lo"] == "149" and found["count2_hi"] == "189"
    assert float(found["pair1_lo_reserve_margin"]) == pytest.approx((1064 - 8 * 149.7 + 188.3) / 9,
                                                                     abs=1e-3)
    assert len(close) == 1 and "search trial 4" in close[0]


@pytest.mark.parametrize("broken", ["codes", "judged", "trials", "search"])
def test_report_refuses_a_broken_record(broken):
    rec = record()
    if broken == "codes":
        rec["codes"] = None
    elif broken == "judged":
        rec["judged"] = []
    elif broken == "trials":
        rec["trials"] = []
    else:
        rec["trials"][2]["count"] = 40                # the trials now end in band 4
    with pytest.raises(lr.MarginError):
        lr.report(rec, fake_fit(), 10, A, G)


# the Python rule against the RTL on the RTL's own counts

def pairs():
    grid = [(c_lo, c_lo + s) for c_lo in range(100, 220, 3) for s in range(-3, 80, 2)]
    edges = []
    for c_hi in range(150, 230, 5):
        lo_edge = (1064 + c_hi) / 8                   # 8 c_lo - c_hi = 1064
        edges += [(int(lo_edge) + d, c_hi) for d in (-1, 0, 1)]
    for c_lo in range(110, 190, 5):
        hi_edge = (1176 + c_lo) / 8                   # 8 c_hi - c_lo = 1176
        edges += [(c_lo, int(hi_edge) + d) for d in (-1, 0, 1)]
    return sorted(set(grid + edges))


@pytest.fixture(scope="module")
def rtl_trim(tmp_path_factory):
    from cocotb_tools.runner import get_runner
    out = tmp_path_factory.mktemp("trim")
    cases = pairs()
    (out / "pairs.json").write_text(json.dumps(cases))
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "txclk_trim.sv"], hdl_toplevel="txclk_trim",
                 build_dir=out / "sim", always=True, timescale=("1ns", "1ps"),
                 parameters=logic.parameters(), log_file=out / "build.log")
    runner.test(test_module="rtl_trim_case", hdl_toplevel="txclk_trim", build_dir=out / "sim",
                test_dir=out, results_xml=str(out / "results.xml"),
                extra_env={"TXCLK_TRIM_PAIRS": str(out / "pairs.json"),
                           "TXCLK_TRIM_RESULT": str(out / "result.json"),
                           "PYTHONPATH": str(ROOT / "tests")},
                log_file=out / "test.log")
    result = json.loads((out / "result.json").read_text())
    assert [r[:2] for r in result] == [list(p) for p in cases]
    return result


def test_rule_gives_the_rtl_trim_and_reserve(rtl_trim):
    wrong = []
    for c_lo, c_hi, lo_res, hi_res, slope_ok, trim in rtl_trim:
        if slope_ok != int(c_hi > c_lo):
            wrong.append((c_lo, c_hi, "slope"))
            continue
        if trim_rule.reserve_ok(c_lo, c_hi) != bool(lo_res and hi_res):
            wrong.append((c_lo, c_hi, "reserve"))
        if slope_ok and trim_rule.trim_code(c_lo, c_hi) != trim:
            wrong.append((c_lo, c_hi, "trim", trim, trim_rule.trim_code(c_lo, c_hi)))
    assert not wrong, f"{len(wrong)} of {len(rtl_trim)} pairs differ: {wrong[:5]}"


def test_sweep_reaches_every_code_and_both_reserves(rtl_trim):
    assert {r[5] for r in rtl_trim if r[4]} == set(range(trim_rule.CODES))
    assert {(r[2], r[3]) for r in rtl_trim} == {(0, 0), (0, 1), (1, 0), (1, 1)}


def warped(src, dst, scale, power):
    """A fit whose curves are flattened about mid (f = scale f_mid (f / f_mid)^power): bands
    narrow enough that the near end's reserve fails and the sequencer steps a band."""
    data = json.loads(src.read_text())
    vm = data["presets"]["mid"]
    for band in data["bands"]:
        v, f = np.array(band["vctrl"]), np.array(band["f"])
        fm = np.interp(vm, v, f)
        band["f"] = [float(x) for x in scale * fm * (f / fm) ** power]
    dst.write_text(json.dumps(data))
    return dst


def run_codes(fit, ratio, out):
    done = subprocess.run([sys.executable, str(ROOT / "tb" / "lock_run.py"), "--fit", str(fit),
                           "--ratio", str(ratio), "--out", str(out), "--mode", "codes"],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    return done


# the warps are set on the fits of `make fits`: remade fits move the curves, and a warp that
# no longer makes the sequencer step a band (or err) is set again, its check unchanged
CASES = [("tt", 8, 1.0, 1.0), ("ss", 12, 1.0, 1.0), ("ff", 10, 1.0, 1.0),
         ("tt", 10, 1.045, 0.45), ("tt", 12, 1.005, 0.45)]


@pytest.mark.parametrize("corner,ratio,scale,power", CASES)
def test_rule_on_the_rtl_counts_of_a_run(tmp_path, corner, ratio, scale, power):
    fit = FITS / f"{corner}.json"
    if power != 1.0:
        fit = warped(fit, tmp_path / "fit.json", scale, power)
    done = run_codes(fit, ratio, tmp_path / "run")
    assert done.returncode == 0, done.stderr[-500:]
    rec = json.loads((tmp_path / "run" / "lock_run.json").read_text())
    for n in rec["near"]:
        assert trim_rule.near_reserve(n["count"], n["mid_count"], n["near_lo"]) == bool(n["held"]), n
    for j in rec["judged"]:
        assert trim_rule.reserve_ok(j["count_lo"], j["count_hi"]) == \
            bool(j["lo_reserve"] and j["hi_reserve"]), j
        assert trim_rule.trim_code(j["count_lo"], j["count_hi"]) == j["trim_rule"], j
    last = rec["judged"][-1]
    assert rec["codes"]["trim"] == trim_rule.trim_code(last["count_lo"], last["count_hi"])
    if power != 1.0:
        assert rec["steps"], "the warped fit was meant to make the sequencer step a band"
        assert not rec["near"][0]["held"]
    assert "band = " in done.stdout and "trial1_margin = " in done.stdout
    assert rec["first_ps"] == 25_000


def test_run_fails_without_a_fit(tmp_path):
    done = run_codes(tmp_path / "none.json", 8, tmp_path / "run")
    assert done.returncode != 0


def test_run_fails_on_a_garbled_fit(tmp_path):
    data = json.loads((FITS / "tt.json").read_text())
    del data["bands"]
    (tmp_path / "fit.json").write_text(json.dumps(data))
    done = run_codes(tmp_path / "fit.json", 8, tmp_path / "run")
    assert done.returncode != 0


def test_run_fails_when_the_sequencer_errs(tmp_path):
    # curves flattened so far that no band holds the target with its reserve
    fit = warped(FITS / "tt.json", tmp_path / "fit.json", 0.97, 0.3)
    done = run_codes(fit, 8, tmp_path / "run")
    assert done.returncode != 0
    assert "ERROR" in done.stderr
