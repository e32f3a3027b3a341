"""Delay-line rings alone, each on its own rail, for the benches that need a ring's frequency.

Each ring has the analog top's sense loads (the sampler on its feedback nodes, a tap load on each
tap) and its own rail: the bench rail through the loop bench's 0.5 ohm with the regulator's output
capacitance, since rings that share one rail sag it and read slow. Its vctrl steps through a list of
voltages, one step a window, and the band bits come from the logic rail {vdd}.
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milregmdll import measure, spice

ROOT = Path(__file__).resolve().parents[1]
TAP_LOAD = "20f"
RAIL_R = 0.5
RAIL_C = "200p"
STEPS_PER_PERIOD = 50
# vctrl moves to a new step in this time; the ring settles for whole cycles after it
STEP_EDGE = 0.2e-9
# the last periods of a settled ring agree far better than this
STEADY = 2e-3
# ngspice reads this from its working folder; without it, expanding the kit's device
# wrappers of several rings takes minutes before the run starts
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class ShortRun(ValueError):
    """Too few edges in a window, or last periods that have not settled."""


@dataclass(frozen=True)
class Ring:
    """window is one length for every step of volts, or a length for each."""
    band: int
    volts: tuple
    window: float | tuple

    def windows(self):
        lengths = np.asarray(self.window, dtype=float)
        if lengths.ndim == 0:
            lengths = np.full(len(self.volts), float(lengths))
        if lengths.shape != (len(self.volts),) or not np.all(lengths > 0):
            raise ValueError(f"ring of band {self.band} needs one positive window a step, not {self.window}")
        return lengths


def schedule(ring, start=0.0):
    """Window edges and the vctrl pwl of one ring: window k holds volts[k] after the windows before it."""
    edges = start + np.concatenate(([0.0], np.cumsum(ring.windows())))
    points = [(0.0, ring.volts[0])]
    for index, volts in enumerate(ring.volts[1:], 1):
        points += [(edges[index], ring.volts[index - 1]), (edges[index] + STEP_EDGE, volts)]
    return edges, points


def ring_lines(index, ring):
    if ring.band not in range(8):
        raise ValueError(f"band {ring.band} is not 0 to 7")
    _, points = schedule(ring)
    held = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    taps = " ".join(f"ph{k}_{index}" for k in range(8))
    lines = [
        f"* ring {index}: band {ring.band}, its own rail",
        f"vring{index} rail_pin{index} 0 {{vring}}",
        f"rring{index} rail_pin{index} vreg{index} {RAIL_R}",
        f"cring{index} vreg{index} 0 {RAIL_C}",
        f"rrefp{index} 0 refp{index} 100",
        f"rrefn{index} vreg{index} refn{index} 100",
        f"rsel{index} 0 sel{index} 100",
    ]
    for bit in range(3):
        level = "logic" if (ring.band >> bit) & 1 else "0"
        lines.append(f"rb{bit}_{index} {level} b{bit}_{index} 100")
    lines += [
        f"vctrl{index} vctrl_drive{index} 0 pwl({held})",
        f"rctrl{index} vctrl_drive{index} vctrl{index} 100",
        f"xring{index} refp{index} refn{index} refp{index} refn{index} sel{index} b0_{index} b1_{index} b2_{index}"
        f" vctrl{index} {taps} s1_{index} fbp_{index} fbn_{index} vreg{index} 0 ring",
    ]
    lines += [f"cload{k}_{index} ph{k}_{index} 0 {TAP_LOAD}" for k in range(8)]
    # the analog top's sampler takes both feedback nodes; here it is idle, its clock at the quiet reference
    lines.append(f"xsample{index} refp{index} refn{index} fbp_{index} fbn_{index} early_{index} vreg{index} 0 bbsampler")
    # a differential kick on stage one starts every ring the same way
    lines.append(f".ic v(s1_{index})={{vring}} v(xring{index}.out1_n)=0")
    return lines


def time_step(fastest_hz):
    return 1 / (STEPS_PER_PERIOD * fastest_hz)


def deck(title, rings, fastest_hz):
    """Rings side by side, each on its own rail, for as long as the longest schedule; the time step
    gives the fastest ring STEPS_PER_PERIOD steps a cycle. Rings in one deck cost more than apart
    (two rings 2.6 times one), so a bench that may runs one ring a deck."""
    if not rings:
        raise ValueError("a ring deck needs at least one ring")
    step = time_step(fastest_hz)
    # one step past the last window, so that the run covers it whole
    stop = max(float(np.sum(ring.windows())) for ring in rings) + step
    lines = [title, spice.preamble(), f'.include "{ROOT / "blocks" / "ring.sp"}"', "vlogic logic 0 {vdd}"]
    saves = []
    for index, ring in enumerate(rings):
        lines += ring_lines(index, ring)
        saves += [f"v(fbp_{index})", f"v(fbn_{index})", f"v(vreg{index})"]
    lines += [
        ".options method=trap klu",
        f".save {' '.join(saves)}",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_frequency(edges, t_from, t_to, settle, cycles, name):
    """Mean frequency over the last cycles of a window, after settle of it has passed."""
    inside = edges[(edges >= t_from + settle) & (edges <= t_to)]
    if len(inside) < cycles + 1:
        raise ShortRun(f"{name} made {len(inside)} rising edges after settling, {cycles + 1} are needed")
    periods = measure.periods(inside[-cycles - 1:])
    if np.ptp(periods) > STEADY * periods.mean():
        raise ShortRun(f"{name} has not settled, its last periods spread {np.ptp(periods) * 1e12:.2f} ps")
    return 1 / periods.mean()


@dataclass(frozen=True)
class Reading:
    hertz: np.ndarray
    rail: np.ndarray


def read(raw, index, ring, settle, cycles):
    """Frequency and mean rail of ring index in each of its windows."""
    t = raw["time"]
    edges = measure.crossings(t, raw[f"v(fbp_{index})"] - raw[f"v(fbn_{index})"], 0.0, "rise")
    bounds, _ = schedule(ring)
    hertz, rail = [], []
    for k, volts in enumerate(ring.volts):
        name = f"band {ring.band} at {volts:.2f} V"
        hertz.append(window_frequency(edges, bounds[k], bounds[k + 1], settle, cycles, name))
        # the last window ends at the run's end, which rounding may put a hair before it
        end = min(bounds[k + 1], t[-1])
        rail.append(measure.average_power(t, raw[f"v(vreg{index})"], 1.0, bounds[k] + settle, end))
    return Reading(np.array(hertz), np.array(rail))


def prepare(folder):
    """The start-up file, which ngspice reads from its working folder: a bench of ring decks works there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


def counted_windows(slowest_hz, cycles, settle_edges, start_edges):
    """Window lengths that hold, at the slowest frequency expected at each step, the edges skipped
    after the step (start_edges after the kick of the first), cycles + 1 edges and the part period
    before the first edge."""
    slowest_hz = np.asarray(slowest_hz, dtype=float)
    if slowest_hz.ndim != 1 or not np.all(slowest_hz > 0):
        raise ValueError(f"expected frequencies must be positive, one a step: {slowest_hz}")
    skipped = np.full(len(slowest_hz), settle_edges)
    skipped[0] = start_edges
    return tuple(float(w) for w in (skipped + cycles + 1) / slowest_hz)


def read_counted(raw, index, ring, cycles, settle_edges, start_edges):
    """Frequency and mean rail of ring index in each of its windows, over the last cycles of the
    window, after at least settle_edges rising edges from the step (start_edges in the first window,
    after the kick); the rail is averaged over the same cycles."""
    t = raw["time"]
    edges = measure.crossings(t, raw[f"v(fbp_{index})"] - raw[f"v(fbn_{index})"], 0.0, "rise")
    bounds, _ = schedule(ring)
    hertz, rail = [], []
    for k, volts in enumerate(ring.volts):
        name = f"band {ring.band} at {volts:.2f} V"
        inside = edges[(edges > bounds[k]) & (edges <= bounds[k + 1])]
        skipped = start_edges if k == 0 else settle_edges
        if len(inside) < skipped + cycles + 1:
            raise ShortRun(f"{name} made {len(inside)} rising edges in its window, {skipped + cycles + 1} are needed")
        used = inside[-cycles - 1:]
        periods = measure.periods(used)
        if np.ptp(periods) > STEADY * periods.mean():
            raise ShortRun(f"{name} has not settled, its last periods spread {np.ptp(periods) * 1e12:.2f} ps")
        hertz.append(1 / periods.mean())
        rail.append(measure.average_power(t, raw[f"v(vreg{index})"], 1.0, used[0], used[-1]))
    return Reading(np.array(hertz), np.array(rail))


@dataclass(frozen=True)
class Count:
    """Edges of counted windows: cycles measured, edges skipped after a step and after the kick."""
    cycles: int
    settle_edges: int
    start_edges: int


class BadReading(RuntimeError):
    """A ring run that can't be read, or a ring that outran its time step twice."""


# a ring faster than its time step allows runs again at its own frequency and this margin
STEP_MARGIN = 1.02


def counted_ring(band, volts, slowest_hz, count, length=1):
    """One ring over volts, its windows sized from the slowest frequency expected at each step and
    made length times as long."""
    windows = counted_windows(slowest_hz, count.cycles, count.settle_edges, count.start_edges)
    return Ring(band, tuple(float(v) for v in volts), tuple(length * w for w in windows))


def measure_band(folder, name, band, volts, slowest_hz, fastest_hz, count, run=None):
    """The band's reading at volts from one ring a deck on its own rail. A short or unsettled run goes
    again twice as long, then twice as long at half the step; a ring faster than its step allows goes
    again at its own frequency. Runs are named name, name_long, name_long_fine, name_step."""
    run = run or spice.run
    length, step_hz, runs = 1, float(fastest_hz), []
    while True:
        ring = counted_ring(band, volts, slowest_hz, count, length)
        raw = run(deck(f"{name}: band {band}, its own rail", [ring], step_hz), folder,
                  name + "".join(f"_{r}" for r in runs))
        try:
            reading = read_counted(spice.read_raw(raw), 0, ring, count.cycles, count.settle_edges, count.start_edges)
        except ShortRun as error:
            if "long" not in runs:
                runs.append("long")
                length = 2
            elif "fine" not in runs:
                runs.append("fine")
                step_hz *= 2
            else:
                raise
            print(f"retry of band {band}, {runs[-1]}: {error}")
            continue
        except (spice.RawError, KeyError, ValueError) as error:
            raise BadReading(f"band {band}: unreadable result ({error})") from error
        if reading.hertz.max() > step_hz:
            if "step" in runs:
                raise BadReading(f"band {band} outran its time step twice")
            runs.append("step")
            step_hz = STEP_MARGIN * float(reading.hertz.max())
            print(f"retry of band {band}, step: {reading.hertz.max() / 1e6:.1f} MHz is faster than its time step allows")
            continue
        return reading
