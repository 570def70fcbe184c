#!/usr/bin/env python3
"""The RTL against the model from one fit: a cold start, then a reference loss long enough
for lor and its return. Prints lock_us, relock_us, band, trim and vctrl."""
import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", required=True)
    parser.add_argument("--ratio", type=int, required=True, choices=(8, 10, 12))
    parser.add_argument("--out", required=True)
    parser.add_argument("--slope-weight", type=int, help="the trim's A in sixteenths")
    parser.add_argument("--gain-target", type=int, help="the trim's G")
    args = parser.parse_args()

    fit = Path(args.fit).resolve()
    if not fit.is_file():
        logic.fail(f"no fit {fit}")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if args.slope_weight is not None:
        os.environ["TXCLK_SLOPE_WEIGHT"] = str(args.slope_weight)
    if args.gain_target is not None:
        os.environ["TXCLK_GAIN_TARGET"] = str(args.gain_target)

    result_path = out / "lock_run.json"
    if result_path.exists():
        result_path.unlink()
    os.environ.update({"TXCLK_LOCK_FIT": str(fit), "TXCLK_LOCK_RATIO": str(args.ratio),
                       "TXCLK_LOCK_RESULT": str(result_path)})
    tests, failed = logic.run(out, ["lock_run_case"], None)
    if not result_path.is_file():
        logic.fail("the run wrote no result")
    result = json.loads(result_path.read_text())
    if result["lock_us"] is None:
        logic.fail(f"no lock; states {result['states']}")
    print(f"lock_us = {result['lock_us']:.3f}")
    print(f"band = {result['band']}")
    print(f"trim = {result['trim']}")
    print(f"vctrl = {result['vctrl']:.4f}")
    if result["relock_us"] is None:
        logic.fail(f"no relock after the reference returned; states {result['states'][-4:]}")
    print(f"relock_us = {result['relock_us']:.3f}")
    if failed:
        logic.fail(f"the run failed: {failed[0][1]}")


if __name__ == "__main__":
    main()
