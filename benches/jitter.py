#!/usr/bin/env python3
"""Bench `jitter`: random jitter of the output for N = 8, 10 and 12, and its phase noise by
source. Every figure is an estimate from the ring's impulse sensitivity (charge kicks in a
noiseless transient) and from device noise at bias points (.noise), shaped by the loop fitted
in the same run; ngspice has no periodic noise analysis and its devices are silent in a
transient. The equations are in benches/jitter_isf.py.

1. Lock points: the blocks measured and fitted as the model bench does them (fit.json), band
   and trim from the RTL against that fit for each N, v0 = fit.lock_voltage(band, N fref).
2. ISF: the ring alone (bias, vtoi, vco_core, each leg loaded with LEG_LOAD_F as in the top) at
   v0 and the band, trap at STEPS a cycle. After SETTLE cycles, KICKS charge kicks of KICK_Q a
   node on p1, p2 and op, one every KICK_GAP cycles in one transient; each kick's shift is the
   step it makes in the crossing times of op - on (jitter_isf.kick_shifts). By the ring's
   differential symmetry the ISF of n1, n2 and on is that of p1, p2 and op half a period on,
   so only p1, p2 and op are kicked (the stages differ in their bank weights and stage 1 in its
   hold devices); the n nodes' noise counts as much as the p nodes'.
3. Ring noise: BIAS_POINTS points over the last clear cycle before the first kick; at each, the
   ring's six latch nodes, vn2 and vp1 held at their values by voltage sources and .noise of
   the current into p1, p2 and op (a CCVS on the holding source) at 10 kHz to 100 MHz, fitted
   as S_w + K / f (jitter_isf.flicker_white). vn2 and vp1 are held, so vtoi's noise is left
   to step 4 and the ring's I2 sinks and I1 sources count here once.
   vtoi's I2 path: bias and vtoi with the ring's sinks and I1 sources as loads (their drains
   held, as in the vtoi bench) at v0: .noise of vn2, as I2's relative noise
   (gm / I2)^2 S_vn2 of one ring sink; the ring's sensitivity (df/f) / (dI2/I2) is the fit's
   K' / f0 over d ln I2 / dvctrl of that sink. vp1's own diode pair (XMN1, XMP1D), which feeds
   only I1, is not counted.
4. The loop-side sources (benches/jitter_sources.py: pump and bias, filter R, reference
   buffer, PFD and divider, output path). Each source's time-error PSD times its
   |noise_transfer|^2 (model.analysis.Linear of the fit at the RTL's band and trim; the output
   path unshaped), integrated from 10 kHz to 20 MHz; rj_ps is the RSS over the sources.

Printed for each N (n8_, n10_, n12_): band, trim, v0, I2's relative noise at 100 kHz, 1 MHz and
10 MHz, the sensitivity, and for each source its shaped phase noise at 100 kHz, 1 MHz and 10 MHz
(dBc/Hz) and its share of the jitter (ps); then rj_ps once for each of N = 8, 10, 12. The
spectra go to $SIGNOFF_DIR/jitter_pn.json (tools/plot_phase_noise.py).

Kick linearity, checked once (tt, N = 12, band 4 at the lock voltage of the logic bench's tt
fit): kicks of 1 and 2 fC gave ISFs whose rms agree within 1.2% on each node and whose points
agree within 3 to 4% rms (design failures, Jitter).
"""
import importlib.util
import json
import math
import re
import sys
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
SETTLE = 22                         # cycles before the first kick
KICKS = 20                          # kicks a node, spread over one cycle
# consecutive kicks 2 + 1/3 + 1/(3 KICKS) cycles apart: each node's kicks step through the
# cycle by 1/KICKS, and a kick's shift is whole at the second crossing after it
KICK_GAP = 2 + 1 / 3 + 1 / (3 * KICKS)
TAIL = 6                            # cycles after the last kick: the settled period
KICK_Q = 2e-15                      # C a kick (linearity: design failures, Jitter)
KICK_W = 0.01                       # half width of the triangular kick, in cycles
BIAS_POINTS = 20
NOISE_F = (1e4, 1e8)                # ring .noise: dec 1 from 10 kHz to 100 MHz
I2_F = (5e3, 3e7)                   # vtoi .noise: dec 10 over the band and beyond
DV = 5e-3                           # vctrl step for d ln I2 / dvctrl
DG = 1e-3                           # gate step for the sink's gm
REPORT_F = ((1e5, "100k"), (1e6, "1m"), (1e7, "10m"))
KINDS = ("ref", "pump", "r", "vco", "out")


def kick_times(period):
    """The kick times and the node of each: kick k on NODES[k % 3]."""
    t0 = SETTLE * period
    return [(t0 + k * KICK_GAP * period, NODES[k % 3]) for k in range(3 * KICKS)]


def kick_pwl(times, period):
    w = KICK_W * period
    peak = KICK_Q / w
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t - w, 0.0), (t, peak), (t + w, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in pts)


def node_name(node):
    return node if node in ("op", "on") else f"xr.{node}"


def isf_deck(points, name="isf"):
    """One ngspice process: the ring at each N's lock point with its kicks."""
    runs = []
    for n in sorted(points):
        band, _, v0 = points[n]
        period = 1 / (n * FREF)
        kicks = kick_times(period)
        stop = kicks[-1][0] + (TAIL + 2) * period
        step = period / STEPS
        bits = lb.band_bits(band)
        runs += [f"alter vb{j} dc={VDD * bits[j]}" for j in range(4)]
        runs.append(f"alter vc dc={v0:.6f}")
        for node in NODES:
            pwl = kick_pwl([t for t, nd in kicks if nd == node], period)
            runs.append(f"alter @ik{node}[pwl] = [ {pwl} ]")
        runs += [f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                 f"wrdata {RUN}/{name}_{n}.txt v(op) v(on) "
                 + " ".join(f"v({node_name(x)})" for x in HELD[:4]) + " v(vn2) v(vp1)",
                 "destroy all"]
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
        "xv vdd 0 vctrl ibvtoi vn2 vp1 fs vtoi",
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


def read_isf(n, name="isf"):
    """(ISF {node: (phases, h in s/C)}, the bias points {name: values}, their phases, period)."""
    cols = loopmeas.read_wrdata(RUN / f"{name}_{n}.txt")
    t = cols["_scale"]
    vd = loopmeas.column(cols, "v(op)") - loopmeas.column(cols, "v(on)")
    tc = loopmeas.rising_edges(t, vd, 0.0, 0.1 * VDD)
    period0 = 1 / (n * FREF)
    kicks = kick_times(period0)
    settled = ji.settled_period(tc, kicks[-1][0] + 2 * period0)
    ph, dt = ji.kick_shifts(tc, np.array([tk for tk, _ in kicks]), settled)
    isf = {}
    for j, node in enumerate(NODES):
        isf[node] = (ph[j::3], dt[j::3] / KICK_Q)
    # the bias points: the last whole cycle ending before the first kick's pulse
    first = kicks[0][0] - KICK_W * period0
    c = int(np.searchsorted(tc, first)) - 2
    if c < 2:
        raise BenchError(f"N = {n}: no clear cycle before the kicks")
    period = tc[c + 1] - tc[c]
    if not 0.9 < period / period0 < 1.1:
        raise BenchError(f"N = {n}: the ring runs at {1e-6 / period:.1f} MHz, not near "
                         f"{n * FREF / 1e6:.0f} MHz")
    if abs(period / settled - 1) > 2e-4:
        raise BenchError(f"N = {n}: the ring's period before the kicks, {period * 1e12:.3f} ps, "
                         f"is not the settled {settled * 1e12:.3f} ps")
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = tc[c] + phases * period
    names = [f"v({node_name(x)})" for x in HELD] + ["v(vn2)", "v(vp1)"]
    held = {name: np.interp(at, t, loopmeas.column(cols, name)) for name in names}
    return isf, held, phases, period


def noise_deck(points, held):
    """One ngspice process: at each N and bias point, .noise of the current into p1, p2 and op
    with the ring's nodes held; then vtoi's I2 path at each v0."""
    lines = []
    for n in RATIOS:
        band, _, v0 = points[n]
        bits = lb.band_bits(band)
        lines += [f"alter vb{j} dc={VDD * bits[j]}" for j in range(4)]
        for j in range(BIAS_POINTS):
            h = {name: vals[j] for name, vals in held[n].items()}
            lines += [f"alter vh{x} dc={h[f'v({node_name(x)})']:.6f}" for x in HELD]
            lines += [f"alter vhvn2 dc={h['v(vn2)']:.6f}", f"alter vhvp1 dc={h['v(vp1)']:.6f}"]
            for node in NODES:
                lines += [f"noise v(nz{node}) vhvn2 dec 1 {NOISE_F[0]:g} {NOISE_F[1]:g}",
                          "setplot previous",
                          f"wrdata {RUN}/nz_{n}_{node}_{j}.txt onoise_spectrum",
                          "destroy all"]
        # vtoi's I2 path
        # each op is a plot of its own: values carried as strings
        lines += [f"alter vct dc={v0:.6f}", "op", "let i0 = -i(vpr)", 'set s0 = "$&i0"',
                  f"alter vgg dc={DG:g}", "op", "let ig = -i(vpr)", 'set sg = "$&ig"',
                  "alter vgg dc=0",
                  f"alter vct dc={v0 + DV:.6f}", "op", "let ip = -i(vpr)", 'set sp = "$&ip"',
                  f"alter vct dc={v0 - DV:.6f}", "op", "let im = -i(vpr)", 'set sm = "$&im"',
                  f"alter vct dc={v0:.6f}",
                  f'echo "i2_{n} = $s0"', f'echo "ig_{n} = $sg"', f'echo "ip_{n} = $sp"',
                  f'echo "im_{n} = $sm"',
                  f"noise v(vn2b) vct dec 10 {I2_F[0]:g} {I2_F[1]:g}", "setplot previous",
                  f"wrdata {RUN}/nz_{n}_vn2.txt onoise_spectrum", "destroy all"]
    body = "\n".join([
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
        *(f"vb{j} b{j} 0 0" for j in range(4)),
        "vhvn2 vn2 0 dc 0.5 ac 1", "vhvp1 vp1 0 0.7",
        "xr vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core",
        *(f"vh{x} {node_name(x)} 0 0" for x in HELD),
        *(f"hnz{x} nz{x} 0 vh{x} 1" for x in NODES),
        "* vtoi's I2 path: loads as in the vtoi bench",
        "vct vctb 0 dc 0.5 ac 1", "vfsb fsb 0 0",
        "xbb vdd 0 vdd ibcpb ibvb iboutb bias",
        "xlcpb ibcpb ibcpb vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
        "xloutb iboutb iboutb vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
        "xvb vdd 0 vctb ibvb vn2b vp1b fsb vtoi",
        "vdrb drb 0 0.8", "xskb drb vn2b 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=5",
        "vdpb dpb 0 0.4", "xspb dpb vp1b vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6",
        "vpr prb 0 0.8", "vgg ggb vn2b dc 0",
        "xprb prb ggb 0 0 sg13_lv_nmos w=16u l=0.5u ng=1",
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


def ring_parts(n, isf, phases):
    """Summed white and flicker coefficients of the six latch nodes."""
    white = flicker = 0.0
    parts = {}
    for node in NODES:
        h = ji.periodic(*isf[node], phases)
        sw, k = np.zeros(BIAS_POINTS), np.zeros(BIAS_POINTS)
        for j in range(BIAS_POINTS):
            f, s = read_psd(RUN / f"nz_{n}_{node}_{j}.txt", "A^2/Hz")
            sw[j], k[j] = ji.flicker_white(f, s)
        w, fl = ji.node_parts(h, sw, k)
        parts[node] = (w, fl)
        # the n node of the same stage counts as much (symmetry)
        white += 2 * w
        flicker += 2 * fl
    return white, flicker, parts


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

    # 2, 3. the ring's ISF and its noise; vtoi's I2 path
    isf_deck(points)
    isf, held, phases = {}, {}, {}
    for n in RATIOS:
        isf[n], held[n], phases[n], _ = read_isf(n)
    text = noise_deck(points, held)

    f = ji.grid()
    loop_srcs = loop_side(fit, points, f)
    dump = {"f": f.tolist(), "corner": lb.env("SIGNOFF_CORNER"), "ratios": {}}
    rj = {}
    for n in RATIOS:
        band, trim, v0 = points[n]
        f0 = n * FREF
        lin = analysis.Linear(fit, n, band, trim)
        white, flicker, _ = ring_parts(n, isf[n], phases[n])
        s_rel, sens = i2_path(n, text, fit, band, v0, f)
        sources = [("ring_white", "vco", ji.ring_psd(f, white, 0.0)),
                   ("ring_flicker", "vco", ji.ring_psd(f, 0.0, flicker)),
                   ("i2", "vco", ji.frequency_noise_psd(f, s_rel, sens))]
        sources += [(name, kind, psd) for name, kind, ratio, psd in loop_srcs if ratio == n]
        names = [s[0] for s in sources]
        if len(set(names)) != len(names):
            raise BenchError(f"N = {n}: two sources of one name")
        transfer = {k: shaped(lin, k, f) for k in KINDS}
        total = np.zeros_like(f)
        print(f"n{n}_band = {band}")
        print(f"n{n}_trim = {trim}")
        print(f"n{n}_v0 = {v0:.4f}")
        for fr, tag in REPORT_F:
            print(f"n{n}_i2_noise_{tag} = {math.sqrt(float(ji.loglog([fr], f, s_rel)[0])):.4g}")
        print(f"n{n}_i2_sens = {sens:.4f}")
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ji.JitterError, loopmeas.MeasureError, analysis.AnalysisError,
            ValueError) as exc:
        print(f"jitter: {exc}", file=sys.stderr)
        sys.exit(1)
