#!/usr/bin/env python3
"""The logic bench's reset case (reset_outputs_known) on a gate-level netlist of txclk_ctrl with
the kit's cell models, in Icarus; prints tests and failures."""
import argparse
import os
import shutil
import sys
from pathlib import Path

from logic import results

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
CASE = "reset_outputs_known"


def fail(message):
    print(f"gate_reset: {message}", file=sys.stderr)
    sys.exit(1)


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            fail(f"no cell model {path}")
    return files


def run(netlist, out):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("iverilog or vvp is not on PATH")
    if not netlist.is_file():
        fail(f"no netlist {netlist}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        fail(f"cocotb is not installed: {exc}")
    sys.path.insert(0, str(TB))
    from logic import trim_env

    out.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[netlist, *cell_models()], hdl_toplevel="txclk_ctrl",
                     build_dir=out / "sim", always=True, timescale=("1ns", "1ps"),
                     log_file=out / "build.log")
    except Exception as exc:  # the runner raises on a compile error
        fail(f"netlist build failed ({exc}); see {out / 'build.log'}")

    xml_path = out / "results.xml"
    if xml_path.exists():
        xml_path.unlink()
    env = {"PYTHONPATH": os.pathsep.join(
        p for p in (str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")) if p)}
    env.update(trim_env())
    try:
        runner.test(test_module="test_txclk", hdl_toplevel="txclk_ctrl", build_dir=out / "sim",
                    test_dir=out, results_xml=str(xml_path), extra_env=env,
                    test_filter=rf"(^|\.){CASE}$", log_file=out / "test.log", seed=1)
    except Exception as exc:
        fail(f"the cocotb run did not finish ({exc}); see {out / 'test.log'}")
    tests, failed = results(xml_path)
    if tests != 1:
        fail(f"expected the one case {CASE}, the results file holds {tests}")
    return tests, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level netlist (the flow's 6_final.v)")
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args()
    tests, failed = run(Path(args.netlist).resolve(), Path(args.out).resolve())
    for name, message in failed:
        print(f"# failed: {name}: {message.splitlines()[0] if message else ''}")
    print(f"tests = {tests}")
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    main()
