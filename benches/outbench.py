"""Shared part of the output path's command benches (duty.py, mux.py)."""
import os
import re
import subprocess
import sys

import numpy as np

# a line of ngspice's log or stderr that voids its run
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small"
                           r"|no such command|Unable to open")


class Bench:
    def __init__(self, name):
        self.name = name
        self.run = os.environ.get("SIGNOFF_DIR")
        if not self.run:
            sys.stderr.write(f"{name}: SIGNOFF_DIR is not set: run it through signoff\n")
            sys.exit(1)
        os.makedirs(self.run, exist_ok=True)
        self.logf = open(os.path.join(self.run, name + "_bench.log"), "w")
        self.stim = os.path.join(os.getcwd(), "benches", "stimuli.spice")
        if not os.environ.get("SIGNOFF_RATIO") or not os.environ.get("SIGNOFF_VDD"):
            self.fail("SIGNOFF_RATIO or SIGNOFF_VDD not set: every row of this bench runs at a ratio")
        self.n = int(float(os.environ["SIGNOFF_RATIO"]))
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            self.fail("SIGNOFF_HEADER or SIGNOFF_NETLIST not set")
        if not os.path.exists(self.stim):
            self.fail("benches/stimuli.spice missing")

    def log(self, *a):
        print(*a, file=self.logf, flush=True)

    def fail(self, msg):
        self.log("FAIL:", msg)
        print("%s bench failed: %s" % (self.name, msg), file=sys.stderr)
        sys.exit(1)

    def includes(self):
        return ".include %s\n.include %s\n.include %s" % (self.header, self.netlist, self.stim)

    def run_deck(self, stem, text):
        """Write one deck and run it; a non-zero exit or an error line in its log or stderr
        ends the bench. Returns the log."""
        dp = os.path.join(self.run, stem + ".sp")
        with open(dp, "w") as f:
            f.write(text)
        lp = os.path.join(self.run, stem + ".log")
        ep = os.path.join(self.run, stem + ".err")
        # stderr in a file of its own, as in the other benches (a note on stderr can land
        # inside a line written to stdout)
        with open(lp, "w") as lf, open(ep, "w") as ef:
            r = subprocess.run(["ngspice", "-b", dp], stdout=lf, stderr=ef, cwd=self.run,
                               stdin=subprocess.DEVNULL)
        with open(lp, errors="replace") as lf, open(ep, errors="replace") as ef:
            out, err = lf.read(), ef.read()
        bad = [ln.strip() for ln in (out + "\n" + err).splitlines() if NGSPICE_ERROR.search(ln)]
        if r.returncode != 0 or bad:
            self.fail("ngspice failed in %s: %s (see %s.log, %s.err)"
                      % (stem, "; ".join(bad[:2]) or "exit %d" % r.returncode, stem, stem))
        return out

    def ngspice(self, stem, text, wave, t_end):
        """Write and run one deck; return the waveform file's columns (checked complete).
        Any failure ends the bench: a run is never repeated with other settings."""
        wp = os.path.join(self.run, wave)
        if os.path.exists(wp):
            os.remove(wp)
        self.run_deck(stem, text)
        if not os.path.exists(wp):
            self.fail("no waveform from " + stem)
        d = np.loadtxt(wp)
        if d.ndim != 2 or d[-1, 0] < t_end * 0.999:
            self.fail("transient of %s ended early" % stem)
        return d


def freq_text(vec, t_from, t_to):
    """Control-section text (four spaces in) that sets fres to the frequency of vec's rising
    crossings of its mid-swing between t_from and t_to in the present transient (linear between
    points, first to last). fres is left as it was when vec shows fewer than three such
    crossings or a swing under 0.3 vdd0 there. Vector operations only: a loop over the samples
    in ngspice's control language takes about a second a run on a plot of this deck's size."""
    return f"""    let tv = time
    let vv = {vec}
    let n = length(tv)
    let nm1 = n - 1
    let nm2 = n - 2
    let wm = (tv gt {t_from})*(tv le {t_to})
    let vmax = vecmax(vv*wm - (1 - wm)*1e3)
    let vmin = vecmin(vv*wm + (1 - wm)*1e3)
    let th = 0.5*(vmax + vmin)
    let sv = vv gt th
    let ta = tv[0,nm2]
    let up = (1 - sv[0,nm2])*sv[1,nm1]*(ta gt {t_from})*(ta lt {t_to})
    let nr = floor(mean(up)*length(up) + 0.5)
    if vmax - vmin ge 0.3*vdd0
      if nr ge 3
        let ix = vector(nm1)
        let j = vecmin(ix*up + (1 - up)*n)
        let t1 = tv[j] + (th - vv[j])*(tv[j+1] - tv[j])/(vv[j+1] - vv[j])
        let j = vecmax(ix*up)
        let tl = tv[j] + (th - vv[j])*(tv[j+1] - tv[j])/(vv[j+1] - vv[j])
        let fres = (nr - 1)/(tl - t1)
      end
    end
"""


def crossings(t0, v, th):
    """Times where v crosses th (linear between points) and whether each is a rising one."""
    s = v > th
    idx = np.nonzero(s[1:] != s[:-1])[0]
    tc = t0[idx] + (th - v[idx]) * (t0[idx + 1] - t0[idx]) / (v[idx + 1] - v[idx])
    return tc, s[idx + 1]


def duty_cycle(t0, v, th, n):
    """Duty of v against th over its first n periods, rising edge to rising edge: (duty in %,
    mean period, mean high time). ValueError if v shows fewer than n + 1 rising edges, or a
    period without exactly one falling edge."""
    tc, rs = crossings(np.asarray(t0, dtype=float), np.asarray(v, dtype=float), th)
    tr, tf = tc[rs], tc[~rs]
    if len(tr) < n + 1:
        raise ValueError("only %d rising edges in the window, %d needed" % (len(tr), n + 1))
    tr = tr[:n + 1]
    highs = []
    for a, b in zip(tr[:-1], tr[1:]):
        f_in = tf[(tf > a) & (tf < b)]
        if len(f_in) != 1:
            raise ValueError("%d falling edges in one period" % len(f_in))
        highs.append(f_in[0] - a)
    per = (tr[-1] - tr[0]) / n
    high = float(np.mean(highs))
    return high / per * 100, per, high


def half_periods(t0, v):
    """Mean high and low times of v at its mid-swing, (max + min) / 2, over every whole period
    in t0, v: (mid-swing, high, low). ValueError if fewer than four periods, or a period
    without exactly one falling edge."""
    t0 = np.asarray(t0, dtype=float)
    v = np.asarray(v, dtype=float)
    th = 0.5 * (v.max() + v.min())
    tc, rs = crossings(t0, v, th)
    tr, tf = tc[rs], tc[~rs]
    hi, lo = [], []
    for a, b in zip(tr[:-1], tr[1:]):
        f_in = tf[(tf > a) & (tf < b)]
        if len(f_in) != 1:
            raise ValueError("%d falling edges in one period" % len(f_in))
        hi.append(f_in[0] - a)
        lo.append(b - f_in[0])
    if len(hi) < 4:
        raise ValueError("too few periods (%d)" % len(hi))
    return th, float(np.mean(hi)), float(np.mean(lo))


def runts(t0, v, vdd, lo=0.25, hi=0.75):
    """Pulses that cross vdd x lo or vdd x hi but not vdd/2. Between two crossings of vdd/2
    (and before the first and after the last) a phase crosses each of the two levels at most
    twice, away from it and back; each further pair of crossings of one level is a runt.
    Returns the runts' start times, sorted."""
    t0 = np.asarray(t0, dtype=float)
    v = np.asarray(v, dtype=float)
    mid, _ = crossings(t0, v, 0.5 * vdd)
    found = []
    for level in (lo * vdd, hi * vdd):
        tc, _ = crossings(t0, v, level)
        phase = np.searchsorted(mid, tc)
        for k in np.unique(phase):
            inside = tc[phase == k]
            found += [float(inside[1 + 2 * j]) for j in range(max(0, inside.size - 2) // 2)]
    return np.sort(np.array(found))
