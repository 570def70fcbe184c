"""The loop sampled once a reference period: transfer functions, bandwidth, peaking, the step."""
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares


class AnalysisError(Exception):
    pass


def filter_z(f, r, c1, c2):
    """Impedance of C2 in parallel with R in series with C1, at f (Hz)."""
    s = 2j * math.pi * np.asarray(f, float)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def fit_filter(f, z):
    """R, C1, C2 fitted to a complex Z(f) (least squares on the relative error)."""
    f, z = np.asarray(f, float), np.asarray(z, complex)
    if f.size < 6 or f.size != z.size or not np.all(np.isfinite(z)):
        raise AnalysisError("filter fit needs at least 6 finite points of Z(f)")
    w = 2 * math.pi * f
    c_tot = float(np.median(1 / (w[:3] * np.abs(z[:3]))))
    c2 = float(1 / (w[-1] * np.abs(z[-1])))
    start = np.log([20e3, max(c_tot - c2, 0.5 * c_tot), c2])

    def resid(p):
        m = filter_z(f, *np.exp(p))
        d = (m - z) / np.abs(z)
        return np.concatenate([d.real, d.imag])

    sol = least_squares(resid, start, x_scale=1.0)
    r, c1, c2 = np.exp(sol.x)
    if np.max(np.abs(resid(sol.x))) > 0.05:
        raise AnalysisError(f"filter fit leaves {np.max(np.abs(resid(sol.x))):.3f} relative "
                            "error: not an R, C1, C2 network")
    zero, pole = 1 / (2 * math.pi * r * c1), (c1 + c2) / (2 * math.pi * r * c1 * c2)
    if not f[0] < zero < pole < f[-1]:
        raise AnalysisError(f"filter fit's zero {zero:.3g} Hz and pole {pole:.3g} Hz lie "
                            "outside the sweep")
    return float(r), float(c1), float(c2)


class Linear:
    """The sampled loop at one ratio, band and trim (gain scales the loop gain)."""

    def __init__(self, fit, ratio, band, trim, gain=1.0, v0=None):
        self.fit, self.ratio = fit, ratio
        self.T = 1 / fit.fref
        self.f0 = ratio * fit.fref
        self.v0 = fit.lock_voltage(band, self.f0) if v0 is None else v0
        self.kv = fit.kvco(band, self.v0)
        self.k = gain * fit.pfd_slope(trim) / self.f0
        r, c1, c2 = fit.r, fit.c1, fit.c2
        self.F = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [self.kv, 0.0, 0.0]])
        d = fit.delay(ratio) + 0.5 * fit.reset_s
        self.Phi = expm(self.F * self.T)
        self.Gamma = expm(self.F * (self.T - d)) @ np.array([1 / c2, 0.0, 0.0])
        self.c = np.array([0.0, 0.0, 1.0])

    def system(self):
        """The open loop L as a python-control discrete state-space system (sample time T),
        for the jitter bench's noise shaping."""
        import control
        return control.ss(self.Phi, (self.k * self.Gamma).reshape(3, 1), self.c.reshape(1, 3),
                          0.0, dt=self.T)

    # transfer functions on the unit circle
    def open_loop(self, f):
        """L(e^{j 2 pi f T})."""
        out = []
        for fk in np.atleast_1d(f):
            z = np.exp(2j * math.pi * fk * self.T)
            out.append(self.k * self.c @ np.linalg.solve(z * np.eye(3) - self.Phi, self.Gamma))
        return np.array(out)

    def closed_loop(self, f):
        """Output (or fb) time error per reference time error."""
        loop = self.open_loop(f)
        return loop / (1 + loop)

    def _grid(self):
        return np.logspace(4, math.log10(0.49 * self.fit.fref), 600)

    def crossover(self):
        g = self._grid()
        mag = np.abs(self.open_loop(g))
        k = np.nonzero(mag < 1)[0]
        if k.size == 0 or k[0] == 0:
            raise AnalysisError("no crossover below half the reference")
        return brentq(lambda x: abs(self.open_loop(x)[0]) - 1, g[k[0] - 1], g[k[0]])

    def phase_margin(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover())[0]))

    def peaking_db(self):
        g = self._grid()
        return float(max(0.0, 20 * np.log10(np.max(np.abs(self.closed_loop(g))))))

    def bandwidth(self):
        """-3 dB frequency of the closed loop (Hz): its first fall through 1/sqrt 2."""
        g = self._grid()
        mag = np.abs(self.closed_loop(g))
        k = np.nonzero(mag < 2 ** -0.5)[0]
        if k.size == 0 or k[0] == 0:
            raise AnalysisError("closed loop does not fall 3 dB below half the reference")
        return brentq(lambda x: abs(self.closed_loop(x)[0]) - 2 ** -0.5, g[k[0] - 1], g[k[0]])

    # a step of the reference's phase
    def step_left(self, periods):
        """Part of a reference phase step still at the PFD, (t_ref - t_fb) / step, at the 1st
        to periods-th reference edge after the first stepped one."""
        x = np.zeros(3)
        left = []
        for k in range(periods + 1):
            t_fb = -x[2] / self.f0
            e = 1.0 - t_fb
            if k:
                left.append(e)
            x = self.Phi @ x + self.Gamma * (self.k * self.f0) * (t_fb - 1.0)
        return np.array(left)

    # noise transfers to the output's time error (s per unit of the source)
    def noise_transfer(self, source, f):
        f = np.atleast_1d(np.asarray(f, float))
        loop = self.open_loop(f)
        s = 2j * math.pi * f
        fit = self.fit
        if source == "ref":
            return loop / (1 + loop)
        if source == "vco":
            return 1 / (1 + loop)
        if source == "pump":        # A/sqrt(Hz) at vctrl
            return filter_z(f, fit.r, fit.c1, fit.c2) * self.kv / (s * self.f0) / (1 + loop)
        if source == "r":           # V/sqrt(Hz) in series with R
            v = 1 / (1 + fit.c2 / fit.c1 + s * fit.r * fit.c2)
            return v * self.kv / (s * self.f0) / (1 + loop)
        raise AnalysisError(f"no source {source}")
