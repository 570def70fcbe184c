"""cocotb module for tests/test_lock_run.py: txclk_trim alone, fed each count pair of a file."""
import json
import os

import cocotb
from cocotb.triggers import Timer


@cocotb.test()
async def trim_pairs(dut):
    pairs = json.loads(open(os.environ["TXCLK_TRIM_PAIRS"]).read())
    out = []
    for c_lo, c_hi in pairs:
        dut.count_lo.value = c_lo
        dut.count_hi.value = c_hi
        await Timer(1, "ns")
        values = [dut.lo_reserve.value, dut.hi_reserve.value, dut.slope_ok.value, dut.trim.value]
        if not all(v.is_resolvable for v in values):
            raise AssertionError(f"unknown output at counts {c_lo}, {c_hi}")
        out.append([c_lo, c_hi, *(int(v) for v in values)])
    with open(os.environ["TXCLK_TRIM_RESULT"], "w") as handle:
        json.dump(out, handle)
