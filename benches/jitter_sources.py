#!/usr/bin/env python3
"""The loop-side noise sources of the jitter bench: pump, filter R, edges and output path."""
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
K_B = 1.380649e-23
KINDS = ("ref", "pump", "r", "out")
NOISE_SWEEP = "dec 5 1k 100g"
PUMP_SWEEP = "dec 10 1k 10g"
FLICKER_TOP = 1e6           # the flicker fit's band, from the sweep's start
EDGE = 60e-12               # the ring-like clock's 0-100% edges (the div bench's)
T_STEP = 5e-12              # the slews' transients: 12 steps an edge
NODE_TOL = 0.02             # a stage's bias point within 20 mV of vdd / 2
ROLL_OFF = 1e-2             # a node's noise at 100 GHz at most 1% of its peak


class SourceError(Exception):
    pass


@dataclass
class Source:
    name: str
    kind: str
    ratio: int
    psd: np.ndarray

    def __post_init__(self):
        if self.kind not in KINDS:
            raise SourceError(f"source {self.name}: no kind {self.kind}")


@dataclass
class Stage:
    """One switching stage: its output node, its devices (path, "n" or "p"), the nodes held
    ({node: "sw" | "-sw" | volts}, "sw" the swept input, "-sw" vdd minus it) and the direction
    of the timing edge at its output."""
    name: str
    node: str
    devices: tuple
    held: dict
    edge: str
    pump: bool = False      # its node drives the pump's switches: the pump is its load


# the numbers (no ngspice)

def log_integral(f, s):
    """Integral of s df over the grid f (trapezoids in ln f)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.size < 2 or f.size != s.size or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise SourceError("integral needs a rising positive grid and one value a point")
    return float(np.trapezoid(s * f, np.log(f)))


def rms(f, psd, lo=1e4, hi=20e6):
    """sqrt of the integral of a one-sided psd from lo to hi, the grid clipped to them (log-log
    interpolation at the ends)."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if not (f[0] <= lo < hi <= f[-1]):
        raise SourceError(f"grid {f[0]:.3g} .. {f[-1]:.3g} Hz does not hold {lo:.3g} .. {hi:.3g}")
    inner = (f > lo) & (f < hi)
    g = np.concatenate([[lo], f[inner], [hi]])
    return math.sqrt(log_integral(g, regrid(f, psd, g)))


def regrid(f_from, s, f_to):
    """A positive spectrum moved to another grid, linear in log-log."""
    f_from, s = np.asarray(f_from, float), np.asarray(s, float)
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise SourceError("spectrum has a value that is not positive")
    f_to = np.asarray(f_to, float)
    if f_to.min() < f_from[0] * (1 - 1e-9) or f_to.max() > f_from[-1] * (1 + 1e-9):
        raise SourceError(f"offsets {f_to.min():.3g} .. {f_to.max():.3g} Hz outside the "
                          f"sweep {f_from[0]:.3g} .. {f_from[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(s)))


def flicker_fit(f, s, top=FLICKER_TOP):
    """(A, W): s = W + A / f fitted on f <= top (relative least squares), both >= 0."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    low = f <= top
    if np.count_nonzero(low) < 4:
        raise SourceError("flicker fit needs 4 points below 1 MHz")
    m = np.column_stack([1 / s[low], 1 / (f[low] * s[low])])
    (w, a), *_ = np.linalg.lstsq(m, np.ones(np.count_nonzero(low)), rcond=None)
    return max(float(a), 0.0), max(float(w), 0.0)


def edge_terms(f, s_v, slew):
    """(sigma_w^2 in s^2 per edge, flicker A / s^2 in s^2) of a stage's node noise s_v
    (V^2/Hz over the grid f) at slew (V/s)."""
    f, s_v = np.asarray(f, float), np.asarray(s_v, float)
    if not (np.all(np.isfinite(s_v)) and np.all(s_v >= 0) and s_v.max() > 0):
        raise SourceError("node noise has a value that is not a positive number")
    if not (math.isfinite(slew) and slew > 0):
        raise SourceError(f"slew {slew} is not a positive number")
    if s_v[-1] > ROLL_OFF * s_v.max():
        raise SourceError("node noise has not rolled off by the sweep's end: its white part "
                          "would be cut")
    a, _ = flicker_fit(f, s_v)
    white = np.maximum(s_v - a / f, 0.0)
    return log_integral(f, white) / slew ** 2, a / slew ** 2


def edge_psd(f, sigma2, flicker, fs):
    """Time error psd (s^2/Hz, one-sided) of edges sampled at fs: the white variance folded
    into 0 .. fs / 2, the flicker term kept."""
    f = np.asarray(f, float)
    if f.max() > fs / 2 * (1 + 1e-9):
        raise SourceError(f"offset {f.max():.3g} Hz beyond half the edge rate {fs:.3g} Hz")
    return sigma2 / (fs / 2) + flicker / f


def pump_psd(f, f_sweep, s_on, s_off, duty, fref):
    """The pump's current noise averaged over the period (A^2/Hz on f) from its noise in the
    both-on and the off state (A^2/Hz on f_sweep), on for the fraction duty."""
    f_sweep, s_on, s_off = (np.asarray(x, float) for x in (f_sweep, s_on, s_off))
    if not 0 < duty < 0.5:
        raise SourceError(f"pump duty {duty} outside 0 .. 0.5")
    band = (f_sweep >= fref) & (f_sweep <= 1e9)
    if np.count_nonzero(band) < 3:
        raise SourceError("pump sweep holds too few points from fref to 1 GHz")
    w = float(np.median(s_on[band]))
    on = regrid(f_sweep, s_on, f)
    off = regrid(f_sweep, s_off, f)
    return duty ** 2 * np.maximum(on - w, 0.0) + duty * w + (1 - duty) * off


def resistor_psd(f, r, temp_c):
    """4 k T R (V^2/Hz) on f."""
    if not (r > 0 and -273.15 < temp_c < 500):
        raise SourceError(f"resistor {r} ohm at {temp_c} C")
    return np.full(np.shape(f), 4 * K_B * (temp_c + 273.15) * r)


def read_table(path, names):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames): the scale and the columns named,
    each positive-free of NaN; a missing file, column or number is an error."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise SourceError(f"{path}: cannot read ({exc.strerror})") from None
    if len(lines) < 4:
        raise SourceError(f"{path}: fewer than 3 rows")
    head = [h.lower() for h in lines[0].split()]
    cols = {}
    for name in ["frequency", *names]:
        if name.lower() not in head:
            raise SourceError(f"{path}: no column {name}")
        cols[name] = head.index(name.lower())
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise SourceError(f"{path}: malformed number ({exc})") from None
    if rows.ndim != 2 or rows.shape[1] != len(head) or not np.all(np.isfinite(rows)):
        raise SourceError(f"{path}: rows do not match the {len(head)} names, or a value is "
                          "not finite")
    return {name: rows[:, k] for name, k in cols.items()}


# the stages

def devs(prefix, *names):
    """Device paths under prefix: "xmr1n" -> (prefix.xmr1n, "n"); the type is the name's last
    letter, or given as "name:n"."""
    out = []
    for name in names:
        base, _, kind = name.partition(":")
        kind = kind or base[-1]
        if kind not in ("n", "p"):
            raise SourceError(f"device {name}: type not given")
        out.append((f"{prefix}.{base}", kind))
    return tuple(out)


def ref_stages():
    """The reference side: buffer ref_in -> ckr, the up flop's set, upb (the up switch's gate)."""
    p = "xpfd"
    nk = {"xpfd.xffu.nk": 0.0, "xpfd.xffd.nk": 0.0, "xpfd.rst": 0.0}
    return [
        Stage("ref r1", "xpfd.r1", devs(p, "xmr1n", "xmr1p"), {"ref_in": "sw"}, "fall"),
        Stage("ref r2", "xpfd.r2", devs(p, "xmr2n", "xmr2p"), {"xpfd.r1": "sw"}, "rise"),
        Stage("ref r3", "xpfd.r3", devs(p, "xmr3n", "xmr3p"), {"xpfd.r2": "sw"}, "fall"),
        Stage("ref ckr", "xpfd.ckr", devs(p, "xmr4n", "xmr4p"), {"xpfd.r3": "sw"}, "rise"),
    ], [
        Stage("up set", "xpfd.nu",
              devs("xpfd.xffu", "xm2n:n", "xm3n:n", "xm4p:p", "xm6n:n", "xm6p:p"),
              {"xpfd.ckr": "sw", **nk}, "fall", pump=True),
        Stage("up i", "xpfd.xoutu.i", devs("xpfd.xoutu", "xmin:n", "xmip:p", "xmis:p"),
              {"xpfd.nu": "sw", **nk}, "rise", pump=True),
        Stage("upb", "upb", devs("xpfd.xoutu", "xmbn:n", "xmbp:p"),
              {"xpfd.xoutu.i": "sw", **nk}, "fall", pump=True),
    ]


def fb_stages():
    """The fb side: the PFD's fb buffer fb -> ckf, the dn flop's set, dn (the dn switch's gate)."""
    p = "xpfd"
    nk = {"xpfd.xffu.nk": 0.0, "xpfd.xffd.nk": 0.0, "xpfd.rst": 0.0}
    return [
        Stage("fb f1", "xpfd.f1", devs(p, "xmf1n", "xmf1p"), {"fb": "sw"}, "fall"),
        Stage("fb f2", "xpfd.f2", devs(p, "xmf2n", "xmf2p"), {"xpfd.f1": "sw"}, "rise"),
        Stage("fb f3", "xpfd.f3", devs(p, "xmf3n", "xmf3p"), {"xpfd.f2": "sw"}, "fall"),
        Stage("fb ckf", "xpfd.ckf", devs(p, "xmf4n", "xmf4p"), {"xpfd.f3": "sw"}, "rise"),
        Stage("dn set", "xpfd.nd",
              devs("xpfd.xffd", "xm2n:n", "xm3n:n", "xm4p:p", "xm6n:n", "xm6p:p"),
              {"xpfd.ckf": "sw", **nk}, "fall", pump=True),
        Stage("dn t", "xpfd.xoutd.t", devs("xpfd.xoutd", "xmtn:n", "xmtp:p"),
              {"xpfd.nd": "sw", **nk}, "fall", pump=True),
        Stage("dn", "dnp", devs("xpfd.xoutd", "xmon:n", "xmop:p"),
              {"xpfd.xoutd.t": "sw", **nk}, "rise", pump=True),
    ]


def div_stages(vdd):
    """op's rise -> div2's buffer -> its output q (the TSPC's qi held) -> div456's clock buffer
    -> the retiming flop's slave (keeper and pass gate) -> q4 -> fb."""
    f4 = "xdiv.xf4"
    # with a clock held mid-rail div456's latches have no single DC state (the op failed at ss
    # in ckb) and div2's dynamic nodes float (at sf, -40 C, a stage took a minute): their
    # storage nodes are held at their state before the edge, which leaves them as loads
    holds = {f"xdiv.xf{k}.{n}": v for k in range(1, 5) for n, v in (("m", 0.0), ("s", vdd))}
    holds.update({"xdiv2.s1": 0.0, "xdiv2.s2": vdd, "xdiv2.qi": vdd})

    def held(node, own):
        rest = {k: v for k, v in holds.items() if k != node and k not in own}
        return {**own, **rest}

    return [
        Stage("div2 k1", "xdiv2.k1", devs("xdiv2", "xmb1n", "xmb1p"),
              held("xdiv2.k1", {"op": "sw"}), "fall"),
        Stage("div2 ckb", "xdiv2.ckb", devs("xdiv2", "xmb2n", "xmb2p"),
              held("xdiv2.ckb", {"xdiv2.k1": "sw"}), "rise"),
        Stage("div2 q", "ck2", devs("xdiv2", "xmon:n", "xmop:p"),
              held("ck2", {"xdiv2.qi": "sw"}), "rise"),
        Stage("div456 ckb", "xdiv.ckb", devs("xdiv", "xmc1n", "xmc1p"),
              held("xdiv.ckb", {"ck2": "sw"}), "fall"),
        Stage("div456 ckp", "xdiv.ckp", devs("xdiv", "xmc2n", "xmc2p"),
              held("xdiv.ckp", {"xdiv.ckb": "sw"}), "rise"),
        Stage("retime s", f"{f4}.s",
              devs(f4, "xmt2n:n", "xmt2p:p", "xmk3p:p", "xmk4p:p", "xmk4n:n", "xmk3n:n"),
              held(f"{f4}.s", {"xdiv.ckp": "sw", "xdiv.ckb": "-sw", f"{f4}.mb": 0.0,
                               f"{f4}.sb": 0.0, f"{f4}.m": vdd}), "fall"),
        Stage("retime q4", "xdiv.q4", devs(f4, "xmqn:n", "xmqp:p"),
              held("xdiv.q4", {f"{f4}.s": "sw"}), "rise"),
        Stage("div fbb", "xdiv.fbb", devs("xdiv", "xmfb1n", "xmfb1p"),
              held("xdiv.fbb", {"xdiv.q4": "sw"}), "fall"),
        Stage("div fb", "fb", devs("xdiv", "xmfb2n", "xmfb2p"),
              held("fb", {"xdiv.fbb": "sw"}), "rise"),
    ]


def out_stages(vdd):
    """op's rise -> obuf (each stage with its cross-coupled partner at its crossing) -> omux's
    pll path (enable high, the ref side's gate output high) -> odrv's op path -> clk_p."""
    half = vdd / 2
    m = "xomux"
    return [
        Stage("obuf ya", "xobuf.ya",
              devs("xobuf", "xmp1a:p", "xmn1a:n", "xmp2a:p", "xmn2a:n"),
              {"op": "sw", "on": "-sw", "xobuf.yb": half}, "fall"),
        Stage("obuf za", "xobuf.za",
              devs("xobuf", "xmp3a:p", "xmn3a:n", "xmp4a:p", "xmn4a:n"),
              {"xobuf.ya": "sw", "xobuf.zb": half}, "rise"),
        Stage("obuf wa", "xobuf.wa",
              devs("xobuf", "xmp5a:p", "xmn5a:n", "xmp6a:p", "xmn6a:n"),
              {"xobuf.za": "sw", "xobuf.wb": half}, "fall"),
        Stage("obuf o", "pllck", devs("xobuf", "xmpoa:p", "xmnoa:n"), {"xobuf.wa": "sw"}, "rise"),
        Stage("omux p1", f"{m}.p1", devs(f"{m}.xpb1", "xmp:p", "xmn:n"), {"pllck": "sw"}, "fall"),
        Stage("omux pc", f"{m}.pc", devs(f"{m}.xpb2", "xmp:p", "xmn:n"), {f"{m}.p1": "sw"}, "rise"),
        Stage("omux gp", f"{m}.gp", devs(f"{m}.xgp", "xmpa:p", "xmpb:p", "xmna:n", "xmnb:n"),
              {f"{m}.pc": "sw", f"{m}.en_p": vdd}, "fall"),
        Stage("omux og", f"{m}.og", devs(f"{m}.xgo", "xmpa:p", "xmpb:p", "xmna:n", "xmnb:n"),
              {f"{m}.gp": "sw", f"{m}.gr": vdd}, "rise"),
        Stage("omux o1", f"{m}.o1", devs(f"{m}.xob1", "xmp:p", "xmn:n"), {f"{m}.og": "sw"}, "fall"),
        Stage("omux o", "muxo", devs(f"{m}.xob2", "xmp:p", "xmn:n"), {f"{m}.o1": "sw"}, "rise"),
        Stage("odrv a1", "xodrv.a1", devs("xodrv", "xmpa1:p", "xmna1:n"), {"muxo": "sw"}, "fall"),
        Stage("odrv a2", "xodrv.a2",
              devs("xodrv", "xmpa2:p", "xmna2:n", "xmpx2a:p", "xmnx2a:n"),
              {"xodrv.a1": "sw", "xodrv.b2": half}, "rise"),
        Stage("odrv a3", "xodrv.a3",
              devs("xodrv", "xmpa3:p", "xmna3:n", "xmpx3a:p", "xmnx3a:n"),
              {"xodrv.a2": "sw", "xodrv.b3": half}, "fall"),
        Stage("odrv op", "clk_p", devs("xodrv", "xmpa4:p", "xmna4:n"), {"xodrv.a3": "sw"}, "rise"),
    ]


def device_vector(path, kind):
    """ngspice's name of a device's noise contribution (PSP through OSDI)."""
    return f"onoise_n.{path}.nsg13_lv_{'nmos' if kind == 'n' else 'pmos'}".lower()


# the decks

def circuit(vdd, ratio, v0, parts=("pfd", "cp", "div", "out")):
    """The blocks of `parts`, wired as in the top (txclk_analog): pfd and refo's 50 fF; the
    pump and filter (vctrl held at v0) on up, upb, dn, dnb; div2 (its dummy on on is left out:
    on is a source here), div456
    and fb's 10 fF (the div bench's load) where the pfd is not there; obuf, omux, odrv and both
    legs' loads. The ring's op/on and the reference are the caller's."""
    r0, r1 = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[ratio]
    lines = ["vdd vdd 0 {vdd}"]
    if "pfd" in parts:
        # dlim held low: the dn cut fires 2.6 ns after dn sets, long after a locked pulse ends,
        # and a DC bias point (no delay) with dlim high would cut dn at once
        lines += [f"ven en 0 {vdd}", "vdlim dlim 0 0",
                  "xpfd vdd 0 ref_in fb en dlim up upb dnp dnpb dn refo pfd",
                  "crefo refo 0 50f"]
    if "cp" in parts:
        lines += ["vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0", "vt3 t3 0 0", "vpl pl 0 0",
                  f"vvc vctrl 0 {v0:.6f}", f"vlf lfv 0 {v0:.6f}",
                  "xcp vdd 0 up upb dnp dnpb vr t0 t1 t2 t3 vctrl cp",
                  "xlf vdd 0 lfv pl pl pl vr lf"]
    if "div" in parts:
        lines += [f"vr0 r0 0 {vdd * r0}", f"vr1 r1 0 {vdd * r1}",
                  "xdiv2 vdd 0 op ck2 div2",
                  "xdiv vdd 0 ck2 r0 r1 fb div456"]
        if "pfd" not in parts:
            lines.append("cfb fb 0 10f")
    if "out" in parts:
        lines += ["vbyp bypass 0 0", "vpd pll_dead 0 0", "vrd ref_dead 0 0",
                  # bias's 10 uA ib_out sink, as obuf's diode sees it
                  "iib ib 0 10u",
                  "xobuf vdd 0 op on ib pllck obuf",
                  "xomux vdd 0 pllck refo bypass pll_dead ref_dead rstb muxo sel_pll omux",
                  "xodrv vdd 0 muxo clk_p clk_n odrv",
                  "xlp clk_p 0 txclk_load", "xln clk_n 0 txclk_load"]
        if "pfd" not in parts:
            lines.append("vrefo refo 0 0")
    return lines


def stage_deck(stage, parts, vdd, ratio, v0, tag):
    """A stage biased at its crossing and its .noise, written to noise_<tag>.txt."""
    half = vdd / 2
    held = []
    for k, (node, value) in enumerate(stage.held.items()):
        if value == "sw":
            held.append(f"vh{k} {node} 0 dc 0 ac 0")
            swept = f"vh{k}"
        elif value == "-sw":
            held.append(f"eh{k} {node} 0 vdd sw 1")
        else:
            held.append(f"vh{k} {node} 0 {float(value):.6f}")
    if sum(v == "sw" for v in stage.held.values()) != 1:
        raise SourceError(f"{stage.name}: one swept node needed")
    # the swept node's value on a node of its own, for "-sw"
    sw_node = next(n for n, v in stage.held.items() if v == "sw")
    stimuli = [f"esw sw 0 {sw_node} 0 1"]
    rest = []
    if "pfd" in parts and "ref_in" not in stage.held:
        rest.append("vref ref_in 0 0")
    if "pfd" in parts and "div" not in parts and "fb" not in stage.held:
        rest.append("vfb fb 0 0")
    if "pfd" not in parts and "op" not in stage.held:
        rest.append("vop op 0 0")
    if "pfd" not in parts and "on" not in stage.held:
        rest.append(f"von on 0 {vdd}")
    if "out" in parts:
        rest.append(f"vrstb rstb 0 {vdd}")
    vecs = [device_vector(p, k) for p, k in stage.devices]
    # coarse to fine: 0.1 V over the rail, then 10 and 1 mV steps, each over +-12 steps (wider
    # than the step before); interpolated in the last, the node lands within NODE_TOL
    step = [(0.0, vdd, 0.1), (None, None, 1e-2), (None, None, 1e-3)]
    # rshunt: a dynamic node (div2's qi) floats in DC; 1 Tohm to ground lets the op converge,
    # and its noise is not among the stage's devices
    lines = [*circuit(vdd, ratio, v0, parts), *rest, *held, *stimuli, ".option rshunt=1e12",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "set sqrnoise", "option numdgt=10"]
    for k, (lo, hi, dv) in enumerate(step):
        if lo is None:
            lines += [f"let lo = vt{k - 1} - {12 * dv:g}", f"let hi = vt{k - 1} + {12 * dv:g}",
                      f"dc {swept} $&lo $&hi {dv:g}"]
        else:
            lines += [f"dc {swept} {lo:g} {hi:g} {dv:g}"]
        lines += [f"meas dc vt{k} find v(sw) when v({stage.node})={half}"]
    lines += [f"alter {swept} dc=$&vt{len(step) - 1}", "op",
              f"let vnode = v({stage.node})", "echo \"vnode = $&vnode\"",
              f"noise v({stage.node}) {swept} {NOISE_SWEEP} 1", "setplot previous",
              f"wrdata noise_{tag}.txt {' '.join(vecs)}", "quit", ".endc"]
    return "\n".join(lines), vecs


def slew_deck(group, stages, vdd, ratio, v0, fref):
    """The group's blocks in a short transient, each stage's 40-60% slew at its first timing
    edge after its group's start in SLEW_TIMES: the reference as every bench drives it
    (txclk_ref) and fb a 60 ps edge 0.2 ns behind it, both flops reset until 1 ns (pfd); the
    ring-like clock at N fref on op and on (div, out; omux's pll side is on after rstb and two
    falls)."""
    period = 1 / (ratio * fref)
    width = period / 2 - EDGE
    ring = [f"vop op 0 pulse(0 {vdd} 0.5n {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
            f"von on 0 pulse({vdd} 0 0.5n {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})"]
    t_from, t_stop = SLEW_TIMES[group](ratio, fref)
    parts = PARTS[group]
    lines = circuit(vdd, ratio, v0, parts)
    if "pfd" in parts:
        # en low holds both flops reset until 1 ns (at ff the operating point left nd set)
        lines = [line for line in lines if not line.startswith("ven ")]
        lines += [f"ven en 0 pwl(0 0 1n 0 1.1n {vdd})", "xref ref_in 0 txclk_ref td=2n",
                  f"vfb fb 0 pulse(0 {vdd} 2.2n {EDGE:g} {EDGE:g} 10n 25n)"]
    else:
        lines += ring
    if "out" in parts:
        lines.append(f"vrstb rstb 0 pwl(0 0 2n 0 2.1n {vdd})")
    lines += [".option method=trap rshunt=1e12", ".control",
              f"tran {T_STEP:g} {t_stop:g} 0 {T_STEP:g}"]
    names = []
    lo, hi = 0.4 * vdd, 0.6 * vdd
    for k, st in enumerate(stages):
        first, second = (lo, hi) if st.edge == "rise" else (hi, lo)
        name = f"sl_{group}_{k}"
        names.append(name)
        lines += [f"meas tran {name}a when v({st.node})={first:g} td={t_from:g} {st.edge}=1",
                  f"meas tran {name}b when v({st.node})={second:g} td={t_from:g} {st.edge}=1",
                  f"let {name} = {hi - lo:g} / ({name}b - {name}a)",
                  f"echo \"{name} = $&{name}\""]
    lines += ["quit", ".endc"]
    return "\n".join(lines), names


# each group's transient: (slews read after, stop)
SLEW_TIMES = {
    "ref": lambda n, fref: (1.2e-9, 8e-9),
    "pfd": lambda n, fref: (1.2e-9, 8e-9),
    # fb's first rise comes within one reference period of the start
    "div": lambda n, fref: (2e-9, 2e-9 + 1 / fref + 2e-9),
    # omux's pll side: rstb at 2.1 ns, its clear's 2.5 ns delay, two falls of the pll clock
    "out": lambda n, fref: (6e-9 + 3 / (n * fref), 7e-9 + 5 / (n * fref)),
}


def pump_deck(vdd, trim, v0):
    """cp at the lock trim with vctrl held at v0 behind a noiseless 1 ohm, lf giving vr with its
    own vctrl pin held apart; .noise in the states up, dn, both and off."""
    bits = [(trim >> k) & 1 for k in range(4)]
    lines = ["vdd vdd 0 {vdd}", "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0",
             f"vdnb dnb 0 {vdd}", *(f"vt{k} t{k} 0 {vdd * bits[k]}" for k in range(4)),
             "vpl pl 0 0", "xlf vdd 0 lfv pl pl pl vr lf", f"vlf lfv 0 {v0:.6f}",
             "xcp vdd 0 up upb dn dnb vr t0 t1 t2 t3 vctrl cp",
             "rsense vctrl hold 1 noisy=0", f"vhold hold 0 dc {v0:.6f} ac 0",
             ".control", "set wr_singlescale", "set wr_vecnames", "set sqrnoise",
             "option numdgt=10"]
    for k, (state, up, dn) in enumerate(PUMP_STATES):
        lines += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                  f"alter vdn dc={vdd * dn}", f"alter vdnb dc={vdd * (1 - dn)}",
                  "op", f"let i_{state} = -i(vhold)", f"echo \"i_{state} = $&i_{state}\"",
                  f"noise v(vctrl) vhold {PUMP_SWEEP}", "setplot previous",
                  f"wrdata pump_{state}.txt onoise_spectrum"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


PUMP_STATES = (("up", 1, 0), ("dn", 0, 1), ("on", 1, 1), ("off", 0, 0))


# the runs

def _bench():
    """benches/loop.py (it reads the sign-off environment when imported)."""
    if str(ROOT / "benches") not in sys.path:
        sys.path.append(str(ROOT / "benches"))
    import loop as lb
    return lb


def corner_temp():
    """The corner's temperature: SIGNOFF_TEMP, else the header's .temp."""
    value = os.environ.get("SIGNOFF_TEMP")
    if value:
        return float(value)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SourceError("neither SIGNOFF_TEMP nor SIGNOFF_HEADER is set")
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), flags=re.M | re.I)
    if not found:
        raise SourceError("header has no .temp line")
    return float(found[-1])


def measure_pump(lb, trim, v0, tag):
    """The pump's noise spectra (A^2/Hz) in its four states and its currents."""
    text = lb.ngspice(f"jsrc_pump_{tag}", pump_deck(lb.VDD, trim, v0))
    currents = dict(zip([s for s, *_ in PUMP_STATES],
                        lb.values(text, [f"i_{s}" for s, *_ in PUMP_STATES])))
    spectra = {}
    for state, *_ in PUMP_STATES:
        path = lb.RUN / f"pump_{state}.txt"
        table = read_table(path, ["onoise_spectrum"])
        spectra[state] = table["onoise_spectrum"]
        f_sweep = table["frequency"]
        path.rename(lb.RUN / f"pump_{state}_{tag}.txt")
    return f_sweep, spectra, currents


def measure_stage(lb, stage, ratio, v0, tag):
    """(f, S_v) of a stage's own devices at its crossing."""
    parts = tuple(p for p in PARTS[tag.rstrip("0123456789")] if stage.pump or p != "cp")
    deck, vecs = stage_deck(stage, parts, lb.VDD, ratio, v0, tag)
    text = lb.ngspice(f"jsrc_{tag}", deck)
    (vnode,) = lb.values(text, ["vnode"])
    if abs(vnode - lb.VDD / 2) > NODE_TOL:
        raise SourceError(f"{stage.name}: bias point puts {stage.node} at {vnode:.4f} V, not "
                          f"vdd / 2")
    table = read_table(lb.RUN / f"noise_{tag}.txt", vecs)
    return table["frequency"], sum(table[v] for v in vecs)


def measure_slews(lb, group, stages, ratio, v0, fref):
    deck, names = slew_deck(group, stages, lb.VDD, ratio, v0, fref)
    text = lb.ngspice(f"jsrc_slew_{group}_n{ratio}", deck)
    slews = lb.values(text, names)
    for st, value in zip(stages, slews):
        if not (math.isfinite(value) and value > 0):
            raise SourceError(f"slew of {st.name} is {value}: its 60% came before its 40%")
    return slews


def edge_groups(vdd):
    ref, up = ref_stages()
    return {"ref": ref, "pfd": up + fb_stages(), "div": div_stages(vdd), "out": out_stages(vdd)}


# the blocks of each group's slew transient and (with the pump only where a stage drives it) of
# its stages' bias points
PARTS = {"ref": ("pfd",), "pfd": ("pfd", "cp"), "div": ("div",), "out": ("out",)}
GROUP_NAMES = {"ref": ("ref_buffer", "ref"), "pfd": ("pfd", "ref"), "div": ("divider", "ref"),
               "out": ("output", "out")}


def loop_sources(fit, points, f, report=None):
    """The loop-side sources of every N in points (see the module's notes); `report`, a list,
    gets (name, value) lines of the bench's own figures."""
    f = np.asarray(f, float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise SourceError("offsets must be a rising grid of positive frequencies")
    lb = _bench()
    fit.need_detector()
    fref = fit.fref
    duty = fit.reset_s * fref
    temp = corner_temp()
    groups = edge_groups(lb.VDD)
    # the stages' bias points do not depend on N: the held nodes fix them (measured at the first N)
    first = sorted(points)[0]
    node_noise = {}
    for group, stages in groups.items():
        for k, st in enumerate(stages):
            node_noise[(group, k)] = measure_stage(lb, st, first, points[first][2],
                                                   f"{group}{k}")
    out = []
    slews = {}
    for ratio in sorted(points):
        band, trim, v0 = points[ratio]
        f_sweep, spectra, currents = measure_pump(lb, trim, v0, f"n{ratio}")
        out.append(Source("pump", "pump", ratio,
                          pump_psd(f, f_sweep, spectra["on"], spectra["off"], duty, fref)))
        out.append(Source("filter_r", "r", ratio, resistor_psd(f, fit.r, temp)))
        for group, stages in groups.items():
            # slews once, at the first N (the reference buffer's in the pfd's transient)
            if group == "ref" and group not in slews:
                both = measure_slews(lb, "pfd", stages + groups["pfd"], ratio, v0, fref)
                slews["ref"], slews["pfd"] = both[:len(stages)], both[len(stages):]
            elif group not in slews:
                slews[group] = measure_slews(lb, group, stages, ratio, v0, fref)
            name, kind = GROUP_NAMES[group]
            fs = fref if kind == "ref" else ratio * fref
            sigma2 = flicker = 0.0
            for k, st in enumerate(stages):
                fk, sk = node_noise[(group, k)]
                slew = slews[group][k]
                s2, fl = edge_terms(fk, sk, slew)
                sigma2 += s2
                flicker += fl
                if report is not None:
                    tag = st.name.replace(" ", "_")
                    report.append((f"n{ratio}_{tag}_slew_v_ns", slew * 1e-9))
                    report.append((f"n{ratio}_{tag}_fs", math.sqrt(s2) * 1e15))
            out.append(Source(name, kind, ratio, edge_psd(f, sigma2, flicker, fs)))
        if report is not None:
            for state in ("up", "dn", "on", "off"):
                report.append((f"n{ratio}_pump_{state}_ua", currents[state] * 1e6))
                report.append((f"n{ratio}_pump_{state}_1m_pa",
                               math.sqrt(regrid(f_sweep, spectra[state], [1e6])[0]) * 1e12))
    return out


def main(argv):
    """Bench `jsrc` (tried locally): --fit FIT.json --points N:band:trim,... ; v0 from the fit.
    Prints each source's integrated time error alone, 10 kHz to 20 MHz, unshaped, and shaped by
    the fit's Linear."""
    import argparse
    import time
    sys.path.insert(0, str(ROOT))
    from model import Fit
    from model.analysis import Linear
    ap = argparse.ArgumentParser()
    ap.add_argument("--fit", required=True)
    ap.add_argument("--points", required=True)
    args = ap.parse_args(argv)
    fit = Fit.load(args.fit)
    points = {}
    for item in args.points.split(","):
        n, band, trim = (int(x) for x in item.split(":"))
        points[n] = (band, trim, fit.lock_voltage(band, n * fit.fref))
    f = np.logspace(4, math.log10(20e6), 200)
    start = time.monotonic()
    report = []
    sources = loop_sources(fit, points, f, report)
    for name, value in report:
        print(f"{name} = {value:.6g}")
    for s in sources:
        band, trim, v0 = points[s.ratio]
        lin = Linear(fit, s.ratio, band, trim, v0=v0)
        h = np.abs(lin.noise_transfer(s.kind, f)) ** 2 if s.kind != "out" else np.ones_like(f)
        if s.kind in ("ref", "out"):
            print(f"n{s.ratio}_{s.name}_raw_ps = {rms(f, s.psd) * 1e12:.6g}")
        print(f"n{s.ratio}_{s.name}_ps = {rms(f, s.psd * h) * 1e12:.6g}")
    print(f"jsrc_seconds = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
