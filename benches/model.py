#!/usr/bin/env python3
"""Benches `model` and `loop`: blocks measured, the fitted model, the RTL, the transistor loop."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# the package model/ must win over this script's own name
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
# before benches/loop.py, which puts benches/ first on the path
from model import Fit, Loop, analysis, trim_rule  # noqa: E402
from model.fit import PFD_OFFSETS, Detector, FitError  # noqa: E402
import loop as lb  # noqa: E402
import loopmeas  # noqa: E402
import stepmeas  # noqa: E402

BenchError = lb.BenchError
RUN, VDD, FREF = lb.RUN, lb.VDD, lb.FREF
RATIOS = (8, 10, 12)
# the RTL's ratio from reset (ctrl.ratio 00): its plant runs at it until the bench writes N
RESET_RATIO = 8
PRESETS = {"lo": 0.333, "mid": 0.48, "hi": 0.625}
# ring points: the step gives 50 a cycle at RING_FAST times a point's guess (tools, ngspice),
# the length 10 edges at RING_SLOW times it; a point outside them runs again
RING_FAST = 1.05
RING_SLOW = 0.95
# a first guess of band b at mid, f(0) / (1 + 0.115 b) (the bank's capacitance adds to the
# ring's own), and the tt curves' mean shape across the window, f / f(mid)
MID_SHAPE = 0.115
V_SHAPE = (0.64, -0.65)
# a band that comes within 3% of lacking the reserve at a window end gets its step's band
RESERVE_SLACK = 0.03
PFD_TRIM = 4                # the detector's curve is measured at this trim code
PFD_SECANT = 2              # secant runs after the first two points (0 and -25 ps)
PFD_SEARCH = 100e-12        # the secant's steps held within +-100 ps
BIAS_EN_AT = 20e-9          # bias_en's rise in the bias settling runs
BIAS_STOP_FS = 2e-6         # fs high: within 0.01% by 0.5 us at tt
BIAS_STOP = 30e-6           # fs low: the replica filter's Rf Cf (about 4 us) sets the tail
PRESET_AT = 10e-9           # the hi preset's gate on in the preset run
PRESET_STOP = 0.4e-6
STEP = 250e-12              # the reference's phase step
N_CLOSED = 4                # periods closed from the first compared edge
N_HELD = 10                 # periods measured before the step (row `locked`)
N_AFTER = 30                # periods after the step
LEFT_AT = 10                # step_left_pct: periods after the step
# the whole deck at reltol 1e-3: at 3e-3 the transistors' step at tt, N = 12 fitted a loop
# gain 0.80 of the model's, at 1e-3 0.89 (design failures, model)
RELTOL = 1e-3
# the whole deck at 100 steps a ring cycle: at 50 the ring's edges carry a numerical phase
# error that beats with the reference (tt, N = 8: locked 107 ppm at 50, 42 at 100; ss,
# N = 10: loop gain -14.3% at 50, -4.3% at 100; design failures, loop)
STEPS = 100
N_FREE = 2                  # free runs that correct v0


def vgrid():
    """The control voltages of a whole curve: the window's ends, the three presets and the
    points half way between neighbouring presets. Without the half-way points the PCHIP slope
    read K' 2.8% high at ss, N = 12's lock voltage, 30 mV below mid (design failures, loop
    gain)."""
    presets = sorted(PRESETS.values())
    halves = [(a + b) / 2 for a, b in zip(presets, presets[1:])]
    return sorted({*lb.R_WINDOW, *(round(k * VDD, 4) for k in presets + halves)})


# the bands the sequencer can reach

search_reach = trim_rule.search_ends


def reserve_reach(curves, band, target):
    """The band the sequencer steps to from `band` when the target lies less than 5% inside a
    window end (code +1 slows the ring), taken RESERVE_SLACK early: [] or [band +- 1]."""
    vs, fs = curves[band]
    if len(vs) < 2:
        raise BenchError(f"band {band} has no curve to judge its reserve")
    steps = []
    if fs[0] > 0.95 * target * (1 - RESERVE_SLACK) and band < 15:
        steps.append(band + 1)
    if fs[-1] < 1.05 * target * (1 + RESERVE_SLACK) and band > 0:
        steps.append(band - 1)
    return steps


def model_bands(f_mid):
    return sorted({b for n in RATIOS for b in search_reach(f_mid, n * FREF)})


def model_steps(f_mid, curves):
    return sorted({s for n in RATIOS for b in search_reach(f_mid, n * FREF)
                   for s in reserve_reach(curves, b, n * FREF)})


# blocks

def ring_frequency(edges, guess, fast=RING_FAST):
    """f = 6 / (t10 - t4) from a point's rising edges, or None and a corrected guess where
    there are fewer than 10 edges (from the last period, or guess / 3 with fewer than 3) or the
    ring ran faster than `fast` times its guess."""
    edges = np.asarray(edges, float)
    if edges.size < 10:
        if edges.size < 3:
            return None, guess / 3
        return None, 1 / (edges[-1] - edges[-2])
    f = 6 / (edges[9] - edges[3])
    if not f > 0:
        raise BenchError(f"ring: edges not in order ({edges[3]:.4g}, {edges[9]:.4g} s)")
    if f > fast * guess:
        return None, f
    return f, None


def ring_table(points, guess, tag, fast=RING_FAST, slow=RING_SLOW):
    """f (Hz) of the ring with its loads at each (band, vctrl) point: bias, vtoi, vco_core, obuf,
    div2 on op and its dummy on on, the ring started at 0.5 ns, f = 6 / (t10 - t4) of op's
    rising edges. One ngspice process a band, with the bank's open plates started at their
    running level (bank_ic): from the operating point's level they creep for microseconds and
    the first edges run slow. Each point's step gives 50 a cycle at `fast` times its guess and
    its length 10 edges at `slow` times it; a point with too few edges or faster than that runs
    again from a corrected guess (ring_frequency)."""
    found = {}
    todo = {p: guess(*p) for p in points}
    for attempt in range(3):
        for band in sorted({b for b, _ in todo}):
            runs = []
            for b, v in sorted(p for p in todo if p[0] == band):
                fg = todo[(b, v)]
                bits = lb.band_bits(b)
                step = 1 / (fast * fg) / 50
                runs += [f"alter vb{j} dc={VDD * bits[j]}" for j in range(4)]
                runs += [f"alter vvc dc={v:.6f}",
                         f"tran {step:.4g} {lb.ring_stop(slow * fg):.4g} 0 {step:.4g}",
                         f"wrdata {RUN}/ring_{tag}_{attempt}_{b}_{v:.4f}.txt v(op)",
                         "destroy all"]
            body = "\n".join([
                "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})", "vvc vctrl 0 0.5",
                "vfs fs 0 0", lb.logic("bias_en", 1),
                *(f"vb{j} b{j} 0 0" for j in range(4)),
                "xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias",
                "xvtoi vdd 0 vctrl ib_vtoi vn2 vp1 fs vtoi",
                "xvco vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core",
                "xobuf vdd 0 op on ib_out pllck obuf",
                "xdiv2 vdd 0 op ck2 div2", "xdiv2d vdd 0 on ck2d div2",
                *lb.bank_ic(band, vco="xvco"),
                ".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
                "option numdgt=12", *runs, "quit", ".endc"])
            lb.ngspice(f"ring_{tag}_{attempt}_b{band}", body)
        again = {}
        for (b, v), fg in todo.items():
            cols = loopmeas.read_wrdata(RUN / f"ring_{tag}_{attempt}_{b}_{v:.4f}.txt")
            e = loopmeas.rising_edges(cols["_scale"], loopmeas.column(cols, "v(op)"),
                                      VDD / 2, 0.1 * VDD)
            f, retry = ring_frequency(e, fg, fast)
            if f is None:
                again[(b, v)] = retry
            else:
                found[(b, v)] = f
        if not again:
            return found
        todo = again
    raise BenchError(f"ring: no frequency at {sorted(todo)[:3]}")


class MidTable:
    """f at the mid preset by band, each band measured when it is first read (ring_table, one
    process a band, from the guess f0 / (1 + k b) between the end bands)."""

    def __init__(self, ends, tag):
        self.vmid = round(PRESETS["mid"] * VDD, 4)
        self.found = dict(ends)
        f0, f15 = ends[(0, self.vmid)], ends[(15, self.vmid)]
        self.f0, self.k = f0, (f0 / f15 - 1) / 15
        self.tag = tag

    def __getitem__(self, band):
        if not 0 <= band <= 15:
            raise IndexError(band)
        if (band, self.vmid) not in self.found:
            self.found.update(ring_table([(band, self.vmid)],
                                         lambda b, v: self.f0 / (1 + self.k * b), self.tag))
        return self.found[(band, self.vmid)]


def ring_curves(pick, tag, more=None):
    """Bands 0 and 15 at the mid preset, with room for 0.65 to 1.5 times their guess (the
    corners' spread; their frequencies guess the others'); the other bands at mid as
    pick(f_mid) and more(f_mid, curves) read them (MidTable); the bands pick returns at every
    point of vgrid(), then the bands more adds: {band: (vctrl list, f list)}, a band not read
    with no points. A whole curve measures its mid point again with its other points: the end
    bands' first mid point runs at a finer step (fast=1.5 of a coarse guess), which reads the
    ring up to 0.2% faster than the curve's 50 steps a cycle and bends the curve's slope on
    either side of mid."""
    volts = vgrid()
    vmid = round(PRESETS["mid"] * VDD, 4)
    ends = ring_table([(0, vmid), (15, vmid)], lambda b, v: 700e6 / (1 + MID_SHAPE * b),
                      tag + "e", fast=1.5, slow=0.65)
    f_mid = MidTable(ends, tag + "m")
    a, c = V_SHAPE

    def shape(b, v):
        return f_mid[b] * math.exp(a * (v - vmid) + c * (v - vmid) ** 2)

    full = {}
    bands = sorted(set(pick(f_mid)))
    for rnd in range(2):
        full.update(ring_table([(b, v) for b in bands for v in volts], shape, f"{tag}f{rnd}"))
        curves = {}
        for b in range(16):
            points = {**f_mid.found, **full}
            vs = [v for v in volts if (b, v) in points]
            curves[b] = (vs, [points[(b, v)] for v in vs])
        done = {b for b in range(16) if len(curves[b][0]) > 1}
        bands = sorted(set(more(f_mid, curves)) - done) if more else []
        if not bands:
            return curves
    raise BenchError(f"ring: bands {bands} still wanted after a second round")


def pump_table(v):
    up, dn = lb.pump_currents(v)
    return [float(x) for x in up], [float(x) for x in dn]


def idle_filter():
    """lf with the idle pump (trim PFD_TRIM) and vtoi on vctrl, the ring stopped: the filter as the
    loop sees it."""
    return [lb.logic("up", 0), lb.logic("upb", 1), lb.logic("dn", 0), lb.logic("dnb", 1),
            *(lb.logic(f"t{j}", (PFD_TRIM >> j) & 1) for j in range(4)), lb.logic("bias_en", 1),
            lb.logic("en", 0), "vfs fs 0 0", *(lb.logic(f"b{j}", 0) for j in range(4)),
            "xlf vdd 0 vctrl plo pmid phi vr lf",
            "xcp vdd 0 up upb dn dnb vr t0 t1 t2 t3 vctrl cp",
            "xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias",
            "xvtoi vdd 0 vctrl ib_vtoi vn2 vp1 fs vtoi",
            "xvco vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core"]


def filter_fit():
    """R, C1, C2 at vctrl as the loop sees it, fitted to Z(f) of an AC run: lf with the presets
    off, the pump idle (trim PFD_TRIM) and vtoi, whose input pair and the pump's switches and buffer
    add to C2; vtoi's bias and the stopped ring give them their operating point. A 1 MH coil
    from the mid preset holds vctrl's DC level and opens above a few hundred Hz. The preset
    voltages and vr from operating points of lf."""
    vm = 0.48 * VDD
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vplo plo 0 0", "vpmid pmid 0 0", "vphi phi 0 0",
        *idle_filter(),
        "iac 0 vctrl dc 0 ac 1", f"vmid vmid 0 {vm:.4f}", "lhold vmid vctrl 1e6",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "ac dec 10 10k 100meg", f"wrdata {RUN}/filter_z.txt real(v(vctrl)) imag(v(vctrl))",
        "destroy all", "quit", ".endc"])
    lb.ngspice("filter", body)
    cols = loopmeas.read_wrdata(RUN / "filter_z.txt")
    f = cols["_scale"]
    z = loopmeas.column(cols, "real(v(vctrl))") + 1j * loopmeas.column(cols, "imag(v(vctrl))")
    r, c1, c2 = analysis.fit_filter(f, z)
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vplo plo 0 0", "vpmid pmid 0 0", "vphi phi 0 0",
        "xlf vdd 0 vctrl plo pmid phi vr lf", "rdc vctrl 0 1e12",
        ".control",
        *(line for p in PRESETS for line in (
            f"alter vp{p} dc={VDD}", "op", f"let v_{p} = v(vctrl)", f"echo \"v_{p} = $&v_{p}\"",
            f"alter vp{p} dc=0")),
        "quit", ".endc"])
    text = lb.ngspice("presets", body)
    presets = dict(zip(PRESETS, lb.values(text, [f"v_{p}" for p in PRESETS])))
    return r, c1, c2, presets


def pfd_point(dt, name):
    """Control lines of one phase error run: fb late by the control variable `dt` (s), the
    net charge per reference edge into `name`."""
    return ["let tf = 2n + " + dt,
            "alter @vfbs[pulse] = [ 0 $&vd $&tf 1.25n 1.25n 11.25n 25n ]",
            "tran 5p 6n", "meas tran qq integ i(vhold) from=0 to=6n", f"let {name} = qq"]


def secant(a, b):
    """Control lines: the secant's next phase error from points (dta, qa) and (dtb, qb) into
    dtc, held within +-PFD_SEARCH. Two equal charges keep dtb: at sf the secant's second step
    landed on the first's phase error, and the next step divided by zero."""
    return [f"let dtc = {b[0]}", f"if {b[1]} ne {a[1]}",
            f"let dtc = {b[0]} - {b[1]}*({b[0]} - {a[0]})/({b[1]} - {a[1]})", "end",
            f"if dtc > {PFD_SEARCH:.4g}", f"let dtc = {PFD_SEARCH:.4g}", "end",
            f"if dtc < {-PFD_SEARCH:.4g}", f"let dtc = {-PFD_SEARCH:.4g}", "end"]


def pfd_charge():
    """Net charge into a held vctrl (mid preset) per reference edge against the phase error dt
    (fb late by dt: up wins), PFD and pump (trim PFD_TRIM) in transistors, ref from the
    project's reference stimulus, fb the same wave from its own 200 ohm source, each point a
    6 ns transient. The zero-charge point dt0 by the secant from 0 and -25 ps, PFD_SECANT runs
    and the secant's next estimate; then the charge at dt0 and dt0 +- PFD_OFFSETS, and the up
    and dn pulse widths at dt0 (the reset pulse). Returns dt0, the phase errors, the charges,
    wup and wdn."""
    vm = 0.48 * VDD
    runs = ["setplot const", f"let vd = {VDD}", "let tf = 0", "let qq = 0", "let dtc = 0",
            "let dta = 0", "let dtb = -25p", "let qa = 0", "let qb = 0", "let dt0 = 0",
            "let dtk = 0",
            *pfd_point("dta", "qa"), *pfd_point("dtb", "qb")]
    # a fixed count of secant steps: the pairs (a, b) roll on
    for _ in range(PFD_SECANT):
        runs += [*secant(("dta", "qa"), ("dtb", "qb")), "let dta = dtb", "let qa = qb",
                 "let dtb = dtc", *pfd_point("dtb", "qb")]
    runs += [*secant(("dta", "qa"), ("dtb", "qb")), "let dt0 = dtc", "echo \"dt0 = $&dt0\""]
    for k, off in enumerate(PFD_OFFSETS):
        runs += [f"let dtk = dt0 + {off:.4g}", *pfd_point("dtk", "qq"),
                 f"echo \"pdt{k} = $&dtk\"", f"echo \"pq{k} = $&qq\""]
        if off == 0:
            runs += [f"meas tran tur when v(up)={VDD / 2} rise=1",
                     f"meas tran tuf when v(up)={VDD / 2} fall=1",
                     f"meas tran tdr when v(dnp)={VDD / 2} rise=1",
                     f"meas tran tdf when v(dnp)={VDD / 2} fall=1",
                     "let wup = tuf - tur", "let wdn = tdf - tdr",
                     "echo \"wup = $&wup\"", "echo \"wdn = $&wdn\""]
    t = [(PFD_TRIM >> j) & 1 for j in range(4)]
    body = "\n".join([
        # en low for the first nanosecond: the flops hold their state until reset, and the
        # operating point may leave one of them set
        "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 1n 0 1.1n {vdd})", "vr vr 0 {0.085*vdd}",
        *(lb.logic(f"t{j}", t[j]) for j in range(4)),
        f"vhold vctrl 0 {vm:.4f}",
        "xref ref 0 txclk_ref td=2n",
        "vfbs fbs 0 pulse(0 {vdd} 2n 1.25n 1.25n 11.25n 25n)", "rfbs fbs fb 200",
        "vdlim dlim 0 0", "xpfd vdd 0 ref fb en dlim up upb dnp dnpb dn refo pfd",
        "crefo refo 0 50f", "xcp vdd 0 up upb dnp dnpb vr t0 t1 t2 t3 vctrl cp",
        ".option method=trap reltol=1e-5 abstol=1e-14 chgtol=1e-18",
        ".control", *runs, "quit", ".endc"])
    text = lb.ngspice("pfd", body)
    # the pump's current into vctrl flows on through vhold: its current is the charge's
    n = len(PFD_OFFSETS)
    (dt0,) = lb.values(text, ["dt0"])
    dt = np.array(lb.values(text, [f"pdt{k}" for k in range(n)]))
    q = np.array(lb.values(text, [f"pq{k}" for k in range(n)]))
    wup, wdn = lb.values(text, ["wup", "wdn"])
    return dt0, dt, q, wup, wdn


CUT_LEAD = 15e-9            # the cut run: fb's edges this far ahead of the reference's


def pfd_cut(i_dn):
    """The pump's dn length with dlim high, as charge: PFD and pump (trim PFD_TRIM) into the
    held mid preset, fb's edges CUT_LEAD ahead of the reference's; the charge of the second dn
    pulse alone (from 1 ns before its fb edge to 1 ns before the reference edge that resets it)
    over the pump's dn current. None where the pump's dn is still high 1 ns before that edge
    (no cut)."""
    vm = 0.48 * VDD
    t = [(PFD_TRIM >> j) & 1 for j in range(4)]
    t_fb = 27e-9                # second fb edge; the first is at 2 ns
    a, b = t_fb - 1e-9, t_fb + CUT_LEAD - 1e-9
    body = "\n".join([
        "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})", "vr vr 0 {0.085*vdd}",
        *(lb.logic(f"t{j}", t[j]) for j in range(4)), lb.logic("dlim", 1),
        f"vhold vctrl 0 {vm:.4f}",
        f"xref ref 0 txclk_ref td={2e-9 + CUT_LEAD:.4g}",
        "vfbs fbs 0 pulse(0 {vdd} 2n 1.25n 1.25n 11.25n 25n)", "rfbs fbs fb 200",
        "xpfd vdd 0 ref fb en dlim up upb dnp dnpb dn refo pfd", "crefo refo 0 50f",
        "xcp vdd 0 up upb dnp dnpb vr t0 t1 t2 t3 vctrl cp",
        ".option method=trap reltol=1e-4",
        ".control", f"tran 10p {b + 3e-9:.4g}",
        f"meas tran qcut integ i(vhold) from={a:.4g} to={b:.4g}",
        f"meas tran dnp_end find v(dnp) at={b:.4g}",
        "echo \"qcut = $&qcut\"", "echo \"dnp_end = $&dnp_end\"", "quit", ".endc"])
    qcut, dnp_end = lb.values(lb.ngspice("pfd_cut", body), ["qcut", "dnp_end"])
    if dnp_end > VDD / 2:
        return None
    # dn draws the pump's current out of vctrl, which vhold gives
    cut = -qcut / i_dn
    if not 0 < cut < CUT_LEAD:
        raise BenchError(f"PFD dn cut: charge {qcut:.4g} C gives {cut:.4g} s")
    return cut


def detector_check(dt0, dts, q, i_up, i_dn, reset):
    """The measured curve as the fit will read it (Detector), and a detector's: slope at zero
    and chord within 0.5 to 2.5 Icp, the zero-charge point within a reset pulse of zero."""
    icp = (i_up + i_dn) / 2
    try:
        det = Detector(dts, q, dt0, i_up, i_dn)
    except FitError as error:
        raise BenchError(f"PFD charge against phase error: {error}") from error
    # a flop left set at the start gives a whole pulse of charge at every phase error
    if not (0.5 < det.slope / icp < 2.5 and 0.5 < det.chord / icp < 2.5
            and abs(det.zero) < reset):
        raise BenchError(f"PFD charge against phase error is not a detector's: slope "
                         f"{det.slope / icp:.3g} and chord {det.chord / icp:.3g} Icp, zero "
                         f"at {det.zero:.3g} s")
    return det


def lag_deck(name, lines, save, t_stop, step):
    """One transient of `lines` with `save` written out (wrdata) to name.txt; its columns."""
    body = "\n".join([*lines, ".option method=trap", ".control", "set wr_singlescale",
                      "set wr_vecnames", "option numdgt=12",
                      f"tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
                      f"wrdata {RUN}/{name}.txt {save}", "quit", ".endc"])
    lb.ngspice(name, body)
    return loopmeas.read_wrdata(RUN / f"{name}.txt")


def bias_settling():
    """I2's start from bias_en with fs high and with fs low: bias, vtoi (vctrl at the mid
    preset) and the ring's six I2 sinks and six I1 sources with their drains held, as the vtoi
    bench loads them; I2 the current of one sink. bias_en rises at BIAS_EN_AT. The swing is
    taken from zero, where the model holds the ring with the bias off: the operating point
    with bias_en low leaves I2 at about 0.9 of its final value (tt), since vtoi's gates then
    float. The delay and the fs-high time constant from its 50% and 99% times
    (stepmeas.lag_fit); the fs-low time constant from its 99% time and that delay."""
    times = {}
    for fs, stop, step in ((1, BIAS_STOP_FS, 1e-9), (0, BIAS_STOP, 5e-9)):
        cols = lag_deck(f"bias_fs{fs}", [
            "vdd vdd 0 {vdd}", f"ven bias_en 0 pwl(0 0 {BIAS_EN_AT:.4g} 0 "
            f"{BIAS_EN_AT + 0.1e-9:.4g} {{vdd}})", lb.logic("fs", fs),
            f"vvc vctrl 0 {0.48 * VDD:.4f}",
            "xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias",
            # the pump's and the output buffer's bias mirrors
            "xlcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
            "xlout ib_out ib_out vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
            "xvtoi vdd 0 vctrl ib_vtoi vn2 vp1 fs vtoi",
            "vdr dr 0 0.8", "xr dr vn2 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=5",
            "vdp dp 0 0.4", "xp dp vp1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6",
            "vdm dm 0 0.8", "xm dm vn2 0 0 sg13_lv_nmos w=16u l=0.5u ng=1"],
            "i(vdm)", stop, step)
        i2 = -loopmeas.column(cols, "i(vdm)")
        times[fs] = (cols["_scale"], i2)
    delay, tau_fs = stepmeas.lag_fit(*times[1], BIAS_EN_AT, 0.0)
    t99 = stepmeas.settle_time(*times[0], BIAS_EN_AT, 0.01, 0.0)
    tau = (t99 - BIAS_EN_AT - delay) / math.log(100)
    if not tau > 0:
        raise BenchError(f"I2 with fs low settles within the start delay ({t99:.3g} s)")
    return delay, tau_fs, tau


def preset_settling(presets):
    """vctrl and the C1 node from the lo preset's level to the hi preset through lf's preset
    gates (hi on at PRESET_AT), with the idle pump and vtoi on vctrl as in filter_fit. The
    model moves both nodes as exp(-t / tau): tau from the later node's 99% time."""
    lo = presets["lo"]
    cols = lag_deck("preset", [
        "vdd vdd 0 {vdd}", "vplo plo 0 0", "vpmid pmid 0 0",
        f"vphi phi 0 pwl(0 0 {PRESET_AT:.4g} 0 {PRESET_AT + 0.1e-9:.4g} {{vdd}})",
        *idle_filter(),
        f".ic v(vctrl)={lo:.6f} v(xlf.vz)={lo:.6f}"],
        "v(vctrl) v(xlf.vz)", PRESET_STOP, 0.5e-9)
    t = cols["_scale"]
    t99 = max(stepmeas.settle_time(t, loopmeas.column(cols, name), PRESET_AT, 0.01)
              for name in ("v(vctrl)", "v(xlf.vz)"))
    return (t99 - PRESET_AT) / math.log(100)


def divider_delay(ratios=RATIOS):
    """Delay from the rising ck of div2 (vdd/2) to fb's rising edge (vdd/2), for each of
    `ratios`; ck a 480 MHz wave with ring-like 150 ps edges."""
    runs = []
    for n in ratios:
        r0, r1 = lb.RATIO_BITS[n]
        runs += [f"alter vr0 dc={VDD * r0}", f"alter vr1 dc={VDD * r1}",
                 "tran 20p 80n 0 20p", f"wrdata {RUN}/div_{n}.txt v(ck) v(fb)", "destroy all"]
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vck ck 0 pulse(0 {vdd} 1n 150p 150p 0.89167n 2.08333n)",
        "vr0 r0 0 0", "vr1 r1 0 0",
        "xdiv2 vdd 0 ck ck2 div2", "xdiv vdd 0 ck2 r0 r1 fb div456", "cfb fb 0 20f",
        ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=12", *runs, "quit", ".endc"])
    lb.ngspice("div", body)
    out = {}
    for n in ratios:
        cols = loopmeas.read_wrdata(RUN / f"div_{n}.txt")
        t = cols["_scale"]
        ck = loopmeas.rising_edges(t, loopmeas.column(cols, "v(ck)"), VDD / 2, 0.1 * VDD)
        fb = loopmeas.rising_edges(t, loopmeas.column(cols, "v(fb)"), VDD / 2, 0.1 * VDD)
        out[n] = stepmeas.edge_delay(ck, fb)
    return out


def measure(tag, pick, more=None, ratios=RATIOS, detector=True):
    """Every block measurement, the divider's delay for `ratios` only, and without `detector`
    no PFD curve (a fit of scope codes, for the RTL's codes alone); returns the fit's
    dictionary (Fit's file format)."""
    curves = ring_curves(pick, tag, more)
    r, c1, c2, presets = filter_fit()
    up, dn = pump_table(presets["mid"])
    if detector:
        dt0, dts, q, wup, wdn = pfd_charge()
    bias_delay, bias_tau_fs, bias_tau = bias_settling()
    preset_tau = preset_settling(presets)
    delay = divider_delay(ratios)
    bands = [{"band": b, "vctrl": curves[b][0], "f": curves[b][1]} for b in range(16)]
    data = {
        "generator": "benches/model.py, written by `signoff sim signoff/txclk.toml model "
                     f"--corner {lb.env('SIGNOFF_CORNER')}`",
        "corner": lb.env("SIGNOFF_CORNER"), "vdd": VDD, "fref": FREF,
        "scope": "loop" if detector else "codes",
        "bands": bands, "icp_up": up, "icp_dn": dn,
        "r": r, "c1": c1, "c2": c2, "presets": presets,
        "bias_delay_s": bias_delay, "bias_tau_fs_s": bias_tau_fs, "bias_tau_s": bias_tau,
        "preset_tau_s": preset_tau,
        "div_delay": {str(n): delay[n] for n in ratios},
    }
    if detector:
        detector_check(dt0, dts, q, up[PFD_TRIM], dn[PFD_TRIM], max(wup, wdn))
        data.update({"pfd_trim": PFD_TRIM, "pfd_zero_s": dt0, "pfd_dt": [float(x) for x in dts],
                     "pfd_q": [float(x) for x in q], "reset_s": max(wup, wdn),
                     "dn_cut_s": pfd_cut(dn[PFD_TRIM])})
    return data


# the RTL's codes

LOCK_RUN_TIMEOUT = 1800     # s; a lock run takes about 10 s


def read_lock_run(text):
    """The `name = number` lines of tb/lock_run.py as a dictionary, and its `# within one
    count:` lines; any other line is an error."""
    found, close = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("# within one count:"):
            close.append(line)
            continue
        match = re.match(r"(\w+) = ([-+0-9.eE]+|nan)$", line.strip())
        if not match:
            raise BenchError(f"tb/lock_run.py printed an unreadable line: {line!r}")
        found[match[1]] = float(match[2])
    return found, close


def check_rule(found):
    """The Python trim rule on the RTL's own counts must make the RTL's decisions: the near
    reserve, both reserves and the trim of every judged pair, and the final trim."""
    for name in ("band", "trim", "c_lo", "c_hi", "search_trials", "trim_counts"):
        if name not in found:
            raise BenchError(f"tb/lock_run.py gave no {name}")
    k = 1
    while f"near{k}_band" in found:
        got = trim_rule.near_reserve(int(found[f"near{k}_count"]), int(found[f"near{k}_mid_count"]),
                                     bool(found[f"near{k}_lo"]))
        if got != bool(found[f"near{k}_held"]):
            raise BenchError(f"near reserve {k}: the RTL {int(found[f'near{k}_held'])}, the rule "
                             f"{int(got)} on counts {int(found[f'near{k}_count'])}, "
                             f"{int(found[f'near{k}_mid_count'])}")
        k += 1
    k = 1
    while f"pair{k}_band" in found:
        c_lo, c_hi = int(found[f"pair{k}_c_lo"]), int(found[f"pair{k}_c_hi"])
        rtl = bool(found[f"pair{k}_lo_reserve"] and found[f"pair{k}_hi_reserve"])
        if trim_rule.reserve_ok(c_lo, c_hi) != rtl:
            raise BenchError(f"pair {k} ({c_lo}, {c_hi}): the RTL's reserve {int(rtl)}, the "
                             f"rule's {int(not rtl)}")
        rule = trim_rule.trim_code(c_lo, c_hi)
        if rule != int(found[f"pair{k}_trim_rule"]):
            raise BenchError(f"pair {k} ({c_lo}, {c_hi}): the RTL's trim "
                             f"{int(found[f'pair{k}_trim_rule'])}, the rule's {rule}")
        k += 1
    if k == 1:
        raise BenchError("tb/lock_run.py gave no judged count pair")
    rule = trim_rule.trim_code(int(found["c_lo"]), int(found["c_hi"]))
    if rule != int(found["trim"]):
        raise BenchError(f"the RTL's trim {int(found['trim'])}, the rule's {rule} on its counts "
                         f"{int(found['c_lo'])}, {int(found['c_hi'])}")


def rtl_codes(fit_path, n, mode, tag):
    """Band and trim as the RTL makes them against the fit (tb/lock_run.py, the reference's
    first edge at a fixed time), checked against the trim rule on the RTL's own counts: the
    script's figures, its `# within one count:` lines and its `name = number` lines."""
    script = ROOT / "tb" / "lock_run.py"
    if not script.is_file():
        raise BenchError(f"no {script}: the RTL's codes cannot be made")
    out = RUN / f"{tag}_{n}"
    out.mkdir(exist_ok=True)
    try:
        with open(out / "stdout.txt", "w") as so, open(out / "stderr.txt", "w") as se:
            done = subprocess.run([sys.executable, str(script), "--fit", str(fit_path),
                                   "--ratio", str(n), "--out", str(out), "--mode", mode],
                                  cwd=ROOT, stdout=so, stderr=se, stdin=subprocess.DEVNULL,
                                  timeout=LOCK_RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"tb/lock_run.py ran over {LOCK_RUN_TIMEOUT} s at N = {n}")
    text = (out / "stdout.txt").read_text()
    if done.returncode != 0:
        last = (out / "stderr.txt").read_text().strip().splitlines()[-1:]
        raise BenchError(f"tb/lock_run.py failed at N = {n} ({last[0] if last else 'no message'})"
                         f": see {out}/stderr.txt")
    found, close = read_lock_run(text)
    wanted = ["lock_us", "relock_us", "missing_pulse_pct", "holdover_pct"] if mode == "lock" else []
    missing = [name for name in wanted if not math.isfinite(found.get(name, math.nan))]
    if missing:
        raise BenchError(f"tb/lock_run.py gave no {', '.join(missing)} at N = {n}")
    check_rule(found)
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    return found, close, lines


def print_codes(lines, close, prefix="", skip=("band", "trim", "lock_us", "relock_us", "vctrl",
                                               "missing_pulse_pct", "holdover_pct")):
    """The RTL run's lines on the bench's stdout; the names the bench prints itself skipped."""
    for line in lines:
        name = line.split("=")[0].strip()
        if name not in skip:
            print(f"{prefix}{line}")
    for line in close:
        print(line if not prefix else f"# {prefix.rstrip('_')}: {line[2:]}")


# model bench

def all_bands(f_mid):
    return list(range(16))


def bench_model():
    # whole curves only for the bands the search and its reserve step can reach; `make fits`
    # asks for every band, which the logic bench's cases (calibration failures, reserve gaps)
    # reach
    every = os.environ.get("TXCLK_FIT_BANDS", "") == "all"
    data = measure("m", all_bands if every else model_bands, None if every else model_steps)
    fit_path = RUN / "fit.json"
    fit_path.write_text(json.dumps(data, indent=1) + "\n")
    fit = Fit.load(fit_path)
    rows, runs = {}, {}
    for n in RATIOS:
        found, close, lines = rtl_codes(fit_path, n, "lock", "lock")
        runs[n] = (close, lines)
        band, trim = int(found["band"]), int(found["trim"])
        if not fit.full(band):
            raise BenchError(f"N = {n}: the RTL chose band {band}, measured at mid only")
        lin = analysis.Linear(fit, n, band, trim)
        rows[n] = (band, trim, lin.bandwidth(), lin.peaking_db(), lin.crossover(),
                   lin.phase_margin(), found["lock_us"], found["relock_us"],
                   found["missing_pulse_pct"], found["holdover_pct"])
    cut = fit.dn_cut_s
    print("# dn cut: the pfd gave none" if cut is None else f"dn_cut_ns = {cut * 1e9:.4f}")
    # the trim's distance to the nearer end of its codes (row trim_headroom, R4-5)
    for n in RATIOS:
        print(f"trim_headroom = {trim_rule.headroom(rows[n][1])}")
    for name, k, fmt in (("band", 0, "d"), ("trim", 1, "d"), ("bw_mhz", 2, ".4f"),
                         ("peaking_db", 3, ".3f"), ("fc_mhz", 4, ".4f"), ("pm_deg", 5, ".2f"),
                         ("lock_us", 6, ".3f"), ("relock_us", 7, ".3f"),
                         ("missing_pulse_pct", 8, ".4f"), ("holdover_pct", 9, ".4f")):
        for n in RATIOS:
            x = rows[n][k] / 1e6 if name in ("bw_mhz", "fc_mhz") else rows[n][k]
            print(f"{name} = {x:{fmt}}")
    for n in RATIOS:
        close, lines = runs[n]
        print_codes(lines, close, prefix=f"n{n}_")


# loop bench

def ref_pwl(td, t_step, shift, t_stop):
    """The project's reference (trapezoid, 1.25 ns 0-100% edges, 11.25 ns flat top, 25 ns,
    behind 200 ohm) as a PWL whose edges from t_step on come `shift` later: the stimulus with
    a second td."""
    pts = [(0.0, 0.0)]
    t0 = td
    while t0 < t_stop:
        d = shift if t0 >= t_step else 0.0
        a = t0 + d
        pts += [(a, 0.0), (a + 1.25e-9, VDD), (a + 12.5e-9, VDD), (a + 13.75e-9, 0.0)]
        t0 += 1 / FREF
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    return [f"vrefs refs 0 pwl({text})", "rrefs refs ref_in 200"]


def voltage_step(points, target, k_fit):
    """The next v0 from the free runs' (v, f) points so far: the secant through the last two
    where they lie 200 ppm or more apart and its slope is within 0.5 to 2 of the fit's
    df/dvctrl k_fit, else the fit's slope at the last point (the whole deck's slope was 0.73 of
    the fit's at sf, N = 8: the loop's design notes, Start in lock)."""
    v, f = points[-1]
    k = k_fit
    if len(points) > 1:
        (va, fa) = points[-2]
        if abs(f - fa) >= 200e-6 * target and va != v:
            secant = (f - fa) / (v - va)
            if 0.5 < secant / k_fit < 2:
                k = secant
    return float(np.clip(v + (target - f) / k, *lb.R_WINDOW))


def start_voltage(band, trim, ratio, v0, fit):
    """v0 corrected on the whole deck with the PFD held off and the band bank at its running
    level: N_FREE free runs, each followed by voltage_step. f is op's mean frequency over two
    feedback periods (2 N cycles, which averages the dividers' load pattern) from its first
    rising edge after 25 ns: the ring starts at 0.5 ns and runs about 400 ppm slow over its
    first 20 cycles (the loop's design notes, Start in lock). The last free run also writes
    out the PFD's ckf, whose second rising edge bounds the align run (align_stop). Returns v0,
    the free runs' points and the align run's stop time."""
    target = ratio * FREF
    first = math.ceil(25e-9 * target)
    last = first + 2 * ratio
    t_stop = math.ceil((0.5e-9 + (last + 1) / (0.95 * target)) / 1e-9) * 1e-9
    points = []
    for k in range(N_FREE):
        free = lb.top_deck(band, trim, ratio, v0, td=1e-9, t_en=400e-9, t_stop=t_stop,
                           reltol=RELTOL, running_bank=True, steps=STEPS,
                           save=[f"meas tran ta when v(xt.op)={VDD / 2} rise={first}",
                                 f"meas tran tb when v(xt.op)={VDD / 2} rise={last}",
                                 f"let ffree = {2 * ratio} / (tb - ta)",
                                 "echo \"ffree = $&ffree\"",
                                 *(["set wr_singlescale", "set wr_vecnames",
                                    "option numdgt=12",
                                    f"wrdata {RUN}/free_ckf.txt v(xt.xpfd.ckf)"]
                                   if k == N_FREE - 1 else [])])
        (ffree,) = lb.values(lb.ngspice(f"free{k}", free), ["ffree"])
        points.append((v0, ffree))
        v0 = voltage_step(points, target, fit.kvco(band, v0))
    return v0, points, align_stop(RUN / "free_ckf.txt")


def align_stop(path):
    """Stop time of the align run from the last free run's ckf (wrdata at `path`): its second
    rising edge, one reference period more and 1 ns, rounded up to 0.1 ns, at most
    lb.ALIGN_STOP. The align run is that free run's deck at the corrected v0, which moves the
    edge by under 0.01 ns, save for the dividers' starting state, which the operating point
    sets from numerical noise and which moved it by two ring cycles at tt, N = 8 and 12 (design
    failures, Benches: the sign-off run's time); no starting state moves fb by more than one
    reference period. The waveform up to its stop time does not depend on it."""
    cols = loopmeas.read_wrdata(path)
    edges = loopmeas.rising_edges(cols["_scale"], loopmeas.column(cols, "v(xt.xpfd.ckf)"),
                                  VDD / 2, 0.1 * VDD)
    if edges.size < 2:
        return lb.ALIGN_STOP
    stop = math.ceil((edges[1] + 1 / FREF + 1e-9) / 0.1e-9) * 0.1e-9
    return min(stop, lb.ALIGN_STOP)


def fit_for(ratio, tag, detector=True):
    """The blocks measured for one N (whole curves for the bands its search and reserve step
    can reach, the divider's delay at this N and the reset ratio; the PFD curve only with
    `detector`), written to fit.json: (path, Fit, the bands measured across the window)."""
    target = ratio * FREF

    def pick(f_mid):
        return search_reach(f_mid, target)

    def more(f_mid, curves):
        return sorted({s for b in search_reach(f_mid, target)
                       for s in reserve_reach(curves, b, target)})

    data = measure(tag, pick, more, ratios=sorted({RESET_RATIO, ratio}), detector=detector)
    full = [b["band"] for b in data["bands"] if len(b["vctrl"]) > 1]
    fit_path = RUN / "fit.json"
    fit_path.write_text(json.dumps(data, indent=1) + "\n")
    return fit_path, Fit.load(fit_path), full


def codes_for(ratio, tag, detector=True):
    """Band and trim from the RTL against the fit measured in this run: (fit, band, trim,
    the RTL run's close lines and lines)."""
    fit_path, fit, full = fit_for(ratio, tag, detector)
    found, close, lines = rtl_codes(fit_path, ratio, "codes", "codes")
    band, trim = int(found["band"]), int(found["trim"])
    if band not in full:
        raise BenchError(f"the RTL chose band {band}, outside the bands measured {full}")
    return fit, band, trim, close, lines


def bench_loop():
    ratio = int(round(float(lb.env("SIGNOFF_RATIO"))))
    if ratio not in RATIOS:
        raise BenchError(f"ratio {ratio} is not one of 8, 10, 12")
    target = ratio * FREF
    fit, band, trim, close, lines = codes_for(ratio, "l")
    lin = analysis.Linear(fit, ratio, band, trim)
    v0 = fit.lock_voltage(band, target)

    # start in lock: the band bank's open plates at their running level, v0 corrected by
    # free runs of the whole deck (PFD held off), the reference placed by the align run
    v0, free_points, align_t = start_voltage(band, trim, ratio, v0, fit)
    tfb, tckf, d_ref = lb.align(band, trim, ratio, v0, "align", reltol=RELTOL,
                                running_bank=True, steps=STEPS, t_stop=align_t)
    # ckr placed to rise with ckf; the PFD enabled 5 ns before that edge
    td = tckf - d_ref
    while td > 26e-9:
        td -= 25e-9
    t_en = tfb - 5e-9

    # the locked run: N_CLOSED closed, N_HELD measured, the step, N_AFTER more
    t_first = tckf
    t_step = t_first + (N_CLOSED + N_HELD) / FREF - 5e-9
    t_stop = math.ceil((t_first + (N_CLOSED + N_HELD + N_AFTER) / FREF + 1e-9) / 0.1e-9) * 0.1e-9
    wave = RUN / "loop_wave.txt"
    deck = lb.top_deck(band, trim, ratio, v0, td=td, t_en=t_en, t_stop=t_stop,
                       ref=ref_pwl(td, t_step, STEP, t_stop), reltol=RELTOL, running_bank=True,
                       steps=STEPS, keep=lb.WAVE,
                       save=["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                             f"wrdata {wave} {' '.join(lb.WAVE)}"])
    lb.ngspice("loop", deck)
    cols = loopmeas.read_wrdata(wave)
    t = cols["_scale"]
    ckr, ckf = (loopmeas.rising_edges(t, loopmeas.column(cols, name), VDD / 2, 0.1 * VDD)
                for name in ("v(xt.xpfd.ckr)", "v(xt.xpfd.ckf)"))
    t_ref, phase = loopmeas.phase_errors(ckr[ckr > t_en], ckf)
    # the held window: the N_HELD reference periods before the step
    held = stepmeas.window_before(wave, t_step, N_HELD, FREF)
    res = loopmeas.measure(held, ratio=ratio, fref=FREF, vdd=VDD, periods=N_HELD)
    step = stepmeas.step_response(t_ref, phase, t_step, STEP, N_HELD, N_AFTER)
    # the model from the same start, the same step
    sim = Loop(fit, ratio=ratio, start_locked=(band, trim))
    model_step = sim.step_response(STEP, N_HELD, N_AFTER)
    err = stepmeas.largest_difference(step, model_step)
    lin_step = lin.step_left(N_AFTER)
    # the gain against the time-domain model's, which gives the 250 ps step the detector
    # curve's own large-signal charge; Linear's slope at zero charge would read the
    # transistors' step about 0.8 of it (the model's design notes)
    gain = stepmeas.fit_gain(step, lambda a: Loop(fit, ratio=ratio, start_locked=(band, trim),
                                                  gain=a).step_response(STEP, N_HELD, N_AFTER))
    np.savetxt(RUN / "step.txt", np.column_stack([np.arange(1, N_AFTER + 1), step, model_step,
                                                  lin_step]),
               header="period transistors model linear (part of the step left)")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print_codes(lines, close)
    print(f"v0 = {v0:.4f}")
    for k, (_, f) in enumerate(free_points):
        print(f"free{k}_ppm = {(f / target - 1) * 1e6:.1f}")
    print(f"fc_mhz = {lin.crossover() / 1e6:.4f}")
    print(f"bw_mhz = {lin.bandwidth() / 1e6:.4f}")
    print(f"start_phase_ps = {phase[0] * 1e12:.1f}")
    print(f"freq_error_ppm = {res['freq_error_ppm']:.3f}")
    print(f"spur_dbc = {res['spur_dbc']:.2f}")
    print(f"power_mw = {res['power_mw']:.3f}")
    print(f"step_left_pct = {100 * step[LEFT_AT - 1]:.2f}")
    print(f"step_error_pct = {100 * err:.2f}")
    print(f"loop_gain = {gain:.4f}")
    print(f"loop_gain_err_pct = {100 * (gain - 1):.2f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["model"]:
            bench_model()
        elif sys.argv[1:] == ["loop"]:
            bench_loop()
        else:
            raise BenchError("usage: model.py model|loop")
    except (BenchError, loopmeas.MeasureError, stepmeas.StepError, ValueError) as error:
        (RUN / "model_error.txt").write_text(str(error) + "\n")
        sys.stderr.write(f"model bench failed: {error}\n".replace("=", ":"))
        sys.exit(1)
