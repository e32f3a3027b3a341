import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset  # noqa: E402

RAIL = 1.5
RAIL18 = 1.8


def ramp(t, at, low, high, width=200e-12):
    return low + (high - low) * np.clip((t - at) / width + 0.5, 0, 1)


def raw_case(skew=10e-12, current=2e-6, early=True, vote_level=None):
    """Reference pairs crossing at 6.3 ns, feedback pairs skew later, a steady current into vhold."""
    t = np.linspace(0, 8.6e-9, 8601)
    ref_at, fb_at = 6.3e-9, 6.3e-9 + skew
    refp = ramp(t, 1.3e-9, 0, RAIL) - ramp(t, 3.8e-9, 0, RAIL) + ramp(t, ref_at, 0, RAIL)
    refn = RAIL - refp
    fbp = ramp(t, fb_at, 0, RAIL)
    fbn = RAIL - fbp
    level = (RAIL if early else 0.0) if vote_level is None else vote_level
    return {
        "time": t,
        "v(rail)": np.full_like(t, RAIL),
        "v(rail18)": np.full_like(t, RAIL18),
        "v(ref_in)": ramp(t, 6.05e-9, 0, RAIL18, 100e-12),
        "v(refp)": refp,
        "v(refn)": refn,
        "v(fbp)": fbp,
        "v(fbn)": fbn,
        "v(reftap)": ramp(t, ref_at + 40e-12, 0, RAIL),
        "v(fbtap)": ramp(t, fb_at + 50e-12, 0, RAIL),
        "v(early)": np.full_like(t, level),
        "i(vhold)": np.full_like(t, current),
    }


def test_reading_known_answer():
    found = offset.reading(raw_case(skew=10e-12, current=2e-6, early=True))
    assert found.at_mux == pytest.approx(10e-12, abs=0.05e-12)
    assert found.charge == pytest.approx(2e-6 * 5e-9, rel=1e-6)
    assert found.early is True
    assert found.ref_tap == pytest.approx(40e-12, abs=0.05e-12)
    assert found.fb_tap == pytest.approx(50e-12, abs=0.05e-12)
    assert found.refbuf == pytest.approx(250e-12, abs=0.05e-12)


def test_reading_feedback_first_and_late_vote():
    found = offset.reading(raw_case(skew=-7e-12, current=-1e-6, early=False))
    assert found.at_mux == pytest.approx(-7e-12, abs=0.05e-12)
    assert found.charge == pytest.approx(-1e-6 * 5e-9, rel=1e-6)
    assert found.early is False


def test_reading_marks_an_undecided_vote():
    assert offset.reading(raw_case(vote_level=RAIL / 2)).early is None
    assert offset.reading(raw_case(vote_level=0.85 * RAIL)).early is True
    assert offset.reading(raw_case(vote_level=0.15 * RAIL)).early is False


def test_reading_fails_on_a_vote_off_the_rails():
    with pytest.raises(ValueError, match="of the rail"):
        offset.reading(raw_case(vote_level=1.3 * RAIL))


def test_reading_fails_without_feedback_edge():
    raw = raw_case()
    raw["v(fbp)"] = np.zeros_like(raw["time"])
    raw["v(fbn)"] = np.full_like(raw["time"], RAIL)
    with pytest.raises(ValueError, match="feedback crossing"):
        offset.reading(raw)


def test_reading_fails_on_missing_vector():
    raw = raw_case()
    del raw["i(vhold)"]
    with pytest.raises(KeyError):
        offset.reading(raw)


def test_reading_fails_on_garbled_values():
    raw = raw_case()
    raw["i(vhold)"][100] = np.nan
    with pytest.raises(ValueError):
        offset.reading(raw)


TEMPLATE = "title\n.param skew=0 code=16 band=0 vlock=0.75\nvx a 0 1\n.end\n"


def test_fill_sets_the_run():
    text = offset.fill(TEMPLATE, 12.5e-12, 21, 3, 0.7301)
    assert ".param skew=1.25000e-11 code=21 band=3 vlock=0.73010" in text
    assert text.count(".param") == 1


def test_fill_fails_on_garbled_template():
    with pytest.raises(ValueError, match="not one"):
        offset.fill("title\nvx a 0 1\n", 0, 16, 0, 0.7)
    with pytest.raises(ValueError, match="not one"):
        offset.fill(TEMPLATE + ".param skew=1\n", 0, 16, 0, 0.7)
    with pytest.raises(ValueError, match="out of range"):
        offset.fill(TEMPLATE, 0, 32, 0, 0.7)


def test_the_deck_file_has_one_run_line():
    text = offset.fill(offset.DECK.read_text(), 0, 16, 0, 0.7)
    assert ".control" not in text
    assert "xsample refp refn fbp fbn early vreg 0 bbsampler" in text


class Plant:
    """Detector and pump whose lock skew at the mux rises along the code, charge piecewise linear
    in the skew with a kink at zero, placement ahead of the mux by a fixed delay, sampler null at null."""

    def __init__(self, lock, null, delay=15e-12, late=-1.0e-4, early=-1.4e-4):
        self.lock, self.null, self.delay = lock, null, delay
        self.late, self.early = late, early
        self.runs = []

    def side(self, x, code):
        return x * (self.late if x > 0 else self.early * offset.early_scale(code))

    def __call__(self, code, place):
        x = place - self.delay
        self.runs.append((code, place))
        charge = self.side(x, code) - self.side(self.lock(code), code)
        return offset.Reading(charge, x, x < self.null, x - 3e-12, 40e-12, 40e-12, 250e-12)


def expected_code(lock, null):
    code, bit = 16, 16
    for index in range(5):
        if not lock(code) < null:
            code -= bit
        bit //= 2
        if index < 4:
            code += bit
    return code


@pytest.mark.parametrize("start, step, null", [
    (20e-12, 4.1e-12, 0.0),
    (-30e-12, 3.8e-12, 2e-12),
    (55e-12, 4.4e-12, -5e-12),
])
def test_search_known_answer(start, step, null):
    def lock(code):
        return start + step * (code - 16)

    plant = Plant(lock, null)
    search = offset.TrimSearch(plant)
    final, end = search.search()
    assert final == expected_code(lock, null)
    assert end == (0 if start > 0 else 31)
    assert search.locks[final].skew == pytest.approx(lock(final), abs=0.3e-12)
    assert search.locks[16].skew == pytest.approx(start, abs=0.3e-12)
    found = offset.figures(search, final, end)
    reach = abs(start - lock(end))
    assert found["untrimmed_share"] == pytest.approx(start / reach, abs=0.01)
    assert found["trimmed_ps"] == pytest.approx(abs(lock(final)) * 1e12, abs=0.3)
    assert found["reach_ps"] == pytest.approx(reach * 1e12, abs=0.5)
    assert found["runs"] == len(plant.runs) <= 12


class UndecidedPlant(Plant):
    """A sampler with a metastable window of 0.2 ps about its null, where it gives no decision."""

    def __call__(self, code, place):
        found = super().__call__(code, place)
        if abs(found.at_mux - self.null) < 0.2e-12:
            return offset.Reading(found.charge, found.at_mux, None, *list(vars(found).values())[3:])
        return found


def test_search_reads_again_past_an_undecided_vote():
    # code 21's lock falls 0.1 ps from the null, as in a failed sample before the nudge
    def lock(code):
        return -20e-12 + 4e-12 * (code - 16) - 0.1e-12

    plant = UndecidedPlant(lock, 0.0)
    search = offset.TrimSearch(plant)
    final, end = search.search()
    assert final == expected_code(lock, 0.0)
    assert all(early is not None for _, early in search.votes)
    assert any(abs(place - plant.delay - lock(21)) < 0.2e-12 for code, place in plant.runs if code == 21)
    assert search.locks[final].skew == pytest.approx(lock(final), abs=0.6e-12)


def test_search_ends_on_the_code_nearest_the_null():
    def lock(code):
        return 20e-12 + 4e-12 * (code - 16)

    search = offset.TrimSearch(Plant(lock, 1e-12))
    final, _ = search.search()
    # lock skews 1.0 ps at code 11 and -3 ps at code 10: the null (1 ps) lies at code 11's lock, and
    # the search keeps the highest code whose lock votes early
    assert final == expected_code(lock, 1e-12)
    assert abs(lock(final) - 1e-12) <= 4e-12


def test_vote_at_in_both_orders():
    search = offset.TrimSearch(None)
    search.votes = [(-3e-12, True), (5e-12, False)]
    assert search.vote_at(-4e-12) is True
    assert search.vote_at(6e-12) is False
    assert search.vote_at(1e-12) is None
    search.votes = [(5e-12, False), (-3e-12, True)]
    assert search.vote_at(-4e-12) is True
    assert search.vote_at(6e-12) is False
    # contradicting votes settle nothing
    search.votes = [(5e-12, True), (-3e-12, False)]
    assert search.vote_at(-4e-12) is None


def test_worst_residual_in_both_orders():
    def build(residuals):
        search = offset.TrimSearch(None)
        reading = offset.Reading(0, 0, True, 0, 0, 0, 0)
        for code, residual in zip((16, 24, 0), residuals):
            search.locks[code] = offset.Lock(10e-12 if code == 16 else -50e-12, True, residual, reading)
        return offset.figures(search, 24, 0)

    assert build((0.1e-12, -0.25e-12, 9e-12))["worst_residual_ps"] == pytest.approx(0.25)
    assert build((-0.25e-12, 0.1e-12, 9e-12))["worst_residual_ps"] == pytest.approx(0.25)
    assert build((-0.25e-12, 0.1e-12, 9e-12))["end_residual_ps"] == pytest.approx(9)


def test_search_fails_when_the_charge_never_settles():
    calls = []

    def run(code, place):
        calls.append(place)
        return offset.Reading(1e-15 * len(calls), place, True, 0, 0, 0, 0)

    with pytest.raises(ValueError, match="did not settle"):
        offset.TrimSearch(run).search()
    assert len(calls) == offset.RUNS_PER_CODE


def test_search_fails_on_a_missing_reading():
    def run(code, place):
        return offset.Reading(np.nan, place, True, 0, 0, 0, 0)

    with pytest.raises(ValueError, match="no reading"):
        offset.TrimSearch(run).search()
