#!/usr/bin/env python3
"""Bench `acquire`: the whole transistor loop at one ratio, acquiring at the band and trim the RTL
makes against the fit measured in the same run, from the mid preset with the reference a
quarter period off; the loop's design notes give the steps and figures. At tt, N = 8 a further
deck runs the RTL in the loop through d_cosim (acquire_cosim) and prints lock_rise_us."""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loopmeas  # noqa: E402
from acquire_cosim import acquire_cosim  # noqa: E402
from loop import (FREF, RATIO_BITS, RUN, VDD, WAVE, BenchError, align, env, ngspice,  # noqa: E402
                  top_deck)

MID = 0.48                  # mid preset, fraction of vdd (architecture, Frequency and control plan)
P_RUN = 160                 # reference periods from the first compared edge (4 us)
N_WINDOW = 40               # reference periods measured
PHASE_BOUND = 50e-12        # settled: 100 ppm over the 1 us window moves the phase 100 ps
COSIM_AT = ("tt", 8)        # the RTL in the loop: one point, the fewest steps a microsecond


def model_bench():
    """benches/model.py as a module of its own name: its blocks' measure and the RTL's codes."""
    spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["model_bench"] = module
    spec.loader.exec_module(module)
    return module


def rtl_start(ratio, tag, detector=True):
    """Band and trim as the RTL makes them against the fit measured in this run (the model
    bench's measure for this N, written to fit.json), with v0, K' and (with the `detector`
    measured) the crossover from that fit at them; also the band's measured curve for the
    behavioural ring of the settle bench."""
    mb = model_bench()
    fit, band, trim, close, lines = mb.codes_for(ratio, tag, detector)
    target = ratio * FREF
    v0 = fit.lock_voltage(band, target)
    curve = fit.data["bands"][band]
    return {"band": band, "trim": trim, "v0": v0, "kprime": fit.kvco(band, v0) / target,
            "fc": mb.analysis.Linear(fit, ratio, band, trim).crossover() if detector else None,
            "f_mid": fit.f(band, fit.presets["mid"]), "vgrid": np.array(curve["vctrl"], float),
            "fs": np.array(curve["f"], float), "close": close, "lines": lines,
            "print_codes": mb.print_codes}


def quarter_off(tckf, d_ref):
    """Reference delay td that puts a ckr edge a quarter period before ckf's edge at tckf, the
    earliest such edge after 1 ns; and the time of that ckr edge."""
    t_ckr = tckf - 0.25 / FREF
    td = t_ckr - d_ref
    while td > 1e-9 + 1 / FREF:
        td -= 1 / FREF
    if td < 1e-9:
        raise BenchError(f"no reference edge fits before ckr at {t_ckr:.4g} s")
    return td, t_ckr


def settling(t_ref, phase, t_first, t0):
    """From the phase errors at each reference edge (t_ref, phase): the mean over the window
    [t0, end], the largest distance from it there, and the time after t_first from which every
    error stays within PHASE_BOUND of that mean (None when the last error is outside)."""
    in_window = t_ref >= t0
    if np.count_nonzero(in_window) < N_WINDOW - 1:
        raise BenchError(f"{np.count_nonzero(in_window)} phase errors in the window, "
                         f"{N_WINDOW} expected")
    final = float(np.mean(phase[in_window]))
    spread = float(np.max(np.abs(phase[in_window] - final)))
    outside = np.nonzero(np.abs(phase - final) > PHASE_BOUND)[0]
    if outside.size and outside[-1] == phase.size - 1:
        return final, spread, None
    k = outside[-1] + 1 if outside.size else 0
    return final, spread, float(t_ref[k] - t_first)


def in_bound_counts(phase, final):
    """Consecutive reference periods with the phase error within PHASE_BOUND of `final` (the
    lock windows' stand-in), one count a period."""
    counts, run = [], 0
    for p in phase:
        run = run + 1 if abs(p - final) <= PHASE_BOUND else 0
        counts.append(run)
    return np.array(counts)


def trace(cols, ckr_name, ckf_name, t_en, t0, path):
    """The phase error ckf - ckr at each reference edge after t_en, from the flops' clocks in
    a wrdata file's columns; settling() over the window from t0; and the trace, one row a
    reference period (time, phase, vctrl, periods in bound), written to path. Fewer than
    P_RUN - 1 edge pairs is an error."""
    t = cols["_scale"]
    ckr, ckf = (loopmeas.rising_edges(t, loopmeas.column(cols, name), VDD / 2, 0.1 * VDD)
                for name in (ckr_name, ckf_name))
    t_ref, phase = loopmeas.phase_errors(ckr[ckr > t_en], ckf)
    if t_ref.size < P_RUN - 1:
        raise BenchError(f"{t_ref.size} ckr and ckf edge pairs after the PFD was enabled, "
                         f"{P_RUN} expected")
    final, spread, lock = settling(t_ref, phase, t_ref[0], t0)
    counts = in_bound_counts(phase, final)
    vc = np.interp(t_ref, t, loopmeas.column(cols, "v(vctrl)"))
    np.savetxt(path, np.column_stack([t_ref, phase, vc, counts]),
               fmt="%.9g", delimiter=",", header="t_ref_s,phase_s,vctrl_v,periods_in_bound",
               comments="")
    return t_ref, phase, final, spread, lock


def main():
    ratio = int(round(float(env("SIGNOFF_RATIO"))))
    if ratio not in RATIO_BITS:
        raise BenchError(f"ratio {ratio} is not one of 8, 10, 12")
    vmid = MID * VDD
    p = rtl_start(ratio, "a")
    code, trim = p["band"], p["trim"]

    # align: PFD held off, the same .ic as the acquiring run
    _, tckf, d_ref = align(code, trim, ratio, vmid, "acq_align")
    td, t_ckr = quarter_off(tckf, d_ref)
    t_en = t_ckr - 3e-9

    # acquire: P_RUN reference periods from the first compared edge
    t_stop = math.ceil((t_ckr + P_RUN / FREF + 1e-9) / 0.1e-9) * 0.1e-9
    wave = RUN / "acquire_wave.txt"
    deck = top_deck(code, trim, ratio, vmid, td=td, t_en=t_en, t_stop=t_stop, keep=WAVE, dlim=0,
                    save=["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                          f"wrdata {wave} {' '.join(WAVE)}"])
    ngspice("acquire", deck)
    res = loopmeas.measure(wave, ratio=ratio, fref=FREF, vdd=VDD, periods=N_WINDOW)
    cols = loopmeas.read_wrdata(wave)
    t_ref, phase, final, spread, lock = trace(cols, "v(xt.xpfd.ckr)", "v(xt.xpfd.ckf)", t_en,
                                              res["t0"], RUN / "acquire_trace.csv")

    print(f"band = {code}")
    print(f"trim = {trim}")
    p["print_codes"](p["lines"], p["close"])
    print(f"v0 = {p['v0']:.4f}")
    print(f"kprime = {p['kprime']:.4f}")
    print(f"fc_mhz = {p['fc'] / 1e6:.4f}")
    print(f"f_mid_mhz = {p['f_mid'] / 1e6:.3f}")
    print(f"start_phase_ps = {phase[0] * 1e12:.1f}")
    print(f"locked_phase_ps = {final * 1e12:.1f}")
    print(f"settled_ps = {spread * 1e12:.1f}")
    if lock is not None:
        print(f"lock_us = {lock * 1e6:.4f}")
    print(f"vctrl_end = {res['vctrl_mean']:.4f}")
    print(f"window_start_us = {res['t0'] * 1e6:.4f}")
    print(f"freq_error_ppm = {res['freq_error_ppm']:.3f}")

    # the RTL in the loop through d_cosim, set up with the same codes as the manual ones
    if (env("SIGNOFF_CORNER"), ratio) == COSIM_AT:
        acquire_cosim(code, trim, ratio, vmid)
    if spread > PHASE_BOUND or lock is None:
        raise BenchError(f"not settled: the phase error moves {spread * 1e12:.1f} ps from its "
                         f"mean in the last {N_WINDOW} periods (bound "
                         f"{PHASE_BOUND * 1e12:.0f} ps)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loopmeas.MeasureError, ValueError) as error:
        (RUN / "acquire_error.txt").write_text(str(error) + "\n")
        sys.stderr.write(f"acquire bench failed: {error}\n".replace("=", ":"))
        sys.exit(1)
