import importlib.util
from pathlib import Path

import numpy as np
import pytest

from milregmdll import model

spec = importlib.util.spec_from_file_location("loop", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VRING = 1.5


def clock(frequencies, starts, stop, step=5e-12):
    """Square wave whose frequency changes at each start time."""
    t = np.arange(0, stop, step)
    phase = np.zeros_like(t)
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else stop
        inside = (t >= start) & (t < end)
        phase[inside] = phase[np.flatnonzero(inside)[0] - 1] if start > 0 else 0
        phase[inside] += (t[inside] - start) * frequencies[index]
    return t, np.where(np.mod(phase, 1.0) < 0.5, VRING, 0.0)


def sweep_raw(frequencies):
    starts = [0.0] + [loop.SWEEP_START + k * loop.SWEEP_STEP for k in range(len(frequencies))]
    stop = loop.SWEEP_START + len(frequencies) * loop.SWEEP_STEP
    t, v = clock([frequencies[0]] + list(frequencies), starts, stop)
    return {"time": t, "v(xmdll.ph0)": v}


def test_sweep_table_reads_each_step():
    hertz = np.linspace(900e6, 500e6, len(loop.SWEEP_VOLTS))
    table = loop.sweep_table(sweep_raw(hertz), VRING)
    assert table == pytest.approx(hertz, rel=2e-3)


def test_sweep_table_keeps_order_of_steps():
    hertz = np.linspace(500e6, 900e6, len(loop.SWEEP_VOLTS))
    assert loop.sweep_table(sweep_raw(hertz), VRING) == pytest.approx(hertz, rel=2e-3)


def test_sweep_table_fails_without_oscillation():
    raw = sweep_raw(np.full(len(loop.SWEEP_VOLTS), 700e6))
    raw["v(xmdll.ph0)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError, match="0 edges"):
        loop.sweep_table(raw, VRING)


def divided(ring_hertz, cycles_per_div, stop=200e-9, step=5e-12):
    t = np.arange(0, stop, step)
    ring = np.where(np.mod(t * ring_hertz, 1.0) < 0.5, VRING, 0.0)
    div = np.where(np.mod(t * ring_hertz / cycles_per_div, 1.0) < 0.5, VRING, 0.0)
    return {"time": t, "v(xmdll.ph0)": ring, "v(div)": div}


def test_div_count_matches_n():
    assert loop.div_count_error(divided(700e6, loop.N_LOOP), VRING) == 0


@pytest.mark.parametrize("cycles, error", [(loop.N_LOOP + 1, 1), (loop.N_LOOP - 2, 2)])
def test_div_count_error_both_ways(cycles, error):
    assert loop.div_count_error(divided(700e6, cycles), VRING) == error


def test_div_count_fails_on_a_stuck_counter():
    raw = divided(700e6, loop.N_LOOP)
    raw["v(div)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError, match="does not count"):
        loop.div_count_error(raw, VRING)


def pump_current(amps):
    t = np.linspace(0, loop.TRIM_CYCLES * loop.T_REF + 1e-9, 4001)
    current = np.zeros_like(t)
    for cycle in range(loop.TRIM_CYCLES):
        pulse = (t >= cycle * loop.T_REF + 2e-9) & (t < cycle * loop.T_REF + 2.1e-9)
        current[pulse] = amps
    return {"time": t, "i(vhold)": current}


@pytest.mark.parametrize("amps", [90e-6, -45e-6])
def test_trim_charge_is_charge_per_cycle_with_sign(amps):
    assert loop.trim_charge(pump_current(amps)) == pytest.approx(amps * 100e-12, rel=0.02)


def test_trim_charge_fails_on_a_short_run():
    raw = pump_current(90e-6)
    short = raw["time"] < loop.T_REF
    with pytest.raises(ValueError, match="not inside the run"):
        loop.trim_charge({name: values[short] for name, values in raw.items()})


def linear_ring(f_at_mid):
    volts = loop.SWEEP_VOLTS
    return model.Ring(volts, f_at_mid * (1 - 0.5 * (volts - 0.75)))


def test_choose_band_takes_lock_point_nearest_mid_range():
    rings = {0: linear_ring(600e6), 1: linear_ring(690e6), 2: linear_ring(760e6)}
    assert loop.choose_band(rings, 7) == 1
    assert loop.choose_band(dict(reversed(list(rings.items()))), 7) == 1


def test_choose_band_fails_when_no_band_reaches():
    with pytest.raises(ValueError, match="no band reaches 700 MHz"):
        loop.choose_band({0: linear_ring(300e6)}, 7)


class Corner:
    vdd = 1.8
    vring = VRING

    def __init__(self, folder):
        self.folder = folder


def square_from_edges(t, rising, level):
    """High for the first half of each interval between rising edges."""
    v = np.zeros_like(t)
    for begin, end in zip(rising[:-1], rising[1:]):
        v[(t >= begin) & (t < begin + (end - begin) / 2)] = level
    return v


def loop_raw(errors, vctrl_slope, long_period_at):
    """Reference edges every 10 ns from LAUNCH, feedback edges at reference plus error, seven between."""
    cycles = len(errors) + loop.PUMP_DELAY_CYCLES
    stop = loop.LAUNCH + (cycles + 0.5) * loop.T_REF
    t = np.arange(0, stop, 1e-12)
    ref = loop.LAUNCH + loop.T_REF * np.arange(cycles + 1)
    fb_at_ref = ref + np.concatenate((np.zeros(loop.PUMP_DELAY_CYCLES), errors, [0.0]))
    fb = np.concatenate([np.linspace(a, b, loop.N_LOOP + 1)[:-1] for a, b in zip(fb_at_ref[:-1], fb_at_ref[1:])])
    out_period = loop.T_REF / loop.N_LOOP
    out = loop.LAUNCH + out_period * np.arange(loop.N_LOOP * (cycles + 1))
    out[out > long_period_at] += 20e-12
    return {
        "time": t,
        "v(xmdll.reftap)": square_from_edges(t, ref, VRING),
        "v(xmdll.ph0)": square_from_edges(t, fb, VRING),
        "v(vctrl)": 0.75 + vctrl_slope * t,
        "v(clk_out)": square_from_edges(t, out, 1.8),
        "i(vdd)": np.full_like(t, -2e-3),
        "i(vring)": np.full_like(t, -1e-3),
    }


def locked_params():
    volts = loop.SWEEP_VOLTS
    return model.LoopParams(n=loop.N_LOOP, ring=model.Ring(volts, 700e6 * (1 - 0.5 * (volts - 0.75))))


@pytest.mark.parametrize("peak, trough", [(20e-12, -30e-12), (30e-12, -20e-12)])
def test_loop_figures_known_answers(tmp_path, peak, trough):
    errors = 150e-12 * 0.7 ** np.arange(26) - 5e-12
    errors[-7], errors[-3] = peak, trough
    stop_estimate = loop.LAUNCH + (len(errors) + loop.PUMP_DELAY_CYCLES) * loop.T_REF
    raw = loop_raw(errors, vctrl_slope=0.1e6, long_period_at=stop_estimate - 12 * loop.T_REF)
    figures = loop.loop_figures(Corner(tmp_path), raw, locked_params(), 0.75)
    assert figures["start_error_ps"] == pytest.approx(145, abs=1.5)
    assert figures["lock_error_ps"] == pytest.approx(30, abs=1.5)
    assert figures["vctrl_drift_mv"] == pytest.approx(10, rel=0.01)
    assert figures["period_spread_ps"] == pytest.approx(20, abs=1.5)
    assert figures["power_analog_mw"] == pytest.approx(5.4, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(6.4, rel=1e-3)
    assert (tmp_path / "lock.csv").read_text().startswith("cycle,t_ref_ns,error_ps")


def test_loop_figures_fail_when_feedback_is_lost(tmp_path):
    errors = np.full(26, 10e-12)
    raw = loop_raw(errors, vctrl_slope=0.0, long_period_at=1.0)
    raw["v(xmdll.ph0)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError, match="no feedback edge"):
        loop.loop_figures(Corner(tmp_path), raw, locked_params(), 0.75)
