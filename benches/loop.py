#!/usr/bin/env python3
"""The block measurements and the whole transistor deck that the loop, model, acquire and settle
benches share (ngspice, values, ring_freqs, pump_currents, filter_impedance, crossover,
top_deck, align)."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
import vco_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF = 40e6
R_WINDOW = (0.35, 0.80)
FC_TARGET = 1.25e6          # crossover, architecture: Budgets, bandwidth (DR-1)
RATIO_BITS = {8: (0, 0), 10: (1, 0), 12: (0, 1)}   # (r0, r1): r1 r0 = 00, 01, 10


# the whole deck's vectors that the locked and acquiring runs write out
WAVE = ["v(clk_p)", "v(clk_n)", "v(vctrl)", "i(vdd)", "v(refo)", "v(fb)", "v(xt.xpfd.ckr)",
        "v(xt.xpfd.ckf)"]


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


KLU_OP_FAIL = re.compile(r"Transient op failed|initial timepoint")


def ngspice(name, body):
    """Run one deck (header, cells, top, stimuli, body) in the run folder; return its log.
    A deck with KLU whose operating point fails is run once more with ngspice's default sparse
    solver, as the same deck named NAME_sparse: KLU failed the whole top's operating point at
    one vctrl (tt, N = 10, free run; design failures, Benches) where the sparse solver finds
    it."""
    try:
        return ngspice_once(name, body)
    except BenchError as e:
        if " klu" not in body or not KLU_OP_FAIL.search(
                (RUN / f"{name}.log").read_text(errors="replace")
                + (RUN / f"{name}.err").read_text(errors="replace")):
            raise
        print(f"# {name}: KLU found no operating point ({e}); rerun with the sparse solver")
        return ngspice_once(f"{name}_sparse", body.replace(" klu", ""))


def ngspice_once(name, body):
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
    """Up and down current of cp into a held vctrl at v0, for trim codes 0..15 (A)."""
    lines = ["vdd vdd 0 {vdd}", f"vvc vctrl 0 {v0}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0", "vt3 t3 0 0",
             "vplo plo 0 0", "vpmid pmid 0 0", "vphi phi 0 0",
             "xlf vdd 0 lfout plo pmid phi vr lf", "vlf lfout vctrl 0",
             "xcp vdd 0 up upb dn dnb vr t0 t1 t2 t3 vctrl cp", ".control"]
    for t in range(16):
        bits = [(t >> k) & 1 for k in range(4)]
        lines += [f"alter vt{k} dc={VDD * bits[k]}" for k in range(4)]
        lines += [f"alter vup dc={VDD}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={VDD}",
                  "op", f"let iup{t} = -i(vvc)", f"echo \"iup{t} = $&iup{t}\"",
                  "alter vup dc=0", f"alter vupb dc={VDD}", f"alter vdn dc={VDD}", "alter vdnb dc=0",
                  "op", f"let idn{t} = i(vvc)", f"echo \"idn{t} = $&idn{t}\""]
    lines += ["quit", ".endc"]
    text = ngspice("pump", "\n".join(lines))
    up = values(text, [f"iup{t}" for t in range(16)])
    dn = values(text, [f"idn{t}" for t in range(16)])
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


def bank_ic(code, vco="xt.xvco"):
    """.ic of the band bank's open plates under p1, p2 and op at vdd, their running level, for
    the vco_core instance `vco`. The operating point holds the ring with those nodes high and
    leaves the plates at 0 V; the first fall then pulls them 0.37 V below ground, and they
    creep back through their off switches for microseconds with the ring about 0.1% slow (the
    loop's design notes, Start in lock). The plates under n1, n2 and on start right."""
    b = band_bits(code)
    flat = vco_sweep.ring_flat(Path(NETLIST).read_text())
    plates = [f"v({vco}.{vco_sweep.ring_net(f'xb{stage}p.c{k}', flat)})={VDD}"
              for stage in (1, 2, 3) for k in range(4)
              if not b[k] and not (stage == 1 and k == 0)]
    return [".ic " + " ".join(plates)] if plates else []


def top_deck(code, trim, ratio, v0, td, t_en, t_stop, save, ref=None, reltol=3e-3,
             running_bank=False, steps=50, keep=None, dlim=1):
    """The whole deck; `ref`, lines that drive ref_in, replaces the reference stimulus; dlim
    arms the pfd's dn cut (high in LOCKED and HOLDOVER, low while acquiring);
    running_bank starts the band bank's open plates at their running level (bank_ic); the
    maximum step is 1 / `steps` of the ring's cycle at the target; `keep`, the vectors that
    the run keeps (all by default)."""
    b = band_bits(code)
    t = [(trim >> k) & 1 for k in range(4)]
    r0, r1 = RATIO_BITS[ratio]
    tstep = 1 / (ratio * FREF) / steps
    return "\n".join([
        "vdd vdd 0 {vdd}",
        *(ref or [f"xref ref_in 0 txclk_ref td={td:.6g}"]),
        "xt vdd 0 ref_in clk_p clk_n refo fb up dn b0 b1 b2 b3 t0 t1 t2 t3 r0 r1 pfd_en plo pmid phi"
        " bypass pll_dead ref_dead sel_pll rstb bias_en vco_en vctrl fs dlim txclk_analog",
        "xlp clk_p 0 txclk_load", "xln clk_n 0 txclk_load",
        *(logic(f"b{k}", b[k]) for k in range(4)),
        *(logic(f"t{k}", t[k]) for k in range(4)),
        logic("r0", r0), logic("r1", r1),
        logic("plo", 0), logic("pmid", 0), logic("phi", 0),
        logic("bypass", 0), logic("pll_dead", 0), logic("ref_dead", 0), logic("fs", 0),
        logic("bias_en", 1), logic("dlim", dlim),
        "vrstb rstb 0 pwl(0 0 2n 0 2.1n {vdd})",
        "vvco_en vco_en 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        f"vpfd_en pfd_en 0 pwl(0 0 {t_en:.6g} 0 {t_en + 0.1e-9:.6g} {{vdd}})",
        f".ic v(vctrl)={v0:.6f} v(xt.xlf.vz)={v0:.6f}",
        *(bank_ic(code) if running_bank else []),
        # reltol 3e-3 (the default here): 30% fewer Newton iterations, but it bends a phase
        # step's correction (design failures, model); the loop bench runs 1e-3.
        # KLU: the same waveform as the default solver (vctrl within 1e-10 V over 100 ns at
        # tt, N = 12). It saves little: 93% of a run is device evaluation
        f".option method=trap reltol={reltol:g} klu",
        ".control",
        # keep only the vectors read: the solution is the same, the run stores a few columns
        # instead of every node and device current
        *([f"save {' '.join(keep)}"] if keep else []),
        f"tran {tstep:.4g} {t_stop:.6g} 0 {tstep:.4g}",
        *save,
        "quit", ".endc"])



def align_save(pfd):
    """Measures of an align run: fb's second rising edge and the second rising edges of the
    clocks ckf and ckr of the PFD instance `pfd`."""
    return [f"meas tran tfb when v(fb)={VDD / 2} rise=2",
            f"meas tran tckf when v({pfd}.ckf)={VDD / 2} rise=2",
            f"meas tran tckr when v({pfd}.ckr)={VDD / 2} rise=2",
            "echo \"tfb = $&tfb\"", "echo \"tckf = $&tckf\"", "echo \"tckr = $&tckr\""]


def pfd_delays(text):
    """From an align run's log: tfb, tckf and the delay from the reference's start (td = 1 ns)
    to ckr's second edge; delays out of range are an error."""
    tfb, tckf, tckr = values(text, ["tfb", "tckf", "tckr"])
    d_ref = tckr - (1e-9 + 1 / FREF)
    if not (0 < tckf - tfb < 1e-9 and 0 < d_ref < 2.5e-9):
        raise BenchError(f"PFD input delays out of range: fb {tckf - tfb:.3g} s, "
                         f"ref {d_ref:.3g} s")
    return tfb, tckf, d_ref


ALIGN_STOP = 90e-9


def align(code, trim, ratio, v_ic, name, reltol=3e-3, running_bank=False, steps=50,
          t_stop=ALIGN_STOP):
    """The whole deck with the PFD held off and the .ic at v_ic, as the run it aligns will have
    it (the divider's starting state follows the .ic): tfb, tckf and the reference's delay to
    ckr (pfd_delays). fb's second edge came at 25 to 53 ns with the schematic ring, and at 64.8
    ns at sf, N = 8 with the extracted ring (the whole run of 31c59bb), hence ALIGN_STOP. A
    shorter t_stop gives the same edges; a run too short for them runs once more to
    ALIGN_STOP."""
    runs = [t_stop] if t_stop >= ALIGN_STOP else [t_stop, ALIGN_STOP]
    for k, stop in enumerate(runs):
        deck = top_deck(code, trim, ratio, v_ic, td=1e-9, t_en=400e-9, t_stop=stop,
                        reltol=reltol, save=align_save("xt.xpfd"), running_bank=running_bank,
                        steps=steps)
        try:
            return pfd_delays(ngspice(name if k == 0 else f"{name}_long", deck))
        except BenchError as error:
            if k == len(runs) - 1:
                raise
            # no "=" on stdout: signoff reads every "name = number" line there
            print(f"# {name}: no alignment in {stop:.4g} s "
                  f"({str(error).replace('=', ':')}); run to {ALIGN_STOP:.4g} s")
