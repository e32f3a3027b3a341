import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from milregmdll.model import ACQUISITION_SHARE, VCTRL_RANGE, Ring

BANDS = 8
VMID = 0.75
TRIM_STEP = 3.75e-12
TRIM_NOMINAL = 16
F_REF = 100e6
# div follows the feedback edge through the counter; longer than a quarter ring period at any band
DIV_DELAY = 2e-9
JITTER_DEFAULT = 3e-12
FIT_KEYS = ("bands", "i_cp", "c", "offset", "settle")


@dataclass(frozen=True)
class Fit:
    rings: tuple
    i_cp: float
    c: float
    offset: float
    settle: float
    jitter: float = JITTER_DEFAULT
    corner: str = ""
    synthetic: bool = False
    i_acq: float = 0.0
    i_acq_up: float = 0.0
    i_acq_dn: float = 0.0

    def acquisition(self, direction):
        """Acquisition current up or down as measured, else one measured value both ways, else
        its design share of the pump current."""
        measured = self.i_acq_up if direction > 0 else self.i_acq_dn
        if measured > 0:
            return measured
        return self.i_acq if self.i_acq > 0 else ACQUISITION_SHARE * self.i_cp


def positive(data, key):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"fit field {key!r} must be a positive number, not {value!r}")
    return float(value)


def fit_from_dict(data):
    if not isinstance(data, dict):
        raise ValueError("a fit is a JSON object")
    missing = [key for key in FIT_KEYS if key not in data]
    if missing:
        raise ValueError(f"fit lacks {', '.join(missing)}")
    bands = data["bands"]
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ValueError(f"fit needs {BANDS} bands, got {len(bands) if isinstance(bands, list) else bands!r}")
    rings = []
    for index, band in enumerate(bands):
        if not isinstance(band, dict) or "vctrl" not in band or "frequency" not in band:
            raise ValueError(f"band {index} needs vctrl and frequency lists")
        try:
            ring = Ring(band["vctrl"], band["frequency"])
        except (TypeError, ValueError) as error:
            raise ValueError(f"band {index}: {error}") from error
        if ring.volts[0] > VCTRL_RANGE[0] or ring.volts[-1] < VCTRL_RANGE[1]:
            raise ValueError(f"band {index} table must span {VCTRL_RANGE[0]} .. {VCTRL_RANGE[1]} V")
        rings.append(ring)
    offset = data["offset"]
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise ValueError(f"fit field 'offset' must be a number, not {offset!r}")
    jitter = data.get("jitter", JITTER_DEFAULT)
    if isinstance(jitter, bool) or not isinstance(jitter, (int, float)) or not jitter >= 0:
        raise ValueError(f"fit field 'jitter' must be a number not below 0, not {jitter!r}")
    return Fit(
        rings=tuple(rings), i_cp=positive(data, "i_cp"), c=positive(data, "c"), offset=float(offset),
        settle=positive(data, "settle"), jitter=float(jitter), corner=str(data.get("corner", "")),
        synthetic=bool(data.get("synthetic", False)),
        i_acq=positive(data, "i_acq") if "i_acq" in data else 0.0,
        i_acq_up=positive(data, "i_acq_up") if "i_acq_up" in data else 0.0,
        i_acq_dn=positive(data, "i_acq_dn") if "i_acq_dn" in data else 0.0,
    )


def load_fit(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    try:
        return fit_from_dict(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def band_search(counts, target=64):
    """Band the search keeps, from the div counts of the 8 bands at vmid: a bit from each sign, then the nearer neighbour."""
    counts = [float(c) for c in counts]
    if len(counts) != BANDS or not all(math.isfinite(c) and c >= 0 for c in counts):
        raise ValueError(f"band search needs {BANDS} counts not below 0, got {counts}")
    band = 0
    for bit in (4, 2, 1):
        if counts[band | bit] > target:
            band |= bit
    error = counts[band] - target
    neighbour = band + 1 if error > 0 else band - 1
    if error == 0 or not 0 <= neighbour < BANDS:
        return band
    return neighbour if abs(counts[neighbour] - target) < abs(error) else band


def n_from_nsel(nsel0, nsel1):
    return min(5 + nsel0 + 2 * nsel1, 7)


@dataclass
class Controls:
    en: int = 0
    band: int = 0
    trim: int = TRIM_NOMINAL
    nsel0: int = 0
    nsel1: int = 0
    align: int = 0
    inj_en: int = 0
    cp_en: int = 0
    preset: int = 1
    acq_up: int = 0
    acq_dn: int = 0

    def check(self):
        for name, value in vars(self).items():
            if not isinstance(value, (int, np.integer)) or isinstance(value, bool):
                raise ValueError(f"control {name} must be an integer, not {value!r}")
            top = {"band": BANDS - 1, "trim": 31}.get(name, 1)
            if not 0 <= value <= top:
                raise ValueError(f"control {name} = {value} is outside 0 .. {top}")
        return self


@dataclass
class Cycle:
    div_edges: list
    div_width: float
    early: int
    injected: bool
    error: float | None


@dataclass
class Plant:
    """The analog top as the logic sees it, one reference edge at a time."""

    fit: Fit
    f_ref: float = F_REF
    noise: bool = False
    seed: int = 1
    offset_drift: float = 0.0
    # offset drift and frequency step begin here
    drift_start: float = math.inf
    phase_at_align: float | None = None
    frequency_step: float = 0.0
    vctrl: float = VMID
    k: int = 0
    violations: dict = field(default_factory=dict)
    dropped: int = 0
    pumped: int = 0
    clamped: int = 0

    def __post_init__(self):
        if self.phase_at_align is not None and not 0 <= self.phase_at_align < 1:
            raise ValueError(f"phase_at_align is a fraction of a div period, not {self.phase_at_align}")
        self.random = np.random.default_rng(self.seed)
        self.feedback = None
        self.running = False
        self.en_time = None
        self.previous = None
        self.errors = []
        self.align_phases = []

    @property
    def t_ref(self):
        return 1 / self.f_ref

    def offset(self, t, trim):
        drift = self.offset_drift * max(t - self.drift_start, 0.0)
        # each code above 16 adds up current worth one step, holding the feedback edge later
        return self.fit.offset + drift - (trim - TRIM_NOMINAL) * TRIM_STEP

    def frequency(self, band, v=None):
        step = self.frequency_step if self.k * self.t_ref >= self.drift_start else 0.0
        return self.fit.rings[band].frequency(self.vctrl if v is None else v) * (1 + step)

    def jitter(self):
        return self.random.normal(0.0, self.fit.jitter) if self.noise else 0.0

    def flag(self, name):
        self.violations[name] = self.violations.get(name, 0) + 1

    def protocol(self, controls):
        before = self.previous
        if controls.cp_en and not controls.inj_en:
            self.flag("pump without injection")
        if controls.cp_en and (controls.preset or controls.acq_up or controls.acq_dn):
            self.flag("pump with preset or acquisition")
        if controls.acq_up and controls.acq_dn:
            self.flag("acquisition both ways")
        # a reset takes en low with the rest, and the ring stops with the bias
        if before is None or not controls.en:
            return
        if controls.inj_en != before.inj_en and not (controls.align and before.align):
            self.flag("inj_en moved without align")
        if (controls.nsel0, controls.nsel1) != (before.nsel0, before.nsel1) and (controls.inj_en or before.inj_en):
            self.flag("N moved with injection on")

    def edge(self, controls):
        """Reference edge k; controls hold for the cycle that it starts. Returns the cycle's div edges."""
        controls = controls.check()
        self.protocol(controls)
        t = self.k * self.t_ref
        n = n_from_nsel(controls.nsel0, controls.nsel1)
        if controls.en and self.en_time is None:
            self.en_time = t
        if not controls.en:
            self.en_time, self.running, self.feedback = None, False, None

        injected, error, early, edges = False, None, 0, []
        stopped = self.previous is not None and self.previous.align
        settled = self.en_time is not None and t >= self.en_time + self.fit.settle
        if settled and stopped and not controls.align:
            # the ring powers up latched in common mode; only the fall of an align launches it
            self.running = True
        if self.running and controls.align and not stopped and self.phase_at_align is not None:
            # the ring's phase when align rises, in div periods after this edge
            self.feedback = t + self.phase_at_align * n / self.frequency(controls.band)
        if self.running and controls.align and not stopped and self.feedback is not None:
            self.align_phases.append(((self.feedback - t) * self.frequency(controls.band) / n) % 1)
        if self.running and stopped:
            # align held stage one through the low half; this edge launches ring and count
            self.feedback = None if controls.align else t + n / self.frequency(controls.band) + self.jitter()
        elif self.running:
            tau = self.feedback - t
            f = self.frequency(controls.band)
            window = 1 / (4 * f)
            # the sampler reads the feedback node, high for the half ring period after a rising edge
            early = int((-tau * f) % 1 < 0.5)
            if controls.inj_en and abs(tau) < window:
                injected, error, early = True, tau, int(tau < 0)
                if controls.cp_en:
                    self.vctrl -= self.fit.i_cp * (tau + self.offset(t, controls.trim)) / self.fit.c
                    self.pumped += 1
                edges.append(t + DIV_DELAY)
            elif controls.inj_en:
                # reference edge outside sel: no injection, the detector never sees it
                self.dropped += 1

        if controls.preset:
            self.vctrl = VMID
        else:
            current = controls.acq_up * self.fit.acquisition(1) - controls.acq_dn * self.fit.acquisition(-1)
            self.vctrl += current * self.t_ref / self.fit.c
        low, high = VCTRL_RANGE
        if not low <= self.vctrl <= high:
            self.clamped += 1
            self.vctrl = min(max(self.vctrl, low), high)

        f = self.frequency(controls.band)
        if self.running and injected:
            self.feedback = t + n / f + self.jitter()
        if self.running and self.feedback is not None:
            # free edges up to the next reference edge's window, or to the low half under align
            end = t + self.t_ref / 2 if controls.align else t + self.t_ref - 1 / (4 * f)
            while self.feedback < end:
                edges.append(self.feedback + DIV_DELAY)
                self.feedback += n / f + self.jitter()
            if controls.align:
                self.feedback = None
        self.errors.append(error)
        self.previous = controls
        self.k += 1
        return Cycle(sorted(edges), n / (2 * f), early, injected, error)
