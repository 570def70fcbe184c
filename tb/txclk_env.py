"""The RTL's surroundings under cocotb: the register bus, the reference, the output mux's
sel_pll, and the analog loop from the z-domain model."""
import collections
import heapq
import json
import math
import os
import sys
from fractions import Fraction
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

FREF = 40e6
REF_PS = 25_000
STEP_PS = 12_500
PCLK_PS = 20_000

CTRL, STATUS, BAND, TRIM, COUNT, ID = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
RATIO_CODE = {8: 0, 10: 1, 12: 2}
CODE_RATIO = {0: 8, 1: 10, 2: 12}
WINDOW = (0.35, 0.80)
STATES = ("OFF", "BIAS_WAIT", "BAND_SEARCH", "TRIM", "ACQUIRE", "LOCKED", "HOLDOVER", "ERROR")



def trim_constants():
    """A and G the RTL is built with (txclk_ctrl's parameters, passed on by tb/logic.py)."""
    return (Fraction(int(os.environ["TXCLK_SLOPE_WEIGHT"]), 16),
            int(os.environ["TXCLK_GAIN_TARGET"]))

OUTPUTS = ("prdata", "pready", "pslverr", "band", "trim", "r0", "r1", "plo", "pmid", "phi",
           "pfd_en", "dlim", "bias_en", "vco_en", "fs", "bypass", "pll_dead", "ref_dead", "rstb",
           "lock", "lol", "lor", "band_err")


def fit_path(corner):
    base = Path(os.environ.get("TXCLK_FITS", ROOT / "tests" / "cases" / "fits"))
    return base / f"{corner}.json"


def load_fit(corner, scale=1.0, power=1.0):
    """The corner's fit, its frequencies scaled by `scale` and, with power under 1, each band's
    curve flattened about the mid preset as f_mid (f / f_mid)^power (1 and 1 leave it as
    measured)."""
    import numpy as np
    from model import Fit
    data = json.loads(fit_path(corner).read_text())
    mid = data["presets"]["mid"]
    for band in data["bands"]:
        f = np.array(band["f"], dtype=float)
        if power != 1.0:
            fm = np.interp(mid, band["vctrl"], f) if len(f) > 1 else f[0]
            f = fm * (f / fm) ** power
        band["f"] = [float(x) * scale for x in f]
    return Fit(data)


def ps(seconds):
    return int(round(seconds * 1e12))


class Apb:
    """An APB requester on pclk, one transfer at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.busy = False
        self.transfers = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def _transfer(self, addr, write, data=0):
        if self.busy:
            raise RuntimeError("APB transfer started while another is in progress")
        self.busy = True
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = addr
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        # pready is tied high: the access ends at the next edge
        await ReadOnly()
        if not dut.pready.value.is_resolvable or int(dut.pready.value) != 1:
            self.busy = False
            raise RuntimeError("pready not high in the access phase")
        error = int(dut.pslverr.value)
        value = int(dut.prdata.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        self.busy = False
        self.transfers += 1
        return value, bool(error)

    async def read(self, addr):
        return await self._transfer(addr, False)

    async def write(self, addr, data):
        _, error = await self._transfer(addr, True, data)
        return error


class Reference:
    """The 40 MHz reference as a plan of edges: it can stop (high or low), skip edges and
    change its period from a time in the future."""

    def __init__(self, period_ps=REF_PS, running=True, first_ps=None):
        self.period = period_ps
        self.level = 0
        self.next_rise = (first_ps or period_ps) if running else None
        self.edge_at = self.next_rise
        self.rising_next = True
        self.stops = []         # (start_ps, end_ps): no edge in between
        self.changes = []       # (from_ps, period_ps)
        self.horizon = 0        # edges up to here are already handed out

    def _stopped(self, t):
        return any(a <= t < b for a, b in self.stops)

    def stop(self, start_ps, length_ps):
        if start_ps <= self.horizon:
            raise RuntimeError("a reference stop must lie in the future")
        self.stops.append((start_ps, start_ps + length_ps))

    def start(self, at_ps):
        """Start a reference that was never running."""
        if at_ps <= self.horizon:
            raise RuntimeError("the reference must start in the future")
        self.next_rise = at_ps
        self.edge_at = at_ps
        self.rising_next = True

    def set_period(self, from_ps, period_ps):
        self.changes.append((from_ps, period_ps))

    def edges(self, t0, t1):
        """Rising and falling edges in (t0, t1], in ps."""
        rises, falls = [], []
        while self.next_rise is not None and self.next_edge() <= t1:
            t, rising = self.next_edge(), self.rising_next
            for start, period in sorted(self.changes):
                if start <= t:
                    self.period = period
            self.changes = [c for c in self.changes if c[0] > t]
            if not self._stopped(t) and t > t0 and self.level != int(rising):
                (rises if rising else falls).append(t)
                self.level = int(rising)
            if rising:
                self.edge_at = t + self.period // 2
            else:
                self.edge_at = t + self.period - self.period // 2
            self.rising_next = not rising
        self.horizon = t1
        return rises, falls

    def next_edge(self):
        return self.edge_at

    def alive(self, t):
        return self.next_rise is not None and not self._stopped(t)


class Plant:
    """The analog top seen by the logic: the model's loop driven by the RTL's codes, the
    reference, and omux's sel_pll."""

    def __init__(self, dut, fit, ratio, reference, pfd_held=False):
        from model import Loop
        self.dut = dut
        self.fit = fit
        self.loop = Loop(fit, ratio=ratio, pfd_held=pfd_held)
        self.ref = reference
        self.t = 0
        self.sel_pll = 0
        self.halted = False
        self.codes_now = None
        self.trace = []          # (t_ps, state) at each change of the sequencer's state
        self.lock_wrong = []     # times at which lock was high with the ring off frequency
        self.dead_out = 0        # longest stretch with no clock on the selected side (ps)
        self._dead_since = None
        self.lor_seen = False
        self.on_step = []
        self.fb_rises = collections.deque()
        self.ref_rises = collections.deque()
        self.fb_shift = None     # t_ps -> ps added to fb as the logic sees it, not the PFD
        self._off_since = None
        dut.refo.value = 0
        dut.fb.value = 0
        dut.dn.value = 0
        dut.sel_pll.value = 0

    def codes(self):
        dut = self.dut
        for name in ("band", "trim", "r0", "r1", "plo", "pmid", "phi", "pfd_en", "vco_en",
                     "bias_en", "fs", "bypass", "dlim"):
            if not getattr(dut, name).value.is_resolvable:
                raise RuntimeError(f"output {name} is unknown at {self.t} ps")
        ratio_code = int(dut.r1.value) * 2 + int(dut.r0.value)
        if ratio_code not in CODE_RATIO:
            raise RuntimeError(f"ratio code {ratio_code} driven at {self.t} ps")
        presets = [p for p, n in (("lo", "plo"), ("mid", "pmid"), ("hi", "phi"))
                   if int(getattr(dut, n).value)]
        if len(presets) > 1:
            raise RuntimeError(f"presets {presets} on together at {self.t} ps")
        return {"band": int(dut.band.value), "trim": int(dut.trim.value),
                "ratio": CODE_RATIO[ratio_code], "preset": presets[0] if presets else None,
                "pfd_en": bool(int(dut.pfd_en.value)), "vco_en": bool(int(dut.vco_en.value)),
                "bias_en": bool(int(dut.bias_en.value)), "fs": bool(int(dut.fs.value)),
                "dlim": bool(int(dut.dlim.value))}

    def _watch(self, codes):
        dut = self.dut
        if int(dut.lor.value):
            self.lor_seen = True
        # lock held while fb gains or loses more than two edges on the reference's over 1.6 us
        horizon = self.t - 64 * REF_PS
        for edges in (self.fb_rises, self.ref_rises):
            while edges and edges[0] <= horizon:
                edges.popleft()
        off = self.t >= 64 * REF_PS and abs(len(self.fb_rises) - len(self.ref_rises)) > 2
        if int(dut.lock.value) and off:
            if self._off_since is None:
                self._off_since = self.t
            elif self.t - self._off_since > 64 * REF_PS:
                self.lock_wrong.append(self.t)
        else:
            self._off_since = None

        # omux: sel_pll follows bypass after the side's own edges; a dead side clears at once
        bypass = int(dut.bypass.value)
        if int(dut.pll_dead.value):
            self.sel_pll = 0
        elif not bypass and not self.sel_pll:
            self.sel_pll = 1
        elif bypass and self.sel_pll and (self.ref.alive(self.t) or int(dut.ref_dead.value)):
            self.sel_pll = 0
        dut.sel_pll.value = self.sel_pll

        # a clock on the selected output side
        alive = self.loop.running() if self.sel_pll else self.ref.alive(self.t)
        if alive:
            self._dead_since = None
        elif self._dead_since is None:
            self._dead_since = self.t
        else:
            self.dead_out = max(self.dead_out, self.t - self._dead_since)

    def state(self):
        value = self.dut.u_seq.state.value
        return STATES[int(value)] if value.is_resolvable else "X"

    async def run(self):
        dut = self.dut
        self.t = get_sim_time("ps")
        last_state = None
        while not self.halted:
            t1 = self.t + STEP_PS
            codes = self.codes()
            self.codes_now = codes
            self._watch(codes)
            rises, falls = self.ref.edges(self.t, t1)
            self.ref_rises.extend(rises)
            events = self.loop.advance(t1 * 1e-12, [r * 1e-12 for r in rises], codes)
            queue = [(r, 0, "refo", 1) for r in rises] + [(f, 0, "refo", 0) for f in falls]
            for te, name, level in events:
                if name == "fb" and self.fb_shift is not None:
                    queue.append((ps(te) + self.fb_shift(ps(te)), 1, name, level))
                elif name in ("fb", "dn"):
                    queue.append((ps(te), 1, name, level))
            heapq.heapify(queue)
            while queue:
                te, _, name, level = heapq.heappop(queue)
                now = get_sim_time("ps")
                if te > now:
                    await Timer(te - now, "ps")
                getattr(dut, name).value = level
                if name == "fb" and level:
                    self.fb_rises.append(te)
            now = get_sim_time("ps")
            if t1 > now:
                await Timer(t1 - now, "ps")
            self.t = t1
            state = self.state()
            if state != last_state:
                self.trace.append((self.t, state))
                last_state = state
            for hook in self.on_step:
                hook(self)


class Bench:
    """One test's surroundings: clocks, bus, reference and loop."""

    def __init__(self, dut, corner="tt", ratio=8, fit=None, reference=True, first_ps=None,
                 pfd_held=False):
        self.dut = dut
        self.fit = fit if fit is not None else load_fit(corner)
        self.ratio = ratio
        self.apb = Apb(dut)
        self.ref = Reference(running=reference, first_ps=first_ps)
        self.plant = Plant(dut, self.fit, ratio, self.ref, pfd_held=pfd_held)

    async def start(self):
        dut = self.dut
        dut.presetn.value = 0
        cocotb.start_soon(Clock(dut.pclk, PCLK_PS, "ps").start())
        # the plant's steps fall between reference edges, so fb shifted either way stays in its step
        # A case starts where the one before it ended, so the step's phase is taken from the
        # reference's own edges, not from the case's start.
        now = int(get_sim_time("ps"))
        phase = self.ref.edge_at if self.ref.edge_at is not None else 0
        await Timer((phase + REF_PS // 4 - now - 1) % (REF_PS // 2) + 1, "ps")
        self.plant_task = cocotb.start_soon(self.plant.run())
        await Timer(100, "ns")
        dut.presetn.value = 1
        for _ in range(4):
            await RisingEdge(dut.pclk)

    def now(self):
        return get_sim_time("ps")

    async def enable(self, ratio=None, bypass=True, manual_band=False, manual_trim=False):
        ratio = self.ratio if ratio is None else ratio
        ctrl = 1 | (int(bypass) << 2) | (RATIO_CODE[ratio] << 3)
        ctrl |= int(manual_band) << 5 | int(manual_trim) << 6
        error = await self.apb.write(CTRL, ctrl)
        if error:
            raise AssertionError("CTRL write refused")
        self.t_enable = self.now()

    async def status(self):
        value, error = await self.apb.read(STATUS)
        if error:
            raise AssertionError("STATUS read refused")
        return {"lock": value & 1, "lol": value >> 1 & 1, "lor": value >> 2 & 1,
                "band_err": value >> 3 & 1, "state": STATES[value >> 4 & 7]}

    async def wait_for(self, predicate, limit_us, step_ns=100):
        """Wait until predicate() holds, at most limit_us; returns the time in ps or None."""
        for _ in range(int(limit_us * 1000 / step_ns)):
            if predicate():
                return self.now()
            await Timer(step_ns, "ns")
        return self.now() if predicate() else None

    def locked(self):
        return self.dut.lock.value.is_resolvable and int(self.dut.lock.value) == 1

    def state(self):
        return self.plant.state()

    def expected(self, ratio=None):
        """Band and trim as the trim rule makes them from the fit."""
        return self.expected_on(self.fit, self.ratio if ratio is None else ratio)

    @staticmethod
    def expected_on(fit, ratio):
        """The model's search, counts, reserve and trim rule, with one band step away from the
        end that lacks the reserve (code +1 slows the ring, the architecture, Logic)."""
        from model import trim_rule
        mid = fit.presets["mid"]
        band = trim_rule.band_search(fit.at(mid), ratio * fit.fref)
        for _ in range(2):
            c_lo, c_hi = trim_rule.counts(fit, band, ratio)
            if trim_rule.reserve_ok(c_lo, c_hi):
                return band, trim_rule.trim_code(c_lo, c_hi, *trim_constants()), (c_lo, c_hi)
            band += 1 if 7 * c_lo - (c_hi - c_lo) > 1064 else -1
            if not 0 <= band <= 15:
                break
        raise trim_rule.TrimError(f"no band holds the target with its reserve at N = {ratio}")

    def vctrl(self):
        return self.plant.loop.vctrl


def check_locked(bench, ratio=None, label="", manual=None):
    """Band and trim as the trim rule makes them from the RTL's own counts, those counts
    within one of the fit's, the band one that the search can end in on the fit (either way
    at a count between 48 and 49), or one step from it where the sequencer stepped, vctrl in
    the window and no lock flag held off frequency."""
    from model import trim_rule
    dut = bench.dut
    ratio = bench.ratio if ratio is None else ratio
    band, trim = int(dut.band.value), int(dut.trim.value)
    if manual is not None:
        assert (band, trim) == manual, f"{label}band, trim {(band, trim)}, written {manual}"
    else:
        c_lo, c_hi = int(dut.u_seq.count_lo.value), int(dut.u_seq.count_hi.value)
        fit = bench.fit
        exact = [160 * fit.f(band, fit.presets[p]) / (ratio * fit.fref) for p in ("lo", "hi")]
        assert abs(c_lo - exact[0]) <= 1 and abs(c_hi - exact[1]) <= 1, \
            f"{label}counts {c_lo}, {c_hi} in band {band}; the fit gives {exact[0]:.2f}, {exact[1]:.2f}"
        assert trim_rule.reserve_ok(c_lo, c_hi), f"{label}band {band} taken without its reserve"
        rule = trim_rule.trim_code(c_lo, c_hi, *trim_constants())
        assert trim == rule, f"{label}trim {trim}, the rule gives {rule} for {c_lo}, {c_hi}"
        ends = trim_rule.search_ends(fit.at(fit.presets["mid"]), ratio * fit.fref)
        if int(dut.u_seq.stepped.value):
            ends = sorted({e + d for e in ends for d in (-1, 1)})
        assert band in ends, f"{label}band {band}, the search on the fit ends in {ends}"
    assert WINDOW[0] <= bench.vctrl() <= WINDOW[1], f"{label}vctrl {bench.vctrl():.3f} V"
    assert not bench.plant.lock_wrong, \
        f"{label}lock held off frequency at {bench.plant.lock_wrong[:3]} ps"


def us(ps_value):
    return ps_value / 1e6 if ps_value is not None else math.nan


def held_error_pct(samples, ratio, fref=FREF):
    """The held output's mean frequency over samples [(t_s, theta)] (theta the ring's phase in
    cycles) against N fref, in % (negative when slow)."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} phase samples over the loss")
    (t0, theta0), (t1, theta1) = samples[0], samples[-1]
    if not t1 > t0:
        raise ValueError(f"phase samples span {t1 - t0} s")
    if not theta1 > theta0:
        raise ValueError("the ring's phase did not advance over the loss")
    return 100 * ((theta1 - theta0) / (t1 - t0) / (ratio * fref) - 1)


class FastRing:
    """A stand-in for the analog top with fb at a fixed period and a three-state PFD of the
    fit's reset time: the reference runs at 40 MHz, and each target places one reference rise
    a given offset after an fb fall (negative: before it), a few fb periods into its own run;
    between runs one fb low phase is stretched to take the next run's phase."""

    def __init__(self, dut, fast_pct, reset_s, lead=5, tail=3):
        self.dut = dut
        self.t_fb = int(round(REF_PS / (1 + fast_pct / 100)))
        self.reset_ps = ps(reset_s)
        self.lead, self.tail = lead, tail
        self.up = self.dn = 0
        self.reset_at = None
        self.targets = []        # (fb fall, reference rise) of each run
        self.seen = []           # (fb fall, sequencer state, pfd_en) at each run's target
        dut.refo.value = 0
        dut.fb.value = 0
        dut.dn.value = 0
        dut.sel_pll.value = 0

    def _schedule(self, t0, t1, offsets):
        """Edges from t0: free running to t1, then one run for each offset."""
        refs = []
        first = (t0 // REF_PS + 1) * REF_PS
        fb, half = [], self.t_fb // 2
        t = t0 + REF_PS // 4
        while t + self.t_fb < t1:
            fb.append(t)
            t += self.t_fb
        for offset in offsets:
            r = ((t + (self.lead + 2) * self.t_fb) // REF_PS + 1) * REF_PS
            rise = r - offset - half - self.lead * self.t_fb
            start = fb[-1] + self.t_fb if fb else t
            if rise < start:
                rise += REF_PS * -(-(start - rise) // REF_PS)
                r = rise + offset + half + self.lead * self.t_fb
            for k in range(self.lead + 1 + self.tail):
                fb.append(rise + k * self.t_fb)
            self.targets.append((rise + self.lead * self.t_fb + half, r))
            t = fb[-1] + self.t_fb
        end = t + REF_PS
        refs = list(range(first, end, REF_PS))
        events = [(r, 2, "refo", 1) for r in refs] + [(r + REF_PS // 2, 2, "refo", 0) for r in refs]
        events += [(f, 1, "fb", 1) for f in fb] + [(f + half, 1, "fb", 0) for f in fb]
        return sorted(events), end

    async def run(self, t1, offsets):
        """Drive the edges; the PFD follows pfd_en as the DUT drives it."""
        dut = self.dut
        events, end = self._schedule(int(get_sim_time("ps")), int(t1), offsets)
        falls = {f for f, _ in self.targets}
        heapq.heapify(events)
        while events:
            te, _, name, level = heapq.heappop(events)
            now = get_sim_time("ps")
            if te > now:
                await Timer(te - now, "ps")
            enabled = int(dut.pfd_en.value) == 1 if dut.pfd_en.value.is_resolvable else False
            if name == "reset":
                if self.reset_at == te:
                    self.reset_at = None
                    self.up = self.dn = 0
            else:
                getattr(dut, name).value = level
                if name == "fb" and not level and te in falls:
                    state = dut.u_seq.state.value
                    self.seen.append((te, STATES[int(state)] if state.is_resolvable else "X",
                                      enabled))
                if level and enabled and self.reset_at is None:
                    if name == "refo":
                        self.up = 1
                    else:
                        self.dn = 1
                if not enabled:
                    self.up = self.dn = 0
                    self.reset_at = None
                if self.up and self.dn and self.reset_at is None:
                    self.reset_at = te + self.reset_ps
                    heapq.heappush(events, (self.reset_at, 0, "reset", 0))
            dut.dn.value = self.dn
        return end
