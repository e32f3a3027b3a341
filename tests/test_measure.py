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
