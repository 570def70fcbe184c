#!/usr/bin/env python3
"""The acquire bench's deck with the RTL in the loop: txclk_ctrl, compiled by Icarus and run by
d_cosim inside the transient, drives the loop's digital pins; the deck enables it through its
registers with the manual band and trim, and lock's rise is read against pfd_en's."""
import math
import subprocess
from pathlib import Path

import numpy as np

import loopmeas
from loop import FREF, ROOT, RUN, VDD, BenchError, ngspice

WRAPPER = ROOT / "benches" / "cosim" / "txclk_cosim.sv"
TOP = "txclk_cosim"
LOCK_BUDGET = 6.2e-6        # cold-lock budget: acquire 3 us and lock detect 3.2 us
BIAS_CYCLES = 100           # the sequencer's BIAS_WAIT, refo cycles
PCLK = 20e-9                # register clock, 50 MHz
T_RESET = 50e-9             # presetn low until then
T_WRITES = 100e-9           # first APB write
MARGIN = 0.3e-6             # run length past the budget: a lock that never rises shows a miss
MIN_RUN = 1e-9              # a level held for less is a bridge's edge, not a state

# register map (sw/txclk_regs.h)
A_CTRL, A_BAND, A_TRIM = 0x00, 0x08, 0x0C
CTRL_ENABLE, CTRL_MAN_BAND, CTRL_MAN_TRIM = 1 << 0, 1 << 5, 1 << 6
RATIO_FIELD = {8: 0, 10: 1, 12: 2}
STATES = {0: "OFF", 1: "BIAS_WAIT", 2: "BAND_SEARCH", 3: "TRIM", 4: "ACQUIRE", 5: "LOCKED",
          6: "HOLDOVER", 7: "ERROR"}

# the wrapper's vectors, most significant bit first
APB = ["sel_pll_d", "pclk_d", "presetn_d", "psel_d", "penable_d", "pwrite_d",
       *(f"paddr{k}_d" for k in range(4, -1, -1)), *(f"pwdata{k}_d" for k in range(15, -1, -1))]
IN_NODES = ["refo_d", "fb_d", "dn_d", *APB]
OUT_PINS = ["b3", "b2", "b1", "b0", "t3", "t2", "t1", "t0", "r0", "r1", "plo", "pmid", "phi",
            "pfd_en", "dlim", "bias_en", "vco_en", "fs", "bypass", "pll_dead", "ref_dead", "rstb",
            "lock", "lol", "lor", "band_err", "pslverr", "st2", "st1", "st0"]
READ = ["pfd_en", "lock", "lol", "lor", "band_err", "pslverr", "rstb", "bias_en", "vco_en",
        "st2", "st1", "st0", "b3", "b2", "b1", "b0", "t3", "t2", "t1", "t0"]


def compile_rtl(run):
    """The .vvp of the wrapper and rtl/files.f; a failed or missing build is an error."""
    vvp = run / f"{TOP}.vvp"
    vvp.unlink(missing_ok=True)
    rtl = ROOT / "rtl"
    files = [str(rtl / name) for name in (rtl / "files.f").read_text().split()]
    done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(vvp), *files, str(WRAPPER)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed ({done.returncode}): {done.stderr.strip()[:300]}")
    return vvp


def apb_writes(code, trim, ratio):
    """(address, data) of the set-up: band and trim as the manual codes, then CTRL's enable."""
    ctrl = CTRL_ENABLE | RATIO_FIELD[ratio] << 3 | CTRL_MAN_BAND | CTRL_MAN_TRIM
    return [(A_BAND, code << 8), (A_TRIM, trim << 8), (A_CTRL, ctrl)]


def apb_source(path, writes, t_stop):
    """d_source file of the APB columns: pclk from 0 to t_stop, presetn high from T_RESET, each
    write a set-up and an access cycle changing on pclk's falling edge, one idle cycle between."""
    rows = []
    bus = {"psel": 0, "penable": 0, "pwrite": 0, "paddr": 0, "pwdata": 0}
    first = round(T_WRITES / PCLK)
    plan = {}
    for k, (addr, data) in enumerate(writes):
        c = first + 3 * k
        plan[c] = {"psel": 1, "penable": 0, "pwrite": 1, "paddr": addr, "pwdata": data}
        plan[c + 1] = {"psel": 1, "penable": 1, "pwrite": 1, "paddr": addr, "pwdata": data}
        plan[c + 2] = {"psel": 0, "penable": 0, "pwrite": 0, "paddr": 0, "pwdata": 0}
    for c in range(math.ceil(t_stop / PCLK) + 1):
        # bus changes with pclk's fall, half a cycle before the rise that samples it
        for half, clk in ((0, 1), (1, 0)):
            t = c * PCLK + half * PCLK / 2
            if half == 1 and c in plan:
                bus = plan[c]
            bits = [0, clk, int(t >= T_RESET), bus["psel"], bus["penable"], bus["pwrite"],
                    *((bus["paddr"] >> k) & 1 for k in range(4, -1, -1)),
                    *((bus["pwdata"] >> k) & 1 for k in range(15, -1, -1))]
            rows.append(f"{t:.6e} " + " ".join(f"{b}s" for b in bits))
    path.write_text("\n".join(rows) + "\n")


def run_stop(t_writes_end):
    """Run length: the writes, the settings' crossing (up to 10 refo cycles), BIAS_WAIT and the
    cycle into ACQUIRE, then the budget and a margin; the run stops sooner when lock rises."""
    t = t_writes_end + (10 + BIAS_CYCLES + 2) / FREF + LOCK_BUDGET + MARGIN
    return math.ceil(t / 0.1e-9) * 0.1e-9


def cosim_deck(code, trim, ratio, v0, vvp, source, t_stop, wave, steps=50):
    """The loop's blocks without the output stage (omux, odrv and the loads: with bypass high
    until LOCKED they only pass the reference to the pins) and the RTL through the bridges;
    sel_pll, omux's output, is held low (read only while halting and in ERROR)."""
    tstep = 1 / (ratio * FREF) / steps
    bridges = [
        f".model cosim_ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=1p",
        f".model to_logic adc_bridge in_low={VDD / 2:g} in_high={VDD / 2:g} rise_delay=1p"
        " fall_delay=1p",
        f".model to_pin dac_bridge out_low=0 out_high={VDD:g} out_undef=0 t_rise=50p t_fall=50p",
        f".model apb d_source input_file=\"{source}\"",
        "aadc [refo fb dn] [refo_d fb_d dn_d] to_logic",
        f"aapb [{' '.join(APB)}] apb",
        f"actrl [{' '.join(IN_NODES)}] [{' '.join(p + '_q' for p in OUT_PINS)}] cosim_ctrl",
        f"adac [{' '.join(p + '_q' for p in OUT_PINS)}] [{' '.join(OUT_PINS)}] to_pin"]
    keep = [f"v({p})" for p in READ] + ["v(vctrl)", "v(refo)", "v(fb)"]
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "xref ref_in 0 txclk_ref td=1n",
        "xbias vdd 0 bias_en ib_cp ib_vtoi ib_out bias",
        "xvtoi vdd 0 vctrl ib_vtoi vn2 vp1 fs vtoi",
        "xvco vdd 0 vn2 vp1 vco_en b0 b1 b2 b3 op on vco_core",
        "xdiv2 vdd 0 op ck2 div2",
        "xdiv2d vdd 0 on ck2d div2",
        "xdiv vdd 0 ck2 r0 r1 fb div456",
        "xpfd vdd 0 ref_in fb pfd_en dlim up upb dnp dnpb dn refo pfd",
        "xcp vdd 0 up upb dnp dnpb vr t0 t1 t2 t3 vctrl cp",
        "xlf vdd 0 vctrl plo pmid phi vr lf",
        "xobuf vdd 0 op on ib_out pllck obuf",
        *bridges,
        f".ic v(vctrl)={v0:.6f} v(xlf.vz)={v0:.6f}",
        ".option method=trap reltol=3e-3 klu",
        ".control",
        f"save {' '.join(keep)}",
        f"stop when v(lock) > {VDD / 2:g}",
        f"tran {tstep:.4g} {t_stop:.6g} 0 {tstep:.4g}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"wrdata {wave} {' '.join(keep)}",
        "quit", ".endc"])


def word_runs(t, columns):
    """(value, start, end) of the word the pins make (first column most significant), read at
    vdd/2; runs shorter than MIN_RUN (two pins crossing at once) are dropped and their
    neighbours of equal value joined."""
    word = np.zeros(len(t), dtype=int)
    for v in columns:
        word = 2 * word + (np.asarray(v) > VDD / 2)
    change = np.nonzero(np.diff(word))[0] + 1
    starts = np.concatenate([[0], change])
    ends = np.concatenate([change, [len(t) - 1]])
    runs = []
    for s, e in zip(starts, ends):
        value, t0, t1 = int(word[s]), float(t[s]), float(t[e])
        if t1 - t0 < MIN_RUN and e != len(t) - 1:
            continue
        if runs and runs[-1][0] == value:
            runs[-1] = (value, runs[-1][1], t1)
        else:
            runs.append((value, t0, t1))
    return runs


def rise(t, v, after=0.0):
    """First rising crossing of vdd/2 after `after` (linear between samples), or None."""
    edges = loopmeas.rising_edges(t, v, VDD / 2, 0.1 * VDD)
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def read_lock(cols, code, trim):
    """From the run's wrdata columns: the check that the RTL ran (rstb released, the state
    sequence OFF, BIAS_WAIT, ACQUIRE and on to LOCKED with nothing else, BIAS_WAIT's length,
    the manual codes on the pins in ACQUIRE, no bus error) and lock's rise after pfd_en's.
    A result that cannot be judged, or an RTL that did not run, is an error; a lock that never
    rises gives lock_rise_us as the run's length after pfd_en, a lower bound over the budget."""
    t = cols["_scale"]
    col = {p: loopmeas.column(cols, f"v({p})") for p in READ}
    t_end = float(t[-1])
    if rise(t, col["rstb"]) is None:
        raise BenchError("the RTL did not run: rstb never rose (outputs frozen; a missing .vvp "
                         "or a refused simulation leaves them so)")
    states = word_runs(t, [col["st2"], col["st1"], col["st0"]])
    seq = [s for s, _, _ in states]
    if seq[:3] != [0, 1, 4] or any(s not in (0, 1, 4, 5) for s in seq) or seq.count(1) != 1:
        raise BenchError("state sequence " + " ".join(STATES[s] for s in seq)
                         + ", OFF BIAS_WAIT ACQUIRE expected")
    _, t_bias, t_acq = states[1]
    bias_cycles = (t_acq - t_bias) * FREF
    if abs(bias_cycles - BIAS_CYCLES) > 1.5:
        raise BenchError(f"BIAS_WAIT lasted {bias_cycles:.1f} reference periods, "
                         f"{BIAS_CYCLES} expected")
    t_en = rise(t, col["pfd_en"])
    if t_en is None or t_en < t_acq:
        raise BenchError("pfd_en did not rise in ACQUIRE")
    at = np.searchsorted(t, t_en + MIN_RUN)
    pins = {name: int(sum((col[f"{name}{k}"][at] > VDD / 2) << k for k in range(4)))
            for name in ("b", "t")}
    if (pins["b"], pins["t"]) != (code, trim):
        raise BenchError(f"band {pins['b']} and trim {pins['t']} on the pins in ACQUIRE, "
                         f"{code} and {trim} written")
    bad = [p for p in ("pslverr", "lol", "lor", "band_err") if rise(t, col[p]) is not None]
    if bad:
        raise BenchError(f"{', '.join(bad)} rose in the run")
    t_lock = rise(t, col["lock"], after=t_en)
    result = {"t_bias": t_bias, "t_acquire": t_acq, "t_pfd_en": t_en, "bias_cycles": bias_cycles,
              "states": seq, "t_end": t_end, "band": pins["b"], "trim": pins["t"],
              "locked": t_lock is not None}
    if t_lock is not None:
        if 5 not in seq:
            raise BenchError("lock rose without LOCKED")
        result["lock_rise"] = t_lock - t_en
    elif t_end - t_en > LOCK_BUDGET:
        result["lock_rise"] = t_end - t_en
    else:
        raise BenchError(f"no lock in a run that ends {(t_end - t_en) * 1e6:.3f} us after pfd_en "
                         f"rose, inside the budget: the run is too short to judge")
    return result


def acquire_cosim(code, trim, ratio, v0, steps=50, t_stop=None):
    """Build the RTL, run the deck and print its figures; return read_lock's result."""
    vvp = compile_rtl(RUN)
    writes = apb_writes(code, trim, ratio)
    t_writes_end = T_WRITES + 3 * len(writes) * PCLK
    t_stop = t_stop or run_stop(t_writes_end)
    source = RUN / "cosim_apb.txt"
    apb_source(source, writes, t_stop)
    wave = RUN / "cosim_wave.txt"
    wave.unlink(missing_ok=True)
    ngspice("acquire_cosim", cosim_deck(code, trim, ratio, v0, vvp, source, t_stop, wave, steps))
    if not wave.is_file():
        raise BenchError(f"the d_cosim run wrote no {wave.name}")
    res = read_lock(loopmeas.read_wrdata(wave), code, trim)
    print("# d_cosim: states " + " ".join(STATES[s] for s in res["states"]))
    print(f"cosim_bias_wait_cycles = {res['bias_cycles']:.2f}")
    print(f"cosim_pfd_en_us = {res['t_pfd_en'] * 1e6:.4f}")
    print(f"cosim_run_us = {res['t_end'] * 1e6:.4f}")
    print(f"cosim_locked = {int(res['locked'])}")
    if not res["locked"]:
        # no lock: the figure is the run's length after pfd_en, a lower bound over the budget
        print(f"# d_cosim: lock did not rise in {res['lock_rise'] * 1e6:.3f} us after pfd_en; "
              "lock_rise_us below is a lower bound")
    print(f"lock_rise_us = {res['lock_rise'] * 1e6:.4f}")
    return res
