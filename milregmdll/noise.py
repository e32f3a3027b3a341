import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from milregmdll import measure, model, spice

ROOT = Path(__file__).resolve().parents[1]

# ring deck
TAP_LOAD = "20f"
PROBE_STEPS = 100
PROBE_CYCLES = 20
STEPS_PER_PERIOD = 200
SETTLE_CYCLES = 12

# charge kicks
KICKS = 24
KICK_CHARGE = 2e-15
KICK_RISE = 5e-12
KICK_FLAT = 10e-12
KICK_SPACING = 4
# the shift is read this long after a kick, once the amplitude has recovered
KICK_RECOVERY = 1.5

# bias points and noise analysis
BIAS_POINTS = 16
NOISE_FROM = 1e3
NOISE_TO = 1e10
NOISE_PER_DECADE = 10
PUMP_NOISE_TO = 1e9
# 1 ohm sense resistors read the node's short-circuit current; the cell's output is kilohms
SENSE_OHMS = 1.0
RING_NODES = 8

# regulator noise deck
# vreg domain in lock: ring, mux, counter, tap buffers, detector and sampler
REGULATOR_LOAD = 4e-3
REGULATOR_NOISE_TO = 2e9
REGULATOR_PER_DECADE = 20
# the part above the jitter band, for judging what folds into the edge errors
REGULATOR_HIGH_BAND = (50e6, 500e6)

# estimate
JITTER_BAND = (10e3, 50e6)
REFERENCE_CYCLES = 2**18
SEED = 20261222
# detector pulse with UP and DN both on in lock
PUMP_PULSE = 150e-12

# supply sweep
SUPPLY_STEPS = (-0.03, 0.0, 0.03)
SUPPLY_STEPS_PER_PERIOD = 100
SUPPLY_SETTLE_CYCLES = 6
SUPPLY_CYCLES = 8

# as the loop bench: one ngspice run at a time unless LOOP_WORKERS says more
WORKERS = int(os.environ.get("LOOP_WORKERS", "1"))


def band_lines(band):
    if band not in range(8):
        raise ValueError(f"band is 0 to 7, not {band!r}")
    lines = ["vlogic logic 0 {vdd}", "vlow low 0 0"]
    for bit in range(3):
        level = "logic" if (band >> bit) & 1 else "low"
        lines.append(f"rb{bit} {level} b{bit} 100")
    return lines


def ring_deck(title, band, vctrl, stop, step, kicks=(), saves=()):
    """Free-running ring at a held vctrl, injection off; kicks are (time, amps) pwl pairs into out1_p."""
    if not 0 < vctrl < 1.8:
        raise ValueError(f"vctrl {vctrl!r} V is outside the control range")
    lines = [title, spice.preamble(), f'.include "{ROOT / "blocks" / "ring.sp"}"']
    lines += [
        "* ring rail",
        "vring vring_pin 0 {vring}",
        "rring vring_pin vreg 0.5",
        "* injection off, reference inputs quiet as on the dummy muxes",
        "rsel low sel 100",
        "rrefp low refp 100",
        "rrefn low refn 100",
    ]
    lines += band_lines(band)
    lines += [
        f"vctrl vctrl_drive 0 {vctrl:.5f}",
        "rctrl vctrl_drive vctrl 100",
        "xring refp refn refp refn sel b0 b1 b2 vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s1 fbp fbn vreg 0 ring",
    ]
    lines += [f"cload{k} ph{k} 0 {TAP_LOAD}" for k in range(8)]
    if kicks:
        points = " ".join(f"{t:.6e} {amps:.6e}" for t, amps in kicks)
        lines.append(f"ikick 0 s1 pwl(0 0 {points})")
    lines += [
        "* a differential start on stage one",
        ".ic v(s1)={vring} v(xring.out1_n)=0",
        ".options method=trap",
        f".save {' '.join(('v(s1)', 'v(xring.out1_n)') + tuple(saves))}",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def differential_edges(raw, positive="v(s1)", negative="v(xring.out1_n)"):
    t = raw["time"]
    return measure.crossings(t, raw[positive] - raw[negative], 0.0, "rise")


def settled_period(edges, cycles):
    if len(edges) < cycles + 1:
        raise ValueError(f"ring made {len(edges)} rising edges, {cycles + 1} are needed (no oscillation?)")
    periods = measure.periods(edges[-cycles - 1:])
    if np.ptp(periods) > 2e-3 * periods.mean():
        raise ValueError(f"ring has not settled, its last periods spread {np.ptp(periods) * 1e12:.2f} ps")
    return periods.mean()


def kick_schedule(start, period, kicks=KICKS, spacing=KICK_SPACING, charge=KICK_CHARGE):
    """Kick centres one every spacing + 1/kicks periods, so their phases step through one cycle."""
    if kicks < 2 or spacing < 2:
        raise ValueError(f"need at least 2 kicks spaced 2 cycles, not {kicks} spaced {spacing}")
    amps = charge / (KICK_RISE + KICK_FLAT)
    centres = start + np.arange(kicks) * (spacing + 1 / kicks) * period
    half = KICK_RISE + KICK_FLAT / 2
    points = []
    for centre in centres:
        begin = centre - half
        points += [(begin, 0.0), (begin + KICK_RISE, amps), (begin + KICK_RISE + KICK_FLAT, amps),
                   (begin + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    return centres, points


def kick_shifts(centres, reference_edges, kicked_edges, period):
    """Edge-time shift that each kick adds, read between the kick's recovery and the next kick."""
    centres = measure.increasing("kick times", centres, 1)
    reference_edges = measure.increasing("reference edges", reference_edges, 2)
    kicked_edges = measure.increasing("kicked edges", kicked_edges, 2)
    if len(reference_edges) != len(kicked_edges):
        raise ValueError(f"the kicked run has {len(kicked_edges)} edges, the reference {len(reference_edges)}")
    shift = kicked_edges - reference_edges
    if np.max(np.abs(shift)) > period / 4:
        raise ValueError(f"a kick moved the ring by {np.max(np.abs(shift)) * 1e12:.1f} ps, too far to be small")
    bounds = np.concatenate((centres, [reference_edges[-1] + period]))
    settled = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = shift[(reference_edges >= begin + KICK_RECOVERY * period) & (reference_edges < end)]
        if len(inside) == 0:
            raise ValueError(f"no edge between the recovery of the kick at {begin:g} s and the next")
        settled.append(inside.mean())
    before = shift[reference_edges < centres[0]]
    if len(before) == 0:
        raise ValueError("no edge before the first kick")
    return np.diff(np.concatenate(([before.mean()], settled)))


def kick_phases(centres, reference_edges, period):
    """Phase of each kick centre in cycles after the node's last rising edge, 0 to 1."""
    reference_edges = measure.increasing("reference edges", reference_edges, 1)
    last = np.searchsorted(reference_edges, centres, side="right") - 1
    if np.any(last < 0):
        raise ValueError("a kick comes before the first rising edge")
    return (centres - reference_edges[last]) / period


def isf_values(shifts, period, charge):
    """Phase change per coulomb; an earlier edge is a phase advance, so a positive value."""
    shifts = measure.finite("shifts", shifts)
    if not period > 0 or not charge > 0:
        raise ValueError(f"period and charge must be positive, not {period} and {charge}")
    return -2 * np.pi * shifts / (period * charge)


def cycle_mean(phase, values):
    """Mean over one cycle of the periodic piecewise-linear curve through (phase, values)."""
    phase = measure.finite("phase", phase)
    values = measure.finite("values", values)
    if len(phase) != len(values) or len(phase) < 2:
        raise ValueError(f"cycle_mean needs equal tables of at least 2 points, not {len(phase)} and {len(values)}")
    if np.any((phase < 0) | (phase >= 1)):
        raise ValueError("phases lie in 0 .. 1 cycles")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("a phase repeats")
    closed_phase = np.concatenate((phase, [phase[0] + 1]))
    closed = np.concatenate((values, [values[0]]))
    return np.trapezoid(closed, closed_phase)


def periodic_interp(at, phase, values):
    phase = measure.finite("phase", phase)
    values = measure.finite("values", values)
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    return np.interp(np.mod(at, 1.0), phase, values, period=1.0)


@dataclass(frozen=True)
class Isf:
    """Measured ISF of ring node out1_p; gamma_per_coulomb is Gamma / q_max in rad/C."""
    phase: np.ndarray
    gamma_per_coulomb: np.ndarray
    period: float
    swing: float
    c_node: float
    bias: list

    @property
    def q_max(self):
        return self.c_node * self.swing

    @property
    def gamma(self):
        return self.gamma_per_coulomb * self.q_max

    @property
    def rms(self):
        return float(np.sqrt(cycle_mean(self.phase, self.gamma**2)))

    @property
    def dc(self):
        return float(cycle_mean(self.phase, self.gamma))


def node_capacitance(raw_reference, raw_kicked, centres, shifts_before, charge, swing):
    """Charge over the voltage step of kicks that land on the settled high and low levels.

    The node's capacitance differs by nearly two between its levels (junctions and the gates on it),
    so q_max takes the mean of the two, the charge that one swing moves.
    """
    t_ref, v_ref = raw_reference["time"], raw_reference["v(s1)"]
    t_kick, v_kick = raw_kicked["time"], raw_kicked["v(s1)"]
    end = centres + KICK_RISE + KICK_FLAT / 2
    settled = v_ref[t_ref > centres[0] / 2]
    middle = (settled.max() + settled.min()) / 2
    level = np.interp(centres - shifts_before, t_ref, v_ref) - middle
    step = np.interp(end, t_kick, v_kick) - np.interp(end - shifts_before, t_ref, v_ref)
    found = []
    for side in (level > 0.4 * swing, level < -0.4 * swing):
        if not np.any(side):
            raise ValueError("no kick lands on one of the settled levels, so the node capacitance is unknown")
        if np.any(step[side] <= 0):
            raise ValueError("a positive charge kick lowered the node")
        found.append(np.median(charge / step[side]))
    return float(np.mean(found))


def bias_points(raw, period, start, points=BIAS_POINTS):
    """Stage one's node voltages at points spread over one settled cycle after start."""
    t = raw["time"]
    edges = differential_edges(raw)
    first = edges[edges >= start]
    if len(first) < 2:
        raise ValueError("no settled cycle for the bias points")
    names = {"inp": "v(xring.in1_p)", "inn": "v(xring.in1_n)", "sinp": "v(xring.sin1_p)",
             "sinn": "v(xring.sin1_n)", "outp": "v(s1)", "outn": "v(xring.out1_n)"}
    found = []
    for index in range(points):
        phase = index / points
        at = first[0] + phase * period
        volts = {node: float(np.interp(at, t, raw[name])) for node, name in names.items()}
        found.append(dict(phase=phase, **volts))
    return found


BIAS_SAVES = ("v(xring.in1_p)", "v(xring.in1_n)", "v(xring.sin1_p)", "v(xring.sin1_n)")


def isf(folder, *, band, vctrl, hertz=700e6, kicks=KICKS, charge=KICK_CHARGE, workers=WORKERS):
    """ISF of ring node out1_p from charge kicks, against an unkicked run of the same deck."""
    folder = Path(folder)
    if not hertz > 0:
        raise ValueError(f"frequency must be positive, not {hertz}")
    probe_stop = PROBE_CYCLES / hertz * 1.3
    probe = spice.read_raw(spice.run(
        ring_deck(f"ring period band {band}", band, vctrl, probe_stop, 1 / (PROBE_STEPS * hertz)), folder, "isf_probe"))
    period = settled_period(differential_edges(probe), 8)

    start = SETTLE_CYCLES * period
    centres, points = kick_schedule(start, period, kicks, KICK_SPACING, charge)
    quiet = [(t, 0.0) for t, _ in points]
    stop = centres[-1] + KICK_SPACING * period
    step = period / STEPS_PER_PERIOD
    # the reference run carries the same pwl at zero current, so both runs share breakpoints
    reference, kicked = (spice.read_raw(raw) for raw in spice.run_many([
        (ring_deck(f"ring reference band {band}", band, vctrl, stop, step, quiet, BIAS_SAVES), folder, "isf_reference"),
        (ring_deck(f"ring kicked band {band}", band, vctrl, stop, step, points, BIAS_SAVES), folder, "isf_kicked"),
    ], workers=workers))
    reference_edges, kicked_edges = differential_edges(reference), differential_edges(kicked)
    shifts = kick_shifts(centres, reference_edges, kicked_edges, period)
    # the kicked ring runs behind the reference by the shifts of the kicks before
    before = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    phase = kick_phases(centres - before, reference_edges, period)
    settled = reference["v(s1)"][reference["time"] > start / 2]
    swing = float(settled.max() - settled.min())
    c_node = node_capacitance(reference, kicked, centres, before, charge, swing)
    bias = bias_points(reference, period, start - 2 * period)
    table = np.column_stack([phase, shifts * 1e12, isf_values(shifts, period, charge) * c_node * swing])
    np.savetxt(folder / "isf.csv", table, delimiter=",", fmt="%.6g", header="phase_cycles,shift_ps,gamma",
               comments="")
    return Isf(phase=phase, gamma_per_coulomb=isf_values(shifts, period, charge), period=period, swing=swing,
               c_node=c_node, bias=bias)


def cell_noise_deck(point, band, vctrl):
    """Stage one at a bias point of the cycle, outputs held through noiseless sense resistors."""
    lines = [f"delay cell noise at phase {point['phase']:.4f}", spice.preamble()]
    lines += ["vring vring_pin 0 {vring}", "rring vring_pin vreg 0.5 noisy=0",
              "rsel low sel 100 noisy=0", "rrefp low refp 100 noisy=0", "rrefn low refn 100 noisy=0"]
    lines += [line + " noisy=0" if line.startswith("rb") else line for line in band_lines(band)]
    lines += [f"vctrl vctrl_drive 0 {vctrl:.5f}", "rctrl vctrl_drive vctrl 100 noisy=0"]
    # the previous stage's noise is its own output noise, so the held inputs are quiet
    for node, held in (("fbp", "inp"), ("fbn", "inn"), ("sfbp", "sinp"), ("sfbn", "sinn")):
        lines += [f"v{node} {node}_drive 0 {point[held]:.6f}", f"r{node} {node}_drive {node} 100 noisy=0"]
    lines += [
        f"vsensep sensep 0 {point['outp']:.6f} ac 1",
        f"rsensep outp sensep {SENSE_OHMS} noisy=0",
        f"vsensen sensen 0 {point['outn']:.6f}",
        f"rsensen outn sensen {SENSE_OHMS} noisy=0",
        "xmux fbp fbn sfbp sfbn refp refn refp refn sel inp inn sinp sinn vreg 0 injmux",
        "xcell inp inn sinp sinn outp outn vctrl vreg 0 dcell",
        "xbankp outp b0 b1 b2 0 capbank",
        "xbankn outn b0 b1 b2 0 capbank",
        f".noise v(outp,sensep) vsensep dec {NOISE_PER_DECADE} {NOISE_FROM:.3e} {NOISE_TO:.3e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_noise_deck(v_lock, trim):
    """Pump with UP and DN both on, as in the detector's reset pulse, vctrl held at the lock point."""
    if trim not in range(32):
        raise ValueError(f"trim is 0 to 31, not {trim!r}")
    lines = [f"pump noise at {v_lock:.3f} V", spice.preamble()]
    lines += [
        "vdd vdd18 0 {vdd}",
        "vup up 0 {vring}", "vupb upb 0 0", "vdn dn 0 {vring}", "vdnb dnb 0 0",
        "xpump up upb dn dnb en t0 t1 t2 t3 t4 acq_up acq_dn ibias vctrl vdd18 0 cpump",
        "xbias en ibias ibias_ldo vmid vdd18 0 bias",
        "vibias ibias_ldo vdd18 0",
        f"vsense sense 0 {v_lock:.5f} ac 1",
        f"rsense vctrl sense {SENSE_OHMS} noisy=0",
        "vlogic logic 0 {vdd}", "vlow low 0 0",
        "ren logic en 1k noisy=0", "racqup low acq_up 1k noisy=0", "racqdn low acq_dn 1k noisy=0",
    ]
    for bit in range(5):
        level = "logic" if (trim >> bit) & 1 else "low"
        lines.append(f"rt{bit} {level} t{bit} 1k noisy=0")
    lines += [f".noise v(vctrl,sense) vsense dec {NOISE_PER_DECADE} {NOISE_FROM:.3e} {PUMP_NOISE_TO:.3e}", ".end"]
    return "\n".join(lines) + "\n"


def noise_spectrum(raw_path):
    plot = spice.read_raw(raw_path, plot="Noise Spectral Density Curves")
    try:
        hertz, density = plot["frequency"], plot["onoise_spectrum"]
    except KeyError as missing:
        raise ValueError(f"{raw_path}: the noise plot has no {missing.args[0]}") from None
    hertz, density = np.real(hertz), np.real(density)
    return hertz, (density / SENSE_OHMS) ** 2


def spectrum_table(hertz, density):
    hertz = measure.increasing("frequency", hertz, 2)
    density = measure.finite("noise density", density)
    if len(density) != len(hertz):
        raise ValueError(f"{len(hertz)} frequencies but {len(density)} densities")
    if np.any(density <= 0):
        raise ValueError("noise density is zero or negative (a device with negative noise?)")
    return hertz, density


def white_level(hertz, density, at):
    """Density at a frequency, interpolated in log frequency."""
    hertz, density = spectrum_table(hertz, density)
    if not hertz[0] <= at <= hertz[-1]:
        raise ValueError(f"{at:g} Hz is outside the noise analysis {hertz[0]:g} .. {hertz[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(hertz), density))


def flicker_coefficient(hertz, density, white):
    """Density above the white level times frequency at the lowest analysis point (A^2)."""
    hertz, density = spectrum_table(hertz, density)
    return float(max(density[0] - white, 0.0) * hertz[0])


def source(hertz, density, white_at):
    """A noise source: its spectrum, white level, and flicker coefficient for the record."""
    white = white_level(hertz, density, white_at)
    return dict(hertz=np.asarray(hertz, dtype=float), density=np.asarray(density, dtype=float), white=white,
                flicker=flicker_coefficient(hertz, density, white))


def noise_sources(folder, ring, *, band, vctrl, trim=16, workers=WORKERS):
    """Output noise current of the delay cell at each bias point of ring (an Isf), and of the pump."""
    folder = Path(folder)
    if not ring.bias:
        raise ValueError("the ISF run gave no bias points")
    jobs = [(cell_noise_deck(point, band, vctrl), folder, f"cell_noise{index}")
            for index, point in enumerate(ring.bias)]
    jobs.append((pump_noise_deck(vctrl, trim), folder, "pump_noise"))
    raws = spice.run_many(jobs, workers=workers)
    f0 = 1 / ring.period
    cell = [dict(phase=point["phase"], **source(*noise_spectrum(raw), f0)) for point, raw in zip(ring.bias, raws[:-1])]
    return dict(cell=cell, pump=source(*noise_spectrum(raws[-1]), PUMP_NOISE_TO))


def regulator_noise_deck(load=REGULATOR_LOAD):
    """Regulator fed by the bias cell as in the analog top, en high, a noiseless load at the lock current."""
    if not load > 0:
        raise ValueError(f"regulator load must be positive, not {load}")
    return "\n".join([
        "regulator noise",
        spice.preamble(),
        "vdd vdd_pin 0 {vdd} ac 1",
        "rvdd vdd_pin vdd18 0.5 noisy=0",
        "ven en 0 {vdd}",
        "xbias en ibias_cp ibias_ldo vmid vdd18 0 bias",
        "vibias ibias_cp vdd18 0",
        "xldo en ibias_ldo vreg vdd18 0 ldo",
        "* a current source is noiseless",
        f"iload vreg 0 {load:.4e}",
        ".op",
        f".noise v(vreg) vdd dec {REGULATOR_PER_DECADE} {NOISE_FROM:.3e} {REGULATOR_NOISE_TO:.3e}",
        ".end",
    ]) + "\n"


def band_power(hertz, density, band):
    """Integral of a one-sided density over band, log-log between the table's points."""
    hertz, density = spectrum_table(hertz, density)
    low, high = band
    if not hertz[0] <= low < high <= hertz[-1]:
        raise ValueError(f"band {low:g} .. {high:g} Hz is outside the table {hertz[0]:g} .. {hertz[-1]:g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), int(400 * np.log10(high / low)) + 2)
    inside = np.exp(np.interp(np.log(grid), np.log(hertz), np.log(density)))
    return float(np.trapezoid(inside, grid))


def regulator_noise(folder, *, vring, load=REGULATOR_LOAD):
    """vreg's noise density (V^2/Hz) from .noise of the regulator at the corner, with its rms over the bands."""
    raw = spice.run(regulator_noise_deck(load), Path(folder), "regulator_noise")
    point = spice.read_raw(raw, plot="Operating Point")
    try:
        vreg = float(np.real(point["v(vreg)"][0]))
    except KeyError:
        raise ValueError(f"{raw}: the operating point has no v(vreg)") from None
    # a regulator left off at its operating point gives a meaningless spectrum
    if not abs(vreg - vring) < 0.05 * vring:
        raise ValueError(f"vreg is {vreg:.3f} V at the noise deck's operating point, not near {vring:.3f} V")
    plot = spice.read_raw(raw, plot="Noise Spectral Density Curves")
    try:
        hertz, density = np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) ** 2
    except KeyError as missing:
        raise ValueError(f"{raw}: the noise plot has no {missing.args[0]}") from None
    hertz, density = spectrum_table(hertz, density)
    np.savetxt(Path(folder) / "regulator_noise.csv", np.column_stack([hertz, np.sqrt(density) * 1e9]),
               delimiter=",", fmt="%.6g", header="hertz,nv_per_root_hz", comments="")
    return dict(hertz=hertz, density=density, vreg=vreg, load=load,
                rms=np.sqrt(band_power(hertz, density, JITTER_BAND)),
                rms_high=np.sqrt(band_power(hertz, density, REGULATOR_HIGH_BAND)),
                at_1mhz=np.sqrt(white_level(hertz, density, 1e6)))


def rail_deviation(hertz, density, per_volt, hertz_ring):
    """Density (s^2/Hz) of each ring period's deviation that vreg noise of density (V^2/Hz) sets.

    A period shortens by per_volt times the integral of vreg over it, the mean over the period
    (sinc) sampled once a period; images above half the ring frequency fold down, as far as the
    table reaches.
    """
    hertz, density = measure.increasing("frequency", hertz, 2), measure.finite("density", density)
    if len(density) != len(hertz) or np.any(density < 0):
        raise ValueError("the regulator's density table is garbled or negative")
    if not np.isfinite(per_volt):
        raise ValueError(f"rail sensitivity {per_volt!r} is not a number")
    half = hertz_ring / 2
    if hertz[-1] < half:
        raise ValueError(f"the regulator's noise table ends at {hertz[-1]:g} Hz, below half the ring's {half:g} Hz")
    grid = np.logspace(np.log10(hertz[0]), np.log10(half), int(40 * np.log10(half / hertz[0])) + 2)
    logged = np.log(np.maximum(density, 1e-300))

    def weighted(f):
        inside = (f >= hertz[0]) & (f <= hertz[-1])
        found = np.where(inside, np.exp(np.interp(np.log(np.clip(f, hertz[0], hertz[-1])), np.log(hertz), logged)), 0)
        found[found < 1e-250] = 0.0
        return found * np.sinc(f / hertz_ring) ** 2

    folded = weighted(grid)
    for k in range(1, int(hertz[-1] / hertz_ring) + 2):
        folded += weighted(k * hertz_ring - grid) + weighted(k * hertz_ring + grid)
    return grid, (per_volt / hertz_ring) ** 2 * folded


def shaped_sequence(count, rate, hertz, density, rng):
    """Seeded sequence of the one-sided density given at hertz, 1/f below the table, to rate/2."""
    if count < 4:
        raise ValueError(f"a shaped sequence needs at least 4 samples, not {count}")
    hertz = measure.increasing("frequency", hertz, 2)
    density = measure.finite("density", density)
    if len(density) != len(hertz) or np.any(density < 0):
        raise ValueError("the density table is garbled or negative")
    if hertz[-1] < rate / 2:
        raise ValueError(f"the density table ends at {hertz[-1]:g} Hz, below half the rate {rate / 2:g} Hz")
    bins = np.fft.rfftfreq(count, 1 / rate)
    spectrum = np.zeros(len(bins), dtype=complex)
    inner = slice(1, (count - 1) // 2 + 1)
    f = bins[inner]
    # log-log interpolation; zero stands in as a density far below any device's
    logged = np.log(np.maximum(density, 1e-300))
    wanted = np.where(f < hertz[0], density[0] * hertz[0] / f, np.exp(np.interp(np.log(f), np.log(hertz), logged)))
    scale = np.sqrt(wanted * rate * count / 2)
    scale[wanted < 1e-250] = 0.0
    spectrum[inner] = scale * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) / np.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def flicker_sequence(count, rate, rng):
    """Seeded sequence whose one-sided density is 1/f (per hertz)."""
    return shaped_sequence(count, rate, np.array([rate / count, rate]), np.array([count / rate, 1 / rate]), rng)


def band_rms(sequence, rate, band=JITTER_BAND, segment=None):
    """Rms of a sampled sequence over a frequency band, from its Welch spectrum."""
    sequence = measure.finite("sequence", sequence)
    low, high = band
    if not 0 < low < high <= rate / 2:
        raise ValueError(f"band {low:g} .. {high:g} Hz does not fit a sequence sampled at {rate:g} Hz")
    if segment is None:
        segment = 1 << int(np.ceil(np.log2(2 * rate / low)))
    if len(sequence) < 2 * segment:
        raise ValueError(f"{len(sequence)} samples resolve {low:g} Hz poorly; at least {2 * segment} are needed")
    hertz, density = signal.welch(sequence, fs=rate, window="hann", nperseg=segment, detrend=False)
    inside = (hertz >= low) & (hertz <= high)
    return float(np.sqrt(np.sum(density[inside]) * (hertz[1] - hertz[0])))


def edge_errors(n, gain, period_per_coulomb, cycles, ring_white, ring_slow, pump_white, pump_slow, rng, f_ref=100e6,
                rail=None):
    """Time error of every output edge over cycles reference periods, linear edge-by-edge model.

    ring_white: rms period jitter of one ring cycle (s); pump_white: rms noise charge of one detector
    pulse (C); ring_slow and pump_slow: None or (hertz, density) of the ring's period deviation (s^2/Hz)
    and of the pump's charge per pulse (C^2/Hz), both held over a reference cycle; rail: None or
    (hertz, density) of the period deviation that vreg sets (s^2/Hz), one value a ring period;
    period_per_coulomb: ring period change per coulomb on the loop capacitor.
    """
    if n < 1 or not 0 < gain < 2:
        raise ValueError(f"N = {n} and G = {gain} give no stable loop")
    # the first four streams are those of the parts before the regulator's, so their figures stay
    streams = [np.random.default_rng(seed) for seed in rng.bit_generator.seed_seq.spawn(5)]
    steps = ring_white * streams[0].standard_normal((cycles, n))
    if rail is not None:
        steps += shaped_sequence(cycles * n, n * f_ref, *rail, streams[4]).reshape(cycles, n)
    wander = np.cumsum(steps, axis=1)
    drift = np.zeros(cycles) if ring_slow is None else shaped_sequence(cycles, f_ref, *ring_slow, streams[1])
    charge = pump_white * streams[2].standard_normal(cycles)
    if pump_slow is not None:
        charge += shaped_sequence(cycles, f_ref, *pump_slow, streams[3])
    # a: ring period deviation from T_ref / N that vctrl sets; e = N (a + drift) + last wander
    drive = -gain * drift - gain / n * wander[:, -1] + period_per_coulomb * charge
    a = signal.lfilter([0.0, 1.0], [1.0, -(1.0 - gain)], drive)
    per_cycle = a + drift
    # edge 0 is the reference's own edge, the ring's N-th edge is replaced by the next one
    edges = np.arange(n)[None, :] * per_cycle[:, None]
    edges[:, 1:] += wander[:, :-1]
    return edges.ravel()


def cell_terms(ring, cell):
    """Per node, the white phase diffusion (rad^2/s) and the slow phase rate's density ((rad/s)^2/Hz).

    The slow part is the density above the white level. Its devices are taken as one source whose
    strength follows the bias, so the phase rate takes the ISF-weighted mean of the amplitudes.
    """
    if len(cell) < 2:
        raise ValueError(f"{len(cell)} bias points of the delay cell, at least 2 are needed")
    phase = np.array([point["phase"] for point in cell])
    white = np.array([point["white"] for point in cell])
    hertz = np.asarray(cell[0]["hertz"], dtype=float)
    if any(len(point["hertz"]) != len(hertz) or np.any(point["hertz"] != hertz) for point in cell):
        raise ValueError("the bias points' noise analyses differ in frequency")
    excess = np.array([np.clip(point["density"] - point["white"], 0, None) for point in cell])
    at = ring.phase
    g = ring.gamma_per_coulomb
    diffusion = 0.5 * cycle_mean(at, g**2 * periodic_interp(at, phase, white))
    rate = np.array([cycle_mean(at, g * np.sqrt(periodic_interp(at, phase, column))) for column in excess.T])
    return diffusion, (hertz, rate**2)


def jitter_estimate(params, v_lock, ring, sources, *, per_volt, pulse=PUMP_PULSE, cycles=REFERENCE_CYCLES, seed=SEED,
                    band=JITTER_BAND, nodes=RING_NODES):
    """Random jitter estimate (ps rms over band) of the output, with its parts; not a simulation of noise.

    sources holds the delay cell's and the pump's noise and the regulator's (hertz, density of vreg
    in V^2/Hz); per_volt is the ring's relative frequency change per volt of its rail.
    """
    n, f_ref = params.n, params.f_ref
    f0 = n * f_ref
    t0, omega = 1 / f0, 2 * np.pi * f0
    if not pulse > 0:
        raise ValueError(f"detector pulse must be positive, not {pulse}")
    missing = [key for key in ("cell", "pump", "regulator") if key not in sources]
    if missing:
        raise ValueError(f"noise sources lack {', '.join(missing)}")
    g = model.gain(params, v_lock)
    period_per_coulomb = params.ring.relative_slope(v_lock) * t0 / params.c
    diffusion, (hertz, phase_rate) = cell_terms(ring, sources["cell"])
    ring_white = np.sqrt(nodes * diffusion * t0) / omega
    # the phase rate moves the period by T0 / omega, eight nodes independent
    ring_slow = (hertz, nodes * phase_rate * (t0 / omega) ** 2)
    pump = sources["pump"]
    pump_white = np.sqrt(pump["white"] / 2 * pulse)
    pump_slow = (np.asarray(pump["hertz"], dtype=float),
                 pulse**2 * np.clip(np.asarray(pump["density"], dtype=float) - pump["white"], 0, None))
    regulator = sources["regulator"]
    rail = rail_deviation(regulator["hertz"], regulator["density"], per_volt, f0)
    parts = dict(ring_white=(ring_white, None, 0, None, None), ring_slow=(0, ring_slow, 0, None, None),
                 pump=(0, None, pump_white, pump_slow, None), regulator=(0, None, 0, None, rail),
                 total=(ring_white, ring_slow, pump_white, pump_slow, rail))
    figures = {}
    for name, (*terms, rail_part) in parts.items():
        errors = edge_errors(n, g, period_per_coulomb, cycles, *terms, np.random.default_rng(seed), f_ref,
                             rail=rail_part)
        figures[name] = band_rms(errors, f0, band)
    return dict(
        kind="estimate",
        rms_ps=figures["total"] * 1e12,
        ring_white_ps=figures["ring_white"] * 1e12,
        ring_flicker_ps=figures["ring_slow"] * 1e12,
        pump_ps=figures["pump"] * 1e12,
        regulator_ps=figures["regulator"] * 1e12,
        rail_period_ps=np.sqrt(np.trapezoid(rail[1], rail[0])) * 1e12,
        cycle_jitter_ps=ring_white * 1e12,
        accumulated_ps=ring_white * np.sqrt(n) * 1e12,
        gamma_rms=ring.rms,
        gamma_dc=ring.dc,
        loop_gain=g,
    )


def supply_deck(band, vctrl, hertz, steps=SUPPLY_STEPS):
    """One ring for each rail step, vctrl and band held."""
    period = 1 / hertz
    stop = (SUPPLY_SETTLE_CYCLES + SUPPLY_CYCLES + 2) * period * 1.25
    lines = [f"ring supply sweep band {band}", spice.preamble(), f'.include "{ROOT / "blocks" / "ring.sp"}"',
             "rsel low sel 100", "rrefp low refp 100", "rrefn low refn 100"]
    lines += band_lines(band)
    saves = []
    for index, volts in enumerate(steps):
        taps = " ".join(f"ph{k}_{index}" for k in range(8))
        lines += [
            f"vring{index} vring_pin{index} 0 {{vring{volts:+.4f}}}",
            f"rring{index} vring_pin{index} vreg{index} 0.5",
            f"vctrl{index} vctrl_drive{index} 0 {vctrl:.5f}",
            f"rctrl{index} vctrl_drive{index} vctrl{index} 100",
            f"xring{index} refp refn refp refn sel b0 b1 b2 vctrl{index} {taps} s1_{index} fbp_{index} fbn_{index}"
            f" vreg{index} 0 ring",
            f".ic v(s1_{index})={{vring}} v(xring{index}.out1_n)=0",
        ]
        lines += [f"cload{k}_{index} ph{k}_{index} 0 {TAP_LOAD}" for k in range(8)]
        saves += [f"v(fbp_{index})", f"v(fbn_{index})"]
    step = period / SUPPLY_STEPS_PER_PERIOD
    lines += [".options method=trap", f".save {' '.join(saves)}", f".tran {step:.4e} {stop:.6e} 0 {step:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def sensitivity(volts, hertz, nominal=0.0):
    """Fitted and worst local slope of frequency against rail (Hz/V), and the fit's relative slope."""
    volts = measure.finite("rail steps", volts)
    hertz = measure.finite("frequencies", hertz)
    if len(volts) != len(hertz) or len(volts) < 3:
        raise ValueError(f"a supply sweep needs equal tables of at least 3 points, not {len(volts)} and {len(hertz)}")
    if np.any(hertz <= 0):
        raise ValueError("a frequency is zero or negative")
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(volts) <= 0):
        raise ValueError("a rail step repeats")
    slope, at_zero = np.polyfit(volts - nominal, hertz, 1)
    local = np.diff(hertz) / np.diff(volts)
    worst = local[np.argmax(np.abs(local))]
    return dict(hertz_per_volt=float(slope), per_volt=float(slope / at_zero), worst_hertz_per_volt=float(worst),
                worst_per_volt=float(worst / at_zero), hertz=float(at_zero))


def supply_sensitivity(folder, *, band, vctrl, hertz=700e6, steps=SUPPLY_STEPS):
    """Ring frequency against its rail, vring plus each step, at a held band and vctrl."""
    raw = spice.read_raw(spice.run(supply_deck(band, vctrl, hertz, steps), Path(folder), "supply_sweep"))
    t = raw["time"]
    found = []
    for index, volts in enumerate(steps):
        edges = measure.crossings(t, raw[f"v(fbp_{index})"] - raw[f"v(fbn_{index})"], 0.0, "rise")
        try:
            found.append(1 / settled_period(edges, SUPPLY_CYCLES))
        except ValueError as error:
            raise ValueError(f"ring at rail step {volts * 1e3:+.0f} mV: {error}") from None
    result = sensitivity(steps, found)
    result.update(steps=list(steps), table=found)
    return result
