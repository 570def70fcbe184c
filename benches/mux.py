#!/usr/bin/env python3
"""mux bench: shortest high or low phase through the bypass mux (figure mux.min_phase_pct).

Row mux_phase (the specification's table): "Shortest high or low phase through the bypass mux,
% of the faster clock's period", min 40, once for each N (SIGNOFF_RATIO).

Deck: obuf (driven by an ideal differential loop clock at N x 40 MHz, 120 ps ramps, the
ring's rail-to-rail form) -> omux.pll; an ideal 40 MHz reference with 1 ns 10-90% edges
straight into omux.ref, where the product has the pfd's buffered refo (the reference path
through the pfd is not in this bench; its 1 ns edges are slower than refo's, the harder case
for the mux's input buffer); omux.o -> odrv -> each leg with its four loads (0.5 mm wire
as a pi 50 fF, 44 ohm, 50 fF, and a 15 fF clock pin, four branches a leg: the common
stimuli's txclk_load).

One transient, 20 windows, all times from a fixed seed:
  - 8 switches ref -> pll and 8 pll -> ref: each at a seeded instant against the reference, and
    each after a seeded stretch of one loop-clock low phase, which sets a new phase of pll
    against ref (8 seeded phases each way);
  - the loop clock frozen in a high phase (at a seeded point in its first tenth, the hard
    case for the dead-side clear) and in a low phase (anywhere), pll_dead and bypass raised
    at the freeze (pll_dead is vco_en low, so the flag comes with the freeze);
  - the reference frozen high (first tenth) and low, ref_dead raised and bypass dropped at
    the freeze.
Figure: the shortest high or low phase of clk_p and of clk_n at vdd/2 over the whole run after
reset, as % of the loop clock's period (the faster clock). After each switch the output must
follow the selected clock (in a 16 ns check span after the switch's longest settling time,
every edge of it within 2 ns, and no extra edge); a window where it does not sets the
figure to 0 (the design review, DR-8).
Integration: trap, xmu = 0.45 (slightly damped): with plain trap (xmu = 0.5) the run at ff,
N = 10 stopped on "timestep too small" at node pllc (obuf's output, 10 fF of planned wire) at
602.9 ns, while the loop clock was stopped. Time step cap T/10 between edges. The reference's
1.25 ns ramps carry extra points on their own straight line (REF_INNER) where the input
buffer switches: without them the step control took a 312 ps step over a whole reference
edge (tt, N = 8, the earlier omux), and the latches' state at the end of that step was set
by the Newton solution rather than by the circuit (a ref-side flop flipped); at ff, N = 10
the present omux failed to switch to ref in the same way with a T/10 step and switched
correctly with a 25 ps step (same deck cut at 480 ns).
Prints only figures on stdout; logs go to $SIGNOFF_DIR.
"""
import os
import sys

import numpy as np

sys.dont_write_bytecode = True   # no __pycache__ in the repo
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from outbench import Bench, crossings  # noqa: E402

B = Bench("mux")
RUN, log, fail = B.run, B.log, B.fail
N, VDD = B.n, B.vdd

T = 1.0 / (40e6 * N)          # loop clock period (the faster clock)
TR = 25e-9                    # reference period
RAMP_P = 120e-12              # loop clock 0-100% ramp (ring latch outputs)
RAMP_R = 1.25e-9              # reference 0-100% ramp: 1 ns 10-90%
RAMP_C = 100e-12              # control inputs
REF_INNER = (0.375, 0.5, 0.625)   # breakpoints inside the reference's slow ramp (see Integration)

rng = np.random.default_rng(7100 + N)   # fixed seed: same phases at every corner

# ---------------------------------------------------------------- scenario
class Clock:
    """A 50% clock built edge by edge: stretch a low phase, freeze inside a phase, resume."""

    def __init__(self, period, first):
        self.half = period / 2
        self.edges = []          # (time, level after the edge)
        self.level = 0
        self.next = first        # time of the next edge
        self.stretch = 0.0

    def run_to(self, t_to):
        while self.next < t_to:
            self.level = 1 - self.level
            self.edges.append((self.next, self.level))
            h = self.half
            if self.level == 0 and self.stretch > 0:
                h += self.stretch
                self.stretch = 0.0
            self.next += h

    def freeze(self, t_from, level, frac):
        """Run until a phase of 'level' starts at or after t_from; freeze at frac of it."""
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


plan = ["toP", "toR", "toP", "pHigh", "toP", "pLow", "toP", "toR", "rHigh", "toR", "rLow",
        "toR", "toP", "toR", "toP", "toR", "toP", "toR", "toP", "toR"]
assert plan.count("toP") == 8 and plan.count("toR") == 8
T_START = 75e-9               # reset until 10 ns (bypass = 1): ref side up by ~60 ns
CHECK_AFTER_FREEZE = {"p": (60e-9, 16e-9),   # to ref: two ref falling edges after the clear
                      "r": (16e-9, 16e-9)}   # to pll: two loop-clock falling edges
pll = Clock(T, 0.3e-9)
ref = Clock(TR, 2e-9)
bypass_ev = [(0.0, 1)]
plldead_ev = [(0.0, 0)]
refdead_ev = [(0.0, 0)]
checks = []                   # (t_a, t_b, 'P' or 'R')
freezes = []                  # (kind, freeze time)


def freeze_window(kind, t):
    """Freeze one clock in a high (first tenth, the hard case for the clear) or low phase
    (anywhere); its dead flag and the select move at the freeze; the other clock takes over.
    Returns the start of the next window."""
    frozen, other = (pll, ref) if kind[0] == "p" else (ref, pll)
    dead_ev = plldead_ev if kind[0] == "p" else refdead_ev
    settle, span = CHECK_AFTER_FREEZE[kind[0]]
    other.run_to(t)
    high = kind.endswith("High")
    frac = float(rng.uniform(0.0, 0.1) if high else rng.uniform(0.02, 0.98))
    tf = frozen.freeze(t + float(rng.uniform(0.0, 1.0)) * TR, 1 if high else 0, frac)
    freezes.append((kind, tf))
    bypass_ev.append((tf, 1 if kind[0] == "p" else 0))
    dead_ev.append((tf, 1))
    checks.append((tf + settle, tf + settle + span, "R" if kind[0] == "p" else "P"))
    t = tf + settle + span + 3e-9
    other.run_to(t)
    dead_ev.append((t - 2e-9, 0))
    frozen.resume(t)
    return t


t = T_START
for kind in plan:
    if kind in ("toP", "toR"):
        pll.run_to(t)
        ref.run_to(t)
        pll.stretch = float(rng.uniform(0.0, 1.0)) * T      # a seeded new phase of pll vs ref
        ts = t + 4e-9 + float(rng.uniform(0.0, 1.0)) * TR   # a seeded instant against ref
        bypass_ev.append((ts, 0 if kind == "toP" else 1))
        # done within two ref periods, three loop periods (one stretched) and the gate delays
        t_ok = ts + 53e-9 + 3.5 * T
        checks.append((t_ok, t_ok + 16e-9, "P" if kind == "toP" else "R"))
        t = t_ok + 17e-9
    else:
        t = freeze_window(kind, t)
T_END = t + 5e-9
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


# ---------------------------------------------------------------- deck
tstep = T / 10
deck = f"""mux bench N={N}
{B.includes()}
.option method=trap xmu=0.45
vdd vdd 0 {{vdd}}
vip ip 0 {pwl_clock(p_edges, RAMP_P, VDD)}
vin in 0 {pwl_clock(p_edges, RAMP_P, VDD, invert=True)}
vref ref 0 {pwl_clock(r_edges, RAMP_R, VDD, inner=REF_INNER)}
vbyp bypass 0 {pwl_ctrl(bypass_ev, VDD)}
vpd pll_dead 0 {pwl_ctrl(plldead_ev, VDD)}
vrd ref_dead 0 {pwl_ctrl(refdead_ev, VDD)}
vrst rstb 0 pwl(0 0 10n 0 10.1n {VDD})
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
wrdata {RUN}/mux_wave.txt v(clk_p) v(clk_n) v(pllc) v(ref) v(sel_pll)
.endc
.end
"""
d = B.ngspice("mux_deck", deck, "mux_wave.txt", T_END)
tt = d[:, 0]
sig = {"clk_p": d[:, 1], "clk_n": d[:, 3], "pll": d[:, 5], "ref": d[:, 7]}

th = VDD / 2
res = {}
ok_follow = True
for leg in ("clk_p", "clk_n"):
    tc, rs = crossings(tt, sig[leg], th)
    m = tc > T_START - 20e-9
    tcs = tc[m]
    if len(tcs) < 10:
        fail("%s barely switches" % leg)
    ph = np.diff(tcs)
    res[leg] = float(ph.min()) / T * 100.0
    k = int(np.argmin(ph))
    log("%s: shortest phase %.1f ps at %.3f ns (%s)" % (leg, ph.min() * 1e12, tcs[k] * 1e9,
                                                        "high" if rs[m][k] else "low"))
# follow checks on clk_p (clk_n is its complement: checked the same way, inverted)
src = {}
for nm in ("pll", "ref"):
    src[nm] = crossings(tt, sig[nm], th)
for leg, inv in (("clk_p", False), ("clk_n", True)):
    tc, rs = crossings(tt, sig[leg], th)
    if inv:
        rs = ~rs
    for (a, b, s) in checks:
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
            log("%s does not follow %s in [%.2f, %.2f] ns: %d source edges, %d output edges"
                % (leg, s, a * 1e9, b * 1e9, len(se), len(oe)))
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
