#!/usr/bin/env python3
"""The whole transistor loop started in lock, and the block measurements the loop, model,
acquire and settle benches share (ngspice, values, ring_freqs, pump_currents,
filter_impedance, crossover, top_deck).

Run as a script, it is the started-locked run without the phase step: band by the
sequencer's search at mid, the band's curve, pump, filter, trim by the crossover, the align
runs, then 4 periods closed and 40 measured (freq_error_ppm, spur_dbc, power_mw). The loop
bench (benches/model.py loop) uses the same align and .ic with the trim rule's codes and
steps the reference's phase. Ring runs take 50 steps a cycle of 1.3 x the target, the whole
deck 50 a cycle of the output; trap integration; KLU on every transient (the AC run keeps the
default solver). Prints `name = number` on stdout; every log goes to $SIGNOFF_DIR; exits
non-zero when a simulation fails or a measure is missing.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = 40e6
R_WINDOW = (0.35, 0.80)
FC_TARGET = 1.25e6          # crossover, architecture: Budgets, bandwidth (DR-1)
N_SETTLE = 4                # reference periods closed before the measured window
N_WINDOW = 40               # reference periods measured (row `locked`)
RATIO_BITS = {8: (0, 0), 10: (1, 0), 12: (0, 1)}   # (r0, r1): r1 r0 = 00, 01, 10


class BenchError(Exception):
    pass


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None or value == "":
        raise BenchError(f"{name} is not set")
    return value


HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
RUN = Path(env("SIGNOFF_DIR"))
VDD = float(env("SIGNOFF_VDD"))


def ngspice(name, body):
    """Run one deck (header, cells, top, stimuli, body) in the run folder; return its log."""
    deck = RUN / f"{name}.sp"
    log = RUN / f"{name}.log"
    err = RUN / f"{name}.err"
    deck.write_text(
        f"* loop bench: {name}\n"
        f".include {HEADER}\n.include {NETLIST}\n"
        f".include {ROOT}/analog/txclk_analog.spice\n.include {ROOT}/benches/stimuli.spice\n"
        f"{body}\n.end\n")
    # stdout and stderr in files of their own: a note on stderr once landed inside an echoed
    # measure line of a merged log, and the measure was lost
    with open(log, "w") as out, open(err, "w") as errs:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=RUN, stdin=subprocess.DEVNULL,
                              stdout=out, stderr=errs)
    text = log.read_text(errors="replace")
    both = text + "\n" + err.read_text(errors="replace")
    bad = [line for line in both.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small"
                        r"|no such command|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:2] or done.returncode}; see {log}, {err}")
    return text


def values(text, names):
    """The `name = number` lines a deck echoed, for the names asked; a missing one is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"measure missing: {', '.join(missing)}")
    return [found[name] for name in names]


def logic(name, level):
    return f"v{name} {name} 0 {VDD if level else 0}"


def band_bits(code):
    return [(code >> k) & 1 for k in range(4)]


def ring_step(target):
    """Time step of the ring runs: 50 steps a cycle for every band up to 1.3 x the target
    (tools, ngspice); a faster band seen by the search is judged far from the target."""
    return 1 / (1.3 * target) / 50


def ring_stop(f_slow):
    """Stop time that holds 10 rising edges of a ring at f_slow after its start at 0.5 ns,
    rounded up to 0.1 ns (a stop time of 24.76 ns once ended a vco bench run in a too-small
    step)."""
    return math.ceil((0.5e-9 + 11.5 / f_slow) / 0.1e-9) * 0.1e-9


def ring_freqs(tag, code, vctrls, stops, target):
    """Frequency of the ring at band `code` for each control voltage: bias, vtoi and vco_core
    with the loads the ring has in the top (obuf, div2 on op and its dummy on on). The bias is
    on from the start (settled at the operating point); the ring starts at 0.5 ns. All points
    run in one ngspice process; each point's v(op) is written out and its rising edges found
    by loopmeas; f = 6 / (t10 - t4). A point whose run holds fewer than 10 edges (a band
    slower than its stop time allowed for) is run once more at twice its stop time (10 edges
    down to a third of the target, below the bank's slowest band); still too few is an
    error."""
    b = band_bits(code)
    step = ring_step(target)
    freqs = [None] * len(vctrls)
    todo = list(range(len(vctrls)))
    stops = list(stops)
    for attempt in range(2):
        runs = []
        for k in todo:
            runs.append(f"alter vvc dc={vctrls[k]:.6f}\n"
                        f"tran {step:.4g} {stops[k]:.4g} 0 {step:.4g}\n"
                        f"wrdata {RUN}/ring_{tag}_{attempt}_{k}.txt v(op)")
        body = "\n".join([
            "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})", "vvc vctrl 0 0.5",
            "vfs fs 0 0", logic("bias_en", 1),
            *(logic(f"b{k}", b[k]) for k in range(4)),
            "xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias",
            "xvtoi vdd 0 vctrl ib_vtoi vn2 vp1 fs vtoi",
            "xvco vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core",
            "xobuf vdd 0 op on ib_out pllck obuf",
            "xdiv2 vdd 0 op ck2 div2", "xdiv2d vdd 0 on ck2d div2",
            ".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", *runs, "quit", ".endc"])
        ngspice(f"ring_{tag}" + ("" if attempt == 0 else "_long"), body)
        short = []
        for k in todo:
            cols = loopmeas.read_wrdata(RUN / f"ring_{tag}_{attempt}_{k}.txt")
            e = loopmeas.rising_edges(cols["_scale"], loopmeas.column(cols, "v(op)"),
                                      VDD / 2, 0.1 * VDD)
            if e.size >= 10:
                freqs[k] = 6 / (e[9] - e[3])
            else:
                short.append(k)
                stops[k] *= 2
        todo = short
        if not todo:
            return freqs
    raise BenchError(f"band {code}: fewer than 10 ring edges at vctrl "
                     f"{', '.join(f'{vctrls[k]:.3f}' for k in todo)} in {stops[todo[0]]:.3g} s")


def pump_currents(v0):
    """Up and down current of cp into a held vctrl at v0, for trim codes 0..7 (A)."""
    lines = ["vdd vdd 0 {vdd}", f"vvc vctrl 0 {v0}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0",
             "vplo plo 0 0", "vpmid pmid 0 0", "vphi phi 0 0",
             "xlf vdd 0 lfout plo pmid phi vr lf", "vlf lfout vctrl 0",
             "xcp vdd 0 up upb dn dnb vr t0 t1 t2 vctrl cp", ".control"]
    for t in range(8):
        bits = [(t >> k) & 1 for k in range(3)]
        lines += [f"alter vt{k} dc={VDD * bits[k]}" for k in range(3)]
        lines += [f"alter vup dc={VDD}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={VDD}",
                  "op", f"let iup{t} = -i(vvc)", f"echo \"iup{t} = $&iup{t}\"",
                  "alter vup dc=0", f"alter vupb dc={VDD}", f"alter vdn dc={VDD}", "alter vdnb dc=0",
                  "op", f"let idn{t} = i(vvc)", f"echo \"idn{t} = $&idn{t}\""]
    lines += ["quit", ".endc"]
    text = ngspice("pump", "\n".join(lines))
    up = values(text, [f"iup{t}" for t in range(8)])
    dn = values(text, [f"idn{t}" for t in range(8)])
    # magnitudes: the source's current sign depends on the direction the pump drives
    return np.abs(np.array(up)), np.abs(np.array(dn))


def filter_impedance(freqs):
    """|Z| of lf at vctrl (presets off), from an AC run: a 1 A AC current into vctrl."""
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vplo plo 0 0", "vpmid pmid 0 0", "vphi phi 0 0",
        "xlf vdd 0 vctrl plo pmid phi vr lf", "iac 0 vctrl dc 0 ac 1",
        "rdc vctrl vmid 1e12", "vmid vmid 0 0.575",
        ".control", "ac dec 40 10k 100meg",
        *(f"meas ac z{k} find vm(vctrl) at={f:.6g}\necho \"z{k} = $&z{k}\"" for k, f in enumerate(freqs)),
        "quit", ".endc"])
    text = ngspice("filter", body)
    return np.array(values(text, [f"z{k}" for k in range(len(freqs))]))


def crossover(icp, kprime, zf, freqs):
    """Open-loop crossover (Hz) of Icp Z(f) K' fref / (2 pi f) from the sampled |Z|."""
    gain = icp * zf * kprime * FREF / (2 * math.pi * freqs)
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("no crossover inside the filter sweep")
    k = below[0]
    # log-log interpolation between the two samples around |L| = 1
    x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
    y0, y1 = math.log(gain[k - 1]), math.log(gain[k])
    return math.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))


def top_deck(code, trim, ratio, v0, td, t_en, t_stop, save, ref=None, reltol=3e-3):
    """The whole deck; `ref`, lines that drive ref_in, replaces the reference stimulus."""
    b = band_bits(code)
    t = [(trim >> k) & 1 for k in range(3)]
    r0, r1 = RATIO_BITS[ratio]
    tstep = 1 / (ratio * FREF) / 50     # 50 steps a cycle at most (tools, ngspice)
    return "\n".join([
        "vdd vdd 0 {vdd}",
        *(ref or [f"xref ref_in 0 txclk_ref td={td:.6g}"]),
        "xt vdd 0 ref_in clk_p clk_n refo fb up dn b0 b1 b2 b3 t0 t1 t2 r0 r1 pfd_en plo pmid phi"
        " bypass pll_dead ref_dead sel_pll rstb bias_en vco_en vctrl fs txclk_analog",
        "xlp clk_p 0 txclk_load", "xln clk_n 0 txclk_load",
        *(logic(f"b{k}", b[k]) for k in range(4)),
        *(logic(f"t{k}", t[k]) for k in range(3)),
        logic("r0", r0), logic("r1", r1),
        logic("plo", 0), logic("pmid", 0), logic("phi", 0),
        logic("bypass", 0), logic("pll_dead", 0), logic("ref_dead", 0), logic("fs", 0),
        logic("bias_en", 1),
        "vrstb rstb 0 pwl(0 0 2n 0 2.1n {vdd})",
        "vvco_en vco_en 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        f"vpfd_en pfd_en 0 pwl(0 0 {t_en:.6g} 0 {t_en + 0.1e-9:.6g} {{vdd}})",
        f".ic v(vctrl)={v0:.6f} v(xt.xlf.vz)={v0:.6f}",
        # reltol 3e-3 (the default here): 30% fewer Newton iterations, but it bends a phase
        # step's correction (design failures, model); the loop bench runs 1e-3.
        # KLU: the same waveform as the default solver (vctrl within 1e-10 V over 100 ns at
        # tt, N = 12). It saves little: 93% of a run is device evaluation
        f".option method=trap reltol={reltol:g} klu",
        ".control",
        f"tran {tstep:.4g} {t_stop:.6g} 0 {tstep:.4g}",
        *save,
        "quit", ".endc"])


def main():
    ratio = int(round(float(env("SIGNOFF_RATIO"))))
    if ratio not in RATIO_BITS:
        raise BenchError(f"ratio {ratio} is not one of 8, 10, 12")
    target = ratio * FREF
    vmid = 0.48 * VDD

    # 1. band search at mid, successive approximation as the sequencer does; a run long
    #    enough for 10 edges at 0.65 x the target decides every band the search can visit
    #    (a slower one is run again, longer)
    stop_mid = ring_stop(0.65 * target)
    code, at_mid = 0, {}
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        (at_mid[trial],) = ring_freqs(f"sar{trial}", trial, [vmid], [stop_mid], target)
        if at_mid[trial] > target:      # still too fast: keep the cap
            code = trial
    # code now gives f(mid) > target > f(mid, code + 1), unless the bank's end was hit; of
    # the two, the band whose f(mid) lies nearer the target leaves the most room both ways
    for c in (code, code + 1):
        if c <= 15 and c not in at_mid:
            (at_mid[c],) = ring_freqs(f"mid{c}", c, [vmid], [stop_mid], target)
    pair = [c for c in (code, code + 1) if c in at_mid]
    code = min(pair, key=lambda c: abs(math.log(at_mid[c] / target)))
    # 2. the curve; each point's stop time from f(mid) with a gain of 1 /V (K' was 0.56 to
    #    0.89 /V over the 15 runs of the whole run of 9ca04c9) less 10%
    vgrid = np.linspace(R_WINDOW[0], R_WINDOW[1], 5)
    stops = [ring_stop(0.9 * at_mid[code] * math.exp(1.0 * (v - vmid))) for v in vgrid]
    fs = np.array(ring_freqs(f"curve{code}", code, list(vgrid), stops, target))
    if not np.all(np.diff(fs) > 0):
        raise BenchError(f"band {code}: tuning curve not monotonic: {fs}")
    if not fs[0] <= target <= fs[-1]:
        raise BenchError(f"band {code} does not reach {target / 1e6:.0f} MHz inside the window")
    v0 = float(np.interp(target, fs, vgrid))
    # K' at v0 from a quadratic through the curve
    poly = np.polyfit(vgrid, fs, 2)
    kprime = float(np.polyval(np.polyder(poly), v0) / np.polyval(poly, v0))

    # 3-5. pump, filter, trim
    up, dn = pump_currents(v0)
    freqs = np.logspace(5, 7.5, 60)
    zf = filter_impedance(freqs)
    fcs = [crossover((up[t] + dn[t]) / 2, kprime, zf, freqs) for t in range(8)]
    trim = int(np.argmin([abs(math.log(fc / FC_TARGET)) for fc in fcs]))

    # 6. the whole deck with the PFD held off (reference from 1 ns). A free run corrects v0
    #    for what the ring alone did not see (supply and substrate of the whole top), from
    #    the frequency of op from its 6th edge to its last before about 41 ns. A second
    #    run at the corrected v0 (the divider's starting state follows the .ic, so this run's
    #    edges are the locked run's) gives the second feedback edge, one whole divider cycle
    #    after the first, and the delays of the PFD's two input chains: fb to the fb flop's
    #    clock ckf, and ref_in's start to the ref flop's clock ckr (second edge).
    periods = int(40e-9 * target) - 6                      # op edges 6 to 6 + periods
    free = top_deck(code, trim, ratio, v0, td=1e-9, t_en=400e-9, t_stop=45e-9,
                    save=[f"meas tran ta when v(xt.op)={VDD / 2} rise=6",
                          f"meas tran tb when v(xt.op)={VDD / 2} rise={6 + periods}",
                          f"let ffree = {periods} / (tb - ta)", "echo \"ffree = $&ffree\""])
    (ffree,) = values(ngspice("free", free), ["ffree"])
    v_free = v0
    v0 = float(np.clip(v0 + (target - ffree) / (ffree * kprime), *R_WINDOW))
    # fb's second edge comes at 25 to 53 ns: the divider's starting state varies with the
    # .ic (its third edge came at 58 to 77 ns in the 15 runs of the whole run)
    align = top_deck(code, trim, ratio, v0, td=1e-9, t_en=400e-9, t_stop=56e-9,
                     save=[f"meas tran tfb when v(fb)={VDD / 2} rise=2",
                           f"meas tran tckf when v(xt.xpfd.ckf)={VDD / 2} rise=2",
                           f"meas tran tckr when v(xt.xpfd.ckr)={VDD / 2} rise=2",
                           "echo \"tfb = $&tfb\"", "echo \"tckf = $&tckf\"",
                           "echo \"tckr = $&tckr\""])
    tfb, tckf, tckr = values(ngspice("align", align), ["tfb", "tckf", "tckr"])
    d_fb = tckf - tfb                   # fb to ckf
    d_ref = tckr - 26e-9                # reference's start (td) to ckr, second edge
    if not (0 < d_fb < 1e-9 and 0 < d_ref < 2.5e-9):
        raise BenchError(f"PFD input delays out of range: fb {d_fb:.3g} s, ref {d_ref:.3g} s")
    # the reference is placed so that ckr rises with ckf: near where the loop settles (ckf
    # 4 to 72 ps before ckr in the runs the docstring names), and the PFD is enabled 5 ns
    # before that edge
    td = tckf - d_ref
    while td > 26e-9:
        td -= 25e-9
    t_en = tfb - 5e-9

    # 7. the locked run: N_SETTLE reference periods closed from the first compared edge,
    #    then the N_WINDOW measured; it stops 1 ns after the window's last reference edge
    t_stop = math.ceil((tckf + (N_SETTLE + N_WINDOW) / FREF + 1e-9) / 0.1e-9) * 0.1e-9
    wave = RUN / "loop_wave.txt"
    loop = top_deck(code, trim, ratio, v0, td=td, t_en=t_en, t_stop=t_stop,
                    save=["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                          f"wrdata {wave} v(clk_p) v(clk_n) v(vctrl) i(vdd) v(refo) v(fb)"
                          " v(xt.xpfd.ckr) v(xt.xpfd.ckf)"])
    ngspice("loop", loop)
    res = loopmeas.measure(wave, ratio=ratio, fref=FREF, vdd=VDD, periods=N_WINDOW)
    # the PFD's clocks: ckf - ckr at the first compared edge and over the measured window
    cols = loopmeas.read_wrdata(wave)
    t = cols["_scale"]
    ckr, ckf = (loopmeas.rising_edges(t, loopmeas.column(cols, name), VDD / 2, 0.1 * VDD)
                for name in ("v(xt.xpfd.ckr)", "v(xt.xpfd.ckf)"))
    t_ref, phase = loopmeas.phase_errors(ckr[ckr > t_en], ckf)
    in_window = (t_ref >= res["t0"]) & (t_ref <= res["t1"])
    if len(phase) == 0 or not np.any(in_window):
        raise BenchError("no ckr and ckf edge pairs after the PFD was enabled")
    if res["t0"] < t_ref[0] + (N_SETTLE - 0.5) / FREF:
        raise BenchError(f"the measured window starts at {res['t0']:.4g} s, less than "
                         f"{N_SETTLE} periods after the first compared edge {t_ref[0]:.4g} s")

    print(f"band = {code}")
    print(f"trim = {trim}")
    print(f"v0 = {v0:.4f}")
    print(f"f_free_mhz = {ffree / 1e6:.3f}")
    print(f"v0_ring = {v_free:.4f}")
    print(f"kprime = {kprime:.4f}")
    print(f"fc_mhz = {fcs[trim] / 1e6:.4f}")
    print(f"icp_ua = {(up[trim] + dn[trim]) / 2 * 1e6:.3f}")
    print(f"vctrl_end = {res['vctrl_mean']:.4f}")
    print(f"start_error_mv = {abs(res['vctrl_mean'] - v0) * 1e3:.2f}")
    print(f"start_phase_ps = {phase[0] * 1e12:.1f}")
    print(f"locked_phase_ps = {np.mean(phase[in_window]) * 1e12:.1f}")
    print(f"window_start_us = {res['t0'] * 1e6:.4f}")
    print(f"freq_error_ppm = {res['freq_error_ppm']:.3f}")
    print(f"spur_dbc = {res['spur_dbc']:.2f}")
    print(f"power_mw = {res['power_mw']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loopmeas.MeasureError) as error:
        (RUN / "loop_error.txt").write_text(str(error) + "\n")
        sys.stderr.write(f"loop bench failed: {error}\n".replace("=", ":"))
        sys.exit(1)
