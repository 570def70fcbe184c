"""cocotb cases of tb/lock_run.py: the RTL's search, trim and lock against one fit."""
import json
import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model import Fit
from txclk_env import STATES, Bench, held_error_pct, us

LOCK_BOUND_US = 100
CODES_BOUND_US = 60
# the reference's first rising edge: the count windows' phase against fb follows from it alone
FIRST_PS = 25_000
TRIM_STEPS = ("near", "far", "both_lo", "both_hi")
# one missing pulse: the limit's cut at the slow corner (design review R4-11), the fb periods
# judged around it, and the settling before the next event
LIMIT_CUT_S = 4e-9
MISS_BEFORE = 3
MISS_AFTER = 40
SETTLE_US = 3
# a loss of reference held 3 us (the row holdover); the pump must stop at the fb rise after the
# first starved fall, about 50 ns after the last reference rise (the next one is 75 ns)
HOLD_US = 3
STOP_BOUND_PS = 70_000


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


def next_rise(ref, t):
    """The first reference rise at or after t (ps), from the plan's next edge."""
    rise = ref.edge_at if ref.rising_next else ref.edge_at - ref.period // 2
    return rise + -(-(t - rise) // ref.period) * ref.period


class FbRises:
    """Every fb rise the plant drives, in order."""

    def __init__(self, plant):
        self.times = []
        plant.on_step.append(self.step)

    def step(self, plant):
        last = self.times[-1] if self.times else -1
        self.times += [t for t in plant.fb_rises if t > last]


def worst_period_pct(rises, miss_ps, period_ps, before=MISS_BEFORE, after=MISS_AFTER):
    """The fb period furthest from the reference's, in % of it (signed), over the periods
    from `before` reference periods ahead of the missing rise to `after` past it."""
    t = [x for x in rises if miss_ps - before * period_ps <= x <= miss_ps + after * period_ps]
    if len(t) < before + after - 2:
        raise RuntimeError(f"{len(t)} fb rises around the missing pulse")
    pct = [100 * ((b - a) / period_ps - 1) for a, b in zip(t, t[1:])]
    return max(pct, key=abs)


async def missing_pulse(bench, rises, cut_s):
    """One reference pulse left out in lock, the pump's dn cut at cut_s: (worst fb period in
    % of the reference's, the state after)."""
    ref, loop = bench.ref, bench.plant.loop
    keep = loop.cut_s
    loop.cut_s = cut_s
    miss = next_rise(ref, bench.now() + 100_000)
    ref.stop(miss - ref.period // 4, ref.period // 2)
    await Timer(miss + (MISS_AFTER + 1) * ref.period - bench.now(), "ps")
    loop.cut_s = keep
    return worst_period_pct(rises.times, miss, ref.period), bench.state()


async def holdover(bench, high):
    """The reference stopped for HOLD_US, held high or low, from lock: the held ring's mean
    frequency error over the loss (%), the pump's stop after the last reference rise (ns) and
    the loss's end (ps). The pump must stop before lor, at the first starved fall."""
    dut, ref, plant = bench.dut, bench.ref, bench.plant
    rise = next_rise(ref, bench.now() + 100_000)
    start = rise + (ref.period // 4 if high else 3 * ref.period // 4)
    end = start + HOLD_US * 1_000_000
    ref.stop(start, end - start)
    samples, marks = [], {}

    def watch(p):
        if start <= p.t <= end:
            samples.append((p.loop.t, float(p.loop.x[2])))
    plant.on_step.append(watch)

    async def first(signal, key):
        await RisingEdge(signal)
        marks.setdefault(key, bench.now())
    tasks = [cocotb.start_soon(first(dut.u_refmon.pump_stop, "stop")),
             cocotb.start_soon(first(dut.lor, "lor"))]
    await Timer(end - bench.now() + 12_500, "ps")
    plant.on_step.remove(watch)
    for task in tasks:
        task.cancel()
    if "stop" not in marks or "lor" not in marks:
        raise AssertionError(f"pump stop or lor missing in the loss: {marks}")
    stop_ps = marks["stop"] - rise
    if not marks["stop"] < marks["lor"] or stop_ps > STOP_BOUND_PS:
        raise AssertionError(f"the pump stopped {stop_ps / 1000:.2f} ns after the last reference "
                             f"rise (lor {(marks['lor'] - rise) / 1000:.2f} ns): not at the first "
                             f"starved fall")
    return held_error_pct(samples, bench.ratio), stop_ps / 1000, end


@cocotb.test()
async def hold_run(dut):
    """Locked from the trim rule's band and trim on the fit, written as manual codes, then one
    loss of reference held low."""
    from txclk_env import BAND, TRIM
    fit = Fit.load(os.environ["TXCLK_LOCK_FIT"])
    ratio = int(os.environ["TXCLK_LOCK_RATIO"])
    out = os.environ["TXCLK_LOCK_RESULT"]
    bench = Bench(dut, fit=fit, ratio=ratio, first_ps=FIRST_PS)
    band, trim, _ = bench.expected()
    await bench.start()
    assert not await bench.apb.write(BAND, band << 8)
    assert not await bench.apb.write(TRIM, trim << 8)
    await bench.enable(manual_band=True, manual_trim=True)
    t = await bench.wait_for(bench.locked, LOCK_BOUND_US, step_ns=25)
    assert t is not None, f"no lock in {LOCK_BOUND_US} us; states {bench.plant.trace}"
    await Timer(1, "us")
    pct, stop_ns, _ = await holdover(bench, False)
    with open(out, "w") as handle:
        json.dump({"mode": "hold", "band": band, "trim": trim, "hold_low_pct": pct,
                   "hold_low_stop_ns": stop_ns}, handle)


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

                # one missing pulse at the fit's cut and at the limit's
                rises = FbRises(bench.plant)
                for key, cut in (("fit", bench.plant.loop.cut_s), ("limit", LIMIT_CUT_S)):
                    pct, state = await missing_pulse(bench, rises, cut)
                    result.update({f"miss_{key}_pct": pct, f"miss_{key}_state": state,
                                   f"miss_{key}_cut_ns": None if cut is None else cut * 1e9})
                    await Timer(SETTLE_US, "us")

                # a loss held low, the reference back (relock), then a loss held high
                result["hold_low_pct"], result["hold_low_stop_ns"], back = \
                    await holdover(bench, False)
                t = await bench.wait_for(bench.locked, LOCK_BOUND_US, step_ns=25)
                if t is not None:
                    result["relock_us"] = us(t - back)
                    await Timer(1, "us")
                    result["hold_high_pct"], result["hold_high_stop_ns"], _ = \
                        await holdover(bench, True)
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
