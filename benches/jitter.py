#!/usr/bin/env python3
"""Bench `jitter`: the output's random jitter at N = 8, 10, 12 and its phase noise by source."""
import importlib.util
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
from model import Fit, analysis  # noqa: E402
import loop as lb  # noqa: E402
import loopmeas  # noqa: E402
import jitter_isf as ji  # noqa: E402
from vco_sweep import LEG_LOAD_F  # noqa: E402
import vco_sweep  # noqa: E402


def _model_bench():
    # benches/model.py shares its name with the package model/: loaded by path
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mb = _model_bench()
BenchError = lb.BenchError
RUN, VDD, FREF = lb.RUN, lb.VDD, lb.FREF
RATIOS = (8, 10, 12)
NODES = ("p1", "p2", "op")          # kicked latch nodes (xr.p1, xr.p2, op)
HELD = ("p1", "n1", "p2", "n2", "op", "on")
STEPS = 200                         # trap steps a cycle (tools, ngspice: jitter)
SETTLE = 22                         # cycles before the period is measured and the kicks start
MEASURE = 8                         # cycles of the period run after SETTLE
KICKS = 30                          # kicks a node, spread over one cycle (three on a lobe)
GAP_BOUND = 1.5                     # widest phase gap of a node's kicks, in kicks
TAIL = 6                            # cycles after the last kick: the settled period
KICK_Q = 2e-15                      # C a kick (linearity: design failures, Jitter)
KICK_W = 0.01                       # half width of the triangular kick, in cycles
SENS_STEPS = 50                     # steps a cycle of the vp1 steps (tools: frequency)
DV1 = 5e-3                          # vp1 step on the I1 sources' gates
NOISE_F = (1e4, 1e8)                # ring .noise: dec 1 from 10 kHz to 100 MHz
I2_F = (5e3, 3e7)                   # vtoi .noise: dec 10 over the band and beyond
DV = 5e-3                           # vctrl step for d ln I2 / dvctrl
DG = 1e-3                           # gate step for the sink's and the I1 source's gm
DEVICE_SHARE = 0.99                 # the listed devices' least share of a node's noise power
REPORT_F = ((1e5, "100k"), (1e6, "1m"), (1e7, "10m"))
KINDS = ("ref", "pump", "r", "vco", "out")
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def node_name(node):
    return node if node in ("op", "on") else f"xr.{node}"


# the netlist's devices

def subckts(text):
    """{name: (ports, [instance lines])} of every .subckt in a netlist (continuations joined,
    comments dropped)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    out, cur = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            cur = words[1].lower()
            out[cur] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append(words)
    return out


def instance_model(words):
    """(nodes, model) of an X line: the model is the last word that is not a parameter."""
    plain = [w.lower() for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise BenchError(f"instance {' '.join(words)!r} has no model")
    return plain[:-1], plain[-1]


def mos_devices(table, cell, prefix):
    """[(path, "n" | "p", nodes)] of every kit MOS device under cell, nodes in the cell's own
    names (the top level's ports as the cell names them)."""
    if cell not in table:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    out = []
    for words in table[cell][1]:
        if not words[0].lower().startswith("x"):
            continue
        nodes, model = instance_model(words)
        path = f"{prefix}.{words[0].lower()}"
        if model in MOS:
            out.append((path, MOS[model], nodes))
        elif model in table:
            out += [(p, k, None) for p, k, _ in mos_devices(table, model, path)]
    return out


def device_vector(path, kind):
    """ngspice's name of a device's share of the output noise (PSP through OSDI)."""
    return f"onoise_n.{path}.nsg13_lv_{'nmos' if kind == 'n' else 'pmos'}"


def ring_vectors():
    devices = mos_devices(subckts(Path(lb.NETLIST).read_text()), "vco_core", "xr")
    if not devices:
        raise BenchError("vco_core holds no kit MOS device")
    return [device_vector(p, k) for p, k, _ in devices]


def vp1_pair_vectors(inst="xvb"):
    """The vp1 pair's devices in vtoi: those with a drain or source on its port vp1."""
    table = subckts(Path(lb.NETLIST).read_text())
    if "vtoi" not in table or "vp1" not in table["vtoi"][0]:
        raise BenchError("the netlist has no vtoi with a port vp1")
    pair = [device_vector(p, k) for p, k, nodes in mos_devices(table, "vtoi", inst)
            if nodes is not None and "vp1" in (nodes[0], nodes[2])]
    if not pair:
        raise BenchError("no device of vtoi has its drain or source on vp1")
    return pair


# the ring's decks: period, vp1 steps, kicks

def kick_pwl(times, period):
    w = KICK_W * period
    peak = KICK_Q / w
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t - w, 0.0), (t, peak), (t + w, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in pts)


def ring_deck(name, runs):
    """One ngspice process: the ring with its bias and vtoi, the control lines `runs`."""
    # the open plates under p1, p2 and op start at their running level (loop bench's
    # bank_ic); a closed bit's plate, set so too, is pulled down by its switch at once
    # ngspice ignores an .ic on a net it does not have: name the plates as the netlist does
    flat = vco_sweep.ring_flat(Path(lb.NETLIST).read_text())
    plates = [f"v(xr.{vco_sweep.ring_net(f'xb{s}p.c{k}', flat)})={VDD}"
              for s in (1, 2, 3) for k in range(4) if not (s == 1 and k == 0)]
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "xb vdd 0 vdd ibcp ibvtoi ibout bias",
        "xlcp ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
        "xlout ibout ibout vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
        "vc vctrl 0 0.5", "vfs fs 0 0",
        "xv vdd 0 vctrl ibvtoi vn2 vp1v fs vtoi",
        # 0 V in the ring runs; stepped +-DV1 for the ring's d ln f / d vp1
        "vdp vp1 vp1v 0",
        "ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        *(f"vb{j} b{j} 0 0" for j in range(4)),
        "xr vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core",
        f"clop op 0 {LEG_LOAD_F:g}", f"clon on 0 {LEG_LOAD_F:g}",
        *(f"ik{node} 0 {node_name(node)} pwl(0 0 1 0)" for node in NODES),
        ".ic " + " ".join(plates),
        ".option method=trap",
        # the held ring's operating point needs gmin stepping (vco_sweep)
        ".option noopiter",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        *runs, "quit", ".endc"])
    lb.ngspice(name, body)


def set_point(band, v0):
    bits = lb.band_bits(band)
    return [f"alter vb{j} dc={VDD * bits[j]}" for j in range(4)] + [f"alter vc dc={v0:.6f}"]


def period_deck(points):
    """Each N: the clear run (period and bias waveforms), then vp1 stepped +-DV1."""
    runs = []
    for n in sorted(points):
        band, _, v0 = points[n]
        p0 = 1 / (n * FREF)
        # 2% over the nominal length: a slow ring still gives MEASURE clear cycles
        stop = (SETTLE + MEASURE + 1) * p0 * 1.02
        runs += set_point(band, v0)
        step = p0 / STEPS
        runs += [f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                 f"wrdata {RUN}/period_{n}.txt v(op) v(on) "
                 + " ".join(f"v({node_name(x)})" for x in HELD[:4]) + " v(vn2) v(vp1)",
                 "destroy all"]
        step = p0 / SENS_STEPS
        for tag, dv in (("p", DV1), ("m", -DV1)):
            runs += [f"alter vdp dc={dv:g}", f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                     f"wrdata {RUN}/vp1{tag}_{n}.txt v(op) v(on)", "destroy all"]
        runs.append("alter vdp dc=0")
    ring_deck("period", runs)


def crossings(path):
    cols = loopmeas.read_wrdata(path)
    t = cols["_scale"]
    vd = loopmeas.column(cols, "v(op)") - loopmeas.column(cols, "v(on)")
    return cols, t, loopmeas.rising_edges(t, vd, 0.0, 0.1 * VDD)


def read_period(n):
    """(period, t_ref: the first crossing after SETTLE cycles, the run's columns, its
    crossings, d ln f / d vp1)."""
    p0 = 1 / (n * FREF)
    cols, t, tc = crossings(RUN / f"period_{n}.txt")
    tail = tc[tc > (SETTLE - 0.5) * p0]
    if tail.size < MEASURE + 1:
        raise BenchError(f"N = {n}: {max(tail.size - 1, 0)} clear cycles after settling, "
                         f"{MEASURE} needed")
    period = float(np.polyfit(np.arange(tail.size), tail, 1)[0])
    if not 0.9 < period / p0 < 1.1:
        raise BenchError(f"N = {n}: the ring runs at {1e-6 / period:.1f} MHz, not near "
                         f"{n * FREF / 1e6:.0f} MHz")
    steps = {}
    for tag in ("p", "m"):
        _, _, tcs = crossings(RUN / f"vp1{tag}_{n}.txt")
        steps[tag] = ji.settled_period(tcs, (SETTLE - 0.5) * p0, MEASURE - 1)
    dlnf = -math.log(steps["p"] / steps["m"]) / (2 * DV1)
    return period, float(tail[0]), cols, tc, dlnf


def isf_deck(points, plans):
    """One ngspice process: the ring at each N's lock point with its kicks."""
    runs = []
    for n in sorted(points):
        band, _, v0 = points[n]
        period, times, which = plans[n]
        stop = times[-1] + (TAIL + 2) * period
        step = (1 / (n * FREF)) / STEPS
        runs += set_point(band, v0)
        for j, node in enumerate(NODES):
            runs.append(f"alter @ik{node}[pwl] = [ {kick_pwl(times[which == j], period)} ]")
        runs += [f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                 f"wrdata {RUN}/isf_{n}.txt v(op) v(on)", "destroy all"]
    ring_deck("isf", runs)


def read_isf(n, plan, period):
    """(ISF {node: (phases, h in s/C)}, the widest gap of a node's kicks, in kicks)."""
    _, _, tc = crossings(RUN / f"isf_{n}.txt")
    _, times, which = plan
    settled = ji.settled_period(tc, times[-1] + 2 * period)
    if abs(period / settled - 1) > 2e-4:
        raise BenchError(f"N = {n}: the ring's period before the kicks, {period * 1e12:.3f} ps, "
                         f"is not the settled {settled * 1e12:.3f} ps")
    ph, dt = ji.kick_shifts(tc, times, settled)
    isf, gaps = {}, []
    for j, node in enumerate(NODES):
        isf[node] = (ph[which == j], dt[which == j] / KICK_Q)
        gaps.append(ji.spread_check(f"N = {n}, node {node}", ph[which == j], KICKS, GAP_BOUND))
    return isf, max(gaps)


def bias_points(cols, tc, phases):
    """The held nodes' values at the given phases of the last clear cycle of the period run."""
    if tc.size < 2:
        raise BenchError("no clear cycle in the period run")
    at = tc[-2] + np.asarray(phases) * (tc[-1] - tc[-2])
    names = [f"v({node_name(x)})" for x in HELD] + ["v(vn2)", "v(vp1)"]
    t = cols["_scale"]
    return {name: np.interp(at, t, loopmeas.column(cols, name)) for name in names}


# noise

def noise_deck(points, held, devices, pair):
    """One ngspice process: at each N, node and bias point, .noise of the current into the
    node with the ring's nodes held, each device's share written; then vtoi's I2 and I1
    paths at each v0."""
    lines = []
    for n in RATIOS:
        band, _, v0 = points[n]
        bits = lb.band_bits(band)
        lines += [f"alter vb{j} dc={VDD * bits[j]}" for j in range(4)]
        for node in NODES:
            for j in range(KICKS):
                h = {name: vals[j] for name, vals in held[n][node].items()}
                lines += [f"alter vh{x} dc={h[f'v({node_name(x)})']:.6f}" for x in HELD]
                lines += [f"alter vhvn2 dc={h['v(vn2)']:.6f}",
                          f"alter vhvp1 dc={h['v(vp1)']:.6f}",
                          f"noise v(nz{node}) vhvn2 dec 1 {NOISE_F[0]:g} {NOISE_F[1]:g} 1",
                          "setplot previous",
                          f"wrdata {RUN}/nz_{n}_{node}_{j}.txt onoise_spectrum "
                          + " ".join(devices),
                          "destroy all"]
        # vtoi's I2 and I1 paths
        # each op is a plot of its own: values carried as strings
        lines += [f"alter vct dc={v0:.6f}", "op", "let i0 = -i(vpr)", 'set s0 = "$&i0"',
                  "let j0 = i(vpp)", 'set t0 = "$&j0"',
                  f"alter vgg dc={DG:g}", f"alter vgp dc={DG:g}", "op",
                  "let ig = -i(vpr)", 'set sg = "$&ig"', "let jg = i(vpp)", 'set tg = "$&jg"',
                  "alter vgg dc=0", "alter vgp dc=0",
                  f"alter vct dc={v0 + DV:.6f}", "op", "let ip = -i(vpr)", 'set sp = "$&ip"',
                  f"alter vct dc={v0 - DV:.6f}", "op", "let im = -i(vpr)", 'set sm = "$&im"',
                  f"alter vct dc={v0:.6f}",
                  f'echo "i2_{n} = $s0"', f'echo "ig_{n} = $sg"', f'echo "ip_{n} = $sp"',
                  f'echo "im_{n} = $sm"', f'echo "i1_{n} = $t0"', f'echo "i1g_{n} = $tg"',
                  f"noise v(vn2b) vct dec 10 {I2_F[0]:g} {I2_F[1]:g}", "setplot previous",
                  f"wrdata {RUN}/nz_{n}_vn2.txt onoise_spectrum", "destroy all",
                  f"noise v(vp1b) vct dec 10 {I2_F[0]:g} {I2_F[1]:g} 1", "setplot previous",
                  f"wrdata {RUN}/nz_{n}_vp1.txt onoise_spectrum " + " ".join(pair),
                  "destroy all"]
    body = "\n".join([
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
        *(f"vb{j} b{j} 0 0" for j in range(4)),
        "vhvn2 vn2 0 dc 0.5 ac 1", "vhvp1 vp1 0 0.7",
        "xr vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core",
        *(f"vh{x} {node_name(x)} 0 0" for x in HELD),
        *(f"hnz{x} nz{x} 0 vh{x} 1" for x in NODES),
        "* vtoi's I2 and I1 paths: loads as in the vtoi bench, one sink and one I1 source probed",
        "vct vctb 0 dc 0.5 ac 1", "vfsb fsb 0 0",
        "xbb vdd 0 vdd ibcpb ibvb iboutb bias",
        "xlcpb ibcpb ibcpb vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
        "xloutb iboutb iboutb vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
        "xvb vdd 0 vctb ibvb vn2b vp1b fsb vtoi",
        "vdrb drb 0 0.8", "xskb drb vn2b 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=5",
        "vdpb dpb 0 0.4", "xspb dpb vp1b vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=5",
        "vpr prb 0 0.8", "vgg ggb vn2b dc 0",
        "xprb prb ggb 0 0 sg13_lv_nmos w=16u l=0.5u ng=1",
        "vpp ppb 0 0.4", "vgp gpb vp1b dc 0",
        "xppb ppb gpb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        # noise leaves its integrated plot current: setplot previous reads the spectrum
        *lines, "quit", ".endc"])
    return lb.ngspice("noise", body)


def read_psd(path, unit):
    cols = loopmeas.read_wrdata(path)
    f = cols["_scale"]
    s = loopmeas.column(cols, "onoise_spectrum") ** 2
    ji.finite(f"{path.name} {unit}", s)
    return f, s


def read_devices(path, names):
    """(f, total, F x D shares) of a per-device noise table; the devices must hold the node's
    noise."""
    cols = loopmeas.read_wrdata(path)
    f = cols["_scale"]
    total = loopmeas.column(cols, "onoise_spectrum") ** 2
    shares = np.stack([loopmeas.column(cols, v) ** 2 for v in names], axis=1)
    ji.finite(path.name, shares)
    held = shares.sum(axis=1)
    if np.any(held < DEVICE_SHARE * total) or np.any(held > total / DEVICE_SHARE):
        raise BenchError(f"{path.name}: the devices hold {np.min(held / total):.3f} to "
                         f"{np.max(held / total):.3f} of the node's noise power")
    return f, total, shares


def ring_parts(n, isf, devices):
    """Summed white and flicker coefficients of the six latch nodes, and the flicker as one
    process a node (for comparison only)."""
    white = flicker = one = 0.0
    for node in NODES:
        phases, h = isf[node]
        w = ji.cycle_weights(phases)
        sw, k, ktot = np.zeros(KICKS), np.zeros((KICKS, len(devices))), np.zeros(KICKS)
        for j in range(KICKS):
            f, _, shares = read_devices(RUN / f"nz_{n}_{node}_{j}.txt", devices)
            swd, k[j] = ji.device_fits(f, shares)
            sw[j] = swd.sum()
            ktot[j] = k[j].sum()
        wn, fl = ji.node_parts(h, sw, k, w)
        _, fl_one = ji.node_parts(h, sw, ktot, w)
        # the n node of the same stage counts as much (symmetry)
        white += 2 * wn
        flicker += 2 * fl
        one += 2 * fl_one
    return white, flicker, one


def i2_path(n, text, fit, band, v0, f):
    """(relative I2 noise density on f in 1/Hz, sensitivity (df/f)/(dI2/I2))."""
    v = ji.echoed(text, [f"i2_{n}", f"ig_{n}", f"ip_{n}", f"im_{n}"])
    i0, ig, ip, im = v[f"i2_{n}"], v[f"ig_{n}"], v[f"ip_{n}"], v[f"im_{n}"]
    if not (i0 > 0 and ig > i0 and ip > im):
        raise BenchError(f"N = {n}: I2 {i0:.4g} A, gm step {ig - i0:.4g} A, slope "
                         f"{ip - im:.4g} A: not a working sink")
    gm = (ig - i0) / DG
    dln = (ip - im) / (2 * DV) / i0
    fv, sv = read_psd(RUN / f"nz_{n}_vn2.txt", "V^2/Hz")
    s_rel = (gm / i0) ** 2 * ji.loglog(f, fv, sv)
    sens = fit.kvco(band, v0) / (n * FREF) / dln
    return s_rel, sens


def i1_path(n, text, dlnf_dvp1, pair, f):
    """(relative I1 noise density on f from the vp1 pair's own devices, 1/Hz; sensitivity
    (df/f)/(dI1/I1))."""
    v = ji.echoed(text, [f"i1_{n}", f"i1g_{n}"])
    i0, ig = v[f"i1_{n}"], v[f"i1g_{n}"]
    if not (i0 > 0 and 0 < ig < i0):
        raise BenchError(f"N = {n}: I1 {i0:.4g} A, {ig:.4g} A with its gate {DG:g} V up: "
                         "not a working source")
    gm_rel = (i0 - ig) / DG / i0                  # -d ln I1 / d vp1
    cols = loopmeas.read_wrdata(RUN / f"nz_{n}_vp1.txt")
    fv = cols["_scale"]
    own = sum(loopmeas.column(cols, name) ** 2 for name in pair)
    ji.finite(f"nz_{n}_vp1.txt", own)
    s_rel = gm_rel ** 2 * ji.loglog(f, fv, own)
    return s_rel, dlnf_dvp1 / -gm_rel
def loop_side(fit, points, f):
    """The loop-side sources of benches/jitter_sources.py, checked: [(name, kind, ratio, psd)]."""
    from jitter_sources import loop_sources
    out = []
    for src in loop_sources(fit, points, f):
        if (src.kind not in ("ref", "pump", "r", "out") or src.ratio not in RATIOS
                or not re.fullmatch(r"[a-z][a-z0-9_]*", str(src.name))):
            raise BenchError(f"source {src.name}: kind {src.kind!r}, ratio {src.ratio!r}")
        psd = ji.finite(f"source {src.name}", src.psd)
        if psd.shape != f.shape or np.any(psd < 0):
            raise BenchError(f"source {src.name}: not a density on the frequency grid")
        out.append((src.name, src.kind, src.ratio, psd))
    return out


def shaped(lin, kind, f):
    if kind == "out":
        return np.ones_like(f)
    return np.abs(lin.noise_transfer(kind, f)) ** 2


def main():
    clock = {"start": time.monotonic()}

    def lap(name):
        now = time.monotonic()
        clock[name] = now - clock["start"]
        clock["start"] = now

    # 1. the fit and the RTL's codes
    data = mb.measure("j", mb.model_bands, mb.model_steps)
    fit_path = RUN / "fit.json"
    fit_path.write_text(json.dumps(data, indent=1) + "\n")
    fit = Fit.load(fit_path)
    points = {}
    for n in RATIOS:
        found, _, _ = mb.rtl_codes(fit_path, n, "lock", "lock")
        band, trim = int(found["band"]), int(found["trim"])
        if not fit.full(band):
            raise BenchError(f"N = {n}: the RTL chose band {band}, measured at mid only")
        points[n] = (band, trim, fit.lock_voltage(band, n * FREF))
    lap("fit")

    # 2. the ring's period at each lock point, and d ln f / d vp1
    devices, pair = ring_vectors(), vp1_pair_vectors()
    period_deck(points)
    measured, plans = {}, {}
    for n in RATIOS:
        measured[n] = read_period(n)
        period, t_ref = measured[n][:2]
        plans[n] = (period, *ji.kick_schedule(t_ref, period, KICKS, len(NODES)))
    lap("period")

    # 3. the kicks, placed from the measured period
    isf_deck(points, plans)
    isf, gap, held = {}, {}, {}
    for n in RATIOS:
        isf[n], gap[n] = read_isf(n, plans[n], measured[n][0])
        cols, tc = measured[n][2], measured[n][3]
        held[n] = {node: bias_points(cols, tc, isf[n][node][0]) for node in NODES}
    lap("isf")

    # 4, 5. noise at the kicks' phases, device by device; vtoi's I2 and I1 paths
    text = noise_deck(points, held, devices, pair)
    lap("noise")

    f = ji.grid()
    loop_srcs = loop_side(fit, points, f)
    lap("loop_side")
    dump = {"f": f.tolist(), "corner": lb.env("SIGNOFF_CORNER"), "ratios": {}}
    rj = {}
    for n in RATIOS:
        band, trim, v0 = points[n]
        f0 = n * FREF
        lin = analysis.Linear(fit, n, band, trim)
        white, flicker, one = ring_parts(n, isf[n], devices)
        s_rel, sens = i2_path(n, text, fit, band, v0, f)
        s_rel1, sens1 = i1_path(n, text, measured[n][4], pair, f)
        sources = [("ring_white", "vco", ji.ring_psd(f, white, 0.0)),
                   ("ring_flicker", "vco", ji.ring_psd(f, 0.0, flicker)),
                   ("i2", "vco", ji.frequency_noise_psd(f, s_rel, sens)),
                   ("i1", "vco", ji.frequency_noise_psd(f, s_rel1, sens1))]
        sources += [(name, kind, psd) for name, kind, ratio, psd in loop_srcs if ratio == n]
        names = [s[0] for s in sources]
        if len(set(names)) != len(names):
            raise BenchError(f"N = {n}: two sources of one name")
        transfer = {k: shaped(lin, k, f) for k in KINDS}
        total = np.zeros_like(f)
        print(f"n{n}_band = {band}")
        print(f"n{n}_trim = {trim}")
        print(f"n{n}_v0 = {v0:.4f}")
        print(f"n{n}_period_ps = {measured[n][0] * 1e12:.3f}")
        print(f"n{n}_kick_gap = {gap[n]:.3f}")
        for tag, rel in (("i2", s_rel), ("i1", s_rel1)):
            for fr, ftag in REPORT_F:
                level = math.sqrt(float(ji.loglog([fr], f, rel)[0]))
                print(f"n{n}_{tag}_noise_{ftag} = {level:.4g}")
        print(f"n{n}_i2_sens = {sens:.4f}")
        print(f"n{n}_i1_sens = {sens1:.4f}")
        one_ps = ji.rms(f, ji.ring_psd(f, 0.0, one) * transfer["vco"]) * 1e12
        print(f"n{n}_ring_flicker_one_process_ps = {one_ps:.4f}")
        entry = {"band": band, "trim": trim, "v0": v0, "f0": f0, "sources": {},
                 "transfer": {k: np.sqrt(v).tolist() for k, v in transfer.items()}}
        for name, kind, psd in sources:
            out = psd * transfer[kind]
            total += out
            for fr, tag in REPORT_F:
                level = float(ji.dbc(f0, ji.loglog([fr], f, np.maximum(out, 1e-300)))[0])
                print(f"n{n}_pn_{name}_{tag}_dbc = {level:.2f}")
            print(f"n{n}_rj_{name}_ps = {ji.rms(f, out) * 1e12:.4f}")
            entry["sources"][name] = {"kind": kind, "psd": psd.tolist(), "shaped": out.tolist()}
        for fr, tag in REPORT_F:
            print(f"n{n}_pn_total_{tag}_dbc = {float(ji.dbc(f0, ji.loglog([fr], f, total))[0]):.2f}")
        rj[n] = ji.rms(f, total) * 1e12
        dump["ratios"][str(n)] = entry
    (RUN / "jitter_pn.json").write_text(json.dumps(dump) + "\n")
    for n in RATIOS:
        print(f"rj_ps = {rj[n]:.4f}")
    lap("shaping")
    for name, seconds in clock.items():
        if name != "start":
            print(f"seconds_{name} = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ji.JitterError, loopmeas.MeasureError, analysis.AnalysisError,
            ValueError) as exc:
        print(f"jitter: {exc}", file=sys.stderr)
        sys.exit(1)
