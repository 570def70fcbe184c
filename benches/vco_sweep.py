"""Shared band sweep for the oscillator benches (vco.py, drift.py).

Builds one ngspice deck per call that runs the ring (bias -> vtoi -> vco_core) for a list
of (band code, vctrl) points, one short transient each, and returns the frequency of each
point. The deck includes $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (cells);
everything is written in $SIGNOFF_DIR. Any ngspice failure or missing measure raises.

Frequency: the ring starts from its en-low hold state at 0.25 ns; the period is taken from
the differential output (op - on) rising through zero, between the 3rd and 5th crossings
(two periods, after two periods of start-up, in which vn2, vp1 and the open bits' plates settle).
Loads: op and on each carry LEG_LOAD_F, an estimate of the top's obuf input plus the div2
buffer (or its dummy) and their wire, so the ring runs as it does in the top.
"""

import math
import os
import re
import subprocess

LEG_LOAD_F = 10e-15     # per leg: obuf input (3 um of gate, 4 fF wire) + div2 buffer (1.2 um of gate)
WINDOW = (0.35, 0.80)   # control window ends, V (architecture, Frequency and control plan)
BANDS = 16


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


def tstop_ns(code):
    # conservative period guess (slow corner), 6 periods after the 0.25 ns start, rounded up
    # to 0.1 ns: a stop time of 24.76 ns (code 7) ended in 'Timestep too small' on its very
    # last step (ss, -40 C) with the period already measured; 24.8 ns ran clean
    t_slow = (1.0 + 0.14 * code) / 500e6
    return math.ceil((1.0 + 6.0 * t_slow * 1e9) * 10.0) / 10.0


# The lines ngspice writes when a point's run is too short for its two periods: the stop time
# follows the designed band order (tstop_ns), so a bank whose order is wrong can outlast it.
SHORT_RUN = re.compile(r"measure\s+t[ab]\s+when\(WHEN\) : out of interval"
                       r"|RHS \"2/\(tb-ta\)/1e6\" invalid|&fmhz: no such variable"
                       r"|meas tran t[ab] when vdif=0 rise=\d failed")


def run_points(points, temp, tag):
    """points: list of (code, vctrl). Returns dict {(code, vctrl): f_MHz}.

    A point whose run was too short to hold its periods is run once more with three times
    the stop time; any other error, or a point still without a frequency, raises."""
    res, short = run_once(points, temp, tag, 1.0, allow_short=True)
    if short:
        more, _ = run_once(short, temp, tag + "_long", 3.0, allow_short=False)
        res.update(more)
    return res


def run_once(points, temp, tag, stretch, allow_short):
    """One ngspice run over the points; returns ({(code, vctrl): f_MHz}, points too short)."""
    e = env()
    vdd = float(e["SIGNOFF_VDD"])
    d = e["SIGNOFF_DIR"]
    hdr = os.path.join(d, "%s.header.spice" % tag)
    with open(hdr, "w") as f:
        f.write(header_with_temp(temp))
    lines = []
    lines.append("* lagoon-txclk oscillator band sweep (%s, %g C)" % (tag, temp))
    lines.append(".include %s" % hdr)
    lines.append(".include %s" % e["SIGNOFF_NETLIST"])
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
    lines.append(".control")
    for (code, vc) in points:
        for b in range(4):
            lines.append("alter vb%d dc = %g" % (b, vdd if (code >> b) & 1 else 0.0))
        lines.append("alter vc dc = %g" % vc)
        lines.append("tran 20p %.3fn 0 20p" % (math.ceil(tstop_ns(code) * stretch * 10) / 10))
        lines.append("let vdif = v(op) - v(on)")
        lines.append("meas tran ta when vdif=0 rise=3")
        lines.append("meas tran tb when vdif=0 rise=5")
        lines.append("let fmhz = 2/(tb-ta)/1e6")
        lines.append('echo "RES %d %g $&fmhz"' % (code, vc))
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    deck = os.path.join(d, "%s.sp" % tag)
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    log = os.path.join(d, "%s.log" % tag)
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", deck], stdout=lf, stderr=subprocess.STDOUT, cwd=d)
    text = open(log).read()
    if r.returncode != 0:
        raise RuntimeError("ngspice failed (%d), see %s" % (r.returncode, log))
    for line in text.splitlines():
        if allow_short and SHORT_RUN.search(line):
            continue
        for bad in ("Error", "error:", "singular", "Timestep too small", "no such vector"):
            if bad in line:
                raise RuntimeError("ngspice reported '%s', see %s" % (bad, log))
    res = {}
    for m in re.finditer(r"^RES (\d+) (\S+)[ \t]*(\S*)[ \t]*$", text, flags=re.M):
        code, vc, f = int(m.group(1)), float(m.group(2)), m.group(3)
        try:
            res[(code, vc)] = float(f)
        except ValueError:
            if not allow_short:
                raise RuntimeError("no frequency for band %d at %g V, see %s" % (code, vc, log))
    short = [(c, v) for (c, v) in points if (c, float("%g" % v)) not in res]
    if short and not allow_short:
        code, vc = short[0]
        raise RuntimeError("missing result for band %d at %g V, see %s" % (code, vc, log))
    return {(c, float("%g" % v)): res[(c, float("%g" % v))] for (c, v) in points
            if (c, float("%g" % v)) in res}, short
