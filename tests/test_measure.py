import numpy as np
import pytest

from milregmdll import measure

T = 1e-9


def square(periods_s, start=0.0, rise=50e-12, points=20):
    edges = start + np.concatenate(([0.0], np.cumsum(periods_s)))
    t, v = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        half = begin + (end - begin) / 2
        t += [begin, begin + rise, half, half + rise]
        v += [0.0, 1.0, 1.0, 0.0]
    return np.array(t), np.array(v), edges + rise / 2


def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.125])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.875])


def test_crossings_default_is_rise():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([1.5])


def test_crossings_touch_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_rejects_bad_edge():
    with pytest.raises(ValueError, match="rise' or 'fall"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


@pytest.mark.parametrize(
    "t, v, message",
    [
        ([], [], "at least 2"),
        ([0, 1, 2], [0, 1], "3 points but signal has 2"),
        ([0, 1, np.nan], [0, 1, 0], "NaN"),
        ([0, 1, 2], [0, np.nan, 0], "NaN"),
        ([0, 2, 1], [0, 1, 0], "not strictly increasing"),
        ([0, 1, 1], [0, 1, 0], "not strictly increasing"),
    ],
)
def test_crossings_rejects_garbled_waveforms(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5)


def test_periods_and_frequency():
    t, v, edges = square([T] * 10, start=3e-9)
    assert measure.periods(edges) == pytest.approx([T] * 10)
    assert measure.frequency(t, v, 0.5, 5) == pytest.approx(1e9)


def test_frequency_uses_last_cycles():
    t, v, _ = square([2 * T] * 5 + [T] * 4)
    assert measure.frequency(t, v, 0.5, 3) == pytest.approx(1e9)
    assert measure.frequency(t, v, 0.5, 4) == pytest.approx(4 / (2 * T + 3 * T))


def test_frequency_needs_enough_edges():
    t, v, _ = square([T] * 3)
    with pytest.raises(ValueError, match="3 rising crossings"):
        measure.frequency(t, v, 0.5, 3)
    with pytest.raises(ValueError, match="at least 1"):
        measure.frequency(t, v, 0.5, 0)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, np.nan], [2e-9, 1e-9]])
def test_periods_rejects_bad_edges(edges):
    with pytest.raises(ValueError):
        measure.periods(edges)


def test_phase_errors_sign_and_nearest():
    ref = np.array([10e-9, 20e-9, 30e-9])
    fb = np.array([10.05e-9, 18e-9, 19.97e-9, 22e-9, 29e-9, 30.2e-9])
    errors = measure.phase_errors(ref, fb, window=0.5e-9)
    assert errors == pytest.approx([50e-12, -30e-12, 200e-12], abs=1e-16)


def test_phase_errors_swapped_inputs_swap_sign():
    ref = np.array([10e-9, 20e-9])
    fb = ref + 40e-12
    assert measure.phase_errors(ref, fb, 1e-9) == pytest.approx([40e-12] * 2)
    assert measure.phase_errors(fb, ref, 1e-9) == pytest.approx([-40e-12] * 2)


def test_phase_errors_missing_edge():
    ref = np.array([10e-9, 20e-9, 30e-9])
    fb = np.array([10.1e-9, 21e-9, 30.1e-9])
    with pytest.raises(ValueError, match="1 reference edges have no feedback edge.*edge 1"):
        measure.phase_errors(ref, fb, 0.5e-9)
    errors = measure.phase_errors(ref, fb, 0.5e-9, allow_missing=True)
    assert np.isnan(errors[1]) and errors[[0, 2]] == pytest.approx([0.1e-9] * 2)
    with pytest.raises(ValueError, match="3 reference edges"):
        measure.phase_errors(ref, [], 0.5e-9)


@pytest.mark.parametrize(
    "ref, fb, window",
    [([], [1.0], 1.0), ([1.0], [1.0], 0.0), ([2.0, 1.0], [1.0], 1.0), ([1.0], [np.nan], 1.0)],
)
def test_phase_errors_rejects_bad_input(ref, fb, window):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb, window)


@pytest.mark.parametrize("order", [1, -1])
def test_period_spread_both_orders(order):
    spans = [T + 10e-12, T - 20e-12, T + 5e-12][::order]
    _, _, edges = square([3 * T] + spans)
    assert measure.period_spread(edges, edges[1]) == pytest.approx(30e-12, abs=1e-18)
    assert measure.period_spread(edges, edges[0]) == pytest.approx(2 * T + 20e-12, abs=1e-18)


def test_period_spread_needs_two_periods():
    edges = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError, match="1 periods start"):
        measure.period_spread(edges, 0.5e-9)
    with pytest.raises(ValueError):
        measure.period_spread([0.0, np.nan, 1.0], 0.0)


@pytest.mark.parametrize("v", [[0.0, 0.3, 0.1, -0.2, 0.0], [0.0, -0.2, 0.1, 0.3, 0.0]])
def test_drift_both_orders(v):
    t = np.arange(5.0)
    assert measure.drift(t, v, [1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert measure.drift(t, v, [1.0, 2.0]) == pytest.approx(abs(v[1] - v[2]))


def test_drift_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.drift(t, v, [0.25, 1.0]) == pytest.approx(0.75)
    assert measure.drift(t, v, [0.5, 1.5]) == pytest.approx(0.0)


@pytest.mark.parametrize(
    "samples, message", [([0.5], "at least 2"), ([0.5, 3.0], "outside"), ([0.5, np.nan], "NaN")]
)
def test_drift_rejects_bad_samples(samples, message):
    with pytest.raises(ValueError, match=message):
        measure.drift([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], samples)


def test_average_power_trapezoid_window():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([0.0, 2e-3, 2e-3, 0.0])
    assert measure.average_power(t, current, 1.8, 0.0, 3e-9) == pytest.approx(1.8 * 4e-3 / 3)
    assert measure.average_power(t, current, 1.8, 0.5e-9, 1.5e-9) == pytest.approx(1.8 * 1.75e-3)


def test_average_power_supply_sign():
    t = np.linspace(0, 10e-9, 11)
    supply_current = np.full(11, -1e-3)
    assert measure.average_power(t, supply_current, 1.8, 0.0, 10e-9) == pytest.approx(-1.8e-3)
    assert measure.average_power(t, -supply_current, 1.8, 0.0, 10e-9) == pytest.approx(1.8e-3)


def test_average_power_voltage_waveform():
    t = np.array([0.0, 1.0])
    assert measure.average_power(t, [1.0, 1.0], [0.0, 2.0], 0.0, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize(
    "current, volts, window, message",
    [
        ([1.0, 1.0, 1.0], 1.0, (1.0, 3.0), "not inside"),
        ([1.0, 1.0, 1.0], 1.0, (1.0, 1.0), "not inside"),
        ([1.0, np.nan, 1.0], 1.0, (0.0, 1.0), "NaN"),
        ([1.0, 1.0, 1.0], np.nan, (0.0, 1.0), "NaN"),
        ([1.0, 1.0, 1.0], [1.0, 1.0], (0.0, 1.0), "volts has 2"),
        ([1.0, 1.0], 1.0, (0.0, 1.0), "current has 2"),
    ],
)
def test_average_power_rejects_bad_input(current, volts, window, message):
    with pytest.raises(ValueError, match=message):
        measure.average_power([0.0, 1.0, 2.0], current, volts, *window)


def windowed(pattern, windows, start=5e-9, lag=0.3e-9):
    """Edges of a clock whose k-th period after each mark is pattern[k], the marks lag of a period
    before each window's first edge."""
    spans = np.tile(pattern, windows)
    edges = start + np.concatenate(([0.0], np.cumsum(spans)))
    marks = edges[:-1:len(pattern)] - lag
    return edges, marks


def test_period_pattern_known_answer():
    pattern = T + np.array([20, -5, -10, -5, 0]) * 1e-12
    edges, marks = windowed(pattern, 6)
    assert measure.period_by_position(edges, marks[1], marks, 5) == pytest.approx(pattern, abs=1e-18)
    assert measure.period_pattern(edges, marks[1], marks, 5) == pytest.approx(20e-12, abs=1e-18)


def test_period_pattern_counts_from_the_mark():
    pattern = T + np.array([-12, 3, 3, 3, 3]) * 1e-12
    edges, marks = windowed(pattern, 6)
    # the same edges with the marks a period later put the short period at the last position
    later = measure.period_by_position(edges, marks[1], marks + T, 5)
    assert later[-1] == pytest.approx(pattern[0], abs=1e-18)
    assert measure.period_pattern(edges, marks[1], marks + T, 5) == pytest.approx(12e-12, abs=1e-18)


def test_period_pattern_of_a_steady_clock_is_zero():
    edges, marks = windowed(np.full(7, T), 5)
    assert measure.period_pattern(edges, marks[0], marks, 7) == pytest.approx(0.0, abs=1e-18)


def test_period_pattern_weighs_each_position_once():
    # a partial last window adds periods at the first positions only
    pattern = T + np.array([10, -10, 0]) * 1e-12
    edges, marks = windowed(pattern, 4)
    edges = np.append(edges, edges[-1] + pattern[0])
    marks = np.append(marks, edges[-2] - 0.3e-9)
    assert measure.period_by_position(edges, marks[0], marks, 3) == pytest.approx(pattern, abs=1e-18)
    assert measure.period_pattern(edges, marks[0], marks, 3) == pytest.approx(10e-12, abs=1e-18)


def test_period_pattern_only_from_t_from():
    pattern = T + np.array([10, -10, 0]) * 1e-12
    edges, marks = windowed(pattern, 4)
    # earlier periods, far off the pattern, start before t_from
    edges = np.concatenate((edges[0] - np.array([2.5, 1.2]) * T, edges))
    assert measure.period_pattern(edges, marks[0], marks, 3) == pytest.approx(10e-12, abs=1e-18)


@pytest.mark.parametrize(
    "extra, message", [(+1, "holds 4 edges|more than 3"), (-1, "holds 2 edges")],
)
def test_period_pattern_rejects_a_window_with_a_wrong_count(extra, message):
    pattern = T + np.array([10, -10, 0]) * 1e-12
    edges, marks = windowed(pattern, 5)
    if extra > 0:
        edges = np.sort(np.append(edges, edges[7] + T / 2))
    else:
        edges = np.delete(edges, 7)
    with pytest.raises(ValueError, match=message):
        measure.period_pattern(edges, marks[0], marks, 3)


def test_period_pattern_needs_a_mark_before_the_periods_and_every_position():
    edges, marks = windowed(T + np.array([10, -10, 0]) * 1e-12, 4)
    with pytest.raises(ValueError, match="before the first mark"):
        measure.period_pattern(edges, edges[0], marks[1:], 3)
    with pytest.raises(ValueError, match="no period at position 0"):
        measure.period_pattern(edges, edges[-3], marks, 3)
    with pytest.raises(ValueError, match="at least 1"):
        measure.period_pattern(edges, edges[0], marks, 0)
