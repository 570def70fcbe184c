#!/usr/bin/env python3
"""Bench logic: builds the C bring-up library and the RTL, runs every cocotb case on Icarus
against the model, and prints tests and failures."""
import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = ROOT / "rtl"
SW = ROOT / "sw"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def build_library(out):
    if shutil.which("g++") is None:
        fail("g++ is not on PATH")
    library = out / "libtxclk.so"
    command = ["g++", "-Wall", "-Wextra", "-O2", "-shared", "-fPIC", "-x", "c++",
               "-o", str(library), str(SW / "txclk_bringup.c")]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        fail(f"g++ failed:\n{result.stderr}")
    if result.stderr.strip():
        fail(f"g++ warned:\n{result.stderr}")
    return library


def sources():
    listed = (RTL / "files.f").read_text().split()
    if not listed:
        fail("rtl/files.f lists no source")
    return [RTL / name for name in listed]


def results(xml_path):
    """(tests, failures, [(name, message)]) from cocotb's results file."""
    if not xml_path.is_file():
        fail(f"no results file {xml_path}")
    try:
        tree = ET.parse(xml_path)
    except ET.ParseError as exc:
        fail(f"results file unreadable: {exc}")
    cases, failed = 0, []
    for case in tree.iter("testcase"):
        cases += 1
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        if bad is not None:
            failed.append((case.get("name"), (bad.get("message") or "").strip()))
    return cases, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--filter", default=None, help="run only the cases matching this pattern")
    parser.add_argument("--module", default="test_txclk,test_bringup")
    args = parser.parse_args()

    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    tests, failed = run(out, args.module.split(","), args.filter)
    for name, message in failed:
        print(f"# failed: {name}: {message.splitlines()[0] if message else ''}")
    print(f"tests = {tests}")
    print(f"failures = {len(failed)}")


def run(out, modules, test_filter):
    """Builds the library and the RTL in `out`, runs the cocotb modules; (tests, failed)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("iverilog or vvp is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        fail(f"cocotb is not installed: {exc}")

    library = build_library(out)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel="txclk_ctrl", build_dir=out / "sim",
                     always=True, timescale=("1ns", "1ps"), log_file=out / "build.log",
                     parameters=parameters())
    except Exception as exc:  # the runner raises on a compile error
        fail(f"RTL build failed ({exc}); see {out / 'build.log'}")

    xml_path = out / "results.xml"
    if xml_path.exists():
        xml_path.unlink()
    env = {"TXCLK_LIBRARY": str(library), "PYTHONPATH": os.pathsep.join(
        p for p in (str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")) if p)}
    env.update({k: v for k, v in os.environ.items() if k.startswith("TXCLK_")})
    # one thread: the model's matrix exponentials would otherwise take every core
    env.update({"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"})
    env.update(trim_env())
    try:
        runner.test(test_module=modules, hdl_toplevel="txclk_ctrl", build_dir=out / "sim",
                    test_dir=out, results_xml=str(xml_path), extra_env=env,
                    test_filter=test_filter, log_file=out / "test.log", seed=1)
    except Exception as exc:
        fail(f"the cocotb run did not finish ({exc}); see {out / 'test.log'}")

    tests, failed = results(xml_path)
    if tests == 0:
        fail("the results file holds no test")
    return tests, failed


def parameters():
    """The trim constants the RTL is built with: the model's trim rule's A and G, unless the
    environment gives others."""
    sys.path.insert(0, str(ROOT))
    try:
        from model import trim_rule
    except ImportError as exc:
        fail(f"the model cannot be imported: {exc}")
    slope_weight = trim_rule.A * 16
    if slope_weight.denominator != 1:
        fail(f"the trim rule's A = {trim_rule.A} is not a whole number of sixteenths")
    values = {"SLOPE_WEIGHT": int(slope_weight), "GAIN_TARGET": int(trim_rule.G)}
    for name, key in (("SLOPE_WEIGHT", "TXCLK_SLOPE_WEIGHT"), ("GAIN_TARGET", "TXCLK_GAIN_TARGET")):
        if key in os.environ:
            values[name] = int(os.environ[key])
    return values


def trim_env():
    values = parameters()
    return {f"TXCLK_{k}": str(v) for k, v in values.items()}


if __name__ == "__main__":
    main()
