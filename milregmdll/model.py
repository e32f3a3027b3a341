from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator, make_interp_spline
from scipy.optimize import brentq

VCTRL_RANGE = (0.3, 1.2)
ACQUISITION_SHARE = 3 / 32


class Ring:
    def __init__(self, volts, hertz, kind="cubic"):
        volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
        if volts.ndim != 1 or volts.shape != hertz.shape or len(volts) < 2:
            raise ValueError(f"ring table needs at least 2 (v, f) pairs, got {volts.shape} and {hertz.shape}")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz)) and np.all(hertz > 0)):
            raise ValueError("ring table holds NaN, infinity or a frequency that is not positive")
        order = np.argsort(volts)
        volts, hertz = volts[order], hertz[order]
        if np.any(np.diff(volts) <= 0):
            raise ValueError("ring table repeats a control voltage")
        if np.any(np.diff(hertz) >= 0):
            rising = volts[1:][np.diff(hertz) >= 0][0]
            raise ValueError(f"ring frequency must fall as vctrl rises; it does not at {rising:.3f} V")
        if kind == "cubic":
            self.curve = PchipInterpolator(volts, hertz, extrapolate=False)
        elif kind == "linear":
            self.curve = make_interp_spline(volts, hertz, k=1)
        else:
            raise ValueError(f"kind must be 'cubic' or 'linear', not {kind!r}")
        self.volts, self.hertz = volts, hertz
        self.curve_slope = self.curve.derivative()

    def within(self, v):
        v = np.asarray(v, dtype=float)
        if not np.all((v >= self.volts[0]) & (v <= self.volts[-1])):
            raise ValueError(f"vctrl {v} V is outside the ring table {self.volts[0]:g} .. {self.volts[-1]:g} V")
        return v

    def frequency(self, v):
        return self.curve(self.within(v))[()]

    def slope(self, v):
        return self.curve_slope(self.within(v))[()]

    def relative_slope(self, v):
        return np.abs(self.slope(v)) / self.frequency(v)

    def volts_at(self, f):
        if not self.hertz[-1] <= f <= self.hertz[0]:
            raise ValueError(
                f"{f / 1e6:.1f} MHz is outside the ring table {self.hertz[-1] / 1e6:.1f} .. {self.hertz[0] / 1e6:.1f} MHz"
            )
        return brentq(lambda v: self.frequency(v) - f, self.volts[0], self.volts[-1], xtol=1e-12)


class Table:
    """y(x) through measured points and the origin, straight between points; beyond the outermost
    point on either side y keeps that point's ratio to x."""

    def __init__(self, x, y):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape:
            raise ValueError(f"table needs x and y of one length, got {x.shape} and {y.shape}")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError("table holds NaN or infinity")
        if not (np.any(x < 0) and np.any(x > 0)):
            raise ValueError("table needs points on both sides of zero")
        x, y = np.append(x, 0.0), np.append(y, 0.0)
        order = np.argsort(x)
        self.x, self.y = x[order], y[order]
        if np.any(np.diff(self.x) <= 0):
            raise ValueError("table repeats an x")

    def __call__(self, x):
        if x < self.x[0]:
            return x * self.y[0] / self.x[0]
        if x > self.x[-1]:
            return x * self.y[-1] / self.x[-1]
        return float(np.interp(x, self.x, self.y))


@dataclass(frozen=True, kw_only=True)
class LoopParams:
    n: int
    f_ref: float = 100e6
    i_cp: float = 90e-6
    c: float = 2e-12
    offset: float = 0.0
    ring: Ring
    # pump charge per cycle against detector error (discharging positive); None: i_cp e
    charge: Table | None = None
    # phase error that injection leaves into the next cycle, against the error; None: none
    carry: Table | None = None

    @property
    def t_ref(self):
        return 1 / self.f_ref


class Trajectory(NamedTuple):
    e: np.ndarray
    v: np.ndarray


def detector_error(params, v):
    return params.n / params.ring.frequency(v) - params.t_ref + params.offset


def lock_point(params):
    v = params.ring.volts_at(params.n / (params.t_ref - params.offset))
    if not VCTRL_RANGE[0] <= v <= VCTRL_RANGE[1]:
        raise ValueError(f"lock point {v:.3f} V is outside {VCTRL_RANGE[0]} .. {VCTRL_RANGE[1]} V")
    return v


def gain(params, v):
    return params.ring.relative_slope(v) * params.i_cp / (params.f_ref * params.c)


def bandwidth_hz(gain, f_ref):
    return gain * f_ref / (2 * np.pi)


def bandwidth_3db_hz(gain, f_ref):
    a = 1 - gain
    cosine = (1 + a**2 - 2 * gain**2) / (2 * a) if 0 < a < 1 else -np.inf
    if cosine < -1:
        raise ValueError(f"a first-order loop with G = {gain:g} has no -3 dB point below f_ref / 2")
    return np.arccos(cosine) * f_ref / (2 * np.pi)


def cycles_to_settle(gain, e0, e_final):
    ratio = abs(1 - gain)
    if not e_final > 0:
        raise ValueError(f"e_final must be positive, not {e_final}")
    if abs(e0) < e_final:
        return 0
    if ratio == 0:
        return 1
    if ratio >= 1:
        raise ValueError(f"G = {gain:g} does not settle: |1 - G| = {ratio:g}")
    return int(np.floor(np.log(e_final / abs(e0)) / np.log(ratio))) + 1


def pump_charge(params, e):
    return params.i_cp * e if params.charge is None else params.charge(e)


def carried(params, e):
    """Part of the phase error e (offset removed) that the next cycle starts with."""
    return 0.0 if params.carry is None else params.carry(e - params.offset)


def step(params, v, detector=True, acquire=0, left=0.0):
    if acquire not in (-1, 0, 1):
        raise ValueError(f"acquire is -1 (down), 0 or 1 (up), not {acquire}")
    e = detector_error(params, v) + left
    pump = pump_charge(params, e) if detector else 0.0
    acquisition = acquire * ACQUISITION_SHARE * params.i_cp * params.t_ref
    return e, v + (acquisition - pump) / params.c


def simulate(params, v0, cycles, acquire=0, detector=True, first_error=None):
    """first_error sets the error of the first cycle, as a run that starts mid-way gives it."""
    acquire = np.broadcast_to(acquire, cycles)
    e, v = np.empty(cycles), np.empty(cycles)
    v_k = v0
    left = 0.0 if first_error is None else first_error - detector_error(params, v0)
    for k in range(cycles):
        v[k] = v_k
        e[k], v_k = step(params, v_k, detector, acquire[k], left)
        left = carried(params, e[k])
    return Trajectory(e, v)
