"""One cold start and one loss of reference against a given fit, for the model bench."""
import json
import os

import cocotb
from cocotb.triggers import Timer

from model import Fit
from txclk_env import Bench, us

LOCK_BOUND_US = 100


@cocotb.test()
async def lock_run(dut):
    fit = Fit.load(os.environ["TXCLK_LOCK_FIT"])
    ratio = int(os.environ["TXCLK_LOCK_RATIO"])
    result = {"lock_us": None, "relock_us": None, "band": None, "trim": None, "vctrl": None}
    out = os.environ["TXCLK_LOCK_RESULT"]

    bench = Bench(dut, fit=fit, ratio=ratio)
    await bench.start()
    await bench.enable()
    t = await bench.wait_for(bench.locked, LOCK_BOUND_US, step_ns=25)
    if t is not None:
        result["lock_us"] = us(t - bench.t_enable)
        await Timer(2, "us")
        result.update(band=int(dut.band.value), trim=int(dut.trim.value), vctrl=bench.vctrl())

        # a loss long enough for lor, then the reference back
        ref = bench.ref
        start = ref.horizon + 100_000
        ref.stop(start, 2_000_000)
        back = start + 2_000_000
        await Timer(back - bench.now() + 1000, "ps")
        t = await bench.wait_for(bench.locked, LOCK_BOUND_US, step_ns=25)
        if t is not None:
            result["relock_us"] = us(t - back)
    result["lor_seen"] = bench.plant.lor_seen
    result["states"] = [(ps, state) for ps, state in bench.plant.trace]
    with open(out, "w") as handle:
        json.dump(result, handle)
    assert result["lock_us"] is not None, f"no lock in {LOCK_BOUND_US} us"
    assert result["relock_us"] is not None, f"no relock in {LOCK_BOUND_US} us"
