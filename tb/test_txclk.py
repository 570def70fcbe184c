"""Self-checking cases of the logic, closed around the z-domain model."""
import copy
import math

import cocotb
from cocotb.triggers import ClockCycles, Timer

from txclk_env import (BAND, COUNT, CTRL, ID, OUTPUTS, ROOT, STATUS, TRIM, Bench, check_locked,
                       load_fit, us)

LOCK_LIMIT_US = 30
RELOCK_LIMIT_US = 10


async def cold_lock(bench, limit_us=LOCK_LIMIT_US):
    await bench.enable()
    t = await bench.wait_for(bench.locked, limit_us + 1)
    assert t is not None, f"no lock in {limit_us} us; states {bench.plant.trace}"
    lock_us = us(t - bench.t_enable)
    assert lock_us <= limit_us, f"lock after {lock_us:.2f} us"
    return lock_us


# reset

@cocotb.test()
async def reset_outputs_known(dut):
    """Every output resolvable in reset and after it, with no reference yet."""
    dut.presetn.value = 0
    from cocotb.clock import Clock
    cocotb.start_soon(Clock(dut.pclk, 20, "ns").start())
    for name in ("refo", "fb", "dn", "sel_pll", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    await Timer(50, "ns")
    unknown = [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]
    assert not unknown, f"unknown in reset: {unknown}"
    dut.presetn.value = 1
    await ClockCycles(dut.pclk, 8)
    unknown = [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]
    assert not unknown, f"unknown after reset: {unknown}"


# registers

RESERVED = {CTRL: 0xFF80, STATUS: 0xFFF5, BAND: 0xF0FF, TRIM: 0xF0FF}
MAPPED = (CTRL, STATUS, BAND, TRIM, COUNT, ID)


async def snapshot(bench):
    values = {}
    for addr in (CTRL, BAND, TRIM):
        values[addr], error = await bench.apb.read(addr)
        assert not error
    pins = {n: str(getattr(bench.dut, n).value) for n in ("bias_en", "vco_en", "r0", "r1", "bypass")}
    return values, pins


@cocotb.test()
async def registers_refuse_bad_writes(dut):
    """Every reserved bit, the bad ratio, writes to read-only registers and every unmapped
    address get pslverr and change nothing."""
    bench = Bench(dut, reference=True)
    await bench.start()
    value, error = await bench.apb.read(ID)
    assert not error and value == 0x7C01, f"ID {value:#06x}"
    assert not await bench.apb.write(BAND, 0x0500)
    assert not await bench.apb.write(TRIM, 0x0300)
    before = await snapshot(bench)
    misses = []

    for addr, mask in RESERVED.items():
        for bit in range(16):
            if mask >> bit & 1:
                if not await bench.apb.write(addr, 1 << bit):
                    misses.append(f"{addr:#04x} bit {bit} accepted")
    if not await bench.apb.write(CTRL, 0x0018):
        misses.append("ratio code 11 accepted")
    for addr in (COUNT, ID):
        if not await bench.apb.write(addr, 0):
            misses.append(f"write to read-only {addr:#04x} accepted")
    for addr in range(32):
        if addr in MAPPED:
            continue
        if not await bench.apb.write(addr, 0):
            misses.append(f"write to unmapped {addr:#04x} accepted")
        _, error = await bench.apb.read(addr)
        if not error:
            misses.append(f"read of unmapped {addr:#04x} accepted")

    await ClockCycles(dut.pclk, 8)
    after = await snapshot(bench)
    assert not misses, "; ".join(misses[:8])
    assert after == before, f"state changed: {before} -> {after}"

    # the good writes still land
    assert not await bench.apb.write(CTRL, 0x0014)
    value, _ = await bench.apb.read(CTRL)
    assert value == 0x0014, f"CTRL reads {value:#06x}"
    value, _ = await bench.apb.read(BAND)
    assert value >> 8 == 5, f"BAND reads {value:#06x}"


# cold start

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff", "ss_bcs"], ratio=[8, 10, 12])
async def cold_start(dut, corner, ratio):
    """Lock within 30 us with the trim rule's band and trim, vctrl in the window, no lor. ss_bcs
    is the crossed corner: ss devices with best-case passives at 1.14 V and 125 C."""
    bench = Bench(dut, corner=corner, ratio=ratio)
    await bench.start()
    lock_us = await cold_lock(bench)
    await Timer(2, "us")
    assert bench.locked(), "lock lost after it was set"
    check_locked(bench)
    assert not bench.plant.lor_seen, "lor rose with the reference present"
    dut._log.info("lock after %.2f us, band %d trim %d vctrl %.3f", lock_us,
                  int(dut.band.value), int(dut.trim.value), bench.vctrl())


# a bias as slow as its row allows

def bias_row_s():
    """The limit of the row bias_start: the bias within 1% of its current this long after en."""
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "txclk.limits.toml").read_text())
    rows = [r for r in limits.get("spec", []) if r.get("name") == "bias_start"]
    assert len(rows) == 1 and rows[0].get("unit") == "us", "no row bias_start in the limits"
    return float(rows[0]["max"]) * 1e-6


def slow_bias_fit(fit, shape):
    """A copy of the fit whose bias reaches 1% of its final current exactly at the row's
    limit after bias_en rises, with fs high as it is through BIAS_WAIT."""
    from model import Fit
    row = bias_row_s()
    data = copy.deepcopy(fit.data)
    if shape == "late_start":
        # No current until the start-up circuit fires, then the fit's lag: the design
        # review's case, which leaves a count started too early on no I2 at all.
        data["bias_delay_s"] = row - fit.bias_tau_fs * math.log(100)
    else:
        # One slow lag from bias_en: its tail at the end of the wait is longer than the late
        # start's. With fs low the lag cannot be shorter than the bias's own.
        tau = row / math.log(100)
        data["bias_tau_fs_s"] = tau
        data["bias_tau_s"] = max(fit.bias_tau, tau)
    return Fit(data)


def window_counts(bench):
    """The search and trim windows as they end, in order: the count, with an x before a
    discarded window's."""
    counts, last = [], [0]

    def watch(plant):
        window = plant.dut.u_seq.u_window
        done = int(window.done.value) if window.done.value.is_resolvable else 0
        if done and not last[0] and plant.state() in ("BAND_SEARCH", "TRIM"):
            counts.append(f"{'x' if int(window.bad.value) else ''}{int(window.count.value)}")
        last[0] = done
    bench.plant.on_step.append(watch)
    return counts


def same_windows(a, b):
    """The same windows discarded and every count within one."""
    return len(a) == len(b) and all(
        x[0] == y[0] == "x" or (x[0] != "x" and y[0] != "x" and abs(int(x) - int(y)) <= 1)
        for x, y in zip(a, b))


async def restart_cold(bench, fit, phase_from):
    """Power down, reset the logic, start the model afresh on `fit` and wait for a time a
    whole number of 100 ns (pclk and refo in the same phase) after `phase_from`."""
    from model import Loop
    dut = bench.dut
    assert not await bench.apb.write(CTRL, 0)
    await wait_state(bench, "OFF", 5)
    await Timer(1, "us")
    dut.presetn.value = 0
    await Timer(100, "ns")
    plant = bench.plant
    loop = Loop(fit, ratio=bench.ratio)
    loop.t = plant.loop.t
    plant.loop, plant.fit, bench.fit = loop, fit, fit
    dut.fb.value = 0
    dut.dn.value = 0
    await Timer(100, "ns")
    dut.presetn.value = 1
    for _ in range(4):
        await ClockCycles(dut.pclk, 1)
    wait = (phase_from - bench.now()) % 100_000
    if wait:
        await Timer(wait, "ps")


def search_trials(fit, ratio):
    """The search's trial bands and their counts at mid over 48 cycles, from the fit."""
    mid, code, trials = fit.presets["mid"], 0, []
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        c = 48 * fit.f(trial, mid) / (ratio * fit.fref)
        trials.append((trial, c))
        if c >= 49:
            code = trial
    return trials


def phase_free(fit, ratio):
    """No trial count between 47.8 and 49.2: a window reads a count c as floor(c) or
    ceil(c) by its phase, and above 48 keeps the bit, so a count between 48 and 49 gives
    either band whatever the bias."""
    return all(not 47.8 < c < 49.2 for _, c in search_trials(fit, ratio))


def phase_free_fit(corner, ratio):
    """The fit, scaled as little as possible, whose search is phase_free at this N."""
    import numpy as np
    for scale in sorted(np.linspace(0.95, 1.05, 201), key=lambda x: abs(x - 1)):
        fit = load_fit(corner, float(scale))
        if phase_free(fit, ratio):
            return fit, float(scale)
    return None, None


async def slow_bias_pair(dut, fit, ratio, shape):
    """A cold start with the fit's bias, then one with the bias as slow as the row
    bias_start allows, at the same phase of the clocks: the same windows discarded (none)
    and every search and trim count within one, the same band, no band_err, lock within
    30 us, and the checks of cold_start."""
    assert phase_free(fit, ratio), f"trial counts {search_trials(fit, ratio)} at N = {ratio}"
    bench = Bench(dut, fit=fit, ratio=ratio)
    await bench.start()
    counts = window_counts(bench)
    t0 = bench.now()
    fit_us = await cold_lock(bench)
    fit_band = int(dut.band.value)
    fit_counts = list(counts)
    counts.clear()

    await restart_cold(bench, slow_bias_fit(bench.fit, shape), t0)
    slow_us = await cold_lock(bench)
    await Timer(2, "us")
    dut._log.info("lock after %.2f us (the fit's bias) and %.2f us (%s); counts %s and %s",
                  fit_us, slow_us, shape, " ".join(fit_counts), " ".join(counts))
    assert counts and fit_counts, "no search count seen"
    assert same_windows(counts, fit_counts), \
        f"counts {' '.join(counts)}, {' '.join(fit_counts)} with the fit's bias"
    assert int(dut.band.value) == fit_band, \
        f"band {int(dut.band.value)}, {fit_band} with the fit's bias"
    assert int(dut.band_err.value) == 0, "band_err"
    assert bench.locked(), "lock lost after it was set"
    check_locked(bench)
    assert not bench.plant.lor_seen, "lor rose with the reference present"


@cocotb.test()
@cocotb.parametrize(shape=["late_start", "slow_lag"], ratio=[12, 10, 8])
async def cold_start_slow_bias(dut, shape, ratio):
    """The tt fit, scaled as little as possible so that no search count lies within reach
    of a window's phase: a slow bias changes no count and no band (slow_bias_pair)."""
    fit, scale = phase_free_fit("tt", ratio)
    assert fit is not None, f"no scale of the tt fit within 5% is phase_free at N = {ratio}"
    dut._log.info("frequencies x%.4f", scale)
    await slow_bias_pair(dut, fit, ratio, shape)


@cocotb.test()
@cocotb.parametrize(shape=["late_start", "slow_lag"])
async def cold_start_slow_bias_msb_edge(dut, shape):
    """The tt fit scaled so that band 8, the first trial, counts 49.5 at mid over 48 cycles at
    N = 8: half a count beyond the one a window's phase can take, so a first count more than
    3% low reads the MSB wrong (slow_bias_pair)."""
    base = load_fit("tt")
    scale = 8 * base.fref * 49.5 / 48 / base.f(8, base.presets["mid"])
    dut._log.info("frequencies x%.4f", scale)
    await slow_bias_pair(dut, load_fit("tt", scale), 8, shape)


# calibration that cannot succeed

@cocotb.test()
@cocotb.parametrize(scale=[0.4, 2.5])
async def calibration_cannot_succeed(dut, scale):
    """No band reaches the target: ERROR with band_err, the ring stopped after the output is
    on the reference, never a hang."""
    bench = Bench(dut, fit=load_fit("tt", scale), ratio=10)
    await bench.start()
    await bench.enable()
    t = await bench.wait_for(lambda: bench.state() == "ERROR", 40)
    assert t is not None, f"no ERROR in 40 us; states {bench.plant.trace}"
    await Timer(2, "us")
    status = await bench.status()
    assert status["band_err"] == 1 and status["state"] == "ERROR", f"STATUS {status}"
    assert int(dut.band_err.value) == 1
    assert int(dut.vco_en.value) == 0, "ring still running in ERROR"
    assert int(dut.bypass.value) == 1
    assert not any(s == "LOCKED" for _, s in bench.plant.trace), "lock reached"


# loss of reference

def stop_reference(bench, length_us, high, lead_ns=100):
    """Stop the reference from about lead_ns ahead, held high or low."""
    ref = bench.ref
    t = bench.now() + lead_ns * 1000
    phase = (t - ref.edge_at) % ref.period
    # the high phase runs from a rise for half a period
    start = t - phase + (ref.period // 4 if high else 3 * ref.period // 4)
    while start <= ref.horizon:
        start += ref.period
    ref.stop(start, int(length_us * 1e6))
    return start, start + int(length_us * 1e6)


async def wait_state(bench, state, limit_us):
    t = await bench.wait_for(lambda: bench.state() == state, limit_us, step_ns=25)
    assert t is not None, f"state {state} not reached in {limit_us} us; states {bench.plant.trace}"
    return t


@cocotb.test()
@cocotb.parametrize(state=["BAND_SEARCH", "TRIM", "ACQUIRE", "LOCKED"], high=[True, False])
async def reference_lost(dut, state, high):
    """The reference stops in each state and comes back: lor, pump stopped, codes frozen;
    then lock again, without a new search once trim has completed."""
    bench = Bench(dut, corner="tt", ratio=10)
    await bench.start()
    await bench.enable()
    await wait_state(bench, state, 30)
    await Timer(300, "ns")
    trim_done = int(dut.u_seq.trim_done.value)
    codes = (int(dut.band.value), int(dut.trim.value))
    _, back = stop_reference(bench, 2, high)

    t = await bench.wait_for(lambda: int(dut.lor.value) == 1, 1.5, step_ns=25)
    assert t is not None, "lor not raised"
    await Timer(200, "ns")
    assert int(dut.lock.value) == 0 and int(dut.pfd_en.value) == 0
    assert (int(dut.band.value), int(dut.trim.value)) == codes, "codes moved without a reference"
    status = await bench.status()
    assert status["lor"] == 1 and status["lock"] == 0, f"STATUS {status}"

    await Timer(max(back - bench.now(), 0) + 1000, "ps")
    mark = len(bench.plant.trace)
    limit = RELOCK_LIMIT_US if trim_done else LOCK_LIMIT_US
    t = await bench.wait_for(bench.locked, limit + 1)
    assert t is not None, f"no lock {limit} us after the reference returned; states {bench.plant.trace}"
    assert us(t - back) <= limit, f"lock {us(t - back):.2f} us after the reference returned"
    after = [s for _, s in bench.plant.trace[mark:]]
    if trim_done:
        assert "BAND_SEARCH" not in after and "TRIM" not in after, f"search after holdover: {after}"
    check_locked(bench)
    assert int(dut.lor.value) == 0


@cocotb.test()
@cocotb.parametrize(edges=[1, 2])
async def reference_gap(dut, edges):
    """A gap of one or two reference edges while locked: no lor, no lol, lock held, the pump
    back at the next fb falling edge."""
    bench = Bench(dut, corner="tt", ratio=12)
    await bench.start()
    await cold_lock(bench)
    await Timer(1, "us")
    ref = bench.ref
    start = ref.edge_at if ref.rising_next else ref.edge_at + ref.period // 2
    while start <= ref.horizon + ref.period:
        start += ref.period
    ref.stop(start - 2000, edges * ref.period)
    drops, stops, discarded = [], [], []

    def watch(plant):
        if int(dut.lock.value) == 0:
            drops.append(plant.t)
        if int(dut.pfd_en.value) == 0:
            stops.append(plant.t)
        if int(dut.u_seq.u_window.done.value) and int(dut.u_seq.u_window.bad.value):
            discarded.append(plant.t)
    bench.plant.on_step.append(watch)
    await Timer(6, "us")
    dut._log.info("pump stopped for %d steps of 12.5 ns; a discarded window ends in %d", len(stops),
                  len(discarded))
    if edges == 2:
        assert stops and discarded, "the pump did not stop or its window was counted"
    assert not bench.plant.lor_seen, "lor rose for a short gap"
    assert int(dut.lol.value) == 0, "lol set by a short gap"
    assert not drops, f"lock dropped at {drops[:3]} ps"
    assert all(s == "LOCKED" for _, s in bench.plant.trace[-1:]), bench.plant.trace
    assert int(dut.pfd_en.value) == 1


@cocotb.test()
async def bounce_during_acquire(dut):
    """After a loss of lock, the reference is lost during ACQUIRE: HOLDOVER on the loop side,
    the output clock never stops, and the output returns to bypass after relock."""
    bench = Bench(dut, corner="tt", ratio=8)
    await bench.start()
    await cold_lock(bench)

    # a reference 30% fast for a while: the loop cannot follow and loses lock
    bench.ref.set_period(bench.ref.horizon + 50_000, int(25_000 / 1.3))
    t = await bench.wait_for(lambda: int(dut.lol.value) == 1, 10, step_ns=25)
    assert t is not None, f"no lol with the reference 30% fast; states {bench.plant.trace}"
    bench.ref.set_period(bench.ref.horizon + 50_000, 25_000)
    assert int(dut.bypass.value) == 1 or bench.state() != "LOCKED"

    await Timer(200, "ns")
    assert not await bench.apb.write(CTRL, 0x0001 | 0x0004 | 0x0002)
    await wait_state(bench, "ACQUIRE", 30)
    await Timer(200, "ns")
    bench.plant.dead_out = 0
    bench.plant._dead_since = None
    _, back = stop_reference(bench, 2, True)
    await Timer(max(back - bench.now(), 0) + 500_000, "ps")
    dut._log.info("output without a clock for %.0f ns at most", bench.plant.dead_out / 1000)
    assert bench.plant.dead_out <= 400_000, f"output clock stopped for {bench.plant.dead_out} ps"
    assert any(s == "HOLDOVER" for _, s in bench.plant.trace), f"no HOLDOVER: {bench.plant.trace[-6:]}"

    t = await bench.wait_for(bench.locked, RELOCK_LIMIT_US + 1)
    assert t is not None, f"no relock; states {bench.plant.trace}"
    await Timer(500, "ns")
    assert int(dut.bypass.value) == 1, "output not back on CTRL.bypass's choice after relock"
    status = await bench.status()
    assert status["lol"] == 1, "lol not sticky"


@cocotb.test()
async def no_reference_at_start(dut):
    """Enable with no reference: bias, ring, fast settle and the mid preset at once, lor
    raised and readable; the reference then arrives and the loop locks."""
    bench = Bench(dut, corner="tt", ratio=10, reference=False)
    await bench.start()
    await bench.enable()
    await Timer(100, "ns")
    for name in ("bias_en", "vco_en", "fs", "pmid"):
        assert int(getattr(dut, name).value) == 1, f"{name} not raised without a reference"
    t = await bench.wait_for(lambda: int(dut.lor.value) == 1, 3, step_ns=25)
    assert t is not None, "lor not raised with no reference"
    status = await bench.status()
    assert status["lor"] == 1 and status["lock"] == 0, f"STATUS {status}"

    start = bench.ref.horizon + 100_000
    bench.ref.start(start)
    t = await bench.wait_for(bench.locked, LOCK_LIMIT_US + 2)
    assert t is not None, f"no lock after the reference started; states {bench.plant.trace}"
    assert us(t - start) <= LOCK_LIMIT_US + 1, f"lock {us(t - start):.2f} us after the reference"
    check_locked(bench)


# the target between two bands' presets

def gap_fit(corner):
    """The fit and ratio, scaled as little as possible, at which no band holds the target 5%
    inside its lo and hi preset frequencies while one holds it 5% inside the window ends: the
    targets that a reserve judged at the presets rejects (the design review, DR-12)."""
    import numpy as np
    from model import trim_rule
    for scale in sorted(np.linspace(0.85, 1.15, 601), key=lambda x: abs(x - 1)):
        fit = load_fit(corner, float(scale))
        lo, hi = fit.presets["lo"], fit.presets["hi"]
        for ratio in (12, 10, 8):
            target = ratio * fit.fref
            if any(fit.f(b, lo) <= 0.95 * target and fit.f(b, hi) >= 1.05 * target
                   for b in range(16)):
                continue
            try:
                trim_rule.calibrate(fit, ratio)
            except trim_rule.TrimError:
                continue
            return fit, ratio, float(scale)
    return None, None, None


@cocotb.test()
@cocotb.parametrize(corner=["ss", "ff"])
async def target_in_reserve_gap(dut, corner):
    """A target that no band holds 5% inside its preset frequencies: the reserve judged at the
    window ends accepts a band and the loop locks inside the window."""
    fit, ratio, scale = gap_fit(corner)
    assert fit is not None, f"the {corner} fit has no target in the reserve gap"
    dut._log.info("N = %d, frequencies x%.4f", ratio, scale)
    bench = Bench(dut, fit=fit, ratio=ratio)
    await bench.start()
    await cold_lock(bench)
    await Timer(1, "us")
    check_locked(bench)


# a band step after the first count

def step_fit(corner, ratio, every_phase=False):
    """(fit, (scale, power), searched band): the fit scaled, as little as possible, so that
    the band the search finds lacks the reserve at its lo end and the next slower band holds
    it, with both bands' mid counts at least half a count from 48, so that the search's result
    does not rest on a count's phase, and the lo count alone fails the near end's judgement (a
    step after the first count, three counts in all).
    With every_phase, the step and the slower band's reserve also hold for either whole count
    that each window can give (the fraction's floor or the next count), through the near end's
    judgement and the pair's. Where no scale gives the step, the curves are also flattened
    about mid, least first: the bands overlap enough that a scale alone leaves the target
    well inside the searched band's lo end."""
    for power in (1.0, 0.9, 0.8, 0.7, 0.6, 0.5):
        found = step_fit_at(corner, ratio, every_phase, power)
        if found[0] is not None:
            return found
    return None, None, None


def step_fit_at(corner, ratio, every_phase, power):
    import numpy as np
    from model import trim_rule
    for scale in sorted(np.linspace(0.85, 1.15, 601), key=lambda x: abs(x - 1)):
        fit = load_fit(corner, float(scale), power)
        mid = fit.presets["mid"]
        band = trim_rule.band_search(fit.at(mid), ratio * fit.fref)
        if band == 15:
            continue
        counts = [48 * fit.f(b, mid) / (ratio * fit.fref) for b in (band, band + 1)]
        if counts[0] < 49.5 or counts[1] > 47.5:
            continue
        if every_phase:
            if step_every_phase(fit, band, ratio, counts[0]):
                return fit, (float(scale), power), band
            continue
        c_lo, c_hi = trim_rule.counts(fit, band, ratio)
        if band == 15 or 7 * c_lo - (c_hi - c_lo) <= 1064:
            continue
        if trim_rule.near_reserve(c_lo, math.floor(counts[0]), True):
            continue
        if trim_rule.reserve_ok(*trim_rule.counts(fit, band + 1, ratio)):
            return fit, (float(scale), power), band
    return None, None, None


def trim_counts(fit, band, ratio):
    """The whole counts each trim window can give at lo and hi: floor and floor + 1."""
    from model import trim_rule
    exact = [trim_rule.TRIM_CYCLES * fit.f(band, fit.presets[p]) / (ratio * fit.fref)
             for p in ("lo", "hi")]
    return [(math.floor(x), math.floor(x) + 1) for x in exact]


def step_every_phase(fit, band, ratio, mid_exact):
    """True when the searched band steps whatever whole counts its windows give (the near
    end's judgement from c_lo and the search count m, then the pair's), and the next slower
    band holds the reserve on every pair of counts."""
    from model import trim_rule
    los, his = trim_counts(fit, band, ratio)
    ms = (math.floor(mid_exact), math.floor(mid_exact) + 1)
    for c_lo in los:
        for m in ms:
            if not trim_rule.near_reserve(c_lo, m, True):
                continue
            if any(trim_rule.reserve_ok(c_lo, c_hi) for c_hi in his):
                return False
    los, his = trim_counts(fit, band + 1, ratio)
    return all(trim_rule.reserve_ok(c_lo, c_hi) for c_lo in los for c_hi in his)


@cocotb.test()
@cocotb.parametrize(ratio=[12])
async def band_step_after_first_count(dut, ratio):
    """The searched band lacks the reserve at lo: one step to the slower band, both ends
    counted, lock within 30 us."""
    await band_step_case(dut, ratio)


@cocotb.test()
async def band_step_after_first_count_n10(dut):
    """As band_step_after_first_count, at N = 10."""
    await band_step_case(dut, 10)


# This case takes a fit whose step holds on every whole count of each window. A listed miss
# (the pending list, logic_four_counts_after_band0): its fit searches to band 0 in five
# windows, passes the near end's judgement and fails the pair, and four counts put the lock
# after 30 us. Expected to fail.
@cocotb.test(expect_fail=True)
async def band_step_on_every_count_n10(dut):
    """As band_step_after_first_count at N = 10, on a fit whose step and slower band's reserve
    hold for either whole count of each window."""
    await band_step_case(dut, 10, every_phase=True)


async def band_step_case(dut, ratio, every_phase=False):
    fit, warp, band = step_fit("ss", ratio, every_phase)
    assert fit is not None, f"the ss fit gives no band step at N = {ratio}"
    scale, power = warp
    dut._log.info("frequencies x%.4f, curves flattened to the power %.1f, searched band %d",
                  scale, power, band)
    bench = Bench(dut, fit=fit, ratio=ratio)
    await bench.start()
    lock_us = await cold_lock(bench)
    dut._log.info("lock after %.2f us with the step", lock_us)
    await Timer(1, "us")
    assert int(dut.band.value) == band + 1, f"band {int(dut.band.value)}, {band + 1} expected"
    assert int(dut.u_seq.stepped.value) == 1, "no band step recorded"
    check_locked(bench)


# fast ring and ratio writes

@cocotb.test()
async def ring_started_fast(dut):
    """Manual codes, the ring started 5% fast in ACQUIRE: it is pulled in and locks, and the
    lock flag is never high off frequency."""
    bench = Bench(dut, corner="tt", ratio=12)
    band, trim, _ = bench.expected()
    await bench.start()
    assert not await bench.apb.write(BAND, band << 8)
    assert not await bench.apb.write(TRIM, trim << 8)

    def start_fast(plant):
        if plant.state() == "ACQUIRE" and not getattr(plant, "kicked", False):
            plant.kicked = True
            v = plant.fit.lock_voltage(band, 1.05 * 12 * plant.fit.fref)
            plant.loop.x[0] = plant.loop.x[1] = v
    bench.plant.on_step.append(start_fast)
    await bench.enable(manual_band=True, manual_trim=True)
    t = await bench.wait_for(bench.locked, LOCK_LIMIT_US + 1)
    assert getattr(bench.plant, "kicked", False), "ACQUIRE never entered"
    assert t is not None, f"no lock from 5% fast; states {bench.plant.trace}"
    await Timer(2, "us")
    check_locked(bench, manual=(band, trim))


@cocotb.test()
async def ratio_write_while_locked(dut):
    """N = 12 locked, CTRL.ratio written to 8: lock drops at once, the output goes to bypass,
    the search restarts and the loop locks at N = 8."""
    bench = Bench(dut, corner="tt", ratio=12)
    await bench.start()
    await cold_lock(bench)
    assert not await bench.apb.write(CTRL, 0x0001 | 2 << 3)
    await Timer(1, "us")
    assert int(dut.bypass.value) == 0, "output not on the loop with CTRL.bypass clear"
    assert not await bench.apb.write(CTRL, 0x0001 | 0 << 3)
    t_write = bench.now()
    t = await bench.wait_for(lambda: int(dut.lock.value) == 0, 2, step_ns=25)
    assert t is not None, "lock held after the ratio write"
    await Timer(100, "ns")
    assert int(dut.bypass.value) == 1, "output not in bypass during the new search"
    t = await bench.wait_for(bench.locked, LOCK_LIMIT_US + 1)
    assert t is not None, f"no lock at N = 8; states {bench.plant.trace}"
    assert (int(dut.r1.value), int(dut.r0.value)) == (0, 0)
    check_locked(bench, ratio=8)
    dut._log.info("relock at N = 8 after %.2f us", us(t - t_write))


# STATUS while the reference is lost

@cocotb.test()
async def status_live_without_reference(dut):
    """Locked, the reference stops: STATUS reads lor 1 and lock 0 within 2 us, a write made
    meanwhile is kept and acted on when the reference returns."""
    bench = Bench(dut, corner="tt", ratio=8)
    await bench.start()
    await cold_lock(bench)
    stop, back = stop_reference(bench, 4, False)
    await Timer(max(stop - bench.now(), 0), "ps")
    seen = None
    for _ in range(100):
        status = await bench.status()
        if status["lor"] == 1 and status["lock"] == 0:
            seen = bench.now()
            break
    assert seen is not None and us(seen - stop) <= 2, f"STATUS not live: {status}"
    assert not await bench.apb.write(CTRL, 0x0001)
    value, _ = await bench.apb.read(CTRL)
    assert value == 0x0001, f"CTRL reads {value:#06x} during the loss"
    await Timer(max(back - bench.now(), 0) + 1000, "ps")
    t = await bench.wait_for(bench.locked, RELOCK_LIMIT_US + 1)
    assert t is not None, f"no relock; states {bench.plant.trace}"
    await Timer(500, "ns")
    assert int(dut.bypass.value) == 0, "the write made during the loss was lost"


# fb against the reference in the synchronisers' aperture

@cocotb.test()
async def fb_offset_sweep(dut):
    """Locked at N = 12, fb as the logic sees it offset by +-1 ps for 2000 periods each, then
    swept from -300 to +300 ps over 1e4 periods with 10 ps rms of seeded jitter: no lor, no
    lol, lock held."""
    import random
    bench = Bench(dut, corner="tt", ratio=12)
    await bench.start()
    await cold_lock(bench)
    await Timer(1, "us")
    drops = []
    bench.plant.on_step.append(lambda p: drops.append(p.t) if int(dut.lock.value) == 0 else None)

    for offset in (-1, 1):
        bench.plant.fb_shift = lambda t, offset=offset: offset
        await Timer(2000 * 25, "ns")
    noise = random.Random(6)
    start = bench.now()
    span = 10_000 * 25_000
    bench.plant.fb_shift = lambda t: int(round(-300 + 600 * (t - start) / span
                                               + noise.gauss(0, 10)))
    await Timer(span, "ps")

    assert not bench.plant.lor_seen, "lor rose"
    assert int(dut.lol.value) == 0, "lol set"
    assert not drops, f"lock dropped at {drops[:3]} ps"


# a target one count from the search's boundary

@cocotb.test()
@cocotb.parametrize(corner=["ss", "ff"], seed=[1, 2])
async def target_one_count_from_boundary(dut, corner, seed):
    """The fit scaled so that the rule's band counts 49 at mid over 48 cycles, the reference
    started at a seeded phase: lock within 30 us with the right trim and vctrl in the window."""
    import random
    base = load_fit(corner)
    ratio = 10
    target = ratio * base.fref
    band, _, _ = Bench.expected_on(base, ratio)
    scale = target * (1 + 1 / 48) / base.f(band, base.presets["mid"])
    first = 25_000 + random.Random(seed).randrange(25_000)
    bench = Bench(dut, fit=load_fit(corner, scale), ratio=ratio, first_ps=first)
    await bench.start()
    await cold_lock(bench)
    await Timer(1, "us")
    check_locked(bench)


# the trim rule in the RTL against the model's

@cocotb.test()
async def trim_rule_matches_model(dut):
    """txclk_trim's reserve and trim against the model's trim rule (exact fractions) for
    c_lo 120..175 and spans 1..60 at the bench's A and G, and a falling slope refused."""
    from cocotb.handle import Force, Release
    from model import trim_rule
    from txclk_env import trim_constants
    a, g = trim_constants()
    seq = dut.u_seq
    misses = []
    for c_lo in range(120, 176):
        for span in list(range(1, 61)) + [-3]:
            c_hi = c_lo + span
            seq.count_lo.value = Force(c_lo)
            seq.count_hi.value = Force(c_hi)
            await Timer(1, "ns")
            trim = seq.u_trim
            reserve = bool(int(trim.lo_reserve.value)) and bool(int(trim.hi_reserve.value))
            if span <= 0:
                if int(trim.slope_ok.value):
                    misses.append(f"{c_lo}, {c_hi}: falling slope taken")
                continue
            if reserve != trim_rule.reserve_ok(c_lo, c_hi):
                misses.append(f"{c_lo}, {c_hi}: reserve {reserve}")
            want = trim_rule.trim_code(c_lo, c_hi, a, g)
            if int(trim.trim.value) != want:
                misses.append(f"{c_lo}, {c_hi}: trim {int(trim.trim.value)}, rule {want}")
    seq.count_lo.value = Release()
    seq.count_hi.value = Release()
    assert not misses, f"{len(misses)} misses: {misses[:5]}"


# the reference stepped late in LOCKED: the pump's dn cut (the design review, R4-12)

STEP_SETTLE_US = 6


@cocotb.test()
@cocotb.parametrize(step_ns=[3, 8, 12], ratio=[8, 10, 12])
async def ref_step_late(dut, step_ns, ratio):
    """Locked at the ss fit (the longest cut) from the trim rule's codes written as manual
    codes, then every reference edge moved step_ns later at once (a phase error of -step_ns,
    fb ahead): with dlim high the pump's dn ends after the fit's cut while dn stays set. Until
    fb first comes back to the reference, no up pulse outlasts the reset (none of the wrong
    sign); fb gives one rise for each reference rise (no slip) and the state stays LOCKED."""
    bench = Bench(dut, corner="ss", ratio=ratio)
    band, trim, _ = bench.expected()
    await bench.start()
    assert not await bench.apb.write(BAND, band << 8)
    assert not await bench.apb.write(TRIM, trim << 8)
    await bench.enable(manual_band=True, manual_trim=True)
    t = await bench.wait_for(bench.locked, LOCK_LIMIT_US + 1)
    assert t is not None, f"no lock; states {bench.plant.trace}"
    await Timer(1, "us")
    assert bench.locked() and int(dut.dlim.value) == 1, "not locked with dlim high"

    # the loop's own pulses and fb rises, from here on
    loop, ref = bench.plant.loop, bench.ref
    events, refs = [], []
    advance = loop.advance

    def watched(t_end, ref_edges=(), codes=None):
        found = advance(t_end, ref_edges, codes)
        events.extend(found)
        refs.extend(ref_edges)
        return found
    loop.advance = watched

    # the step: one reference period longer by step_ns from a rise well ahead
    period, step = ref.period, step_ns * 1000
    r0 = ref.edge_at if ref.rising_next else ref.edge_at + period // 2
    while r0 <= bench.now() + 100_000:
        r0 += period
    ref.set_period(r0, period + step)
    ref.set_period(r0 + period + step, period)
    trace_before = len(bench.plant.trace)
    await Timer(r0 - bench.now() + STEP_SETTLE_US * 1_000_000, "ps")
    loop.advance = advance

    ps_of = [round(x * 1e12) for x in refs]
    fb = [round(t * 1e12) for t, name, level in events if name == "fb" and level]
    assert len(ps_of) > 100 and len(fb) > 100, f"{len(ps_of)} reference and {len(fb)} fb rises"

    # the phase error at each reference rise after the step: its nearest fb rise less it
    errors = []
    for r in (x for x in ps_of if x > r0):
        near = min(fb, key=lambda f: abs(f - r))
        errors.append((r, near - r))
    back = next((r for r, e in errors if e >= 0), None)
    assert back is not None, f"fb never came back to the reference: last {errors[-1][1]} ps"

    # up pulses before fb came back: none longer than the reset pulse
    reset_ps = loop.fit.reset_s * 1e12
    up_at, wrong = None, []
    for te, name, level in events:
        if name != "up":
            continue
        # Round to whole ps, as the reference rises are: a float time can put the up pulse of
        # fb's return a fraction of a ps before that rise.
        t_ps = round(te * 1e12)
        if level:
            up_at = t_ps
        elif up_at is not None:
            if r0 < up_at < back and t_ps - up_at > 1.5 * reset_ps:
                wrong.append((round(up_at), round(t_ps - up_at)))
            up_at = None
    worst = min(e for _, e in errors)
    dut._log.info("step %d ns at N = %d: phase error least %.3f ns, fb back after %.3f us, "
                  "last %.1f ps", step_ns, ratio, worst / 1000, (back - r0) / 1e6, errors[-1][1])
    assert not wrong, f"{len(wrong)} up pulses of the wrong sign (start, length ps): {wrong[:4]}"

    # no slip: as many fb rises as reference rises from half a period before the step to half a
    # period after the last reference rise
    a, b = r0 - period // 2, ps_of[-1] + period // 2
    n_ref = sum(a <= x < b for x in ps_of)
    n_fb = sum(a <= x < b for x in fb)
    assert n_fb == n_ref, f"{n_fb} fb rises for {n_ref} reference rises: a slip"
    assert abs(worst) < step + 1000, f"the lag grew to {-worst} ps after a {step} ps step"
    assert abs(errors[-1][1]) < 1000, f"not settled: {errors[-1][1]} ps"
    after = bench.plant.trace[trace_before:]
    assert not after and bench.locked(), f"left LOCKED: {after}"


# a reference edge at fb's falling edge with the ring fast (the design review, R3-9)

@cocotb.test()
@cocotb.parametrize(fast=[2, 5, 10])
async def ref_edge_at_fb_fall(dut, fast):
    """ACQUIRE with manual codes, fb at a fixed period 2, 5 or 10% fast and a three-state PFD
    with the tt fit's reset: a reference rise placed from 300 ps before to 300 ps after an fb
    fall in 10 ps steps, each a few fb periods into its own run: the pump never stops and lor
    never rises."""
    from cocotb.clock import Clock
    from cocotb.triggers import RisingEdge
    from txclk_env import Apb, FastRing
    ring = FastRing(dut, fast, load_fit("tt").reset_s)
    apb = Apb(dut)
    dut.presetn.value = 0
    cocotb.start_soon(Clock(dut.pclk, 20_000, "ps").start())
    offsets = list(range(-300, 301, 10))
    task = cocotb.start_soon(ring.run(get_sim_time_ps() + 5_000_000, offsets))
    await Timer(100, "ns")
    dut.presetn.value = 1
    await ClockCycles(dut.pclk, 4)
    assert not await apb.write(CTRL, 0x0001 | 0x0004 | 0x0020 | 0x0040 | 2 << 3)
    stops = []

    async def watch(signal):
        while True:
            await RisingEdge(signal)
            stops.append((signal._name, get_sim_time_ps()))
    cocotb.start_soon(watch(dut.u_refmon.pump_stop))
    cocotb.start_soon(watch(dut.lor))
    await task
    states = {s for _, s, _ in ring.seen}
    assert len(ring.seen) == len(offsets), f"{len(ring.seen)} targets of {len(offsets)} driven"
    assert states == {"ACQUIRE"} and all(en for _, _, en in ring.seen), \
        f"not in ACQUIRE with the PFD on at every target: {sorted(states)}"
    assert not stops, f"stopped at {stops[:4]}"


def get_sim_time_ps():
    from cocotb.utils import get_sim_time
    return int(get_sim_time("ps"))
