"""The blocks as measured at one corner (fit.json, written by the model bench)."""
import json
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

FIELDS = ("corner", "vdd", "fref", "bands", "icp_up", "icp_dn", "r", "c1", "c2", "presets",
          "pfd_gain", "reset_s", "div_delay")


# how far from its point a band measured at mid only may be read: the mid preset as the filter
# sets it lies 2.5 mV from the bench's point of 0.48 vdd at ff
ONE_POINT_SPAN = 5e-3


class FitError(ValueError):
    pass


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
        missing = [k for k in FIELDS if k not in data]
        if missing:
            raise FitError(f"fit lacks {', '.join(missing)}")
        self.data = data
        self.corner = data["corner"]
        self.vdd = float(data["vdd"])
        self.fref = float(data["fref"])
        self.r, self.c1, self.c2 = float(data["r"]), float(data["c1"]), float(data["c2"])
        self.icp_up = np.array(data["icp_up"], float)
        self.icp_dn = np.array(data["icp_dn"], float)
        if self.icp_up.size != 8 or self.icp_dn.size != 8:
            raise FitError("fit needs up and down current for trim codes 0..7")
        self.presets = {k: float(v) for k, v in data["presets"].items()}
        self.pfd_gain = float(data["pfd_gain"])
        self.reset_s = float(data["reset_s"])
        self.div_delay = {int(k): float(v) for k, v in data["div_delay"].items()}
        # bias and vtoi start: defaults from the bias and vtoi benches' settling
        self.bias_tau = float(data.get("bias_tau_s", 0.3e-6))
        self.bias_tau_fs = float(data.get("bias_tau_fs_s", 0.15e-6))
        self.bias_delay = float(data.get("bias_delay_s", 0.0))
        self.preset_tau = float(data.get("preset_tau_s", 25e-9))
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

    def icp(self, trim):
        return 0.5 * (self.icp_up[trim] + self.icp_dn[trim])
