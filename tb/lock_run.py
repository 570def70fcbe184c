#!/usr/bin/env python3
"""The RTL against the model from one fit: the sequencer's decisions, margins, lock figures."""
import argparse
import json
import os
import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402

sys.path.insert(0, str(logic.ROOT))
from model import Fit, trim_rule  # noqa: E402

SEARCH = trim_rule.SEARCH_CYCLES
TRIM = trim_rule.TRIM_CYCLES
LO_LIMIT = 7 * TRIM * 95 // 100
HI_LIMIT = (7 * TRIM * 105 + 99) // 100
PRESET_NAMES = ("lo", "hi")


class MarginError(Exception):
    pass


def expected(fit, band, preset, ratio, cycles):
    """fb edges in `cycles` reference cycles at band and preset, as a fraction."""
    if preset not in fit.presets:
        raise MarginError(f"the fit has no preset {preset}")
    return cycles * fit.f(band, fit.presets[preset]) / (ratio * fit.fref)


def linear_margin(coeffs, counts, limit):
    """Margin of sum(coeffs x counts) <= limit: positive inside."""
    if len(coeffs) != len(counts) or not any(coeffs):
        raise MarginError("a linear rule needs one weight a count")
    value = sum(a * c for a, c in zip(coeffs, counts))
    return (limit - value) / sum(abs(a) for a in coeffs)


def search_margin(x, kept):
    """A trial is kept when its whole count exceeds 48: certain from an expected 49 up, never
    below 48. Positive where x says the RTL's decision."""
    m = x - (SEARCH + 1)
    return m if kept else -m


def near_margin(c, m, near_lo, held):
    """The near end's reserve from its count c and the search count m at mid: 27 c <= 20 m +
    3 x 1064 at lo, 27 c >= 20 m + 3 x 1176 at hi."""
    if near_lo:
        margin = linear_margin((27, -20), (c, m), 3 * LO_LIMIT)
    else:
        margin = linear_margin((-27, 20), (c, m), -3 * HI_LIMIT)
    return margin if held else -margin


def reserve_margins(x_lo, x_hi, lo_held, hi_held):
    """7 c_lo - s <= 1064 and 7 c_hi + s >= 1176, s = c_hi - c_lo."""
    lo = linear_margin((8, -1), (x_lo, x_hi), LO_LIMIT)
    hi = linear_margin((1, -8), (x_lo, x_hi), -HI_LIMIT)
    return (lo if lo_held else -lo), (hi if hi_held else -hi)


def s_eff(x_lo, x_hi, a):
    """The rule's s (1 + A (0.5 - x)), x = (160 - c_lo) / s, which is linear in the counts."""
    a = float(a)
    return (1 + a / 2) * x_hi - (1 - a / 2) * x_lo - TRIM * a


def trim_margin(x_lo, x_hi, code, a, g):
    """Distance of s_eff from the ends of the range in which the rule gives `code`: with
    B = trim_rule.BASE, code t from 2G / (2B + 1 + 2t) (the tie with t + 1 goes to t) up to
    2G / (2B - 1 + 2t), the last code down to 0; at s_eff of 0 or less every code is short of G
    and code 0 is nearest."""
    last = trim_rule.CODES - 1
    if not 0 <= code <= last:
        raise MarginError(f"trim code {code}")
    a = float(a)
    s = s_eff(x_lo, x_hi, a)
    base = trim_rule.BASE
    if code == 0 and s <= 0:
        sides = [-s]
    else:
        sides = [s - (2 * g / (2 * base + 1 + 2 * code) if code < last else 0.0)]
        if code > 0:
            sides.append(2 * g / (2 * base - 1 + 2 * code) - s)
    return min(sides) / ((1 + a / 2) + abs(1 - a / 2))


def searched_band(trials):
    """The band the search ends in from its trials: each trial band sets one bit on the
    band kept so far; a kept trial keeps it."""
    code = 0
    for trial in trials:
        if trial["bad"] or trial["band0"]:
            continue
        if trial["count"] > SEARCH:
            code = trial["band"]
    return code


def report(result, fit, ratio, a, g):
    """(lines, close) from the run's record: `name = number` lines and the plain lines naming
    the decisions within one count."""
    codes = result.get("codes")
    if not codes:
        raise MarginError("the run reached no final codes")
    t_codes = codes["t_us"]
    lines, close = [f"first_ps = {result['first_ps']}"], []

    def note(margin, text):
        if abs(margin) < 1:
            close.append(f"# within one count: {text}, margin {margin:.3f}")

    trials = [t for t in result["trials"] if t["t_us"] <= t_codes]
    if not trials:
        raise MarginError("the run recorded no search trial")
    good = [t for t in trials if not t["bad"]]
    lines.append(f"search_trials = {len(good)}")
    for k, t in enumerate(good, 1):
        x = expected(fit, t["band"], "mid", ratio, SEARCH)
        kept = t["count"] > SEARCH
        margin = search_margin(x, kept)
        lines += [f"trial{k}_band = {t['band']}", f"trial{k}_count = {t['count']}",
                  f"trial{k}_expected = {x:.3f}", f"trial{k}_kept = {int(kept)}",
                  f"trial{k}_margin = {margin:.3f}"]
        note(margin, f"search trial {k}, band {t['band']}, count {t['count']}, expected "
                     f"{x:.3f} against {SEARCH + 1}")

    counts = [c for c in result["trim_counts"] if c["t_us"] <= t_codes and not c["bad"]]
    lines.append(f"trim_counts = {len(counts)}")
    for k, c in enumerate(counts, 1):
        x = expected(fit, c["band"], c["preset"], ratio, TRIM)
        lines += [f"count{k}_band = {c['band']}", f"count{k}_{c['preset']} = {c['count']}",
                  f"count{k}_expected = {x:.3f}"]

    for k, n in enumerate(result["near"], 1):
        preset = "lo" if n["near_lo"] else "hi"
        x_c = expected(fit, n["band"], preset, ratio, TRIM)
        x_m = expected(fit, n["band"], "mid", ratio, SEARCH)
        margin = near_margin(x_c, x_m, n["near_lo"], n["held"])
        lines += [f"near{k}_band = {n['band']}", f"near{k}_lo = {n['near_lo']}",
                  f"near{k}_count = {n['count']}", f"near{k}_mid_count = {n['mid_count']}",
                  f"near{k}_held = {n['held']}", f"near{k}_margin = {margin:.3f}"]
        note(margin, f"near reserve {k}, band {n['band']} at {preset}, counts {n['count']} and "
                     f"{n['mid_count']} at mid")

    for k, s in enumerate(result["steps"], 1):
        lines += [f"step{k}_from = {s['from']}", f"step{k}_to = {s['to']}"]

    if not result["judged"]:
        raise MarginError("the run recorded no judged count pair")
    for k, j in enumerate(result["judged"], 1):
        x_lo = expected(fit, j["band"], "lo", ratio, TRIM)
        x_hi = expected(fit, j["band"], "hi", ratio, TRIM)
        lo, hi = reserve_margins(x_lo, x_hi, j["lo_reserve"], j["hi_reserve"])
        tm = trim_margin(x_lo, x_hi, j["trim_rule"], a, g)
        lines += [f"pair{k}_band = {j['band']}", f"pair{k}_c_lo = {j['count_lo']}",
                  f"pair{k}_c_hi = {j['count_hi']}", f"pair{k}_lo_reserve = {j['lo_reserve']}",
                  f"pair{k}_lo_reserve_margin = {lo:.3f}",
                  f"pair{k}_hi_reserve = {j['hi_reserve']}",
                  f"pair{k}_hi_reserve_margin = {hi:.3f}",
                  f"pair{k}_trim_rule = {j['trim_rule']}", f"pair{k}_trim_margin = {tm:.3f}"]
        note(lo, f"lo reserve of band {j['band']}, counts {j['count_lo']}, {j['count_hi']}")
        note(hi, f"hi reserve of band {j['band']}, counts {j['count_lo']}, {j['count_hi']}")
        note(tm, f"trim {j['trim_rule']} of band {j['band']}, counts {j['count_lo']}, "
                 f"{j['count_hi']}")

    last = result["judged"][-1]
    if searched_band(trials) != (result["steps"][0]["from"] if result["steps"] else codes["band"]):
        raise MarginError(f"the trials end in band {searched_band(trials)}, the RTL trimmed "
                          f"band {codes['band']} after steps {result['steps']}")
    if last["band"] != codes["band"] or last["trim_rule"] != codes["trim"]:
        raise MarginError(f"the last judged pair (band {last['band']}, trim {last['trim_rule']}) "
                          f"is not the final codes {codes['band']}, {codes['trim']}")
    lines += [f"band = {codes['band']}", f"trim = {codes['trim']}",
              f"c_lo = {last['count_lo']}", f"c_hi = {last['count_hi']}",
              f"mid_count = {last['mid_count']}", f"codes_us = {t_codes - result['t_enable_us']:.3f}"]
    return lines, close


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", required=True)
    parser.add_argument("--ratio", type=int, required=True, choices=(8, 10, 12))
    parser.add_argument("--out", required=True)
    parser.add_argument("--mode", choices=("lock", "codes", "hold"), default="lock",
                        help="lock: on to lock, a missing pulse, holdover and relock; codes: stop "
                             "once band and trim are final; hold: manual codes, one holdover")
    parser.add_argument("--slope-weight", type=int, help="the trim's A in sixteenths")
    parser.add_argument("--gain-target", type=int, help="the trim's G")
    args = parser.parse_args()

    fit_path = Path(args.fit).resolve()
    if not fit_path.is_file():
        logic.fail(f"no fit {fit_path}")
    try:
        fit = Fit.load(fit_path)
    except ValueError as exc:
        logic.fail(f"the fit does not load: {exc}")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if args.slope_weight is not None:
        os.environ["TXCLK_SLOPE_WEIGHT"] = str(args.slope_weight)
    if args.gain_target is not None:
        os.environ["TXCLK_GAIN_TARGET"] = str(args.gain_target)
    constants = logic.parameters()
    a, g = Fraction(constants["SLOPE_WEIGHT"], 16), constants["GAIN_TARGET"]

    result_path = out / "lock_run.json"
    if result_path.exists():
        result_path.unlink()
    os.environ.update({"TXCLK_LOCK_FIT": str(fit_path), "TXCLK_LOCK_RATIO": str(args.ratio),
                       "TXCLK_LOCK_RESULT": str(result_path), "TXCLK_LOCK_MODE": args.mode})
    case = "hold_run" if args.mode == "hold" else "lock_run"
    tests, failed = logic.run(out, ["lock_run_case"], rf"(^|\.){case}$")
    if failed and args.mode == "hold":
        # on stdout too: the planted fault refmon_two_flop_sync reads its words there
        print(f"logic: the run failed: {failed[0][1]}")
    if not result_path.is_file():
        logic.fail(f"the run wrote no result{': ' + failed[0][1] if failed else ''}")
    result = json.loads(result_path.read_text())
    if args.mode == "hold":
        if failed:
            logic.fail(f"the run failed: {failed[0][1]}")
        print(f"band = {result['band']}")
        print(f"trim = {result['trim']}")
        print(f"hold_low_stop_ns = {result['hold_low_stop_ns']:.3f}")
        print(f"holdover_pct = {abs(result['hold_low_pct']):.4f}")
        return
    if failed:
        logic.fail(f"the run failed: {failed[0][1]}; states {result['states'][-4:]}")
    try:
        lines, close = report(result, fit, args.ratio, a, g)
    except (MarginError, ValueError, KeyError) as exc:
        logic.fail(f"the run's record does not read: {exc}")
    for line in lines + close:
        print(line)
    if args.mode == "lock":
        print(f"lock_us = {result['lock_us']:.3f}")
        print(f"relock_us = {result['relock_us']:.3f}")
        print(f"vctrl = {result['vctrl']:.4f}")
        try:
            for line in event_lines(result):
                print(line)
        except (KeyError, TypeError, ValueError) as exc:
            logic.fail(f"the run's missing pulse or holdover record does not read: {exc}")


def event_lines(result):
    """The missing pulse's and the holdover's lines: each case's signed figure, then the worse
    magnitude under the row's name."""
    lines = []
    for key in ("fit", "limit"):
        cut = result[f"miss_{key}_cut_ns"]
        lines.append(f"miss_{key}_pct = {float(result[f'miss_{key}_pct']):.4f}")
        if cut is not None:
            lines.append(f"miss_{key}_cut_ns = {float(cut):.4f}")
    for key in ("low", "high"):
        lines += [f"hold_{key}_pct = {float(result[f'hold_{key}_pct']):.4f}",
                  f"hold_{key}_stop_ns = {float(result[f'hold_{key}_stop_ns']):.3f}"]
    miss = max(abs(float(result[f"miss_{k}_pct"])) for k in ("fit", "limit"))
    hold = max(abs(float(result[f"hold_{k}_pct"])) for k in ("low", "high"))
    return lines + [f"missing_pulse_pct = {miss:.4f}", f"holdover_pct = {hold:.4f}"]


if __name__ == "__main__":
    main()
