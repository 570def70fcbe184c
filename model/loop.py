"""The loop in time, edge by edge: what the RTL sees of the analog top for its codes."""
import math

import numpy as np

from .fit import TRIM_CODES

MAX_STEP = 12.5e-9          # the ring's gain is linearised over at most this
SETTLE_STEP = 5e-9          # while a preset or the bias is settling
RATIOS = (8, 10, 12)


class LoopError(Exception):
    pass


class Loop:
    """The loop from the RTL's codes; advance() returns the fb, up and dn edges. gain scales
    every charge of the pump (the loop gain), for the fit of a measured step."""

    def __init__(self, fit, ratio=12, start_locked=None, gain=1.0, pfd_held=False):
        if ratio not in RATIOS:
            raise LoopError(f"ratio {ratio} is not one of {RATIOS}")
        if fit.detector is None and not pfd_held:
            raise LoopError("a fit of scope codes serves only a loop with its PFD held")
        if pfd_held and start_locked is not None:
            raise LoopError("a loop started locked needs its PFD")
        # held: pfd_en from the codes is ignored, so the loop never closes (the RTL's codes alone)
        self.pfd_held = pfd_held
        self.fit = fit
        self.gain = gain
        self.t = 0.0
        mid = fit.presets["mid"]
        self.x = np.array([mid, mid, 0.0, 1.0])
        self.codes = {"band": 8, "trim": 4, "ratio": ratio, "preset": None, "pfd_en": False,
                      "vco_en": False, "bias_en": False, "fs": False, "dlim": False}
        # the pump's dn ends this long after dn's set while dlim is high
        self.cut_s = fit.dn_cut_s if fit.detector is not None else None
        self.cut_at = None
        self.cut = False
        self.m = 0.0
        self.bias_delay = fit.bias_delay
        if not self.bias_delay >= 0:
            raise LoopError(f"bias start delay {self.bias_delay} s")
        self.bias_start = 0.0           # when the bias's current starts to rise
        self.up = self.dn = False
        self.up_at = self.dn_at = None       # when up and dn rose in the pulse pair
        self.reset_at = None
        self.fb = 0
        self.next_th = ratio / 2        # first threshold: fb rises at theta = N / 2 from stop
        self.pending = []               # (time, level) of fb edges after the divider's delay
        self._eig = {}
        if start_locked is not None:
            band, trim = start_locked
            f0 = ratio * fit.fref
            v0 = fit.lock_voltage(band, f0)
            dd = fit.delay(ratio)
            self.x = np.array([v0, v0, f0 * dd, 1.0])
            self.fb, self.next_th = 1, ratio / 2
            self.codes.update(band=band, trim=trim, pfd_en=True, vco_en=True, bias_en=True,
                              dlim=True)
            self.m = 1.0

    # inspection
    @property
    def vctrl(self):
        return float(self.x[0])

    def running(self):
        return self.codes["vco_en"] and self.codes["bias_en"] and self.m > 0

    def freq(self):
        """The ring's frequency now (Hz), 0 when stopped."""
        return self.m * self.fit.f(self.codes["band"], self.vctrl) if self.running() else 0.0

    def state(self):
        return {"t": self.t, "vctrl": self.vctrl, "vz": float(self.x[1]),
                "theta": float(self.x[2]), "m": self.m, "up": self.up, "dn": self.dn,
                "fb": self.fb, "freq": self.freq(), **self.codes}

    # the codes
    def _apply(self, codes, events):
        new = dict(self.codes)
        new.update(codes)
        if self.pfd_held:
            new["pfd_en"] = False
        if (new["ratio"] not in RATIOS or not 0 <= new["band"] <= 15
                or not 0 <= new["trim"] < TRIM_CODES):
            raise LoopError(f"bad codes {codes}")
        if new["preset"] not in (None, "lo", "mid", "hi"):
            raise LoopError(f"bad preset {new['preset']}")
        if new["ratio"] != self.codes["ratio"]:
            # the divider's count restarts its cycle at the new ratio from where it is
            half = new["ratio"] / 2
            self.next_th = self.x[2] + half * (1 - (self.next_th - self.x[2]) /
                                               (self.codes["ratio"] / 2))
        if not new["bias_en"]:
            self.m = 0.0
        elif not self.codes["bias_en"]:
            self.bias_start = self.t + self.bias_delay
        if not new["pfd_en"]:
            self._set("up", False, events)
            self._set("dn", False, events)
            self.reset_at = None
        self.codes = new
        self._arm_cut()

    def _set(self, name, level, events):
        if getattr(self, name) != level:
            setattr(self, name, level)
            setattr(self, f"{name}_at", self.t if level else None)
            events.append((self.t, name, int(level)))
            if name == "dn":
                self._arm_cut()

    def _arm_cut(self):
        """The cut's time from dn's set while dlim is high; none without dn or dlim."""
        if not (self.dn and self.codes["dlim"]):
            self.cut, self.cut_at = False, None
        elif not self.cut and self.cut_at is None and self.cut_s is not None:
            self.cut_at = max(self.t, self.dn_at + self.cut_s)

    # the state equations
    def _current(self):
        up, dn = self.up, self.dn
        trim = self.codes["trim"]
        iu, idn = self.fit.icp_up[trim], self.fit.icp_dn[trim]
        dn = dn and not self.cut
        if up and dn:
            return self.gain * (iu - idn)
        if up:
            return self.gain * iu
        if dn:
            return -self.gain * idn
        return 0.0

    def _make_up_charge(self):
        """At the reset: the step of vctrl that brings the pair's charge, plain currents so
        far, to the detector curve's at its phase error. A pair whose dn was cut keeps its
        plain charge."""
        if self.cut:
            return
        trim = self.codes["trim"]
        iu, idn = self.fit.icp_up[trim], self.fit.icp_dn[trim]
        dt = self.dn_at - self.up_at
        plain = (iu if dt > 0 else idn) * dt + (iu - idn) * self.fit.reset_s
        self.x[0] += self.gain * (self.fit.pfd_charge(dt, trim) - plain) / self.fit.c2

    def _parts(self, m):
        """The filter's matrix A (2 x 2, eigen-decomposed), its input b, and the ring's
        dtheta/dt = c . [vctrl, vz] + d."""
        fit = self.fit
        r, c1, c2 = fit.r, fit.c1, fit.c2
        preset = self.codes["preset"]
        gv = c2 / fit.preset_tau if preset else 0.0
        gz = c1 / fit.preset_tau if preset else 0.0
        vp = fit.presets[preset] if preset else 0.0
        key = bool(preset)
        if key not in self._eig:
            a = np.array([[-1 / (r * c2) - gv / c2, 1 / (r * c2)],
                          [1 / (r * c1), -1 / (r * c1) - gz / c1]])
            lam, vec = np.linalg.eig(a)
            self._eig[key] = (lam.real, vec.real, np.linalg.inv(vec.real))
        b = np.array([(self._current() + gv * vp) / c2, gz * vp / c1])
        va = self.x[0]
        band = self.codes["band"]
        run = m if (self.codes["vco_en"] and self.codes["bias_en"]) else 0.0
        f0, kv = (fit.f(band, va), fit.kvco(band, va)) if run else (0.0, 0.0)
        c = np.array([run * kv, 0.0])
        d = run * (f0 - kv * va)
        return self._eig[key], b, c, d

    @staticmethod
    def _flow(parts, x, h):
        """The exact solution of ds/dt = A s + b, dtheta/dt = c . s + d over h, in A's
        eigenbasis: y = V^-1 s moves as exp(lam h) y + phi1 beta, its integral is
        phi1 y + phi2 beta (phi1 = (e^{lam h} - 1)/lam, phi2 = (e^{lam h} - 1 - lam h)/lam^2)."""
        (lam, vec, inv), b, c, d = parts
        y, beta = inv @ x[:2], inv @ b
        lh = lam * h
        small = np.abs(lh) < 1e-5
        em1 = np.expm1(lh)
        with np.errstate(divide="ignore", invalid="ignore"):
            phi1 = np.where(small, h * (1 + lh / 2 + lh * lh / 6), em1 / lam)
            phi2 = np.where(small, h * h * (0.5 + lh / 6 + lh * lh / 24), (em1 - lh) / lam ** 2)
        s = vec @ (np.exp(lh) * y + phi1 * beta)
        theta = x[2] + d * h + c @ (vec @ (phi1 * y + phi2 * beta))
        return np.array([s[0], s[1], theta, 1.0])

    def _tau(self):
        return self.fit.bias_tau_fs if self.codes["fs"] else self.fit.bias_tau

    def _m_after(self, h):
        if not self.codes["bias_en"]:
            return 0.0
        h = min(h, self.t + h - self.bias_start)
        if h <= 0:
            return self.m
        return 1 - (1 - self.m) * math.exp(-h / self._tau())

    def _settling(self):
        preset = self.codes["preset"]
        moving = preset and abs(self.x[0] - self.fit.presets[preset]) > 1e-4
        return moving or (self.codes["bias_en"] and self.m < 0.9999)

    # time
    def advance(self, t_end, ref_edges=(), codes=None):
        """Advance to t_end; ref_edges are the reference's rising edges in (t_now, t_end].
        Returns [(time, name, level)] sorted by time, name 'fb', 'up' or 'dn'."""
        events = []
        if t_end < self.t:
            raise LoopError(f"time runs back: {t_end} < {self.t}")
        self._apply(codes or {}, events)
        refs = sorted(r for r in ref_edges if self.t < r <= t_end)
        if len(refs) != len(list(ref_edges)):
            raise LoopError("a reference edge lies outside (t_now, t_end]")
        k = 0
        while True:
            cands = [t_end]
            if k < len(refs):
                cands.append(refs[k])
            if self.pending:
                cands.append(self.pending[0][0])
            if self.reset_at is not None:
                cands.append(self.reset_at)
            if self.cut_at is not None:
                cands.append(self.cut_at)
            t_next = min(cands)
            limit = SETTLE_STEP if self._settling() else MAX_STEP
            if t_next - self.t > limit:
                self._propagate(self.t + limit)
                continue
            if t_next > self.t:
                self._propagate(t_next)
            if self.t < t_next:
                continue
            # events at this time, in order: the cut, divider edges, reference, reset
            if self.cut_at is not None and self.cut_at <= self.t:
                self.cut, self.cut_at = True, None
            while self.pending and self.pending[0][0] <= self.t:
                _, level = self.pending.pop(0)
                self.fb = level
                events.append((self.t, "fb", level))
                if level and self.codes["pfd_en"] and self.reset_at is None:
                    self._set("dn", True, events)
            if k < len(refs) and refs[k] <= self.t:
                k += 1
                if self.codes["pfd_en"] and self.reset_at is None:
                    self._set("up", True, events)
            if self.up and self.dn and self.reset_at is None:
                self.reset_at = self.t + self.fit.reset_s
            if self.reset_at is not None and self.reset_at <= self.t:
                self.reset_at = None
                self._make_up_charge()
                self._set("up", False, events)
                self._set("dn", False, events)
            if self.t >= t_end and k == len(refs):
                break
        events.sort(key=lambda e: e[0])
        return events

    def _propagate(self, t_to):
        """Move the state on to t_to, stopping at a divider threshold if the ring passes one."""
        h = t_to - self.t
        m_mid = self._m_after(h / 2) if self.codes["bias_en"] else 0.0
        parts = self._parts(m_mid)
        c, d = parts[2], parts[3]
        xn = self._flow(parts, self.x, h)
        rate0 = c @ self.x[:2] + d
        if xn[2] >= self.next_th and rate0 > 0:
            # Newton on the threshold crossing, from the phase rate at the start
            tc = min(max((self.next_th - self.x[2]) / rate0, 0.0), h)
            for _ in range(20):
                xc = self._flow(parts, self.x, tc)
                dt = (xc[2] - self.next_th) / (c @ xc[:2] + d)
                tc = min(max(tc - dt, 0.0), h)
                if abs(dt) < 1e-16:
                    break
            xc = self._flow(parts, self.x, tc)
            self.m = self._m_after(tc)
            self.x, self.t = xc, self.t + tc
            self.x[2] = self.next_th
            level = 0 if self.fb_next_high() else 1
            n = self.codes["ratio"]
            self.pending.append((self.t + self.fit.delay(n), level))
            self.next_th += n / 2
            return
        self.m = self._m_after(h)
        self.x, self.t = xn, t_to

    def fb_next_high(self):
        """True when the threshold just passed makes fb fall (fb is high before it)."""
        levels = [lv for _, lv in self.pending]
        current = levels[-1] if levels else self.fb
        return current == 1

    # a step of the reference's phase, from a locked start
    def step_response(self, step, held, after, settle=4):
        """Part of a reference phase step still at the PFD at the 1st .. after-th reference
        edge after the first stepped one: (phase before - phase) / step, phase = t_fb - t_ref
        of the first fb rising edge after t_ref - T/2; the phase before is the mean of the
        last four before the step."""
        T = 1 / self.fit.fref
        n_before = settle + held
        refs = [(k + 1) * T + (step if k >= n_before else 0.0)
                for k in range(n_before + after + 1)]
        fb = []
        t = self.t
        for r in refs:
            for e in self.advance(r, [r], {}):
                if e[1] == "fb" and e[2] == 1:
                    fb.append(e[0])
            t = r
        for e in self.advance(t + T / 2, [], {}):
            if e[1] == "fb" and e[2] == 1:
                fb.append(e[0])
        fb = np.array(fb)
        phase = []
        for r in refs:
            j = np.searchsorted(fb, r - T / 2)
            if j >= fb.size:
                raise LoopError("the model lost its fb edges")
            phase.append(fb[j] - r)
        phase = np.array(phase)
        before = np.mean(phase[n_before - 4:n_before])
        return (before - phase[n_before + 1:]) / step
