"""Shared part of the output path's command benches (duty.py, mux.py).

Reads the sign-off environment (SIGNOFF_DIR, _RATIO, _VDD, _HEADER, _NETLIST), opens the
bench's log in the run folder, runs ngspice decks and finds threshold crossings. Only figures
go to stdout; every message goes to the log, and a failure ends the bench non-zero.
"""
import os
import subprocess
import sys

import numpy as np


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

    def _run(self, stem, text):
        """Write one deck and run it; return ngspice's exit code and its log and stderr."""
        dp = os.path.join(self.run, stem + ".sp")
        with open(dp, "w") as f:
            f.write(text)
        lp = os.path.join(self.run, stem + ".log")
        ep = os.path.join(self.run, stem + ".err")
        # stderr in a file of its own, as in the other benches (a note on stderr can land
        # inside a line written to stdout)
        with open(lp, "w") as lf, open(ep, "w") as ef:
            r = subprocess.run(["ngspice", "-b", dp], stdout=lf, stderr=ef, cwd=self.run)
        with open(lp, errors="replace") as lf, open(ep, errors="replace") as ef:
            return r.returncode, lf.read() + ef.read()

    def ngspice(self, stem, text, wave, t_end, retry=None):
        """Write and run one deck; return the waveform file's columns (checked complete).
        retry: (option line, its replacement); a run that stops on "Timestep too small" is
        run once more with that replacement, the step said in the log. Any other failure,
        or a second one, ends the bench."""
        wp = os.path.join(self.run, wave)
        if os.path.exists(wp):
            os.remove(wp)
        rc, out = self._run(stem, text)
        if rc != 0 and retry and "Timestep too small" in out and retry[0] in text:
            stop = [ln.strip() for ln in out.splitlines() if "Timestep too small" in ln][0]
            self.log("%s stopped: %s; run again with '%s' (%s_retry)"
                     % (stem, stop, retry[1], stem))
            if os.path.exists(wp):
                os.remove(wp)
            stem = stem + "_retry"
            rc, out = self._run(stem, text.replace(retry[0], retry[1]))
        if rc != 0:
            self.fail("ngspice returned %d in %s" % (rc, stem))
        if not os.path.exists(wp):
            self.fail("no waveform from " + stem)
        d = np.loadtxt(wp)
        if d.ndim != 2 or d[-1, 0] < t_end * 0.999:
            self.fail("transient of %s ended early" % stem)
        return d


def crossings(t0, v, th):
    """Times where v crosses th (linear between points) and whether each is a rising one."""
    s = v > th
    idx = np.nonzero(s[1:] != s[:-1])[0]
    tc = t0[idx] + (th - v[idx]) * (t0[idx + 1] - t0[idx]) / (v[idx + 1] - v[idx])
    return tc, s[idx + 1]
