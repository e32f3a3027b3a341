"""A train of reference cycles on the offset deck: one feedback placement and one trim code a cycle."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milregmdll import measure, spice

DECK = Path(__file__).resolve().parent / "offset.sp"
PARAM_LINE = re.compile(r"^\.param band=.*$", re.MULTILINE)
CYCLE_LINE = re.compile(r"^\* cycles$", re.MULTILINE)
BITS = 5
TOP_CODE = (1 << BITS) - 1
# first reference edge at the source; the first cycle only brings detector, sampler and pump from
# their operating point to the state that a cycle leaves
FIRST_EDGE = 2.5e-9
EDGE = 100e-12
# a cycle's charge is counted from this share of the period before its source edge; the refbuf
# and tap delays put the pump's pulses 0.8 to 1.3 ns after it
WINDOW_BEFORE = 0.48
# crossings are looked for from this long before the source edge to this share of the period after it
SEARCH_BEFORE = 0.5e-9
SEARCH_AFTER = 0.4
VOTE_AFTER = 0.5
# a vote nearer mid-rail than this share of the rail is no decision
VOTE_MARGIN = 0.2
# the run goes on a little past the last window, so that rounding never cuts it
TAIL = 20e-12
# the feedback stage's inputs replay a ring's, placed so that its feedback edge comes this long
# after the feedback placement from the cycle's source edge, about refbuf's delay
REPLAY_LEAD = 0.5e-9
# the deck's sources for the feedback stage's mux and the ring nodes they replay (fbp is out4_n);
# they are behavioural, since every corner of a pwl source is a breakpoint, after which ngspice
# restarts at a tenth of the gap to the next
REPLAYED = {"bfbp fbsrc_p": "out3_n", "bfbn fbsrc_n": "out3_p", "bsfbp sfbsrc_p": "out2_n", "bsfbn sfbsrc_n": "out2_p"}


@dataclass(frozen=True)
class Cycle:
    code: int
    place: float


@dataclass(frozen=True)
class Reading:
    code: int
    place: float
    charge: float
    at_mux: float
    detector: float
    early: bool | None
    vote_level: float
    settled: bool
    single: float
    ref_tap: float
    fb_tap: float
    refbuf: float


@dataclass(frozen=True)
class Replay:
    """A ring's out3 and out2 pairs over one period each, in time from a rising crossing of its
    feedback pair: each pair from the midpoint between two of its crossings to one period later, so
    that a cycle's window starts and ends at one level and is held between cycles."""
    time: dict
    volts: dict

    def __post_init__(self):
        for node in REPLAYED.values():
            t, v = np.asarray(self.time[node]), np.asarray(self.volts[node])
            if t.ndim != 1 or t.shape != v.shape or len(t) < 10 or np.any(np.diff(t) <= 0):
                raise ValueError(f"the replay of {node} needs ten or more points at rising times")
            if not (np.all(np.isfinite(v)) and abs(v[-1] - v[0]) < 0.05):
                raise ValueError(f"the replay of {node} starts at {v[0]:.3f} V and ends at {v[-1]:.3f} V")

    @property
    def span(self):
        return (min(float(self.time[n][0]) for n in REPLAYED.values()),
                max(float(self.time[n][-1]) for n in REPLAYED.values()))


@dataclass(frozen=True)
class Train:
    """Cycles, the period and the longest time step. With warm_up a first cycle repeats the first
    of them unread; without, the first cycle's charge is read from the operating point and is marked
    unsettled, its vote stands."""
    cycles: tuple
    replay: Replay
    period: float = 5e-9
    max_step: float = 5e-12
    warm_up: bool = True

    def __post_init__(self):
        if not self.cycles:
            raise ValueError("a train needs at least one cycle")
        for cycle in self.cycles:
            if not (isinstance(cycle.code, int) and 0 <= cycle.code <= TOP_CODE):
                raise ValueError(f"trim code {cycle.code} is not 0 to {TOP_CODE}")
            if not abs(cycle.place) < 0.1 * self.period:
                raise ValueError(f"placement {cycle.place * 1e12:.1f} ps is not within a tenth of the period")
        early, late = self.replay.span
        if not (FIRST_EDGE + REPLAY_LEAD - 0.1 * self.period + early > 0
                and late - early < 0.8 * self.period and FIRST_EDGE >= WINDOW_BEFORE * self.period + EDGE - 1e-15):
            raise ValueError("the replayed ring period does not fit a cycle of the train")

    @property
    def all_cycles(self):
        return ((self.cycles[0],) if self.warm_up else ()) + tuple(self.cycles)

    def edge(self, index):
        """Source edge of measured cycle index (0 is the first after the warm-up cycle, if any)."""
        return FIRST_EDGE + (index + int(self.warm_up)) * self.period

    @property
    def stop(self):
        return self.edge(len(self.cycles) - 1) + (1 - WINDOW_BEFORE) * self.period + TAIL


def pwl(name, points):
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"{name} pwl({text})"


def cycle_lines(train, vdd):
    width = (1 - WINDOW_BEFORE) * train.period - 2 * EDGE
    # the reference starts high and falls where the cycle before would have, so that the first
    # cycle meets refbuf in the state a cycle leaves
    low = train.period - width - 2 * EDGE
    lines = [f"vref ref_source 0 pulse({vdd:.4f} 0 {max(FIRST_EDGE - EDGE - low, 0.0):.4e} {EDGE:.1e} {EDGE:.1e} {low:.4e} {train.period:.4e})"]
    for line, node in REPLAYED.items():
        times, volts = train.replay.time[node], train.replay.volts[node]
        points = [(0.0, float(volts[0]))]
        for index, cycle in enumerate(train.all_cycles):
            at = FIRST_EDGE + index * train.period + cycle.place + REPLAY_LEAD
            points += [(at + float(t), float(v)) for t, v in zip(times, volts)]
        text = ", ".join(f"{t:.6e}, {v:.4f}" for t, v in points)
        lines.append(f"{line} 0 v = pwl(time, {text})")
    # a code takes effect 0.4 of a period after the source edge of the cycle before, after its pulses
    for bit in range(BITS):
        level = [((cycle.code >> bit) & 1) * vdd for cycle in train.all_cycles]
        if len(set(level)) == 1:
            lines.append(f"vt{bit} t{bit}_source 0 {level[0]:.4f}")
            continue
        points = [(0.0, level[0])]
        for index in range(1, len(level)):
            if level[index] != level[index - 1]:
                at = FIRST_EDGE + (index - 0.6) * train.period
                points += [(at, level[index - 1]), (at + EDGE, level[index])]
        lines.append(pwl(f"vt{bit} t{bit}_source 0", points))
    lines.append(f".tran 2p {train.stop:.5e} 0 {train.max_step:.1e}")
    return lines


def deck(template, train, band, v_lock, vdd, title=""):
    if band not in range(8):
        raise ValueError(f"band {band} is not 0 to 7")
    text, count = PARAM_LINE.subn(f".param band={band} vlock={v_lock:.5f}", template)
    if count != 1:
        raise ValueError(f"{DECK.name} holds {count} '.param band=' lines, not one")
    text, count = CYCLE_LINE.subn(lambda _: "\n".join(cycle_lines(train, vdd)), text)
    if count != 1:
        raise ValueError(f"{DECK.name} holds {count} '* cycles' lines, not one")
    first, _, body = text.partition("\n")
    return f"{first}{title}\n{spice.preamble()}{body}"


def rising(t, v, level, after, before, name):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges > after) & (edges < before)]
    if len(edges) != 1:
        raise ValueError(f"{len(edges)} rising {name} between {after * 1e9:.3f} and {before * 1e9:.3f} ns, not one")
    return edges[0]


def read(raw, train):
    """One reading a measured cycle: charge into vctrl over the cycle, skew at the mux (differential
    crossing of fbp and fbn less that of refp and refn), skew at the detector and the vote."""
    t = raw["time"]
    rail, rail18 = raw["v(rail)"][0], raw["v(rail18)"][0]
    if not (rail > 0 and rail18 > 0):
        raise ValueError(f"rails at {rail:g} and {rail18:g} V")
    if not t[-1] >= train.stop * (1 - 1e-9):
        raise ValueError(f"the run ends at {t[-1] * 1e9:.3f} ns, before {train.stop * 1e9:.3f} ns")
    ref_diff = raw["v(refp)"] - raw["v(refn)"]
    fb_diff = raw["v(fbp)"] - raw["v(fbn)"]
    half = rail / 2
    readings = []
    for index, cycle in enumerate(train.cycles):
        edge = train.edge(index)
        start, stop = edge - WINDOW_BEFORE * train.period, edge + (1 - WINDOW_BEFORE) * train.period
        start = max(start, t[0])
        charge = measure.average_power(t, raw["i(vhold)"], 1.0, start, stop) * (stop - start)
        if not np.isfinite(charge):
            raise ValueError(f"cycle {index + 1}: the pump's charge is not a number")
        span = (edge - SEARCH_BEFORE, edge + SEARCH_AFTER * train.period)

        def at(signal, level, name):
            return rising(t, signal, level, *span, f"{name} in cycle {index + 1}")

        ref = at(ref_diff, 0.0, "reference crossings")
        fb = at(fb_diff, 0.0, "feedback crossings")
        ref_tap = at(raw["v(reftap)"], half, "reftap edges")
        fb_tap = at(raw["v(fbtap)"], half, "fbtap edges")
        vote = float(np.interp(edge + VOTE_AFTER * train.period, t, raw["v(early)"])) / rail
        if not -0.1 < vote < 1.1:
            raise ValueError(f"cycle {index + 1}: sampler output at {vote:.2f} of the rail")
        readings.append(Reading(
            code=cycle.code,
            place=cycle.place,
            charge=charge,
            at_mux=fb - ref,
            detector=fb_tap - ref_tap,
            early=None if VOTE_MARGIN < vote < 1 - VOTE_MARGIN else bool(vote > 0.5),
            vote_level=vote,
            settled=train.warm_up or index > 0,
            single=at(raw["v(fbp)"], half, "fbp edges") - at(raw["v(refp)"], half, "refp edges"),
            ref_tap=ref_tap - ref,
            fb_tap=fb_tap - fb,
            refbuf=ref - at(raw["v(ref_in)"], rail18 / 2, "ref_in edges"),
        ))
    return readings
