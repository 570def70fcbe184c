"""Band sweep shared by the oscillator benches (vco.py, drift.py)."""

import math
import os
import re
import subprocess

LEG_LOAD_F = 10e-15     # per leg: obuf input (3 um of gate, 4 fF wire) + div2 buffer (1.2 um of gate)
WINDOW = (0.35, 0.80)   # control window ends, V (architecture, Frequency and control plan)
BANDS = 16
TARGETS_MHZ = (320.0, 400.0, 480.0)
RESERVE_PCT = 5.0       # the gain trim's reserve at each window end (architecture, Logic)

STEPS_MIN = 68          # least time steps in one measured period
STEPS_MAX = 76          # most time steps in one measured period
CROSS5_PERIODS = 5.75   # the 5th rising crossing came at most 5.64 periods after the start at
                        # 0.25 ns (every point of the whole run's vco bench: all corners, both
                        # temperatures)
STOP_PAD_S = 0.3e-9     # stop time = STOP_PAD_S + CROSS5_PERIODS x the longest period allowed
FIRST_PERIODS = 4.6     # the run's first halt, STOP_PAD_S + FIRST_PERIODS x the shortest period
                        # allowed: after the 4th crossing (4.15 to 4.64 periods at tt, -40 C)
                        # and before the 5th (5.15 to 5.64)
BANK_UNITS = (2.0, 4.0, 8.0, 17.5)  # ring-total bank weights of b0..b3 (vco_core), least cmim units
BANK_PER_UNIT = 0.055   # relative period added per unit (0.048 to 0.062 over the corners and
                        # both temperatures of the whole run)
WINDOW_K_PER_V = 0.66   # typical ln(period) fall per volt of vctrl (window ratio 1.27 to 1.42)
NOMINAL_T0_S = 1.0 / 590e6  # band 0 at 0.35 V, tt: the centre of the first point's wide guess
WIDE = 1.45             # the first point's guess spans NOMINAL/WIDE .. NOMINAL x WIDE (ff to ss)
SEED_U = 0.06           # a caller's seed: within 6% (a band's period at mid moves up to 3% from
                        # -40 to 125 C; the drift bench's scaling from mid to a window end holds
                        # within 3.3%)


def reserve_margin(flo, fhi, target):
    """target's margin over the reserve, in % of target: over the bands (flo[b], fhi[b] the band
    at the window ends, MHz), the greatest least distance from target to a window end, less
    RESERVE_PCT. Negative where no band holds target with its reserve at both ends."""
    if len(flo) != len(fhi) or not flo:
        raise ValueError("reserve_margin needs the two ends of every band")
    for a, b in zip(flo, fhi):
        if not (0 < a < b) or math.isinf(b):
            raise ValueError("band ends %r, %r are not a rising pair of frequencies" % (a, b))
    if not target > 0:
        raise ValueError("target %r is not a frequency" % (target,))
    best = max(min(target - a, b - target) for a, b in zip(flo, fhi))
    return best / target * 100.0 - RESERVE_PCT


def env():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise RuntimeError("missing environment: " + " ".join(missing))
    return {k: os.environ[k] for k in need}


def header_with_temp(temp):
    """The corner header with its .temp line set to temp (the drift bench needs both
    temperature extremes inside one run). Fails if the header has no .temp line."""
    e = env()
    text = open(e["SIGNOFF_HEADER"]).read()
    if not re.search(r"^\.temp\s", text, flags=re.M | re.I):
        raise RuntimeError("header has no .temp line")
    return re.sub(r"^\.temp\s.*$", ".temp %g" % temp, text, flags=re.M | re.I)


def header_temp():
    text = open(env()["SIGNOFF_HEADER"]).read()
    m = re.findall(r"^\.temp\s+(\S+)", text, flags=re.M | re.I)
    if not m:
        raise RuntimeError("header has no .temp line")
    return float(m[-1])


def bank(code):
    """Nominal relative period of a band code (1 at code 0), from the bank's weights."""
    units = sum(BANK_UNITS[b] for b in range(4) if (code >> b) & 1)
    return 1.0 + BANK_PER_UNIT * units


def guess_rule(k, points, seed=None):
    """The guess of point k's period from points 0..k-1 of the same run, or from seed
    ({(code, vctrl): period_s} of an earlier run, may be None).

    Returns (expression, klo, khi): expression is a control-language expression over the
    measured periods $p<i> of earlier points; the period is expected within klo..khi times it.
    Of the rules that apply, the one with the narrowest range is taken."""
    c, v = points[k]
    done = {pt: i for i, pt in enumerate(points[:k])}
    rules = []
    same_v = [cc for (cc, vv) in done if vv == v]
    if same_v:
        cn = min(same_v, key=lambda cc: (abs(bank(cc) - bank(c)), cc))
        units = abs(bank(c) - bank(cn)) / BANK_PER_UNIT
        both = [vv for (cc, vv) in done if cc == c and (cn, vv) in done]
        if both:
            vs = min(both, key=lambda vv: abs(vv - v))
            rules.append(("$p%d * $p%d / $p%d" % (done[(c, vs)], done[(cn, v)], done[(cn, vs)]),
                          0.02 + 0.001 * units))
        rules.append(("$p%d * %.6f" % (done[(cn, v)], bank(c) / bank(cn)), 0.03 + 0.004 * units))
    own = sorted(vv for (cc, vv) in done if cc == c)
    below = [vv for vv in own if vv < v]
    above = [vv for vv in own if vv > v]
    if below and above:
        a, b = below[-1], above[0]
        x = (v - a) / (b - a)
        rules.append(("exp(%.6f * ln($p%d) + %.6f * ln($p%d))"
                      % (1.0 - x, done[(c, a)], x, done[(c, b)]), 0.045))
    if seed and (c, v) in seed:
        rules.append(("%.6e" % seed[(c, v)], SEED_U))
    if own:
        vn = min(own, key=lambda vv: abs(vv - v))
        rules.append(("$p%d * %.6f" % (done[(c, vn)], math.exp(-WINDOW_K_PER_V * (v - vn))),
                      0.08))
    if rules:
        expr, u = min(rules, key=lambda r: r[1])
        return expr, 1.0 - u, 1.0 + u
    t = NOMINAL_T0_S * bank(c) * math.exp(-WINDOW_K_PER_V * (v - WINDOW[0]))
    return ("%.6e" % t, 1.0 / WIDE, WIDE)


# The lines ngspice writes when a point's run ends at its limit, three times the planned stop,
# before its fifth crossing (the point then has no period and raises).
SHORT_RUN = re.compile(r"measure\s+t[ab]\s+when\(WHEN\) : out of interval"
                       r"|meas tran t[ab] when vdif=0 rise=\d failed")


def run_points(points, temp, tag, seed=None, probe=(), includes=()):
    """points: list of (code, vctrl). Returns dict {(code, vctrl): f_MHz}. seed: None, or
    {(code, vctrl): period_s} guesses from an earlier run (they set steps, never figures).
    includes: more files for the deck (vtoi and bias where the netlist holds vco_core alone).
    probe: points at which the I2 sinks' least Vds is measured (see sink_lines); with probe,
    returns ({(code, vctrl): f_MHz}, {(code, vctrl): least Vds in V}).

    A point whose measured period held fewer than STEPS_MIN or more than STEPS_MAX steps is run
    once more, at a step and stop time set from that period; a point still outside raises."""
    points = [(c, float("%g" % v)) for (c, v) in points]
    seed = {(c, float("%g" % v)): t for (c, v), t in (seed or {}).items()}
    probe = [(c, float("%g" % v)) for (c, v) in probe]
    per, off, sink = run_once(points, None, temp, tag, seed, probe, includes)
    if off:
        more, still, sink2 = run_once(off, {pt: per[pt] for pt in off}, temp, tag + "_again",
                                      None, [pt for pt in probe if pt in off], includes)
        if still:
            c, v = still[0]
            raise RuntimeError("band %d at %g V still outside %d..%d steps a period, see %s.log"
                               % (c, v, STEPS_MIN, STEPS_MAX, tag + "_again"))
        per.update(more)
        sink.update(sink2)
    f = {pt: 1e-6 / per[pt] for pt in points}
    if not probe:
        return f
    missing = [pt for pt in probe if pt not in sink]
    if missing:
        raise RuntimeError("no sink Vds for band %d at %g V" % missing[0])
    return f, sink


def ring_flat(netlist_text):
    """True when the netlist holds vco_core as extracted from its layout (flat: its stage and
    bank subcircuits are not defined), False for the schematic. Fails without vco_core."""
    if not re.search(r"^\.subckt\s+vco_core\s", netlist_text, flags=re.M | re.I):
        raise RuntimeError("the netlist has no vco_core")
    return not re.search(r"^\.subckt\s+vco_core_dly\s", netlist_text, flags=re.M | re.I)


def ring_net(path, flat):
    """A net inside vco_core, named as in the schematic ("x2.s2d"), as the simulated netlist
    holds it: the extracted netlist is flat and joins the levels with "_" ("x2_s2d")."""
    return path.replace(".", "_") if flat else path


def sink_lines(vdd, flat=False):
    """Control lines that measure the I2 sinks' least Vds in stage 2 over one fall of each
    sink's latch node from 0.9 vdd to vdd/2 (the third fall), the part of the cycle whose
    length I2 sets: XI2N (drain s2d, source s2f) discharges n2, XI2P (s4d, s4f) discharges p2.
    Prints SINK with the lesser of the two, or -1 when a crossing is missing."""
    out = []
    for node, dr, src, tag in (("n2", "s2d", "s2f", "a"), ("p2", "s4d", "s4f", "b")):
        out += ["let son%s = -1" % tag, "let sof%s = -1" % tag, "let vm%s = -1" % tag,
                "meas tran son%s when v(xr.%s)=%g fall=3" % (tag, node, 0.9 * vdd),
                "meas tran sof%s when v(xr.%s)=%g fall=3" % (tag, node, 0.5 * vdd),
                "if sof%s > son%s" % (tag, tag),
                "if son%s > 0" % tag,
                "let vds%s = v(xr.%s) - v(xr.%s)" % (tag, ring_net("x2." + dr, flat),
                                                     ring_net("x2." + src, flat)),
                "meas tran vm%s min vds%s from=$&son%s to=$&sof%s" % (tag, tag, tag, tag),
                "end",
                "end"]
    out += ["let vsk = vma", "if vmb < vsk", "let vsk = vmb", "end",
            "if vma < 0", "let vsk = -1", "end", "if vmb < 0", "let vsk = -1", "end"]
    return out


def stop_lines(first):
    """Control lines that run the point's transient ($hs, to $ts at most) and end it just after
    op - on rises through zero for the fifth time. first: an expression for a time before that
    crossing. Breakpoints (stop) halt the run near first (a count of time points), then at the
    first time point past each half-period's crossing until five rises are counted; resume goes
    on from the same state, so every time point is that of the same run to $ts. A halt by time
    (stop when time > t) would add a time point there and move the figures. Each resume costs
    about 17 ms, hence the first halt; one past the fifth crossing only costs time."""
    out = ["let tlim = 0.999999 * $ts",
           "let n1 = floor((%s) / hs)" % first,
           "set n1 = \"$&n1\"",
           "stop after $n1",
           "tran $hs $ts 0 $hs",
           "delete all"]
    for _ in range(10):
        out += ["let tl = time[length(time) - 1]",
                "let dv = v(op) - v(on)",
                "let nd = length(dv)",
                "let rs = (dv[0,nd-2] lt 0) * (dv[1,nd-1] ge 0)",
                "let nr = mean(rs) * length(rs)",
                "if tl < tlim",
                "if nr < 4.5",
                "if dv[nd-1] < 0",
                "stop when v(op) > v(on)",
                "else",
                "stop when v(op) < v(on)",
                "end",
                "resume",
                "delete all",
                "end",
                "end"]
    return out


def save_line(flat):
    """Only the nodes the measures read are kept (op, on, and the sinks' nodes)."""
    nodes = ["op", "on", "xr.n2", "xr.p2"]
    nodes += ["xr." + ring_net("x2." + n, flat) for n in ("s2d", "s2f", "s4d", "s4f")]
    return "save " + " ".join("v(%s)" % n for n in nodes)


def run_once(points, known, temp, tag, seed=None, probe=(), includes=()):
    """One ngspice run over the points. known: None (guesses made in the deck, helped by seed)
    or a dict of measured periods to set each point's step and stop time from.
    Returns ({(code, vctrl): period_s}, points whose period held outside STEPS_MIN..STEPS_MAX
    steps, {(code, vctrl): sink least Vds} for the probe points)."""
    e = env()
    vdd = float(e["SIGNOFF_VDD"])
    d = e["SIGNOFF_DIR"]
    flat = ring_flat(open(e["SIGNOFF_NETLIST"]).read())
    hdr = os.path.join(d, "%s.header.spice" % tag)
    with open(hdr, "w") as f:
        f.write(header_with_temp(temp))
    lines = []
    lines.append("* lagoon-txclk oscillator band sweep (%s, %g C)" % (tag, temp))
    lines.append(".include %s" % hdr)
    lines.append(".include %s" % e["SIGNOFF_NETLIST"])
    lines += [".include %s" % path for path in includes]
    lines.append("vd vdd 0 {vdd}")
    lines.append("* bias block: en high; its cp and out sinks load diode PMOS like their consumers")
    lines.append("xb vdd 0 vdd ibcp ibvtoi ibout bias")
    lines.append("xlcp ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1")
    lines.append("xlout ibout ibout vdd vdd sg13_lv_pmos w=4u l=1u ng=1")
    lines.append("vc vctrl 0 0.575")
    lines.append("xv vdd 0 vctrl ibvtoi vn2 vp1 0 vtoi")
    lines.append("ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})")
    for b in range(4):
        lines.append("vb%d b%d 0 0" % (b, b))
    lines.append("xr vdd 0 vn2 vp1 en b0 b1 b2 b3 op on vco_core")
    lines.append("clop op 0 %g" % LEG_LOAD_F)
    lines.append("clon on 0 %g" % LEG_LOAD_F)
    lines.append(".option method=trap")
    lines.append("* a plain Newton solve of the held ring's operating point never converges in")
    lines.append("* its iteration limit; gmin stepping, which finds it every time, starts at once")
    lines.append(".option noopiter")
    lines.append(".control")
    lines.append(save_line(flat))
    for k, (code, vc) in enumerate(points):
        if known is None:
            expr, klo, khi = guess_rule(k, points, seed)
        else:
            expr, klo, khi = "%.6e" % known[(code, vc)], 0.99, 1.02
        lines.append("* point %d: band %d at %g V" % (k, code, vc))
        for b in range(4):
            lines.append("alter vb%d dc = %g" % (b, vdd if (code >> b) & 1 else 0.0))
        lines.append("alter vc dc = %g" % vc)
        lines.append("let tg = %s" % expr)
        lines.append("let hs = tg * %.4f / %d" % (klo, STEPS_MIN))
        lines.append("let ts = %g + %g * tg * %.4f" % (STOP_PAD_S, CROSS5_PERIODS, khi))
        lines.append("let ts = 3 * ts")
        lines.append("set hs = \"$&hs\"")
        lines.append("set ts = \"$&ts\"")
        lines += stop_lines("%g + %g * tg * %.4f" % (STOP_PAD_S, FIRST_PERIODS, klo))
        lines.append("let vdif = v(op) - v(on)")
        lines.append("let ta = 0")
        lines.append("let tb = 0")
        lines.append("meas tran ta when vdif=0 rise=3")
        lines.append("meas tran tb when vdif=0 rise=5")
        lines.append("if tb > ta")
        lines.append("let per = (tb - ta) / 2")
        lines.append("else")
        lines.append("let per = 0")
        lines.append("end")
        lines.append("set p%d = \"$&per\"" % k)
        lines.append('echo "RES %d %d %g $&per $hs $ts"' % (k, code, vc))
        if (code, vc) in probe:
            lines += sink_lines(vdd, flat)
            lines.append('echo "SINK %d $&vsk"' % k)
        lines.append("if per = 0")
        lines.append("set p%d = \"$&tg\"" % k)
        lines.append("end")
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    deck = os.path.join(d, "%s.sp" % tag)
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    log = os.path.join(d, "%s.log" % tag)
    err = log[:-4] + ".err"
    # stderr in a file of its own: merged into the log, a note from ngspice on stderr can land
    # inside a RES line (the loop bench lost a measure that way); both are scanned for errors
    with open(log, "w") as lf, open(err, "w") as ef:
        r = subprocess.run(["ngspice", "-b", deck], stdout=lf, stderr=ef, cwd=d)
    text = open(log).read()
    if r.returncode != 0:
        raise RuntimeError("ngspice failed (%d), see %s, %s" % (r.returncode, log, err))
    for line in (text + "\n" + open(err).read()).splitlines():
        if SHORT_RUN.search(line):
            continue
        for bad in ("Error", "error:", "singular", "Timestep too small", "no such vector",
                    "no such variable"):
            if bad in line:
                raise RuntimeError("ngspice reported '%s', see %s" % (bad, log))
    res = {}
    off = []
    for m in re.finditer(r"^RES (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)[ \t]*$", text, flags=re.M):
        k, code, vc = int(m.group(1)), int(m.group(2)), float(m.group(3))
        per, hs, ts = float(m.group(4)), float(m.group(5)), float(m.group(6))
        if k >= len(points) or points[k] != (code, vc):
            raise RuntimeError("result %d does not match its point, see %s" % (k, log))
        if not per > 0:
            raise RuntimeError("no frequency for band %d at %g V (run of %.4g s, three times "
                               "the planned stop), see %s" % (code, vc, ts, log))
        res[(code, vc)] = per
        if not STEPS_MIN * (1 - 1e-5) <= per / hs <= STEPS_MAX * (1 + 1e-5):
            off.append((code, vc))
    missing = [pt for pt in points if pt not in res]
    if missing:
        code, vc = missing[0]
        raise RuntimeError("missing result for band %d at %g V, see %s" % (code, vc, log))
    sink = {}
    for m in re.finditer(r"^SINK (\d+) (\S+)[ \t]*$", text, flags=re.M):
        k, vds = int(m.group(1)), float(m.group(2))
        if k >= len(points) or points[k] not in probe:
            raise RuntimeError("sink result %d does not match a probe point, see %s" % (k, log))
        if not vds >= 0:
            raise RuntimeError("sink Vds of band %d at %g V not measured, see %s"
                               % (points[k][0], points[k][1], log))
        sink[points[k]] = vds
    return res, off, sink
