import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset  # noqa: E402
import offset_train as trains  # noqa: E402

from milregmdll import model, top  # noqa: E402

RAIL = 1.5
RAIL18 = 1.8
PS = 1e-12
FC = 1e-15


@pytest.fixture(autouse=True)
def signoff_files(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.sp"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))


# the train deck and its reading

RING_PERIOD = 1.4e-9


def a_replay(period=RING_PERIOD, points=141):
    """Sines for a ring's out3 and out2 pairs, one period each, as the bench reads them."""
    times, volts = {}, {}
    for node, lead in (("out3_n", 0.125), ("out3_p", 0.125), ("out2_n", 0.25), ("out2_p", 0.25)):
        t = np.linspace(-lead - 0.75, 0.25 - lead, points) * period
        sign = 1 if node.endswith("n") else -1
        times[node], volts[node] = t, 0.75 + sign * 0.7 * np.sin(2 * np.pi * (t / period + lead))
    return trains.Replay(times, volts)


REPLAY = a_replay()

def ramp(t, at, low, high, width=200e-12):
    return low + (high - low) * np.clip((t - at) / width + 0.5, 0, 1)


def pulses(t, edges, width, high):
    return sum(ramp(t, at, 0, high) - ramp(t, at + width, 0, high) for at in edges)


def raw_train(train, skews, charges, votes, refbuf=250e-12, taps=(40e-12, 50e-12), drop=None):
    """A run of the train: reference pairs crossing refbuf after each source edge, feedback pairs
    skew later, the pump's charge spread over 100 ps after the pulses, the vote level in each cycle."""
    t = np.linspace(0, train.stop, int(train.stop / 1e-12) + 1)
    starts = [trains.FIRST_EDGE + k * train.period for k in range(len(train.cycles) + 1)]
    width = 0.5 * train.period
    ref_at = [s + refbuf for s in starts]
    fb_at = [at + skew for at, skew in zip(ref_at, (skews[0],) + tuple(skews))]
    refp = pulses(t, ref_at, width, RAIL)
    fbp = pulses(t, fb_at, width, RAIL)
    if drop is not None:
        fbp = np.where(np.abs(t - fb_at[drop + 1] - 1e-9) < 2e-9, 0.0, fbp)
    current = np.zeros_like(t)
    early = np.zeros_like(t)
    for k, (q, level) in enumerate(zip(charges, votes)):
        at = ref_at[k + 1] + 0.5e-9
        current += np.where((t >= at) & (t < at + 100e-12), q / 100e-12, 0.0)
        span = (t >= starts[k + 1] + 0.2 * train.period) & (t < starts[k + 1] + 0.9 * train.period)
        early = np.where(span, level * RAIL, early)
    return {
        "time": t,
        "v(rail)": np.full_like(t, RAIL),
        "v(rail18)": np.full_like(t, RAIL18),
        "v(ref_in)": pulses(t, starts, width, RAIL18),
        "v(refp)": refp,
        "v(refn)": RAIL - refp,
        "v(fbp)": fbp,
        "v(fbn)": RAIL - fbp,
        "v(reftap)": pulses(t, [at + taps[0] for at in ref_at], width, RAIL),
        "v(fbtap)": pulses(t, [at + taps[1] for at in fb_at], width, RAIL),
        "v(early)": early,
        "i(vhold)": current,
    }


def a_train(places=(10, -5, 30), code=16):
    return trains.Train(tuple(trains.Cycle(code, p * PS) for p in places), REPLAY)


def test_read_known_answer():
    train = a_train()
    skews = (7 * PS, -12 * PS, 25 * PS)
    found = trains.read(raw_train(train, skews, (1 * FC, -2 * FC, 0.5 * FC), (1, 0, 0.5)), train)
    assert [r.at_mux / PS for r in found] == pytest.approx([7, -12, 25], abs=0.02)
    assert [r.charge / FC for r in found] == pytest.approx([1, -2, 0.5], abs=0.03)
    assert [r.early for r in found] == [True, False, None]
    assert found[0].detector == pytest.approx(7 * PS + 10 * PS, abs=0.05 * PS)
    assert found[0].ref_tap == pytest.approx(40 * PS, abs=0.05 * PS)
    assert found[0].refbuf == pytest.approx(250 * PS, abs=0.05 * PS)
    assert [r.place for r in found] == [c.place for c in train.cycles]


def test_read_fails_on_a_missing_feedback_edge():
    train = a_train()
    raw = raw_train(train, (0, 0, 0), (0, 0, 0), (1, 1, 1), drop=1)
    with pytest.raises(ValueError, match="feedback crossings in cycle 2"):
        trains.read(raw, train)


def test_read_fails_on_a_vote_off_the_rails_and_a_short_run():
    train = a_train()
    raw = raw_train(train, (0, 0, 0), (0, 0, 0), (1, 1.4, 1))
    with pytest.raises(ValueError, match="of the rail"):
        trains.read(raw, train)
    raw = raw_train(train, (0, 0, 0), (0, 0, 0), (1, 1, 1))
    cut = raw["time"] < train.stop - 1e-9
    with pytest.raises(ValueError, match="ends at"):
        trains.read({name: values[cut] for name, values in raw.items()}, train)


def test_read_fails_on_garbled_values():
    train = a_train()
    raw = raw_train(train, (0, 0, 0), (0, 0, 0), (1, 1, 1))
    raw["i(vhold)"][5000] = np.nan
    with pytest.raises(ValueError):
        trains.read(raw, train)


def test_deck_places_every_cycle_and_holds_the_code():
    train = a_train((10, -5))
    text = trains.deck(trains.DECK.read_text(), train, 3, 0.7301, 1.8)
    assert ".param band=3 vlock=0.73010" in text
    assert "* cycles" not in text
    for line, node in trains.REPLAYED.items():
        fb = next(x for x in text.splitlines() if x.startswith(f"{line} 0 v = pwl(time, "))
        times = [float(v) for v in fb[fb.index("time, ") + 6:-1].split(", ")[0::2]]
        n = len(REPLAY.time[node])
        assert len(times) == 1 + 3 * n
        starts = [times[1 + k * n] - REPLAY.time[node][0] - trains.REPLAY_LEAD for k in range(3)]
        edge = trains.FIRST_EDGE
        assert starts == pytest.approx([edge + 10 * PS, edge + 5e-9 + 10 * PS, edge + 10e-9 - 5 * PS], abs=1e-15)
    assert "vt4 t4_source 0 1.8000" in text and "vt0 t0_source 0 0.0000" in text
    assert f".tran 2p {train.stop:.5e} 0 5.0e-12" in text
    assert "xsample refp refn fbp fbn early vreg 0 bbsampler" in text


def test_deck_and_train_refuse_bad_input():
    with pytest.raises(ValueError, match="not 0 to 31"):
        a_train(code=32)
    with pytest.raises(ValueError, match="tenth of the period"):
        a_train((10, 600))
    with pytest.raises(ValueError, match="not one"):
        trains.deck("title\nvx a 0 1\n", a_train(), 0, 0.7, 1.8)
    with pytest.raises(ValueError, match="band"):
        trains.deck(trains.DECK.read_text(), a_train(), 8, 0.7, 1.8)


# fitting

def reading(x, q, early=None, code=16, place=None, settled=True):
    return trains.Reading(code=code, place=x + 19 * PS if place is None else place, charge=q, at_mux=x,
                          detector=x, early=early, vote_level=0.5 if early is None else float(early),
                          settled=settled, single=x, ref_tap=0, fb_tap=0, refbuf=0)


def test_curve_interpolates_across_a_kink():
    # slope 0.14 fC/ps early of -6 ps, 0.11 late of it
    def q(x):
        return (1.0 - (0.14 if x < -6 else 0.11) * (x + 6)) * FC

    curve = offset.Curve(16, [reading(x * PS, q(x)) for x in (16, 8, 0, -8, -16)])
    truth = -6 + 1.0 / 0.11
    found = curve.lock()
    assert found.beyond == 0
    assert found.skew / PS == pytest.approx(truth, abs=1e-9)
    assert curve.charge(-12 * PS) == pytest.approx(q(-12))


def test_curve_extrapolates_and_says_how_far():
    curve = offset.Curve(0, [reading(x * PS, (-2 - 0.1 * (x + 70)) * FC, code=0) for x in (-70, -60)])
    found = curve.lock()
    assert found.skew / PS == pytest.approx(-90)
    assert found.beyond / PS == pytest.approx(20)


def test_curve_fails_when_it_cannot_be_fitted():
    with pytest.raises(ValueError, match="a line needs two"):
        offset.Curve(16, [reading(0, 1 * FC)])
    with pytest.raises(ValueError, match="does not fall"):
        offset.Curve(16, [reading(0, 1 * FC), reading(5 * PS, 1.2 * FC)])
    with pytest.raises(ValueError, match="one skew"):
        offset.Curve(16, [reading(0, 1 * FC), reading(0, 0.8 * FC)])


def test_code_line_and_search():
    # charge at the null rises 0.55 fC a code and crosses zero at code 11.4
    line = offset.CodeLine({16: 2.53 * FC, 0: -6.27 * FC})
    assert line.charge(8) / FC == pytest.approx(-1.87)
    code, visited = offset.successive_approximation(lambda c: line.charge(c) < 0)
    assert code == 11 and visited == [16, 8, 12, 10, 11]
    assert offset.across(11, lambda c: line.charge(c) < 0) == 12
    with pytest.raises(ValueError, match="does not rise"):
        offset.CodeLine({16: 1 * FC, 0: 2 * FC})


@pytest.mark.parametrize("lock, code", [(lambda c: -100 + c, 31), (lambda c: 100 + c, 0)])
def test_search_at_the_ends(lock, code):
    found, _ = offset.successive_approximation(lambda c: lock(c) < 0)
    assert found == code
    assert offset.across(found, lambda c: lock(c) < 0) is None


def test_nearer_code_rule():
    def lock_of(c):
        return (c - 11.4) * 4 * PS

    assert offset.nearer(11, 12, lock_of, 0.0) == 11
    assert offset.nearer(11, 12, lock_of, 2.0 * PS) == 12
    assert offset.nearer(0, None, lock_of, 0.0) == 0
    assert offset.end_code(3 * PS) == 0 and offset.end_code(-3 * PS) == 31


def test_null_from_votes():
    votes = [reading(x * PS, 0, early) for x, early in ((-10, True), (-6, True), (-2, False), (4, False))]
    found = offset.null_from(votes)
    assert (found.value / PS, found.low / PS, found.high / PS) == pytest.approx((-4, -6, -2))
    assert offset.null_from(votes[:2]) is None


def test_null_at_an_undecided_vote():
    votes = [reading(x * PS, 0, early) for x, early in ((-6, True), (-4.9, None), (-2, False), (-20, None))]
    found = offset.null_from(votes)
    assert found.value / PS == pytest.approx(-4.9) and found.undecided == 1


def test_null_from_contradicting_votes():
    small = [reading(-4.0 * PS, 0, True), reading(-4.2 * PS, 0, False)]
    assert offset.null_from(small).value / PS == pytest.approx(-4.1)
    with pytest.raises(ValueError, match="votes early"):
        offset.null_from([reading(-2 * PS, 0, True), reading(-4 * PS, 0, False)])


# operating point

def test_sweep_estimate_and_pair():
    assert offset.sweep_estimate({0.75: 720e6}, 700e6) == pytest.approx(0.75 + (1 - 700 / 720) / 0.6)
    assert offset.sweep_estimate({0.7: 710e6, 0.76: 690e6}, 700e6) == pytest.approx(0.73)
    assert offset.sweep_pair(0.77) == (0.74, 0.8)
    assert offset.sweep_pair(0.1) == (0.3, 0.36)
    assert offset.sweep_pair(1.3) == (1.14, 1.2)
    # the first pair: half to 1.35 times the estimate's distance from vmid, at least 60 mV wide
    assert offset.sweep_pair(0.925, first=True) == (0.8375, 0.9863)
    assert offset.sweep_pair(0.62, first=True) == (0.5745, 0.685)
    assert offset.sweep_pair(0.776, first=True) == (0.744, 0.8041)
    assert offset.bracketed({0.7: 710e6, 0.76: 690e6}, 700e6)
    assert not offset.bracketed({0.7: 710e6, 0.76: 705e6}, 700e6)


class RingPlant:
    """Bands that scale one falling curve; run_ring returns a reading at each of a ring's volts."""

    def __init__(self, scale):
        self.scale, self.decks = scale, []

    def hertz(self, band, v):
        return self.scale * 1.0e9 * (1 - 0.5 * (v - 0.3)) * 0.95 ** band

    def __call__(self, name, ring, fastest, settle, cycles):
        self.decks.append((name, ring.band, ring.volts))

        class Found:
            hertz = np.array([self.hertz(ring.band, v) for v in ring.volts])
            rail = np.full(len(ring.volts), 1.49)

        return Found


@pytest.mark.parametrize("scale", [0.93, 1.0, 1.1])
def test_operating_point_from_rings_alone(scale):
    plant = RingPlant(scale)
    screen = offset.Screen(plant)
    sweep = offset.Sweep(screen, plant, 7)
    band = top.choose_band(screen, 7, sweep)
    bands = {b: model.Ring(top.SWEEP_VOLTS, [plant.hertz(b, v) for v in top.SWEEP_VOLTS]) for b in top.BANDS}
    assert band == top.choose_band(bands, 7)
    v_lock = model.lock_point(model.LoopParams(n=7, ring=sweep(band)))
    truth = brentq(lambda v: plant.hertz(band, v) - 700e6, 0.3, 1.2)
    assert v_lock == pytest.approx(truth, abs=2e-3)
    screened = [name for name, _, _ in plant.decks if name.startswith("screen")]
    assert len(screened) <= 5 and len(plant.decks) <= len(screened) + 2


# the whole search on a plant

class Plant:
    """Detector, pump and sampler: the feedback edge reaches the mux delay before its placement, the
    charge falls with skew at a slope that differs on each side of the kink and softens away from it,
    rises 0.55 fC a code, and the sampler votes early below its null, undecided within window of it."""

    def __init__(self, q16=1.2, null=-7.0, kink=-6.0, delay=19.0, window=0.0, per_code=0.55):
        self.q16, self.null, self.kink, self.delay, self.window = q16, null, kink, delay, window
        self.per_code, self.trains = per_code, []

    def charge(self, x, code):
        """fC at x ps."""
        d = x - self.kink
        slope = (0.135 * (57 + code) / 73 if d < 0 else 0.115) * (1 - 0.002 * min(abs(d), 100))
        return self.q16 + self.per_code * (code - 16) - slope * d

    def lock(self, code):
        return brentq(lambda x: self.charge(x, code), -400, 400)

    def __call__(self, train, purposes):
        self.trains.append(train)
        found = []
        for index, cycle in enumerate(train.cycles):
            x = cycle.place / PS - self.delay - 0.005 * cycle.place / PS
            early = None if abs(x - self.null) < self.window else bool(x < self.null)
            # a first cycle read from the operating point reads 12 % apart
            settled = train.warm_up or index > 0
            q = self.charge(x, cycle.code) * (1 if settled else 0.88)
            found.append(reading(x * PS, q * FC, early, cycle.code, cycle.place, settled))
        return found

    def final(self):
        code, _ = offset.successive_approximation(lambda c: self.lock(c) < self.null)
        neighbour = offset.across(code, lambda c: self.lock(c) < self.null)
        return offset.nearer(code, neighbour, self.lock, self.null)


@pytest.mark.parametrize("q16, null, kink", [
    (1.2, -7.0, -6.0),
    (-3.0, -2.0, -9.0),
    (7.0, -12.0, -4.0),
    (-6.5, 3.0, -6.0),
    (4.0, -15.5, -2.0),
    (0.3, -30.0, -6.0),
])
def test_search_known_answer(q16, null, kink):
    plant = Plant(q16, null, kink)
    bench = offset.TrimBench(plant, REPLAY)
    found, path = offset.search(bench)
    final = plant.final()
    assert found["final_code"] == final
    assert found["offset_final_ps"] == pytest.approx(plant.lock(final), abs=0.1)
    assert found["trimmed_ps"] == pytest.approx(abs(plant.lock(final)), abs=0.1)
    end = 0 if plant.lock(16) > 0 else 31
    reach = abs(plant.lock(16) - plant.lock(end))
    assert found["end_code"] == end
    assert found["untrimmed_ps"] == pytest.approx(plant.lock(16), abs=0.3)
    assert found["reach_ps"] == pytest.approx(reach, abs=0.6)
    assert found["untrimmed_share"] == pytest.approx(plant.lock(16) / reach, abs=0.01)
    assert found["sampler_null_ps"] == pytest.approx(null, abs=0.8)
    assert found["runs"] == len(plant.trains) <= 6
    # one code a train
    assert all(len({c.code for c in train.cycles}) == 1 for train in plant.trains)


def test_search_with_undecided_votes_at_the_null():
    plant = Plant(2.0, -7.3, -6.0, window=0.4)
    found, _ = offset.search(offset.TrimBench(plant, REPLAY))
    assert found["final_code"] == plant.final()
    assert found["sampler_null_ps"] == pytest.approx(-7.3, abs=0.4)


def test_search_fails_when_the_sampler_never_votes_early():
    with pytest.raises(ValueError, match="votes late at every skew"):
        offset.search(offset.TrimBench(Plant(null=-200.0), REPLAY))


def test_search_fails_when_the_charge_rises_with_skew():
    class Backward(Plant):
        def charge(self, x, code):
            return -super().charge(x, code)

    with pytest.raises(ValueError, match="does not fall"):
        offset.search(offset.TrimBench(Backward(), REPLAY))


def test_search_stops_after_its_trains():
    class Stubborn(Plant):
        def __call__(self, train, purposes):
            found = super().__call__(train, purposes)
            return [r if r.early is not False else reading(r.at_mux, r.charge, True, r.code, r.place) for r in found]

    with pytest.raises(ValueError):
        offset.search(offset.TrimBench(Stubborn(null=-7.0), REPLAY))


def test_fine_grid_inside_the_bracket_or_about_a_held_null():
    grid = offset.fine_grid(offset.Null(-4 * PS, -8 * PS, 0.0, 0))
    assert [x / PS for x in grid] == pytest.approx([-8 + 8 * k / 4 for k in range(1, 4)])
    grid = offset.fine_grid(offset.Null(-4.9 * PS, -5 * PS, -4.8 * PS, 1))
    assert [x / PS for x in grid] == pytest.approx([-6.4 + 3 * k / 4 for k in range(1, 4)])


def test_bracket_needs_close_readings_across_zero():
    def q(x):
        return (-0.1 - (0.16 if x < -15 else 0.075) * (x + 15)) * FC

    close = offset.Curve(13, [reading(x * PS, q(x), code=13) for x in (-18.0, -16.9, -15.8, -14.7)])
    skew, near, slope = offset.bracket(close)
    assert -15.8 * PS < skew < -14.7 * PS
    assert near.at_mux == -15.8 * PS
    assert slope == pytest.approx((q(-14.7) - q(-15.8)) / (1.1 * PS))
    wide = offset.Curve(13, [reading(x * PS, q(x), code=13) for x in (-19.0, -14.0)])
    assert offset.bracket(wide) is None


class KinkedPlant:
    """One code whose charge bends at a kink near its lock (slopes 0.16 and 0.075 fC/ps)."""

    def __init__(self, lock, kink):
        self.lock, self.kink, self.trains = lock, kink, []

    def charge(self, x):
        low, high = sorted((self.lock, x))
        if low < self.kink < high:
            span = 0.16 * (self.kink - low) + 0.075 * (high - self.kink)
        else:
            span = (0.16 if high <= self.kink else 0.075) * (high - low)
        return -span if x > self.lock else span

    def __call__(self, train, purposes):
        self.trains.append(train)
        return [reading(c.place / PS * PS - 19 * PS, self.charge(c.place / PS - 19) * FC, code=c.code, place=c.place)
                for c in train.cycles]


@pytest.mark.parametrize("lock, kink, guess", [(-14.3, -15.5, -12.2), (-14.3, -13.0, -15.9), (3.0, 2.5, 3.4)])
def test_final_lock_between_close_readings(lock, kink, guess):
    plant = KinkedPlant(lock, kink)
    bench = offset.TrimBench(plant, REPLAY)
    skew, _, _ = offset.final_lock(bench, 14, guess * PS)
    assert skew / PS == pytest.approx(lock, abs=0.15)
    assert len(plant.trains) <= 3


def test_final_lock_fails_when_never_bracketed():
    class Flat(KinkedPlant):
        def charge(self, x):
            return 1.0 - 1e-4 * x

    with pytest.raises(ValueError):
        offset.final_lock(offset.TrimBench(Flat(0, 0), REPLAY), 14, 0.0)


def test_train_without_warm_up():
    train = trains.Train((trains.Cycle(16, 10 * PS), trains.Cycle(16, 12 * PS)), REPLAY, warm_up=False)
    assert train.all_cycles == train.cycles
    assert train.edge(0) == trains.FIRST_EDGE
    fb = next(line for line in trains.cycle_lines(train, 1.8) if line.startswith("bfbp fbsrc_p 0 "))
    assert len(fb[fb.index("time, ") + 6:-1].split(", ")) == 2 * (1 + len(train.cycles) * len(REPLAY.time["out3_n"]))
    # the plant's unsettled first reading stays out of the code's curve
    plant = Plant()
    bench = offset.TrimBench(plant, REPLAY)
    bench.train(16, [x * PS for x in (-8, -6, -4)], ["null"] * 3, offset.FINE, warm_up=False)
    assert [r.settled for r in bench.of(16)] == [False, True, True]
    assert len(bench.curve(16).x) == 2


def test_final_lock_keeps_trains_apart():
    # two trains whose readings 0.07 ps apart differ by 0.03 fC (a first reading against a later one):
    # together they do not fall with skew, but the second train brackets the lock alone
    class Stepped(KinkedPlant):
        def __call__(self, train, purposes):
            found = super().__call__(train, purposes)
            if len(self.trains) == 1:
                return [reading(x * PS, q * FC, code=14) for x, q in ((-5.39, 0.1463), (-4.19, 0.0495))]
            return [reading(x * PS, q * FC, code=14) for x, q in ((-4.26, 0.0221), (-3.04, -0.0684))]

    plant = Stepped(-4.0, -10.0)
    skew, near, _ = offset.final_lock(offset.TrimBench(plant, REPLAY), 14, -4.79 * PS)
    assert skew / PS == pytest.approx(-4.26 + 0.0221 * 1.22 / 0.0905)
    assert near.at_mux == -4.26 * PS


def test_replay_from_a_ring_run():
    # a ring whose pairs are sines: out3 leads the feedback pair by an eighth of a period, out2 by a
    # quarter; each window starts half way between two crossings and holds one period
    period = 1.43e-9
    t = np.arange(0, 9e-9, 1e-12)
    raw = {"time": t}

    fbp = 0.75 + 0.7 * np.sin(2 * np.pi * t / period)
    raw["v(fbp_0)"], raw["v(fbn_0)"] = fbp, 1.5 - fbp
    for node, lead in (("out3", 0.125), ("out2", 0.25)):
        wave = 0.75 + 0.7 * np.sin(2 * np.pi * (t / period + lead))
        raw[f"v(xring0.{node}_n)"], raw[f"v(xring0.{node}_p)"] = wave, 1.5 - wave
    replay, found = offset.replay_from(raw, period)
    assert found == pytest.approx(period, rel=1e-4)
    for node, start in (("out3_n", -0.875), ("out3_p", -0.875), ("out2_n", -1.0), ("out2_p", -1.0)):
        times, volts = replay.time[node], replay.volts[node]
        assert times[0] == pytest.approx(start * period, abs=1.01 * offset.REPLAY_STEP)
        assert times[-1] - times[0] == pytest.approx(period, abs=0.51 * offset.REPLAY_STEP)
        sign = 1 if node.endswith("n") else -1
        lead = 0.125 if node.startswith("out3") else 0.25
        expected = 0.75 + sign * 0.7 * np.sin(2 * np.pi * (times / period + lead))
        assert volts == pytest.approx(expected, abs=2e-3)
