"""Static offset of detector, pump and sampler at the mux, after the trim search, at the lock point
of N f_ref (doc/offset.rst). Usage: offset.py [N]; N is 7 unless given."""
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from milregmdll import measure, model, ringdeck, spice, top  # noqa: E402
import offset_train as trains  # noqa: E402

BITS = trains.BITS
FIRST_CODE = 1 << (BITS - 1)
TOP_CODE = trains.TOP_CODE

# ring decks' time step, set for the fastest band at vmid at ff (doc/offset.rst)
RING_HZ = 1.0e9
# band screen: a band at vmid on a ring alone
SCREEN_WINDOW = 9.5e-9
SCREEN_SETTLE = 2.5e-9
SCREEN_CYCLES = 2
# the sweep brackets the lock with two points about an estimate from the vmid reading, which
# assumes REL_SLOPE of relative tuning slope; a miss moves the pair by a secant
SWEEP_GAP = 0.03
SWEEP_REACH = 1.35
REL_SLOPE = 0.6
SWEEP_DECKS = 3
SWEEP_SETTLE_PERIODS = 2.5
SWEEP_CYCLES = 3
SWEEP_SLACK = 1.1

# time steps: coarse for the null's bracket and the locks of code 16 and the end code, fine for
# the null and the final lock (doc/offset.rst)
COARSE = 10e-12
FINE = 5e-12
# placement of the feedback source less the skew at the mux, before any train has measured it
PLACE_TO_MUX = 70e-12
# the ring whose out3 and out2 the feedback stage replays runs at the lock point for this many of its
# cycles from its kick, at 5 ps steps; its last full period is replayed
REPLAY_CYCLES = 6.3
REPLAY_HZ = 4e9
# the replay's grid, one for all four sources, at the coarse trains' time step
REPLAY_STEP = 10e-12
# code 16's train scans the sampler from late to early in 8 ps steps; it is extended by this grid
# again on the side the null lies on, up to NULL_SPAN either side
GRID_A = tuple(x * 1e-12 for x in (8, 0, -8, -16, -24))
GRID_SPACING = 8e-12
NULL_SPAN = 64e-12
# the fine null grid takes this many points inside the coarse bracket
FINE_POINTS = 3
FINE_WIDTH = 3e-12
# a lock found this far beyond the placements of its code is placed again
EXTRAPOLATED = 3e-12
# lock placements again about an estimate, and the end code's first pair about its prior
REFINE_HALF = 3e-12
REFINE_SHARE = 0.15
REFINES = 2
END_HALF = 10e-12
# lock skew from code 16 to code 0 and to code 31 before the end code's train has measured it
REACH_DOWN = 95e-12
REACH_UP = 80e-12
# the final code's lock lies between two of its readings no more than BRACKET apart; pairs of
# readings PAIR_HALF either side of an estimate, up to FINAL_TRAINS trains
BRACKET = 2e-12
PAIR_HALF = 0.6e-12
FINAL_TRAINS = 3
# decided votes may overlap by this much (timing noise of the runs); more is a contradiction
VOTE_OVERLAP = 0.3e-12
# a sample that has not settled in this many trains fails
MAX_TRAINS = 9


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class CpuClock:
    """CPU seconds of the ngspice runs, booked to the part of the bench that asked for them."""

    def __init__(self):
        self.parts = {"operating point": 0.0, "trim": 0.0, "null": 0.0}

    def book(self, shares, seconds):
        total = sum(shares.values())
        for part, count in shares.items():
            self.parts[part] += seconds * count / total


# operating point

class Screen:
    """Each band at vmid on a ring alone, read when the band search first asks for it."""

    def __init__(self, run_ring):
        self.run_ring = run_ring
        self.hertz, self.rail = {}, {}

    def __contains__(self, band):
        return band in top.BANDS

    def __getitem__(self, band):
        if band not in top.BANDS:
            raise KeyError(band)
        if band not in self.hertz:
            ring = ringdeck.Ring(band, (top.VMID,), SCREEN_WINDOW)
            found = self.run_ring(f"screen_band{band}", ring, RING_HZ, SCREEN_SETTLE, SCREEN_CYCLES)
            self.hertz[band], self.rail[band] = float(found.hertz[0]), float(found.rail[0])
        return top.Screened(self.hertz[band])


def sweep_estimate(points, target):
    """vctrl for target: a secant through the two points nearest it in frequency, or, from the vmid
    reading alone, REL_SLOPE of relative slope."""
    volts = sorted(points)
    if len(volts) == 1:
        v, f = volts[0], points[volts[0]]
        return v + (1 - target / f) / REL_SLOPE
    nearest = sorted(volts, key=lambda v: abs(points[v] - target))[:2]
    (v1, f1), (v2, f2) = ((v, points[v]) for v in nearest)
    if not f1 != f2:
        raise ValueError(f"the ring reads {f1 / 1e6:.2f} MHz at both {v1:.3f} and {v2:.3f} V")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def sweep_pair(estimate, first=False):
    """Two vctrl points about an estimate. The first pair reaches from half to SWEEP_REACH times the
    estimate's distance from vmid, which covers relative slopes of 0.45 to 1.2 per volt."""
    low, high = model.VCTRL_RANGE
    a, b = estimate - SWEEP_GAP, estimate + SWEEP_GAP
    if first:
        d = estimate - top.VMID
        a, b = sorted((top.VMID + 0.5 * d, top.VMID + SWEEP_REACH * d))
        if b - a < 2 * SWEEP_GAP:
            a, b = (a + b) / 2 - SWEEP_GAP, (a + b) / 2 + SWEEP_GAP
    a, b = max(a, low), min(b, high)
    if b - a < 2 * SWEEP_GAP:
        a, b = (low, low + 2 * SWEEP_GAP) if a <= low else (high - 2 * SWEEP_GAP, high)
    return round(a, 4), round(b, 4)


def bracketed(points, target):
    hertz = np.array([points[v] for v in sorted(points)])
    return hertz.min() <= target <= hertz.max()


class Sweep:
    """The tuning curve of a band near N f_ref, from pairs of points that close in on it."""

    def __init__(self, screen, run_ring, n):
        self.screen, self.run_ring, self.n = screen, run_ring, n
        self.points, self.rails, self.rings = {}, {}, {}

    def __call__(self, band):
        if band in self.rings:
            return self.rings[band]
        target = self.n * top.F_REF
        f_mid = self.screen[band].frequency(top.VMID)
        points, rails = {}, {}
        estimate = sweep_estimate({top.VMID: f_mid}, target)
        for attempt in range(SWEEP_DECKS):
            pair = sweep_pair(estimate, first=attempt == 0)
            if all(v in points for v in pair):
                break
            # the window holds the slowest point's periods, from a linear guess of the curve
            slowest = min(target, f_mid * (1 - REL_SLOPE * (max(pair) - top.VMID)))
            window = (SWEEP_SETTLE_PERIODS + SWEEP_CYCLES + 1.5) * SWEEP_SLACK / max(slowest, 0.3 * target)
            ring = ringdeck.Ring(band, pair, window)
            found = self.run_ring(f"sweep_band{band}_{attempt + 1}", ring, RING_HZ,
                                  SWEEP_SETTLE_PERIODS / target, SWEEP_CYCLES)
            for v, f, rail in zip(pair, found.hertz, found.rail):
                points[v], rails[v] = float(f), float(rail)
            if bracketed(points, target):
                break
            estimate = sweep_estimate(points, target)
        self.points[band], self.rails[band] = points, rails
        volts = sorted(points)
        self.rings[band] = model.Ring(volts, [points[v] for v in volts])
        return self.rings[band]

    def rail_at(self, band, v):
        volts = sorted(self.rails[band])
        return float(np.interp(v, volts, [self.rails[band][x] for x in volts]))


# the replayed ring

def replay_from(raw, ring_period):
    """The feedback stage's inputs from a ring run: out3 and out2 about the last rising crossing of
    the feedback pair that has a full period of the run before it."""
    t = raw["time"]
    edges = measure.crossings(t, raw["v(fbp_0)"] - raw["v(fbn_0)"], 0.0, "rise")
    edges = edges[edges < t[-1] - 0.5 * ring_period]
    if len(edges) < 4:
        raise ValueError(f"the replayed ring made {len(edges)} rising edges, four are needed")
    periods = np.diff(edges[-4:])
    if np.ptp(periods) > ringdeck.STEADY * periods.mean():
        raise ValueError(f"the replayed ring has not settled, its last periods spread {np.ptp(periods) * 1e12:.2f} ps")
    t0, period = edges[-1], float(periods.mean())
    times, volts = {}, {}
    for node in trains.REPLAYED.values():
        other = node[:-1] + ("p" if node.endswith("n") else "n")
        v = raw[f"v(xring0.{node})"]
        crossings = np.sort(np.concatenate([measure.crossings(t, v - raw[f"v(xring0.{other})"], 0.0, edge)
                                            for edge in ("rise", "fall")]))
        # the crossing that leads t0 by less than half a period is this edge's; the window starts
        # half way between the two crossings a period before it
        lead = crossings[(crossings < t0) & (crossings > t0 - 0.5 * period)]
        if len(lead) != 1:
            raise ValueError(f"{node} crosses {len(lead)} times in the half period before the feedback edge")
        before = crossings[crossings < lead[0] - 0.25 * period]
        if len(before) < 2:
            raise ValueError(f"{node} has too few crossings before the replayed edge")
        # all four on one grid from t0, so that their corners fall on common time steps
        first = np.ceil(((before[-1] + before[-2]) / 2 - t0) / REPLAY_STEP)
        grid = t0 + REPLAY_STEP * (first + np.arange(int(round(period / REPLAY_STEP)) + 1))
        if grid[0] < t[0] or grid[-1] > t[-1]:
            raise ValueError(f"the replay of {node} runs outside the ring run")
        times[node] = grid - t0
        volts[node] = np.interp(grid, t, v)
    return trains.Replay(times, volts), period


# the trim and the null

@dataclass(frozen=True)
class Lock:
    skew: float
    beyond: float


class Curve:
    """Charge per cycle against skew at the mux for one code: straight between readings, and along
    the outermost pair beyond them. The charge falls as the feedback edge comes later."""

    def __init__(self, code, readings):
        self.code = code
        readings = sorted(readings, key=lambda r: r.at_mux)
        self.readings = readings
        self.x = np.array([r.at_mux for r in readings])
        self.q = np.array([r.charge for r in readings])
        if len(self.x) < 2:
            raise ValueError(f"code {code} has {len(self.x)} reading, a line needs two")
        if not (np.all(np.isfinite(self.x)) and np.all(np.isfinite(self.q))):
            raise ValueError(f"code {code} has readings that are not numbers")
        if np.any(np.diff(self.x) <= 0.01e-12):
            raise ValueError(f"code {code} has two readings at one skew")
        if np.any(np.diff(self.q) >= 0):
            at = self.x[1:][np.diff(self.q) >= 0][0]
            raise ValueError(f"code {code}: the pump's charge does not fall with skew near {at * 1e12:.2f} ps")

    def slope(self, x):
        index = int(np.clip(np.searchsorted(self.x, x) - 1, 0, len(self.x) - 2))
        return (self.q[index + 1] - self.q[index]) / (self.x[index + 1] - self.x[index])

    def charge(self, x):
        index = int(np.clip(np.searchsorted(self.x, x) - 1, 0, len(self.x) - 2))
        return float(self.q[index] + self.slope(x) * (x - self.x[index]))

    def lock(self, shift=0.0):
        """Skew where charge + shift is zero, and how far it lies beyond the readings."""
        q = self.q + shift
        if q[0] >= 0 >= q[-1]:
            index = int(np.flatnonzero((q[:-1] >= 0) & (q[1:] <= 0))[0])
            x0, x1, q0, q1 = self.x[index], self.x[index + 1], q[index], q[index + 1]
            return Lock(float(x0 + q0 * (x1 - x0) / (q0 - q1)), 0.0)
        end = slice(0, 2) if q[0] < 0 else slice(-2, None)
        (x0, x1), (q0, q1) = self.x[end], q[end]
        skew = float(x0 + q0 * (x1 - x0) / (q0 - q1))
        return Lock(skew, float(max(self.x[0] - skew, skew - self.x[-1])))


@dataclass(frozen=True)
class Null:
    value: float
    low: float
    high: float
    undecided: int


def null_from(readings):
    """The sampler's null from the votes of any codes: between the latest early and the earliest late
    vote, or at the undecided votes between them, which the metastable window puts at the null. None
    when every decided vote lies on one side."""
    early = [r.at_mux for r in readings if r.early is True]
    late = [r.at_mux for r in readings if r.early is False]
    if not early or not late:
        return None
    low, high = max(early), min(late)
    if low > high + VOTE_OVERLAP:
        raise ValueError(f"the sampler votes early at {low * 1e12:.2f} ps and late at {high * 1e12:.2f} ps")
    if low >= high:
        return Null((low + high) / 2, high, low, 0)
    undecided = [r.at_mux for r in readings if r.early is None and low < r.at_mux < high]
    value = float(np.mean(undecided)) if undecided else (low + high) / 2
    return Null(value, low, high, len(undecided))


class CodeLine:
    """Charge per cycle at one skew against the code: straight between the codes read, since each
    trim bit adds half units of up current; along the outermost pair beyond them."""

    def __init__(self, charges):
        if len(charges) < 2:
            raise ValueError(f"the trim line needs two codes, it has {len(charges)}")
        self.codes = np.array(sorted(charges), dtype=float)
        self.q = np.array([charges[c] for c in sorted(charges)])
        if not np.all(np.isfinite(self.q)):
            raise ValueError("the trim line holds a charge that is not a number")
        if np.any(np.diff(self.q) <= 0):
            raise ValueError("the pump's charge at the null does not rise with the trim code")

    def per_code(self, code):
        index = int(np.clip(np.searchsorted(self.codes, code) - 1, 0, len(self.codes) - 2))
        return (self.q[index + 1] - self.q[index]) / (self.codes[index + 1] - self.codes[index])

    def charge(self, code):
        index = int(np.clip(np.searchsorted(self.codes, code) - 1, 0, len(self.codes) - 2))
        return float(self.q[index] + self.per_code(code) * (code - self.codes[index]))


def successive_approximation(early):
    """The logic's search from code 16 on the votes: a bit stays where the code votes early (its lock
    skew below the sampler's null). Returns the code and the codes visited."""
    code, bit, visited = FIRST_CODE, FIRST_CODE, []
    for index in range(BITS):
        visited.append(code)
        if not early(code):
            code -= bit
        bit //= 2
        if index < BITS - 1:
            code += bit
    return code, visited


def across(code, early):
    """The final code's neighbour on the other side of the null, None at the end of the range."""
    if early(code):
        return code + 1 if code < TOP_CODE else None
    return code - 1 if code > 0 else None


def nearer(code, neighbour, lock_of, null):
    """Of the final code and its neighbour across the null, the one whose lock skew is nearer it."""
    if neighbour is None:
        return code
    return code if abs(lock_of(code) - null) <= abs(lock_of(neighbour) - null) else neighbour


def end_code(untrimmed):
    """The end of the trim toward which code 16's lock skew is trimmed toward zero."""
    return 0 if untrimmed > 0 else TOP_CODE


class TrimBench:
    """Trains of one code each (a code change takes longer than a cycle to settle), the readings of
    all of them, and the placement that puts the feedback edge at a skew at the mux."""

    def __init__(self, run_train, replay):
        self.run_train = run_train
        self.replay = replay
        self.readings, self.trains, self.cycles = [], [], 0

    def place(self, mux):
        if len(self.readings) < 2:
            offset = PLACE_TO_MUX if not self.readings else self.readings[0].place - self.readings[0].at_mux
            return mux + offset
        place = np.array([r.place for r in self.readings])
        at = np.array([r.at_mux for r in self.readings])
        if np.ptp(at) < 1e-12:
            return mux + float(np.mean(place - at))
        gain, offset = np.polyfit(at, place, 1)
        return float(gain * mux + offset)

    def train(self, code, targets, purposes, step=COARSE, warm_up=True):
        if len(self.trains) >= MAX_TRAINS:
            raise ValueError(f"the search has not settled in {MAX_TRAINS} trains")
        cycles = tuple(trains.Cycle(code, self.place(x)) for x in targets)
        if warm_up:
            purposes = [purposes[0]] + list(purposes)
        found = self.run_train(trains.Train(cycles, self.replay, max_step=step, warm_up=warm_up), purposes)
        self.cycles += len(purposes)
        self.trains.append((code, step, found))
        self.readings += found
        return found

    def of(self, code):
        return [r for r in self.readings if r.code == code]

    def curve(self, code):
        """The code's curve from one train: of its trains at its finest time step, the one with the
        most settled readings, the later on a tie. Trains are not mixed (see final_lock)."""
        ran = [(step, [r for r in found if r.settled]) for c, step, found in self.trains if c == code]
        if not ran:
            raise ValueError(f"code {code} has no readings")
        finest = min(step for step, _ in ran)
        readings = max((found for step, found in reversed(ran) if step == finest), key=len)
        return Curve(code, readings)

    def null(self):
        """The null from the fine trains' votes, or with the coarse ones where those lie on one side."""
        fine = [r for _, step, found in self.trains if step == FINE for r in found]
        return null_from(fine) or null_from(self.readings)


def bracket(curve):
    """Lock skew between adjacent readings that bracket zero charge no more than BRACKET apart, the
    nearer of them and the slope between them; None where no such pair exists."""
    for index in range(len(curve.x) - 1):
        (x0, x1), (q0, q1) = curve.x[index:index + 2], curve.q[index:index + 2]
        if q0 >= 0 >= q1 and x1 - x0 <= BRACKET:
            skew = float(x0 + q0 * (x1 - x0) / (q0 - q1))
            pair = [curve.readings[index], curve.readings[index + 1]]
            return skew, min(pair, key=lambda r: abs(r.at_mux - skew)), float((q1 - q0) / (x1 - x0))
    return None


def final_lock(bench, code, guess):
    """The final code's lock between two readings of one train close about it: pairs placed at the
    estimate until one brackets it. Readings of different trains are not mixed, since a train's
    first reading sits a few hundredths of a fC from a later one's at the same skew."""
    for attempt in range(FINAL_TRAINS + 1):
        ran = [[r for r in found if r.settled] for c, step, found in reversed(bench.trains)
               if c == code and step == FINE]
        for readings in ran:
            try:
                found = bracket(Curve(code, readings))
            except ValueError:
                continue
            if found:
                return found
        if attempt == FINAL_TRAINS:
            break
        for readings in ran:
            try:
                guess = Curve(code, readings).lock().skew
                break
            except ValueError:
                continue
        bench.train(code, [guess - PAIR_HALF, guess + PAIR_HALF], ["trim"] * 2, FINE)
    raise ValueError(f"code {code}'s lock is not bracketed within {BRACKET * 1e12:.1f} ps"
                     f" after {FINAL_TRAINS} pairs")


def fine_grid(null):
    """FINE_POINTS skews evenly inside the coarse bracket, or across FINE_WIDTH about a null that an
    undecided vote or a narrower bracket already holds."""
    low, high = null.low, null.high
    if high - low < FINE_WIDTH:
        low, high = null.value - FINE_WIDTH / 2, null.value + FINE_WIDTH / 2
    return [low + (high - low) * (k + 1) / (FINE_POINTS + 1) for k in range(FINE_POINTS)]


def first_null(bench):
    """Code 16 scans the sampler from late to early, and again beyond where every vote lay on one side.
    A first cycle of its own measures where a placement lands at the mux, since the replayed ring's
    edge does not share refbuf's delay."""
    bench.train(FIRST_CODE, [0.0], ["null"], warm_up=False)
    bench.train(FIRST_CODE, GRID_A, ["null"] * len(GRID_A), warm_up=False)
    null = null_from(bench.readings)
    while null is None:
        late = all(r.early is False for r in bench.readings if r.early is not None)
        skews = [r.at_mux for r in bench.of(FIRST_CODE)]
        edge = min(skews) if late else max(skews)
        if abs(edge) >= NULL_SPAN:
            raise ValueError(f"the sampler votes {'late' if late else 'early'} at every skew to {edge * 1e12:.1f} ps")
        more = [edge + (-1 if late else 1) * GRID_SPACING * k for k in range(1, 4)]
        bench.train(FIRST_CODE, more, ["null"] * len(more))
        null = null_from(bench.readings)
    return null


def lock_near(bench, code, readings):
    """A lock from readings of one code, placed again with a pair about its estimate while it lies
    beyond them; the pair's width grows with the distance, since the charge line bends slowly.
    Each estimate comes from one train's readings."""
    found = Curve(code, readings).lock()
    for _ in range(REFINES):
        if found.beyond <= EXTRAPOLATED:
            return found.skew, readings
        half = max(REFINE_HALF, REFINE_SHARE * found.beyond)
        readings = bench.train(code, [found.skew - half, found.skew + half], ["trim"] * 2)
        found = Curve(code, readings).lock()
    if found.beyond > EXTRAPOLATED:
        raise ValueError(f"code {code}'s lock lies {found.beyond * 1e12:.1f} ps beyond its readings"
                         f" after {REFINES} more pairs")
    return found.skew, readings


def search(bench):
    """The trim search on the charge line at the sampler's null, and the direct reading of the final
    code at its lock. Returns the figures and the search's path."""
    null = first_null(bench)
    x16, _ = lock_near(bench, FIRST_CODE, [r for r in bench.of(FIRST_CODE) if r.settled])

    # the end code: a pair about its lock, then its charge at the null
    end = end_code(x16)
    prior = x16 - REACH_DOWN if end == 0 else x16 + REACH_UP
    first = bench.train(end, [prior - END_HALF, prior + END_HALF, null.value], ["trim"] * 3)
    x_end, near_end = lock_near(bench, end, first[:2])
    at_null = first[2]
    lock_side = min(near_end, key=lambda r: abs(r.at_mux - at_null.at_mux))
    end_slope = (at_null.charge - lock_side.charge) / (at_null.at_mux - lock_side.at_mux)

    def line_at(m, codes):
        charges = {}
        for code in codes:
            if code == end:
                charges[code] = at_null.charge + end_slope * (m - at_null.at_mux)
            else:
                charges[code] = bench.curve(code).charge(m)
        return CodeLine(charges)

    def choose(m, line, local):
        """Search on the line at m; lock skews near m from local's curve moved along the line."""
        def early(code):
            return line.charge(code) < 0

        code, visited = successive_approximation(early)
        neighbour = across(code, early)
        curve = bench.curve(local)

        def lock_of(c):
            return curve.lock(line.charge(c) - line.charge(local)).skew

        return nearer(code, neighbour, lock_of, m), code, neighbour, visited, lock_of

    # a first choice on the coarse null; that code scans the null finely and reads a pair about its
    # expected lock, in one sweep of small steps
    line = line_at(null.value, [FIRST_CODE, end])
    chosen, *_, predict = choose(null.value, line, FIRST_CODE)
    pair = [predict(chosen) - PAIR_HALF, predict(chosen) + PAIR_HALF]
    grid = [x for x in fine_grid(null) if min(abs(x - p) for p in pair) > 0.5e-12]
    # the sweep starts at the grid's end far from the pair, whose first charge is not read
    targets = sorted(grid + pair, key=lambda x: x if pair[0] > null.value else -x)
    bench.train(chosen, targets, ["trim" if x in pair else "null" for x in targets], FINE, warm_up=False)
    null = bench.null()
    line = line_at(null.value, sorted({FIRST_CODE, end, chosen}))
    final, code, neighbour, visited, lock_of = choose(null.value, line, chosen)
    skew, near, slope = final_lock(bench, final, lock_of(final))
    null = bench.null()

    reach = abs(x16 - x_end)
    if not reach > 0:
        raise ValueError("the end code moves the lock skew by nothing")
    found = {
        "trimmed_ps": abs(skew) * 1e12,
        "untrimmed_share": x16 / reach,
        "untrimmed_ps": x16 * 1e12,
        "offset_final_ps": skew * 1e12,
        "predicted_final_ps": predict(final) * 1e12,
        "single_final_ps": near.single * 1e12,
        "final_code": final,
        "search_code": code,
        "end_code": end,
        "reach_ps": reach * 1e12,
        "step_ps": reach / abs(end - FIRST_CODE) * 1e12,
        "final_step_ps": line.per_code(final) / -slope * 1e12,
        "end_lock_ps": x_end * 1e12,
        "sampler_null_ps": null.value * 1e12,
        "null_bracket_ps": (null.high - null.low) * 1e12,
        "tapbuf_ref_delay_ps": near.ref_tap * 1e12,
        "tapbuf_fb_delay_ps": near.fb_tap * 1e12,
        "refbuf_delay_ps": near.refbuf * 1e12,
        "runs": len(bench.trains),
        "cycles": bench.cycles,
    }
    return found, {"visited": visited, "neighbour": neighbour}


def measure_corner(corner, n):
    folder = corner.folder
    ringdeck.prepare(folder)
    clock = CpuClock()
    template = trains.DECK.read_text()

    def run_ring(name, ring, fastest, settle, cycles):
        start = cpu_seconds()
        raw = spice.run(ringdeck.deck(f"offset bench {name}", [ring], fastest), folder, name)
        try:
            found = ringdeck.read(spice.read_raw(raw), 0, ring, settle, cycles)
        except ringdeck.ShortRun as error:
            raise ValueError(f"{name}: {error}") from None
        clock.book({"operating point": 1}, cpu_seconds() - start)
        print(f"{name}: " + ", ".join(f"{v:.3f} V {f / 1e6:.2f} MHz rail {r:.4f} V"
                                      for v, f, r in zip(ring.volts, found.hertz, found.rail)))
        return found

    screen = Screen(run_ring)
    sweep = Sweep(screen, run_ring, n)
    band = top.choose_band(screen, n, sweep)
    v_lock = model.lock_point(model.LoopParams(n=n, f_ref=top.F_REF, ring=sweep(band)))
    hertz = float(sweep(band).frequency(v_lock))
    rail = sweep.rail_at(band, v_lock)
    print(f"operating point: band {band}, vctrl {v_lock:.4f} V, ring {hertz / 1e6:.2f} MHz, rail {rail:.4f} V")

    start = cpu_seconds()
    ring = ringdeck.Ring(band, (v_lock,), REPLAY_CYCLES / hertz)
    text = ringdeck.deck("offset bench replayed ring", [ring], REPLAY_HZ)
    inner = " ".join(f"v(xring0.{node[:-1]}{side})" for node in trains.REPLAYED.values() for side in "pn")
    text, count = re.subn(r"^\.save ", f".save {inner} ", text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the ring deck holds no .save line")
    replay, replay_period = replay_from(spice.read_raw(spice.run(text, folder, "replay_ring")), 1 / hertz)
    clock.book({"operating point": 1}, cpu_seconds() - start)
    print(f"replayed ring: period {replay_period * 1e12:.2f} ps")

    def run_train(train, purposes):
        start = cpu_seconds()
        index = len(bench.trains) + 1
        code = train.cycles[0].code
        deck = trains.deck(template, train, band, v_lock, corner.vdd, f", train {index}, code {code}")
        found = trains.read(spice.read_raw(spice.run(deck, folder, f"offset_train{index}_code{code}")), train)
        shares = {}
        for part in purposes:
            shares[part] = shares.get(part, 0) + 1
        clock.book(shares, cpu_seconds() - start)
        for r in found:
            vote = "undecided" if r.early is None else "early" if r.early else "late"
            print(f"train {index} code {code}: placement {r.place * 1e12:7.2f} ps, at the mux {r.at_mux * 1e12:7.2f} ps,"
                  f" charge {r.charge * 1e15:8.4f} fC, {vote} ({r.vote_level:.2f})")
        return found

    bench = TrimBench(run_train, replay)
    found, notes = search(bench)
    print(f"search: codes {', '.join(map(str, notes['visited']))}, ends on {found['search_code']},"
          f" neighbour across the null {notes['neighbour']}, final {found['final_code']}")
    print("cpu: " + ", ".join(f"{part} {seconds:.1f} s" for part, seconds in clock.parts.items()))
    figures = {"n": n, "band": band, "vctrl_v": v_lock, "ring_mhz": hertz / 1e6, "ring_rail_v": rail}
    figures.update(found)
    figures.update({"cpu_point_s": clock.parts["operating point"], "cpu_trim_s": clock.parts["trim"],
                    "cpu_null_s": clock.parts["null"]})
    top.report(figures)


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["5"], ["6"], ["7"]):
        raise SystemExit("usage: offset.py [5|6|7]")
    try:
        top.run("offset", measure_corner, int(sys.argv[1]) if len(sys.argv) == 2 else top.N_LOOP)
    except (spice.SpiceError, ValueError) as error:
        raise SystemExit(f"offset: {error}")
