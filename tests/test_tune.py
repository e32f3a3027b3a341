import math

import numpy as np
import pytest

from milregmdll import tune

# band 0 of the tune bench at ss (the slowest corner) and band 0 at 0.3 V at ff (the fastest ring),
# extracted delay line, one ring a deck on its own rail
SS_BAND0_MHZ = (777.3, 755.3, 726.9, 693.8, 658.9, 617.4, 568.5, 517.6, 475.6, 446.9)
FF_FASTEST_MHZ = 1385.8


# three bands of straight lines: steps of -100, -70 and -50 MHz
LINES = [
    [1000, 900, 800, 700],
    [850, 780, 710, 640],
    [720, 670, 620, 570],
]


def test_range_known_answer():
    assert tune.f_high(LINES) == 1000
    assert tune.f_low(LINES) == 570


def test_range_takes_the_end_bands():
    # a middle band reaching past either end is not the range
    table = [[900, 800], [950, 500], [700, 600]]
    assert tune.f_high(table) == 900
    assert tune.f_low(table) == 600


def test_overlap_known_answer():
    # pair 0-1: 150 of 210; pair 1-2: 80 of 150
    assert tune.overlap_pct(LINES[0], LINES[1]) == pytest.approx(100 * 150 / 210)
    assert tune.overlap_pct(LINES[1], LINES[2]) == pytest.approx(100 * 80 / 150)
    assert tune.overlap_min_pct(LINES) == pytest.approx(53.333, abs=1e-3)


def test_overlap_is_symmetric_in_the_pair():
    assert tune.overlap_pct(LINES[1], LINES[0]) == pytest.approx(tune.overlap_pct(LINES[0], LINES[1]))


def test_overlap_worst_pair_in_either_order():
    first_worst = [[1000, 800], [820, 600], [700, 500]]
    last_worst = [[1000, 800], [900, 700], [720, 500]]
    assert tune.overlap_min_pct(first_worst) == pytest.approx(10)
    assert tune.overlap_min_pct(last_worst) == pytest.approx(10)
    assert tune.overlap_min_pct(first_worst[::-1]) == pytest.approx(10)


def test_gap_is_negative():
    assert tune.overlap_min_pct([[1000, 900], [850, 750]]) == pytest.approx(-50)


def test_wrong_steps_counts_zero_and_rising():
    table = [[1000, 900, 900, 950, 800], [700, 650, 600, 550, 500]]
    assert tune.wrong_steps(table) == 2
    assert tune.wrong_steps(LINES) == 0
    rising = [row[::-1] for row in LINES]
    assert tune.wrong_steps(rising) == 9


def test_gain_spread_known_answer():
    assert tune.gain_spread(LINES) == pytest.approx(2.0)


def test_gain_spread_worst_in_either_order():
    high_first = [[1000, 880, 800], [700, 660, 620]]
    high_last = [[700, 660, 620], [1000, 880, 800]]
    assert tune.gain_spread(high_first) == pytest.approx(3.0)
    assert tune.gain_spread(high_last) == pytest.approx(3.0)
    within = [[1000, 990, 960], [900, 880, 860]]
    assert tune.gain_spread(within) == pytest.approx(3.0)
    assert tune.gain_spread([row[::-1] for row in within]) == pytest.approx(3.0)


def test_gain_spread_counts_a_wrong_step_by_size():
    assert tune.gain_spread([[1000, 900, 960], [800, 780, 760]]) == pytest.approx(5.0)


def test_flat_step_is_infinite_spread():
    assert math.isinf(tune.gain_spread([[1000, 900, 900], [800, 700, 600]]))


@pytest.mark.parametrize(
    "table",
    [
        None,
        "1000 900",
        [1000, 900, 800],
        [[1000, 900]],
        [[1000], [900]],
        [[1000, 900], [800]],
        [[1000, "fast"], [800, 700]],
        [[1000, float("nan")], [800, 700]],
        [[1000, float("inf")], [800, 700]],
        [[1000, 900], [0, -700]],
        [],
    ],
)
def test_garbled_table_raises(table):
    for figure in (tune.f_low, tune.f_high, tune.overlap_min_pct, tune.wrong_steps, tune.gain_spread):
        with pytest.raises(ValueError):
            figure(table)


def test_band_without_span_raises():
    with pytest.raises(ValueError):
        tune.overlap_min_pct([[1000, 1000], [900, 800]])


def test_table_is_not_changed():
    table = np.array(LINES, dtype=float)
    kept = table.copy()
    tune.gain_spread(table)
    tune.overlap_min_pct(table)
    assert np.array_equal(table, kept)


def tune_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "benches" / "tune.py"
    spec = importlib.util.spec_from_file_location("tune_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reading(hertz):
    from milregmdll import ringdeck
    return ringdeck.Reading(np.asarray(hertz, dtype=float), np.full(len(hertz), 1.5))


def test_band_zero_expects_the_prior_and_the_rest_the_band_before():
    bench = tune_bench()
    slowest, fastest = bench.expected(0, {})
    assert slowest == pytest.approx(np.array(bench.BAND0_SLOWEST_MHZ) * 1e6)
    assert fastest == bench.FASTEST_HZ
    before = np.linspace(1.3e9, 0.65e9, len(bench.VOLTS))
    slowest, fastest = bench.expected(3, {2: reading(before)})
    assert slowest == pytest.approx(before * bench.NEIGHBOUR_SHARE)
    assert fastest == pytest.approx(1.3e9)


def test_band_zero_prior_lies_below_the_slowest_corner_with_room():
    bench = tune_bench()
    ratio = np.array(bench.BAND0_SLOWEST_MHZ) / np.array(SS_BAND0_MHZ)
    assert np.all(ratio < 0.87) and np.all(ratio > 0.8)
    assert bench.FASTEST_HZ > 1.1 * FF_FASTEST_MHZ * 1e6


def test_windows_hold_the_counted_edges_at_the_expected_frequency():
    bench = tune_bench()
    slowest = np.full(len(bench.VOLTS), 500e6)
    ring = bench.ringdeck.counted_ring(4, bench.VOLTS, slowest, bench.COUNT)
    assert ring.volts == tuple(bench.VOLTS)
    first = (bench.START_EDGES + bench.MEASURED_CYCLES + 1) / 500e6
    later = (bench.SETTLE_EDGES + bench.MEASURED_CYCLES + 1) / 500e6
    assert ring.windows() == pytest.approx([first] + [later] * (len(bench.VOLTS) - 1))


def test_a_band_deck_holds_one_ring_on_its_own_rail(monkeypatch):
    bench = tune_bench()
    monkeypatch.setattr(bench.ringdeck.spice, "preamble", lambda: "* kit\n")
    decks = []

    def run(deck, folder, name):
        decks.append((deck, name))
        return name

    monkeypatch.setattr(bench.spice, "read_raw", lambda raw: raw)
    monkeypatch.setattr(bench.ringdeck, "read_counted", lambda raw, *rest: reading(np.linspace(1.2e9, 0.6e9, 10)))
    bench.measure_band("folder", 2, np.full(10, 0.5e9), 1.3e9, run=run)
    (deck, name), = decks
    assert name == "tune_band2"
    assert sum(line.startswith("xring") for line in deck.splitlines()) == 1
    assert "rring0 rail_pin0 vreg0 0.5" in deck and "cring0 vreg0 0 200p" in deck
    step = float([line for line in deck.splitlines() if line.startswith(".tran")][0].split()[1])
    assert step == pytest.approx(1 / (50 * 1.3e9), rel=1e-3)
