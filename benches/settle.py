#!/usr/bin/env python3
"""Bench `settle`: pump side in transistors, a behavioural ring, acquiring from the presets."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from acquire import MID, N_WINDOW, PHASE_BOUND, P_RUN, quarter_off, rtl_start, trace  # noqa: E402
from loop import (FREF, RATIO_BITS, RUN, VDD, BenchError, align_save, band_bits, env,  # noqa: E402
                  logic, ngspice, pfd_delays)

# at ss, N = 8 the RTL's codes (band 5, trim 1) left a tail of time constant about 0.6 us,
# 71 ps of movement over the last 40 of 160 periods (design failures, acquisition)
P_LONG = 240
EDGE_GAIN = 150             # fb = tanh(EDGE_GAIN sin(.)): about 60 ps 10-90% at 40 MHz


def divider_delay(code, ratio, v0):
    """Delay from op's rising edge to fb's (s): op to div2's output, then to div456's fb, each
    from the latest rising edge before it, the ring at band `code` and vctrl v0 with its loads."""
    b = band_bits(code)
    r0, r1 = RATIO_BITS[ratio]
    step = 1 / (ratio * FREF) / 50
    stop = 0.5e-9 + 2.2 * ratio / (ratio * FREF)
    wave = RUN / "divider.txt"
    body = "\n".join([
        "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})", f"vvc vctrl 0 {v0:.6f}",
        "vfs fs 0 0", logic("bias_en", 1), *(logic(f"b{k}", b[k]) for k in range(4)),
        logic("r0", r0), logic("r1", r1),
        "xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias",
        "xvtoi vdd 0 vctrl ib_vtoi vn2 vp1 fs vtoi",
        "xvco vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core",
        "xobuf vdd 0 op on ib_out pllck obuf",
        "xdiv2 vdd 0 op ck2 div2", "xdiv2d vdd 0 on ck2d div2",
        "xdiv vdd 0 ck2 r0 r1 fb div456", "cfb fb 0 10f",
        ".option method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=12", f"tran {step:.4g} {math.ceil(stop / 0.1e-9) * 0.1e-9:.4g} 0 {step:.4g}",
        f"wrdata {wave} v(op) v(ck2) v(fb)", "quit", ".endc"])
    ngspice("divider", body)
    cols = loopmeas.read_wrdata(wave)
    t = cols["_scale"]
    op, ck2, fb = (loopmeas.rising_edges(t, loopmeas.column(cols, name), VDD / 2, 0.1 * VDD)
                   for name in ("v(op)", "v(ck2)", "v(fb)"))
    fb = fb[fb > t[0] + 0.5 * (t[-1] - t[0])]
    if fb.size < 1:
        raise BenchError("the divider gave no fb edge in the second half of its run")
    c = ck2[ck2 < fb[-1]]
    if c.size < 1:
        raise BenchError("no div2 edge before fb's")
    o = op[op < c[-1]]
    if o.size < 1:
        raise BenchError("no op edge before div2's")
    return (c[-1] - o[-1]) + (fb[-1] - c[-1])


def fit_source(vgrid, fs):
    """B-source expression of f(vctrl) (Hz): straight segments through the points, the end
    segments carried on past the window."""
    v, f = list(vgrid), list(fs)
    lo = f[0] - (f[1] - f[0]) / (v[1] - v[0]) * (v[0] - 0.0)
    hi = f[-1] + (f[-1] - f[-2]) / (v[-1] - v[-2]) * (VDD - v[-1])
    pts = [(0.0, lo)] + list(zip(v, f)) + [(VDD, hi)]
    return "pwl(v(vctrl), " + ", ".join(f"{x:.6f}, {y:.6e}" for x, y in pts) + ")"


def settle_deck(code, trim, ratio, freq, delay_cycles, td, t_en, t_stop, save):
    t = [(trim >> k) & 1 for k in range(4)]
    vmid = MID * VDD
    tstep = 1 / (ratio * FREF) / 50
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"xref ref_in 0 txclk_ref td={td:.6g}",
        "xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias",
        "vib_cp ib_cp vdd 0", "vib_vtoi ib_vtoi vdd 0", "vib_out ib_out vdd 0",
        "vdlim dlim 0 0", "xpfd vdd 0 ref_in fb pfd_en dlim up upb dnp dnpb dn refo pfd",
        "xcp vdd 0 up upb dnp dnpb vr t0 t1 t2 t3 vctrl cp",
        "xlf vdd 0 vctrl plo pmid phi vr lf",
        # oscillator and dividers: phase integrator and fb from the phase
        f"bph 0 ph i = 1e-9 * {freq}",
        "cph ph 0 1n", "rph ph 0 1e12",
        f"bfb fb 0 v = {VDD / 2:.6f} * (1 + tanh({EDGE_GAIN} * "
        f"sin(2 * pi * (v(ph) - {delay_cycles:.6f}) / {ratio})))",
        "cfb fb 0 10f",
        *(logic(f"t{k}", t[k]) for k in range(4)),
        logic("plo", 0), logic("pmid", 0), logic("phi", 0), logic("bias_en", 1),
        f"vpfd_en pfd_en 0 pwl(0 0 {t_en:.6g} 0 {t_en + 0.1e-9:.6g} {{vdd}})",
        f".ic v(vctrl)={vmid:.6f} v(xlf.vz)={vmid:.6f} v(ph)=0",
        ".option method=trap klu",
        ".control",
        f"tran {tstep:.4g} {t_stop:.6g} 0 {tstep:.4g}",
        *save,
        "quit", ".endc"])


def integer_crossings(t, ph):
    """Times at which ph crosses each whole number (linear between samples)."""
    k = np.floor(ph)
    i = np.nonzero(k[1:] > k[:-1])[0]
    level = k[i + 1]
    return t[i] + (level - ph[i]) * (t[i + 1] - t[i]) / (ph[i + 1] - ph[i])


def main():
    ratio = int(round(float(env("SIGNOFF_RATIO"))))
    if ratio not in RATIO_BITS:
        raise BenchError(f"ratio {ratio} is not one of 8, 10, 12")
    # the transistor PFD closes this loop: the fit serves the RTL's codes and the ring alone
    p = rtl_start(ratio, "s", detector=False)
    code, trim = p["band"], p["trim"]
    t_div = divider_delay(code, ratio, p["v0"])
    freq = fit_source(p["vgrid"], p["fs"])
    delay_cycles = ratio * FREF * t_div

    # align: PFD held off
    align = settle_deck(code, trim, ratio, freq, delay_cycles, td=1e-9, t_en=400e-9,
                        t_stop=56e-9, save=align_save("xpfd"))
    _, tckf, d_ref = pfd_delays(ngspice("settle_align", align))
    td, t_ckr = quarter_off(tckf, d_ref)
    t_en = t_ckr - 3e-9

    # settle: a run that has not settled in P_RUN periods runs once more, P_LONG long
    for periods in (P_RUN, P_LONG):
        t_stop = math.ceil((t_ckr + periods / FREF + 1e-9) / 0.1e-9) * 0.1e-9
        wave = RUN / "settle_wave.txt"
        deck = settle_deck(code, trim, ratio, freq, delay_cycles, td=td, t_en=t_en,
                           t_stop=t_stop,
                           save=["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                                 f"wrdata {wave} v(ph) v(vctrl) v(refo) v(fb) v(xpfd.ckr)"
                                 " v(xpfd.ckf)"])
        ngspice(f"settle_{periods}", deck)
        cols = loopmeas.read_wrdata(wave)
        t = cols["_scale"]
        edges = integer_crossings(t, loopmeas.column(cols, "v(ph)"))
        ref = loopmeas.rising_edges(t, loopmeas.column(cols, "v(refo)"), VDD / 2, 0.1 * VDD)
        t0, t1 = loopmeas.window(t[-1], FREF, N_WINDOW, ref)
        e = loopmeas.edges_in(edges, t0, t1, ratio, N_WINDOW)
        ppm = loopmeas.freq_error_ppm(e, ratio, FREF)
        t_ref, phase, final, spread, lock = trace(cols, "v(xpfd.ckr)", "v(xpfd.ckf)", t_en, t0,
                                                  RUN / "settle_trace.csv")
        if spread <= PHASE_BOUND and lock is not None:
            break

    print(f"band = {code}")
    print(f"trim = {trim}")
    p["print_codes"](p["lines"], p["close"])
    print(f"v0 = {p['v0']:.4f}")
    print(f"f_mid_mhz = {p['f_mid'] / 1e6:.3f}")
    print(f"div_delay_ps = {t_div * 1e12:.1f}")
    print(f"start_phase_ps = {phase[0] * 1e12:.1f}")
    print(f"locked_phase_ps = {final * 1e12:.1f}")
    print(f"run_periods = {periods}")
    print(f"settled_ps = {spread * 1e12:.1f}")
    if lock is not None:
        print(f"lock_us = {lock * 1e6:.4f}")
    print(f"vctrl_end = {loopmeas.time_mean(t, loopmeas.column(cols, 'v(vctrl)'), t0, t1):.4f}")
    print(f"freq_error_ppm = {ppm:.3f}")
    if spread > PHASE_BOUND or lock is None:
        raise BenchError(f"not settled: the phase error moves {spread * 1e12:.1f} ps from its "
                         f"mean in the last {N_WINDOW} periods")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loopmeas.MeasureError, ValueError) as error:
        (RUN / "settle_error.txt").write_text(str(error) + "\n")
        sys.stderr.write(f"settle bench failed: {error}\n".replace("=", ":"))
        sys.exit(1)
