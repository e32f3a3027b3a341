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
    band: int
    volts: tuple
    window: float


def schedule(ring, start=0.0):
    """Window edges and the vctrl pwl of one ring: window k holds volts[k] from start + k * window."""
    edges = start + ring.window * np.arange(len(ring.volts) + 1)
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


def deck(title, rings, fastest_hz):
    """Rings side by side, each on its own rail, for as long as the longest schedule; the time step
    gives the fastest ring STEPS_PER_PERIOD steps a cycle."""
    if not rings:
        raise ValueError("a ring deck needs at least one ring")
    stop = max(ring.window * len(ring.volts) for ring in rings)
    step = 1 / (STEPS_PER_PERIOD * fastest_hz)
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
