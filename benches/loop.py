#!/usr/bin/env python3
"""Bench `loop`: the whole transistor loop at one corner and one ratio, started locked.

The architecture, Benches: the loop bench measures the blocks it needs at the corner, picks the
band, the trim and the locked starting point from them, and runs the whole transistor deck
started locked (.ic on vctrl and on the R-C1 node), DR-11. DR-11 planned 3 to 4 us; this
bench runs 2 us, because its start is locked in frequency as well as in phase (step 6 corrects
the control voltage on the whole deck, which left under 1 mV to settle in the runs recorded in
the README) and the whole CI run must fit its 75 minutes. Steps:

  1. band:  a binary search on band<3:0> with vctrl at the mid preset (0.48 vdd), as the
            sequencer's band search does, on the ring with its loads (bias, vtoi, vco_core,
            obuf, div2 and its dummy); of the two bands around the target, the one whose f(mid)
            lies nearer;
  2. curve: that band's frequency at five control voltages across the window, giving the
            locked control voltage v0 and the gain K' = (1/f) df/dv there;
  3. pump:  up and down current at v0 for every trim code (cp with lf's vr);
  4. filter: the filter's impedance Z(f) from an AC run of lf alone;
  5. trim:  the code whose open-loop crossover |Icp Z(j w) K' fref / w| = 1 lies nearest
            1.25 MHz (DR-1);
  6. align: a short run of the whole deck with the PFD held off corrects v0 for what the ring
            alone did not see; a second one at the corrected v0 gives the feedback edges; the
            reference is then placed on one of them and the PFD enabled just before it;
  7. loop:  the whole deck for 2 us; the last 40 reference periods give freq_error_ppm,
            spur_dbc and power_mw (benches/loopmeas.py).

Prints figures as `name = number` on stdout only; every log goes to $SIGNOFF_DIR. Exits non-zero
when a simulation fails or a measure is missing.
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
T_STOP = 2.0e-6             # started locked and phase-aligned: 1 us to settle, 1 us measured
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
    deck.write_text(
        f"* loop bench: {name}\n"
        f".include {HEADER}\n.include {NETLIST}\n"
        f".include {ROOT}/analog/txclk_analog.spice\n.include {ROOT}/benches/stimuli.spice\n"
        f"{body}\n.end\n")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=RUN, stdout=out,
                              stderr=subprocess.STDOUT, timeout=40 * 60)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small"
                        r"|no such command|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:2] or done.returncode}; see {log}")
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


def ring_freqs(tag, code, vctrls):
    """Frequency of the ring at band `code` for each control voltage: bias, vtoi and vco_core
    with the loads the ring has in the top (obuf, div2 on op and its dummy on on). The bias is
    on from the start (settled at the operating point); the ring starts at 0.5 ns."""
    b = band_bits(code)
    runs = []
    for k, vc in enumerate(vctrls):
        # 62 ns holds 10 periods of the slowest band the search can visit (~160 MHz)
        runs.append(f"alter vvc dc={vc}\ntran 20p 62n 0 20p\n"
                    f"meas tran t1 when v(op)={VDD / 2} rise=4\n"
                    f"meas tran t2 when v(op)={VDD / 2} rise=10\n"
                    f"let f{k} = 6 / (t2 - t1)\necho \"f{k} = $&f{k}\"")
    body = "\n".join([
        "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})", "vvc vctrl 0 0.5", "vfs fs 0 0",
        logic("bias_en", 1),
        *(logic(f"b{k}", b[k]) for k in range(4)),
        "xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias",
        "xvtoi vdd 0 vctrl ib_vtoi vn2 vp1 fs vtoi",
        "xvco vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core",
        "xobuf vdd 0 op on ib_out pllck obuf",
        "xdiv2 vdd 0 op ck2 div2", "xdiv2d vdd 0 on ck2d div2",
        ".option method=trap", ".control", *runs, "quit", ".endc"])
    text = ngspice(f"ring_{tag}", body)
    return values(text, [f"f{k}" for k in range(len(vctrls))])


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


def top_deck(code, trim, ratio, v0, td, t_en, t_stop, save):
    b = band_bits(code)
    t = [(trim >> k) & 1 for k in range(3)]
    r0, r1 = RATIO_BITS[ratio]
    tstep = 1 / (ratio * FREF) / 50     # 50 steps a cycle at most (tools, ngspice)
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"xref ref_in 0 txclk_ref td={td:.6g}",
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
        # reltol 3e-3: 30% fewer Newton iterations; an edge moves by well under 1 ps
        ".option method=trap reltol=3e-3",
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

    # 1. band search at mid, successive approximation as the sequencer does
    code, at_mid = 0, {}
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        (at_mid[trial],) = ring_freqs(f"sar{trial}", trial, [vmid])
        if at_mid[trial] > target:      # still too fast: keep the cap
            code = trial
    # code now gives f(mid) > target > f(mid, code + 1), unless the bank's end was hit; of
    # the two, the band whose f(mid) lies nearer the target leaves the most room both ways
    for c in (code, code + 1):
        if c <= 15 and c not in at_mid:
            (at_mid[c],) = ring_freqs(f"mid{c}", c, [vmid])
    pair = [c for c in (code, code + 1) if c in at_mid]
    code = min(pair, key=lambda c: abs(math.log(at_mid[c] / target)))
    vgrid = np.linspace(R_WINDOW[0], R_WINDOW[1], 5)
    fs = np.array(ring_freqs(f"curve{code}", code, list(vgrid)))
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

    # 6. the whole deck with the PFD held off: correct v0 for what the ring alone did not
    #    see (supply and substrate of the whole top), then find the feedback's edges at the
    #    corrected v0; the divider's starting state follows the .ic, so the run that gives
    #    the edges uses exactly the locked run's starting point.
    free = top_deck(code, trim, ratio, v0, td=1e-9, t_en=400e-9, t_stop=40 / target + 30e-9,
                    save=[f"meas tran ta when v(xt.op)={VDD / 2} rise=10",
                          f"meas tran tb when v(xt.op)={VDD / 2} rise=40",
                          "let ffree = 30 / (tb - ta)", "echo \"ffree = $&ffree\""])
    (ffree,) = values(ngspice("free", free), ["ffree"])
    v_free = v0
    v0 = float(np.clip(v0 + (target - ffree) / (ffree * kprime), *R_WINDOW))
    align = top_deck(code, trim, ratio, v0, td=1e-9, t_en=400e-9, t_stop=90e-9,
                     save=[f"meas tran tfb when v(fb)={VDD / 2} rise=3",
                           "echo \"tfb = $&tfb\""])
    (tfb,) = values(ngspice("align", align), ["tfb"])
    # the reference's 50% point sits 0.625 ns after td (1.25 ns 0-100% edge)
    td = tfb - 0.625e-9
    while td > 26e-9:
        td -= 25e-9
    t_en = tfb - 5e-9

    # 7. the locked run
    wave = RUN / "loop_wave.txt"
    loop = top_deck(code, trim, ratio, v0, td=td, t_en=t_en, t_stop=T_STOP,
                    save=["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                          f"wrdata {wave} v(clk_p) v(clk_n) v(vctrl) i(vdd) v(refo) v(fb)"])
    ngspice("loop", loop)
    res = loopmeas.measure(wave, ratio=ratio, fref=FREF, vdd=VDD, periods=N_WINDOW)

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
    print(f"freq_error_ppm = {res['freq_error_ppm']:.3f}")
    print(f"spur_dbc = {res['spur_dbc']:.2f}")
    print(f"power_mw = {res['power_mw']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, loopmeas.MeasureError) as error:
        (RUN / "loop_error.txt").write_text(str(error) + "\n")
        sys.stderr.write(f"loop bench failed: {error}\n".replace("=", ":"))
        sys.exit(1)
