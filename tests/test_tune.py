import math

import numpy as np
import pytest

from milregmdll import tune

# slowest ring (band 7 at 1.2 V) of the tune runs at each corner's rail, schematic
TT_SLOWEST = 328e6
SS_SLOWEST = 272e6
FF_SLOWEST = 418e6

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


@pytest.mark.parametrize("vring, band7_hz", [(1.5, 450e6 / 1.84), (1.455, 450e6 / 1.84), (1.545, 650e6 / 1.84)])
def test_expected_slowest_ring_follows_the_rail(vring, band7_hz):
    slowest, fastest = tune_bench().expected(7, vring)
    assert slowest == pytest.approx(band7_hz)
    assert fastest == pytest.approx(1.8e9 / 1.84)
    # the slowest ring measured at each rail (band 7 at 1.2 V) stays above what its run allows
    assert slowest < {1.5: TT_SLOWEST, 1.455: SS_SLOWEST, 1.545: FF_SLOWEST}[vring]


@pytest.mark.parametrize("vring, fast", [(1.455, False), (1.5, False), (1.545, True)])
def test_only_the_fast_corner_takes_the_short_run(vring, fast):
    bench = tune_bench()
    assert (bench.expected(0, vring)[0] == bench.SLOWEST_HZ_FAST_RAIL) is fast


def test_every_ring_carries_the_sampler_on_its_feedback_nodes(monkeypatch):
    bench = tune_bench()
    monkeypatch.setattr(bench.spice, "preamble", lambda: "* kit\n")
    lines = bench.deck(3, 1.5).splitlines()
    samplers = [line.split() for line in lines if line.startswith("xsample")]
    rings = [line.split() for line in lines if line.startswith("xring")]
    assert len(samplers) == len(rings) == len(bench.VOLTS)
    for index, sampler in enumerate(samplers):
        assert sampler[1:5] == ["refp", "refn", f"fbp_{index}", f"fbn_{index}"]
        assert sampler[-1] == "bbsampler"
        assert rings[index][-5:-3] == [f"fbp_{index}", f"fbn_{index}"]


def test_deck_length_follows_the_expected_slowest_ring(monkeypatch, tmp_path):
    bench = tune_bench()
    monkeypatch.setattr(bench.spice, "preamble", lambda: "* kit\n")
    stops = {}
    for vring in (1.5, 1.545):
        tran = [line for line in bench.deck(0, vring).splitlines() if line.startswith(".tran")][0]
        stops[vring] = float(tran.split()[2])
    cycles = bench.SETTLE_CYCLES + bench.MEASURED_CYCLES + 1
    assert stops[1.5] == pytest.approx(cycles / 450e6, rel=1e-3)
    assert stops[1.545] == pytest.approx(cycles / 650e6, rel=1e-3)
    long = [line for line in bench.deck(0, 1.5, 2).splitlines() if line.startswith(".tran")][0]
    assert float(long.split()[2]) == pytest.approx(2 * stops[1.5], rel=1e-3)


def test_fine_run_halves_the_step(monkeypatch):
    bench = tune_bench()
    monkeypatch.setattr(bench.spice, "preamble", lambda: "* kit\n")
    tran = {}
    for fine in (1, 2):
        line = [line for line in bench.deck(5, 1.545, 2, fine).splitlines() if line.startswith(".tran")][0]
        tran[fine] = [float(value) for value in line.split()[1:3]]
    assert tran[2][0] == pytest.approx(tran[1][0] / 2, rel=1e-3)
    assert tran[2][1] == pytest.approx(tran[1][1], rel=1e-3)
    assert tran[1][0] == pytest.approx(1.6 / (35 * 1.8e9), rel=1e-3)


def differential(periods, step=1e-12):
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    t = np.arange(0, edges[-1] + periods[-1], step)
    index = np.searchsorted(edges, t, side="right") - 1
    phase = (t - edges[np.clip(index, 0, len(edges) - 1)]) / np.append(periods, periods[-1])[np.clip(index, 0, len(periods))]
    positive = np.where(phase < 0.5, 1.0, 0.0)
    return t, positive, 1.0 - positive


def test_frequency_of_a_settled_ring():
    bench = tune_bench()
    t, p, n = differential(np.full(12, 1.25e-9))
    assert bench.frequency(t, p, n, "ring") == pytest.approx(800e6, rel=2e-3)


def test_an_unsettled_or_short_ring_runs_again():
    bench = tune_bench()
    t, p, n = differential(1.25e-9 * (1 + 0.01 * np.arange(12)))
    with pytest.raises(bench.ShortRun, match="not settled"):
        bench.frequency(t, p, n, "ring")
    t, p, n = differential(np.full(4, 1.25e-9))
    with pytest.raises(bench.ShortRun, match="rising edges"):
        bench.frequency(t, p, n, "ring")
