"""The RTL's band search and gain trim against a given fit from a cold start, with the
reference's first edge at a fixed time; in mode `lock` it goes on to lock and, after a loss of
reference long enough for lor, to relock. Every decision is read from the sequencer's own
signals."""
import json
import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model import Fit
from txclk_env import STATES, Bench, us

LOCK_BOUND_US = 100
CODES_BOUND_US = 60
# the reference's first rising edge: the count windows' phase against fb follows from it alone
FIRST_PS = 25_000
TRIM_STEPS = ("near", "far", "both_lo", "both_hi")


def resolved(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise RuntimeError(f"u_seq.{name} is unknown")
    return int(value)


class Decisions:
    """Samples u_seq after every rising refo edge: what it holds then is what it acts on at
    the next edge."""

    def __init__(self, dut):
        self.dut = dut
        self.seq = dut.u_seq
        self.trials = []
        self.trim_counts = []
        self.near = []
        self.judged = []
        self.steps = []
        self.codes = None
        self.error = None
        self._band = None

    def read(self, name):
        return resolved(getattr(self.seq, name), name)

    async def run(self):
        while True:
            await RisingEdge(self.dut.refo)
            await ReadOnly()
            if not self.seq.state.value.is_resolvable:
                continue
            self.sample(self.dut)

    def sample(self, dut):
        state = STATES[self.read("state")]
        t_us = us(cocotb.utils.get_sim_time("ps"))
        band = self.read("band")
        if state == "ERROR" and self.error is None:
            self.error = t_us
        if state == "TRIM" and self._band is not None and band != self._band:
            self.steps.append({"from": self._band, "to": band, "t_us": t_us})
        self._band = band if state == "TRIM" else None
        if state in ("ACQUIRE", "LOCKED") and self.codes is None and self.judged:
            self.codes = {"band": band, "trim": self.read("trim"), "t_us": t_us}

        done, bad = self.read("win_done"), self.read("win_bad")
        if state == "BAND_SEARCH" and done:
            self.trials.append({"band": band, "count": self.read("win_count"), "bad": bad,
                                "band0": self.read("band0_trial"), "t_us": t_us})
        elif state == "TRIM" and done:
            step = TRIM_STEPS[self.read("trim_step")]
            near_lo = self.read("near_lo")
            preset = {"near": "lo" if near_lo else "hi", "far": "hi" if near_lo else "lo",
                      "both_lo": "lo", "both_hi": "hi"}[step]
            entry = {"band": band, "preset": preset, "step": step, "count": self.read("win_count"),
                     "bad": bad, "t_us": t_us}
            self.trim_counts.append(entry)
            if step == "near" and not bad:
                self.near.append({"band": band, "near_lo": near_lo, "count": entry["count"],
                                  "mid_count": self.read("mid_count"),
                                  "held": self.read("near_reserve")})
        elif state == "TRIM" and self.read("judge"):
            self.judged.append({"band": band, "count_lo": self.read("count_lo"),
                                "count_hi": self.read("count_hi"),
                                "lo_reserve": self.read("lo_reserve"),
                                "hi_reserve": self.read("hi_reserve"),
                                "slope_ok": self.read("slope_ok"),
                                "trim_rule": self.read("trim_rule"),
                                "mid_count": self.read("mid_count")})

    def result(self):
        return {"trials": self.trials, "trim_counts": self.trim_counts, "near": self.near,
                "judged": self.judged, "steps": self.steps, "codes": self.codes,
                "error_us": self.error}


@cocotb.test()
async def lock_run(dut):
    fit = Fit.load(os.environ["TXCLK_LOCK_FIT"])
    ratio = int(os.environ["TXCLK_LOCK_RATIO"])
    mode = os.environ.get("TXCLK_LOCK_MODE", "lock")
    out = os.environ["TXCLK_LOCK_RESULT"]
    if mode not in ("lock", "codes"):
        raise RuntimeError(f"mode {mode} is neither lock nor codes")
    result = {"mode": mode, "first_ps": FIRST_PS, "lock_us": None, "relock_us": None,
              "band": None, "trim": None, "vctrl": None}

    # codes: the plant's PFD stays held, as the run ends when ACQUIRE starts
    bench = Bench(dut, fit=fit, ratio=ratio, first_ps=FIRST_PS, pfd_held=mode == "codes")
    decisions = Decisions(dut)
    cocotb.start_soon(decisions.run())
    await bench.start()
    await bench.enable()
    try:
        if mode == "codes":
            def final():
                return decisions.codes is not None or decisions.error is not None
            await bench.wait_for(final, CODES_BOUND_US, step_ns=25)
            if decisions.codes is not None:
                result.update(band=decisions.codes["band"], trim=decisions.codes["trim"])
        else:
            t = await bench.wait_for(bench.locked, LOCK_BOUND_US, step_ns=25)
            if t is not None:
                result["lock_us"] = us(t - bench.t_enable)
                await Timer(2, "us")
                result.update(band=int(dut.band.value), trim=int(dut.trim.value),
                              vctrl=bench.vctrl())

                # a loss long enough for lor, then the reference back
                ref = bench.ref
                start = ref.horizon + 100_000
                ref.stop(start, 2_000_000)
                back = start + 2_000_000
                await Timer(back - bench.now() + 1000, "ps")
                t = await bench.wait_for(bench.locked, LOCK_BOUND_US, step_ns=25)
                if t is not None:
                    result["relock_us"] = us(t - back)
    finally:
        result.update(decisions.result())
        result["t_enable_us"] = us(bench.t_enable) if hasattr(bench, "t_enable") else None
        result["lor_seen"] = bench.plant.lor_seen
        result["states"] = [(ps, state) for ps, state in bench.plant.trace]
        with open(out, "w") as handle:
            json.dump(result, handle)
    assert decisions.error is None, f"the sequencer went to ERROR at {decisions.error:.3f} us"
    assert decisions.codes is not None, "the codes were not final"
    if mode == "lock":
        assert result["lock_us"] is not None, f"no lock in {LOCK_BOUND_US} us"
        assert result["relock_us"] is not None, f"no relock in {LOCK_BOUND_US} us"
