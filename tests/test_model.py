from dataclasses import replace

import numpy as np
import pytest

from milregmdll import model

VOLTS = np.linspace(0.3, 1.2, 91)
F_LOW, F_HIGH = 0.45e9, 1.2e9
BETA = (1 / F_LOW - 1 / F_HIGH) / 0.9
ALPHA = 1 / F_HIGH - 0.3 * BETA


def inverse_linear_ring(kind="cubic"):
    return model.Ring(VOLTS, 1 / (ALPHA + BETA * VOLTS), kind)


def exponential_ring(relative_slope=0.5, f0=1.0e9):
    return model.Ring(VOLTS, f0 * np.exp(-relative_slope * (VOLTS - 0.3)))


def params(ring, n=7, **changes):
    return model.LoopParams(n=n, ring=ring, **changes)


@pytest.mark.parametrize("kind", ["cubic", "linear"])
def test_ring_passes_through_its_table(kind):
    ring = model.Ring([0.3, 0.6, 0.9, 1.2], [1.2e9, 1.0e9, 0.7e9, 0.5e9], kind)
    assert ring.frequency([0.3, 0.6, 0.9, 1.2]) == pytest.approx([1.2e9, 1.0e9, 0.7e9, 0.5e9])
    assert ring.slope(0.45) < 0 and ring.relative_slope(0.45) > 0


def test_ring_linear_slope():
    ring = model.Ring([0.3, 0.6, 1.2], [1.2e9, 1.0e9, 0.4e9], "linear")
    assert ring.frequency(0.45) == pytest.approx(1.1e9)
    assert ring.slope(0.45) == pytest.approx(-0.2e9 / 0.3)
    assert ring.slope(0.9) == pytest.approx(-1e9)
    assert ring.relative_slope(0.9) == pytest.approx(1e9 / 0.7e9)


def test_ring_sorts_its_table():
    ring = model.Ring([1.2, 0.3, 0.6], [0.5e9, 1.2e9, 1.0e9])
    assert ring.frequency(0.6) == pytest.approx(1.0e9)


@pytest.mark.parametrize(
    "volts, hertz, kind, message",
    [
        ([0.3, 0.6, 0.9], [1.2e9, 1.3e9, 0.7e9], "cubic", "must fall as vctrl rises; it does not at 0.600 V"),
        ([0.3, 0.6, 0.9], [1.2e9, 1.0e9, 1.0e9], "cubic", "at 0.900 V"),
        ([0.3, 0.6, 0.9], [0.5e9, 0.7e9, 1.2e9], "linear", "must fall"),
        ([0.3, 0.3, 0.9], [1.2e9, 1.0e9, 0.7e9], "cubic", "repeats a control voltage"),
        ([0.3, 0.6, 0.9], [1.2e9, np.nan, 0.7e9], "cubic", "NaN"),
        ([0.3, 0.6, 0.9], [1.2e9, 1.0e9, -0.7e9], "cubic", "not positive"),
        ([0.3], [1.2e9], "cubic", "at least 2"),
        ([0.3, 0.6], [1.2e9, 1.0e9, 0.7e9], "cubic", "at least 2"),
        ([0.3, 0.6], [1.2e9, 1.0e9], "spline", "'cubic' or 'linear'"),
    ],
)
def test_ring_rejects_bad_tables(volts, hertz, kind, message):
    with pytest.raises(ValueError, match=message):
        model.Ring(volts, hertz, kind)


def test_ring_does_not_extrapolate():
    ring = inverse_linear_ring()
    with pytest.raises(ValueError, match="outside the ring table"):
        ring.frequency(1.25)
    with pytest.raises(ValueError, match="outside the ring table"):
        ring.slope(0.2)
    with pytest.raises(ValueError, match="1300.0 MHz is outside"):
        ring.volts_at(1.3e9)


def test_lock_point_and_gain_closed_form():
    loop = params(inverse_linear_ring())
    assert model.lock_point(loop) == pytest.approx((1 / 700e6 - ALPHA) / BETA, abs=1e-9)
    assert model.gain(loop, model.lock_point(loop)) == pytest.approx(7 * BETA * 90e-6 / 2e-12, rel=1e-4)


def test_gain_of_the_architecture():
    loop = params(exponential_ring(0.5))
    v = model.lock_point(loop)
    assert loop.ring.relative_slope(v) == pytest.approx(0.5, rel=1e-4)
    assert model.gain(loop, v) == pytest.approx(0.5 * 90e-6 / (100e6 * 2e-12), rel=1e-4)
    assert model.gain(loop, v) == pytest.approx(0.225, rel=1e-4)
    slower = params(exponential_ring(0.5, 0.7e9), n=5)
    assert model.gain(slower, model.lock_point(slower)) == pytest.approx(0.225, rel=1e-4)
    assert model.gain(replace(loop, i_cp=45e-6), v) == pytest.approx(0.1125, rel=1e-4)


def test_lock_point_with_offset():
    loop = params(inverse_linear_ring(), offset=20e-12)
    v = model.lock_point(loop)
    assert 7 / loop.ring.frequency(v) == pytest.approx(10e-9 - 20e-12, rel=1e-9)
    assert model.detector_error(loop, v) == pytest.approx(0, abs=1e-18)
    e, volts = model.simulate(loop, model.lock_point(params(loop.ring)), 200)
    assert volts[-1] == pytest.approx(v, abs=1e-9)
    assert e[0] == pytest.approx(20e-12, rel=1e-6)


def test_lock_point_out_of_range():
    wide = model.Ring([0.0, 1.5], [1.2e9, 0.45e9], "linear")
    assert model.lock_point(params(wide, n=7)) == pytest.approx(1.0)
    assert model.lock_point(params(wide, n=6)) == pytest.approx(1.2)
    with pytest.raises(ValueError, match="lock point 1.400 V is outside 0.3 .. 1.2 V"):
        model.lock_point(params(wide, n=5))
    with pytest.raises(ValueError, match="lock point 0.160 V is outside"):
        model.lock_point(params(wide, n=7, f_ref=160e6))
    with pytest.raises(ValueError, match="outside the ring table"):
        model.lock_point(params(inverse_linear_ring(), n=5, f_ref=80e6))


def test_simulation_decays_with_ratio_one_minus_gain():
    loop = params(inverse_linear_ring())
    lock = model.lock_point(loop)
    g = model.gain(loop, lock)
    v0 = lock - 100e-12 / (7 * BETA)
    e, v = model.simulate(loop, v0, 30)
    assert e[0] == pytest.approx(-100e-12, rel=1e-6)
    assert e[1:] / e[:-1] == pytest.approx(np.full(29, 1 - g), rel=1e-4)
    assert e == pytest.approx(-100e-12 * (1 - g) ** np.arange(30), rel=1e-3, abs=1e-18)
    assert np.all(np.diff(v) > 0) and v[-1] < lock


def test_late_feedback_lowers_vctrl():
    loop = params(inverse_linear_ring())
    lock = model.lock_point(loop)
    e, v = model.simulate(loop, lock + 0.05, 3)
    assert e[0] > 0
    assert v[1] - v[0] == pytest.approx(-90e-6 * e[0] / 2e-12)
    assert v[1] < v[0]


def test_simulation_from_far_settles_as_predicted():
    loop = params(exponential_ring(0.5))
    lock = model.lock_point(loop)
    e, v = model.simulate(loop, lock + 0.05, 60)
    g = model.gain(loop, lock)
    settled = np.flatnonzero(np.abs(e) < 2e-12)[0]
    assert abs(settled - model.cycles_to_settle(g, e[0], 2e-12)) <= 2
    assert v[-1] == pytest.approx(lock, abs=1e-6)


def test_acquisition_steps():
    loop = replace(params(exponential_ring(0.5)), c=6.2e-12)
    step = 3 * 90e-6 / 32 * 10e-9 / 6.2e-12
    assert step == pytest.approx(13.61e-3, rel=1e-3)
    _, up = model.simulate(loop, 0.6, 11, acquire=1, detector=False)
    assert np.diff(up) == pytest.approx(np.full(10, step))
    _, down = model.simulate(loop, 0.6, 11, acquire=-1, detector=False)
    assert np.diff(down) == pytest.approx(np.full(10, -step))
    change = 1 - loop.ring.frequency(up[1]) / loop.ring.frequency(up[0])
    assert change == pytest.approx(0.0068, rel=0.01)
    _, held = model.simulate(loop, 0.6, 5, acquire=[0, 1, 0, -1, 0], detector=False)
    assert held == pytest.approx([0.6, 0.6, 0.6 + step, 0.6 + step, 0.6])


def test_detector_off_holds_vctrl():
    _, v = model.simulate(params(exponential_ring()), 0.6, 5, detector=False)
    assert v == pytest.approx(np.full(5, 0.6))


def test_bad_acquire_and_leaving_the_table():
    loop = params(inverse_linear_ring())
    with pytest.raises(ValueError, match="acquire is -1"):
        model.simulate(loop, 0.6, 3, acquire=2)
    with pytest.raises(ValueError, match="outside the ring table"):
        model.simulate(loop, 1.1, 20, acquire=1, detector=False)


def test_bandwidth():
    assert model.bandwidth_hz(0.225, 100e6) == pytest.approx(3.581e6, rel=1e-3)
    assert model.bandwidth_hz(0.22, 100e6) / 1e6 == pytest.approx(3.5, abs=0.05)


@pytest.mark.parametrize("g", [0.01, 0.082, 0.13, 0.225, 0.5, 0.8])
def test_exact_bandwidth_is_the_half_power_point(g):
    f = model.bandwidth_3db_hz(g, 100e6)
    z = np.exp(2j * np.pi * f / 100e6)
    assert abs(g / (z - (1 - g))) ** 2 == pytest.approx(0.5, rel=1e-9)
    assert f == pytest.approx(model.bandwidth_hz(g, 100e6) / np.sqrt(1 - g), rel=0.6 * g**2)
    assert f > model.bandwidth_hz(g, 100e6)


@pytest.mark.parametrize("g", [0.0, 0.85, 1.0, 1.5])
def test_exact_bandwidth_needs_a_half_power_point(g):
    with pytest.raises(ValueError, match="no -3 dB point"):
        model.bandwidth_3db_hz(g, 100e6)


def test_cycles_of_the_architecture():
    assert model.cycles_to_settle(0.13, 100e-12, 2e-12) == 29
    assert 100e-12 * 0.918**20 == pytest.approx(18e-12, rel=0.01)
    assert model.cycles_to_settle(0.082, 100e-12, 18.2e-12) == 20
    assert model.cycles_to_settle(0.082, 100e-12, 18.0e-12) == 21


@pytest.mark.parametrize("g", [0.05, 0.13, 0.5, 1.0, 1.2, 1.9])
@pytest.mark.parametrize("e0", [100e-12, -100e-12, 1e-12])
def test_cycles_against_counting(g, e0):
    e, k = abs(e0), 0
    while e >= 2e-12:
        e, k = e * abs(1 - g), k + 1
    assert model.cycles_to_settle(g, e0, 2e-12) == k


@pytest.mark.parametrize("g, k", [(0.5, 3), (0.75, 5), (1.5, 2)])
def test_cycles_on_the_boundary(g, k):
    assert model.cycles_to_settle(g, 100e-12, 100e-12 * abs(1 - g) ** k) == k + 1


@pytest.mark.parametrize("g, e_final", [(0.0, 1e-12), (2.0, 1e-12), (2.5, 1e-12), (0.1, 0.0)])
def test_cycles_rejects_loops_that_never_settle(g, e_final):
    with pytest.raises(ValueError):
        model.cycles_to_settle(g, 100e-12, e_final)


def test_table_passes_through_points_and_origin():
    table = model.Table([-2.0, 1.0, 3.0], [-1.0, 0.5, 2.0])
    assert table(0.0) == 0.0
    assert table(1.0) == pytest.approx(0.5)
    assert table(2.0) == pytest.approx(1.25)
    assert table(-1.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("x, y", [(6.0, 4.0), (-4.0, -2.0)])
def test_table_keeps_the_outer_ratio_beyond_its_ends(x, y):
    table = model.Table([3.0, -2.0], [2.0, -1.0])
    assert table(x) == pytest.approx(y)


@pytest.mark.parametrize("x, y, message", [
    ([1.0, 2.0], [1.0, 2.0], "both sides of zero"),
    ([-1.0, 1.0, 1.0], [0.0, 1.0, 2.0], "repeats"),
    ([-1.0, np.nan], [0.0, 1.0], "NaN"),
    ([-1.0, 1.0], [0.0], "one length"),
])
def test_table_rejects_bad_points(x, y, message):
    with pytest.raises(ValueError, match=message):
        model.Table(x, y)


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_carry_settles_at_drift_over_one_less_the_share(share):
    # pump off, vctrl held: each cycle adds the free ring's drift to what injection left
    loop = params(inverse_linear_ring(), offset=3e-12, carry=model.Table([-1, 1], [-share, share]))
    v0 = model.lock_point(replace(loop, offset=0.0)) + 0.02
    drift = model.detector_error(replace(loop, offset=0.0), v0)
    e, v = model.simulate(loop, v0, 60, detector=False)
    assert e[0] == pytest.approx(drift + 3e-12)
    assert e[1] == pytest.approx(drift * (1 + share) + 3e-12)
    assert e[-1] == pytest.approx(drift / (1 - share) + 3e-12, rel=1e-6)
    assert v == pytest.approx(np.full(60, v0))


def test_without_carry_the_first_error_is_the_ring_drift():
    loop = params(inverse_linear_ring())
    v0 = model.lock_point(loop) + 0.02
    e, _ = model.simulate(loop, v0, 4, detector=False)
    assert e == pytest.approx(np.full(4, model.detector_error(loop, v0)))


def test_first_error_is_given_and_then_carried():
    loop = params(inverse_linear_ring(), carry=model.Table([-1, 1], [-0.5, 0.5]))
    v0 = model.lock_point(loop)
    e, _ = model.simulate(loop, v0, 3, detector=False, first_error=200e-12)
    assert e == pytest.approx([200e-12, 100e-12, 50e-12], abs=1e-16)


def test_pump_charge_table_replaces_the_linear_pump():
    ring = inverse_linear_ring()
    linear = params(ring)
    v0 = model.lock_point(linear) + 0.05
    # half the linear charge at any error
    halved = params(ring, charge=model.Table([-1e-9, 1e-9], [-0.5 * 90e-6 * 1e-9, 0.5 * 90e-6 * 1e-9]))
    _, v_lin = model.simulate(linear, v0, 2)
    e, v_half = model.simulate(halved, v0, 2)
    assert v_half[1] - v0 == pytest.approx(0.5 * (v_lin[1] - v0))
    assert v_half[1] - v0 == pytest.approx(-45e-6 * e[0] / 2e-12)
