"""The blocks as measured at one corner (fit.json, written by the model bench)."""
import json
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

FIELDS = ("corner", "vdd", "fref", "bands", "icp_up", "icp_dn", "r", "c1", "c2", "presets",
          "pfd_dt", "pfd_q", "pfd_zero_s", "pfd_trim", "reset_s", "dn_cut_s", "div_delay",
          "bias_tau_s", "bias_tau_fs_s", "bias_delay_s", "preset_tau_s")

# a fit of scope "codes" (the settle bench's) lacks these: it serves the RTL's band search and
# gain trim, with the plant's PFD held, and no closed loop
DETECTOR_FIELDS = ("pfd_dt", "pfd_q", "pfd_zero_s", "pfd_trim", "reset_s", "dn_cut_s")

# trim<3:0>: the pump's codes
TRIM_CODES = 16

# the detector's points about its zero-charge point (architecture, Model)
PFD_OFFSETS = tuple(k * 1e-12 for k in (-250, -100, -25, -10, -5, 0, 5, 10, 25, 100, 250))
# the echoed phase errors carry six digits
PFD_DT_TOL = 0.05e-12


# how far from its point a band measured at mid only may be read: the mid preset as the filter
# sets it lies 2.5 mV from the bench's point of 0.48 vdd at ff
ONE_POINT_SPAN = 5e-3


class FitError(ValueError):
    pass


class Detector:
    """The PFD and pump's net charge per reference edge against the phase error dt (fb late by
    dt: up wins), at the trim code it was measured at: PCHIP through the measured points, and
    beyond the outermost ones the end point's charge plus the plain pump current times the
    further phase error."""

    def __init__(self, dt, q, zero, i_up, i_dn):
        dt, q = np.asarray(dt, float), np.asarray(q, float)
        if dt.size != len(PFD_OFFSETS) or q.size != dt.size:
            raise FitError(f"detector curve needs {len(PFD_OFFSETS)} points, has {dt.size} "
                           f"phase errors and {q.size} charges")
        if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(q)) and np.isfinite(zero)):
            raise FitError("detector curve has a point that is not a number")
        if np.max(np.abs(dt - zero - np.array(PFD_OFFSETS))) > PFD_DT_TOL:
            raise FitError("detector curve's phase errors are not the zero-charge point "
                           "+-5, 10, 25, 100, 250 ps")
        if not np.all(np.diff(q) > 0):
            raise FitError("detector charge does not rise with the phase error")
        if not (i_up > 0 and i_dn > 0):
            raise FitError("detector needs positive pump currents")
        inner = len(PFD_OFFSETS) // 2
        if not q[inner - 1] < 0 < q[inner + 1]:
            raise FitError("detector charge does not cross zero within 5 ps of its zero point")
        self.dt, self.q = dt, q
        self.i_up, self.i_dn = float(i_up), float(i_dn)
        self._p = PchipInterpolator(dt, q)
        self.zero = float(brentq(self._p, dt[inner - 1], dt[inner + 1], xtol=1e-18))
        self.slope = float(self._p.derivative()(self.zero))
        self.chord = float((q[-1] - q[0]) / (dt[-1] - dt[0]))

    def charge(self, dt, i_up=None, i_dn=None, scale=1.0):
        """Charge (C) at phase error dt, the curve scaled by `scale` and the pump currents
        beyond its ends (the measured code's where not given)."""
        i_up = self.i_up if i_up is None else i_up
        i_dn = self.i_dn if i_dn is None else i_dn
        if dt > self.dt[-1]:
            return scale * float(self.q[-1]) + i_up * (dt - self.dt[-1])
        if dt < self.dt[0]:
            return scale * float(self.q[0]) + i_dn * (dt - self.dt[0])
        return scale * float(self._p(dt))


class AtVoltage:
    """Each band's f at one control voltage, read band by band: a search reads only its trial
    bands, and a fit may lack the bands that no search reaches."""

    def __init__(self, fit, v):
        self.fit, self.v = fit, v

    def __getitem__(self, band):
        return self.fit.f(band, self.v)


class Fit:
    """f(band, vctrl), pump currents per trim code, filter, PFD and divider of one corner. A band
    with no points was not measured (no search at this corner reaches it)."""

    def __init__(self, data):
        scope = data.get("scope", "loop")
        if scope not in ("loop", "codes"):
            raise FitError(f"fit of unknown scope {scope}")
        need = FIELDS if scope == "loop" else [k for k in FIELDS if k not in DETECTOR_FIELDS]
        missing = [k for k in need if k not in data]
        if missing:
            raise FitError(f"fit lacks {', '.join(missing)}")
        extra = [k for k in DETECTOR_FIELDS if scope == "codes" and k in data]
        if extra:
            raise FitError(f"fit of scope codes holds {', '.join(extra)}")
        self.scope = scope
        self.data = data
        self.corner = data["corner"]
        self.vdd = float(data["vdd"])
        self.fref = float(data["fref"])
        self.r, self.c1, self.c2 = float(data["r"]), float(data["c1"]), float(data["c2"])
        self.icp_up = np.array(data["icp_up"], float)
        self.icp_dn = np.array(data["icp_dn"], float)
        if self.icp_up.size != TRIM_CODES or self.icp_dn.size != TRIM_CODES:
            raise FitError(f"fit needs up and down current for trim codes 0..{TRIM_CODES - 1}")
        self.presets = {k: float(v) for k, v in data["presets"].items()}
        self.div_delay = {int(k): float(v) for k, v in data["div_delay"].items()}
        if not self.div_delay:
            raise FitError("fit has no divider delay")
        # bias, vtoi and preset settling, measured in the same run
        self.bias_tau = float(data["bias_tau_s"])
        self.bias_tau_fs = float(data["bias_tau_fs_s"])
        self.bias_delay = float(data["bias_delay_s"])
        self.preset_tau = float(data["preset_tau_s"])
        if not (self.bias_tau > 0 and self.bias_tau_fs > 0 and self.preset_tau > 0
                and self.bias_delay >= 0):
            raise FitError("fit's settling times must be positive (the delay not negative)")
        self.detector = self.reset_s = self.dn_cut_s = None
        if scope == "loop":
            self.reset_s = float(data["reset_s"])
            # the pump's dn length with dlim high (its charge over the pump's dn current);
            # null where the pfd gave no cut
            cut = data["dn_cut_s"]
            self.dn_cut_s = None if cut is None else float(cut)
            if cut is not None and not self.dn_cut_s > 0:
                raise FitError(f"dn cut of {cut} s")
            self.pfd_trim = int(data["pfd_trim"])
            if not 0 <= self.pfd_trim < TRIM_CODES:
                raise FitError(f"detector measured at trim code {self.pfd_trim}")
            self.detector = Detector(data["pfd_dt"], data["pfd_q"], float(data["pfd_zero_s"]),
                                     self.icp_up[self.pfd_trim], self.icp_dn[self.pfd_trim])
        if len(data["bands"]) != 16:
            raise FitError("fit needs 16 bands")
        self._curves, self._slopes = [], []
        self._k = None
        for k, b in enumerate(data["bands"]):
            v, f = np.array(b["vctrl"], float), np.array(b["f"], float)
            if int(b["band"]) != k or v.size != f.size:
                raise FitError(f"band {k}: malformed curve")
            if v.size > 1 and not (np.all(np.diff(v) > 0) and np.all(np.diff(f) > 0)):
                raise FitError(f"band {k}: f(vctrl) not increasing")
            p = PchipInterpolator(v, f) if v.size > 1 else None
            self._curves.append((v, f, p))
            self._slopes.append(p.derivative() if p is not None else None)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as exc:
            raise FitError(f"{path}: {exc}") from exc
        return cls(data)

    def full(self, band):
        """True where the band was measured across the window, not only at mid."""
        return self._curves[band][2] is not None

    def at(self, v):
        return AtVoltage(self, v)

    def f(self, band, v):
        """Ring frequency (Hz); straight lines beyond the measured ends. A band measured at mid
        only takes the mean relative slope of the measured bands, within ONE_POINT_SPAN of its
        point; further away, or in a band not measured, it is an error."""
        vs, fs, p = self._curves[band]
        if vs.size == 0:
            raise FitError(f"band {band} was not measured at this corner")
        if p is None:
            self._near_point(band, v)
            return float(fs[0] * np.exp(self._k_mean() * (v - vs[0])))
        if v < vs[0]:
            return float(fs[0] + self._slopes[band](vs[0]) * (v - vs[0]))
        if v > vs[-1]:
            return float(fs[-1] + self._slopes[band](vs[-1]) * (v - vs[-1]))
        return float(p(v))

    def kvco(self, band, v):
        """df/dvctrl (Hz/V)."""
        vs, fs, p = self._curves[band]
        if p is None:
            return self.f(band, v) * self._k_mean()
        return float(self._slopes[band](min(max(v, vs[0]), vs[-1])))

    def _near_point(self, band, v):
        v0 = self._curves[band][0][0]
        if abs(v - v0) > ONE_POINT_SPAN:
            raise FitError(f"band {band} was measured at {v0:.4f} V only, not across the "
                           f"window: no frequency at {v:.4f} V")

    def _k_mean(self):
        if self._k is not None:
            return self._k
        ks = [np.log(fs[-1] / fs[0]) / (vs[-1] - vs[0]) for vs, fs, p in self._curves
              if p is not None]
        if not ks:
            raise FitError("no band measured across the window")
        self._k = float(np.mean(ks))
        return self._k

    def lock_voltage(self, band, target):
        """vctrl at which the band runs at `target` (Hz), by bisection on f."""
        lo, hi = 0.0, self.vdd
        if not self.f(band, lo) < target < self.f(band, hi):
            raise FitError(f"band {band} does not reach {target / 1e6:.1f} MHz")
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if self.f(band, mid) < target:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def delay(self, ratio):
        """The divider's delay at N = ratio (s); a bench of one N measures that N and 8 only."""
        if ratio not in self.div_delay:
            raise FitError(f"fit has no divider delay at N = {ratio} (measured at "
                           f"{sorted(self.div_delay)})")
        return self.div_delay[ratio]

    def icp(self, trim):
        return 0.5 * (self.icp_up[trim] + self.icp_dn[trim])

    # the detector at a trim code: the measured curve scaled by the code's Icp
    def _pfd_scale(self, trim):
        self.need_detector()
        return self.icp(trim) / self.icp(self.pfd_trim)

    def need_detector(self):
        if self.detector is None:
            raise FitError("fit of scope codes: measured without the detector, so no loop "
                           "closes on it")

    def pfd_charge(self, dt, trim):
        """Net charge per reference edge (C) at phase error dt (s, fb late): the curve, and
        beyond it the code's own pump current."""
        scale = self._pfd_scale(trim)
        return self.detector.charge(dt, self.icp_up[trim], self.icp_dn[trim], scale)

    def pfd_slope(self, trim):
        """dq/dt at the zero-charge point (A): the near-lock detector gain times Icp."""
        scale = self._pfd_scale(trim)
        return self.detector.slope * scale

    def pfd_chord(self, trim):
        """The chord through the outermost points, +-250 ps about the zero point (A)."""
        scale = self._pfd_scale(trim)
        return self.detector.chord * scale
