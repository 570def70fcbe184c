#!/usr/bin/env python3
"""mux bench: shortest high or low phase through the bypass mux (row mux_phase)."""
import os
import sys

import numpy as np

sys.dont_write_bytecode = True   # no __pycache__ in the repo
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from outbench import Bench, crossings, runts  # noqa: E402

B = Bench("mux")
RUN, log, fail = B.run, B.log, B.fail
N, VDD = B.n, B.vdd

T = 1.0 / (40e6 * N)          # loop clock period (the faster clock)
TR = 25e-9                    # reference period
RAMP_P = 120e-12              # loop clock 0-100% ramp (ring latch outputs)
RAMP_R = 1.25e-9              # reference 0-100% ramp: 1 ns 10-90%
RAMP_C = 100e-12              # control inputs
REF_INNER = (0.375, 0.5, 0.625)   # breakpoints inside the reference ramp (see Integration)
T_RST = 4e-9                  # rstb rises
# margins of the window schedule (see Window lengths)
M_REQ = 1.0e-9                # a clock edge this soon after a request or a clear may miss it
M_REF = 2.5e-9                # reference ramp start to the enable settled (ramp mid 0.63 ns)
M_PLL = 1.0e-9                # loop-clock ramp start to the enable settled
M_CLR = 5.0e-9                # dead flag to the clear done (rppd/cap_cmim delay ~2.5 ns at tt)
SPAN_P = 8e-9                 # check span on the loop clock (2.5 to 4 periods)
SPAN_R = 16e-9                # check span on the reference (at least one edge)

rng = np.random.default_rng(7100 + N)   # fixed seed: same phases at every corner


# scenario
class Clock:
    """A 50% clock built edge by edge: stretch a low phase, freeze inside a phase, resume."""

    def __init__(self, period, first):
        self.half = period / 2
        self.edges = []          # (time, level after the edge)
        self.level = 0
        self.next = first        # time of the next edge
        self.stretch = 0.0

    def step(self):
        self.level = 1 - self.level
        self.edges.append((self.next, self.level))
        h = self.half
        if self.level == 0 and self.stretch > 0:
            h += self.stretch
            self.stretch = 0.0
        self.next += h

    def run_to(self, t_to):
        count = 0
        while self.next < t_to:
            count += 1
            if count > 100000:
                fail("clock not built")
            self.step()

    def fall_after(self, t_from, n=1):
        """Start time of the n-th falling edge at or after t_from (the clock is built to it)."""
        count = 0
        found = [te for te, lv in self.edges if lv == 0 and te >= t_from]
        while len(found) < n:
            count += 1
            if count > 1000:
                fail("edge not found")
            self.step()
            if self.level == 0 and self.edges[-1][0] >= t_from:
                found.append(self.edges[-1][0])
        return found[n - 1]

    def freeze(self, t_from, level, frac):
        """Run until a phase of 'level' starts at or after t_from; freeze at frac of it."""
        self.stretch = 0.0
        count = 0
        while True:
            count += 1
            if count > 1000:
                fail("freeze not placed")
            self.level = 1 - self.level
            te = self.next
            self.edges.append((te, self.level))
            self.next += self.half
            if te >= t_from and self.level == level:
                return te + frac * self.half

    def resume(self, t_res):
        self.next = t_res        # the next edge (to the other level) comes at t_res


plan = ["pHigh", "toP", "toR", "rHigh", "pLow", "rLow", "toR", "toP"]
pll = Clock(T, 0.3e-9)
ref = Clock(TR, 1e-9)
bypass_ev = [(0.0, 0)]
plldead_ev = [(0.0, 0)]
refdead_ev = [(0.0, 0)]
checks = []                   # (t_a, t_b, 'P' or 'R', window)
freezes = []                  # (kind, freeze time)
starts = []                   # (window, kind, time the new side's enable must have risen)

# start: the clears end M_CLR after rstb; the pll side turns on at the second loop-clock
# falling edge after that
t_on = pll.fall_after(pll.fall_after(T_RST + M_CLR + M_REQ) + 1e-12) + M_PLL
starts.append(("start", "P", t_on))
checks.append((t_on, t_on + SPAN_P, "P", "start"))
t = t_on + SPAN_P
for w, kind in enumerate(plan):
    name = "%d:%s" % (w + 1, kind)
    if kind == "toP":            # from ref to pll
        pll.run_to(t)
        pll.stretch = float(rng.uniform(0.0, 1.0)) * T      # a seeded new phase of pll vs ref
        ts = t + float(rng.uniform(0.0, 1.0)) * TR           # a seeded instant against ref
        bypass_ev.append((ts, 0))
        f1 = ref.fall_after(ts + M_REQ)
        f2 = ref.fall_after(f1 + 1e-12)                       # en_r falls after f2
        p1 = pll.fall_after(f2 + M_REF + M_REQ)
        p2 = pll.fall_after(p1 + 1e-12)                       # en_p rises after p2
        a = p2 + M_PLL
        starts.append((name, "P", a))
        checks.append((a, a + SPAN_P, "P", name))
        t = a + SPAN_P
    elif kind == "toR":          # from pll to ref
        pll.run_to(t)
        pll.stretch = float(rng.uniform(0.0, 1.0)) * T
        ts = t + float(rng.uniform(0.0, 1.0)) * TR
        bypass_ev.append((ts, 1))
        p1 = pll.fall_after(ts + M_REQ)
        p2 = pll.fall_after(p1 + 1e-12)                       # en_p falls after p2
        f1 = ref.fall_after(p2 + M_PLL + M_REQ)
        f2 = ref.fall_after(f1 + 1e-12)                       # en_r rises after f2
        a = f2 + M_REF
        starts.append((name, "R", a))
        checks.append((a, a + SPAN_R, "R", name))
        # the output stays on ref until two reference falling edges after the next request,
        # so a following switch to pll may start before this check ends
        t = a if (w + 1 < len(plan) and plan[w + 1] == "toP") else a + SPAN_R
    else:                        # a clock frozen high or low, its dead flag and the select move
        high = kind.endswith("High")
        frac = float(rng.uniform(0.0, 0.1) if high else rng.uniform(0.02, 0.98))
        # the stop at a seeded instant against the other clock: against ref within one of its
        # periods, against pll within one loop-clock period
        t_from = t + float(rng.uniform(0.0, 1.0)) * (TR if kind[0] == "p" else T)
        if kind[0] == "p":       # loop clock stops while selected: to ref
            tf = pll.freeze(t_from, 1 if high else 0, frac)
            bypass_ev.append((tf, 1))
            plldead_ev.append((tf, 1))
            f1 = ref.fall_after(tf + M_CLR + M_REQ)
            f2 = ref.fall_after(f1 + 1e-12)
            a = f2 + M_REF
            starts.append((name, "R", a))
            checks.append((a, a + SPAN_R, "R", name))
            plldead_ev.append((a, 0))                     # vco_en back: the ring restarts
            pll.resume(a + 1e-9)
            t = a + 1e-9 if (w + 1 < len(plan) and plan[w + 1] == "toP") else a + SPAN_R
        else:                    # reference stops while selected: to pll
            ref.run_to(t)
            tf = ref.freeze(t_from, 1 if high else 0, frac)
            bypass_ev.append((tf, 0))
            refdead_ev.append((tf, 1))
            p1 = pll.fall_after(tf + M_CLR + M_REQ)
            p2 = pll.fall_after(p1 + 1e-12)
            a = p2 + M_PLL
            starts.append((name, "P", a))
            checks.append((a, a + SPAN_P, "P", name))
            refdead_ev.append((a, 0))                     # the reference is back
            ref.resume(a + 1e-9)
            t = a + SPAN_P
        freezes.append((kind, tf))
T_END = t + 2e-9
pll.run_to(T_END)
ref.run_to(T_END)
p_edges, r_edges = pll.edges, ref.edges


def pwl(edges, ramp, hi, lo=0.0, start=None, inner=()):
    """PWL of a clock; inner: fractions of the ramp where extra points (on the same straight
    line) are placed, so the step control has a breakpoint where the input buffer switches."""
    pts = []
    lvl0 = start if start is not None else (1 - edges[0][1])
    prev = hi if lvl0 else lo
    pts.append((0.0, prev))
    for te, lv in sorted(edges):
        v = hi if lv else lo
        if te <= 0:
            pts[0] = (0.0, v)
            prev = v
            continue
        pts.append((te, prev))
        for fr in inner:
            pts.append((te + fr * ramp, prev + fr * (v - prev)))
        pts.append((te + ramp, v))
        prev = v
    s = " ".join("%.6e %.4f" % p for p in pts)
    return "pwl(" + s + ")"


def pwl_clock(edges, ramp, hi, invert=False, inner=()):
    e = [(t0, (1 - l) if invert else l) for t0, l in edges]
    return pwl(e, ramp, hi, start=(1 if invert else 0), inner=inner)


def pwl_ctrl(events, hi):
    ev = sorted(events)
    pts = [(0.0, hi if ev[0][1] else 0.0)]
    prev = pts[0][1]
    for te, lv in ev[1:]:
        v = hi if lv else 0.0
        pts.append((te, prev))
        pts.append((te + RAMP_C, v))
        prev = v
    return "pwl(" + " ".join("%.6e %.4f" % p for p in pts) + ")"


# deck
tstep = T / 10
OPTION = ".option method=trap xmu=0.3"
deck = f"""mux bench N={N}
{B.includes()}
{OPTION}
vdd vdd 0 {{vdd}}
vip ip 0 {pwl_clock(p_edges, RAMP_P, VDD)}
vin in 0 {pwl_clock(p_edges, RAMP_P, VDD, invert=True)}
vref ref 0 {pwl_clock(r_edges, RAMP_R, VDD, inner=REF_INNER)}
vbyp bypass 0 {pwl_ctrl(bypass_ev, VDD)}
vpd pll_dead 0 {pwl_ctrl(plldead_ev, VDD)}
vrd ref_dead 0 {pwl_ctrl(refdead_ev, VDD)}
vrst rstb 0 pwl(0 0 {T_RST:.4e} 0 {T_RST + 1e-10:.4e} {VDD})
vib ibn 0 0
iib ib ibn 10u
xbuf vdd 0 ip in ib pllc obuf
xmux vdd 0 pllc ref bypass pll_dead ref_dead rstb mo sel_pll omux
xdrv vdd 0 mo clk_p clk_n odrv
xlp clk_p 0 txclk_load
xln clk_n 0 txclk_load
.tran {tstep:.4e} {T_END:.6e} 0 {tstep:.4e}
.control
run
wrdata {RUN}/mux_wave.txt v(clk_p) v(clk_n) v(pllc) v(ref) v(sel_pll) v(xmux.en_r)
.endc
.end
"""
d = B.ngspice("mux_deck", deck, "mux_wave.txt", T_END)
tt = d[:, 0]
sig = {"clk_p": d[:, 1], "clk_n": d[:, 3], "pll": d[:, 5], "ref": d[:, 7],
       "en_p": d[:, 9], "en_r": d[:, 11]}

th = VDD / 2
# when each switch's new side actually turned on, against the start of its check
for name, side, a in starts:
    tc, rs = crossings(tt, sig["en_p" if side == "P" else "en_r"], th)
    up = tc[rs & (tc < a + 40e-9)]
    before = up[up < a]
    if len(before):
        log("%-8s en_%s up at %.3f ns, %.2f ns before its check" % (name, side.lower(),
                                                                   before[-1] * 1e9,
                                                                   (a - before[-1]) * 1e9))
    else:
        log("%-8s en_%s not up by its check at %.3f ns" % (name, side.lower(), a * 1e9))
res = {}
ok_follow = True
for leg in ("clk_p", "clk_n"):
    tc, rs = crossings(tt, sig[leg], th)
    m = tc > T_RST
    tcs = tc[m]
    if len(tcs) < 10:
        fail("%s barely switches" % leg)
    ph = np.diff(tcs)
    res[leg] = float(ph.min()) / T * 100.0
    k = int(np.argmin(ph))
    log("%s: shortest phase %.1f ps at %.3f ns (%s)" % (leg, ph.min() * 1e12, tcs[k] * 1e9,
                                                        "high" if rs[m][k] else "low"))
    # a runt never reaches vdd/2, so the phases above miss it: it counts as a phase of 0
    after = tt > T_RST
    short = runts(tt[after], sig[leg][after], VDD)
    if short.size:
        res[leg] = 0.0
        log("%s: %d runts (crossing vdd/4 or 3 vdd/4, not vdd/2), the first at %.3f ns"
            % (leg, short.size, short[0] * 1e9))
# follow checks on clk_p (clk_n is its complement: checked the same way, inverted)
src = {}
for nm in ("pll", "ref"):
    src[nm] = crossings(tt, sig[nm], th)
for leg, inv in (("clk_p", False), ("clk_n", True)):
    tc, rs = crossings(tt, sig[leg], th)
    if inv:
        rs = ~rs
    for (a, b, s, name) in checks:
        stc, srs = src["pll" if s == "P" else "ref"]
        ms = (stc >= a) & (stc < b)
        se = stc[ms]
        sr = srs[ms]
        mo = (tc >= a) & (tc < b + 2e-9)
        mx = (tc >= a + 2e-9) & (tc < b)
        oe = tc[mo]
        orr = rs[mo]
        good = len(se) >= 1
        for te, rr in zip(se, sr):
            hit = (oe > te) & (oe < te + 2e-9) & (orr == rr)
            if not hit.any():
                good = False
                break
        if int(mx.sum()) > len(se):
            good = False
        if not good:
            ok_follow = False
            log("%s does not follow %s after %s in [%.2f, %.2f] ns: %d source edges, "
                "%d output edges" % (leg, s, name, a * 1e9, b * 1e9, len(se), len(oe)))
# the phases around each freeze (log): clk_p's next two edges after it, and the phase between
tcp, rsp = crossings(tt, sig["clk_p"], th)
for kind, tf in freezes:
    after = tcp[tcp > tf]
    sense = rsp[tcp > tf]
    if len(after) >= 2:
        log("%s: frozen at %.3f ns; clk_p %s at +%.1f ps, %s at +%.1f ps: %s phase %.1f ps"
            % (kind, tf * 1e9, "rises" if sense[0] else "falls", (after[0] - tf) * 1e12,
               "rises" if sense[1] else "falls", (after[1] - tf) * 1e12,
               "high" if sense[0] else "low", (after[1] - after[0]) * 1e12))
log("windows: %d, checks: %d, end %.3f us" % (len(plan), len(checks), T_END * 1e6))
for leg in ("clk_p", "clk_n"):
    v = res[leg] if ok_follow else 0.0
    log("%s min phase %.2f %% of T (follow %s)" % (leg, res[leg], ok_follow))
    print("min_phase_pct = %.3f" % v)
