import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from milregmdll import model, ringdeck, top

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = bench("loop")
model_bench = bench("model")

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
    starts = [0.0] + [top.SWEEP_START + k * top.SWEEP_STEP for k in range(len(frequencies))]
    stop = top.SWEEP_START + len(frequencies) * top.SWEEP_STEP
    t, v = clock([frequencies[0]] + list(frequencies), starts, stop)
    return {"time": t, "v(xmdll.ph0)": v}


def test_sweep_table_reads_each_step():
    hertz = np.linspace(900e6, 500e6, len(top.SWEEP_VOLTS))
    table = top.sweep_table(sweep_raw(hertz), VRING)
    assert table == pytest.approx(hertz, rel=2e-3)


def test_sweep_table_keeps_order_of_steps():
    hertz = np.linspace(500e6, 900e6, len(top.SWEEP_VOLTS))
    assert top.sweep_table(sweep_raw(hertz), VRING) == pytest.approx(hertz, rel=2e-3)


def test_sweep_table_fails_without_oscillation():
    raw = sweep_raw(np.full(len(top.SWEEP_VOLTS), 700e6))
    raw["v(xmdll.ph0)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError, match="0 edges"):
        top.sweep_table(raw, VRING)


def divided(ring_hertz, cycles_per_div, stop=200e-9, step=5e-12):
    t = np.arange(0, stop, step)
    ring = np.where(np.mod(t * ring_hertz, 1.0) < 0.5, VRING, 0.0)
    div = np.where(np.mod(t * ring_hertz / cycles_per_div, 1.0) < 0.5, VRING, 0.0)
    return {"time": t, "v(xmdll.ph0)": ring, "v(div)": div}


def test_div_count_matches_n():
    assert top.div_count_error(divided(700e6, top.N_LOOP), VRING) == 0


@pytest.mark.parametrize("cycles, error", [(top.N_LOOP + 1, 1), (top.N_LOOP - 2, 2)])
def test_div_count_error_both_ways(cycles, error):
    assert top.div_count_error(divided(700e6, cycles), VRING) == error


def test_div_count_fails_on_a_stuck_counter():
    raw = divided(700e6, top.N_LOOP)
    raw["v(div)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError, match="does not count"):
        top.div_count_error(raw, VRING)


def pump_current(amps):
    t = np.linspace(0, top.TRIM_CYCLES * top.T_REF + 1e-9, 4001)
    current = np.zeros_like(t)
    for cycle in range(top.TRIM_CYCLES):
        pulse = (t >= cycle * top.T_REF + 2e-9) & (t < cycle * top.T_REF + 2.1e-9)
        current[pulse] = amps
    return {"time": t, "i(vhold)": current}


@pytest.mark.parametrize("amps", [90e-6, -45e-6])
def test_trim_charge_is_charge_per_cycle_with_sign(amps):
    assert top.trim_charge(pump_current(amps)) == pytest.approx(amps * 100e-12, rel=0.02)


def test_trim_charge_fails_on_a_short_run():
    raw = pump_current(90e-6)
    short = raw["time"] < top.T_REF
    with pytest.raises(ValueError, match="not inside the run"):
        top.trim_charge({name: values[short] for name, values in raw.items()})


def linear_ring(f_at_mid):
    volts = top.SWEEP_VOLTS
    return model.Ring(volts, f_at_mid * (1 - 0.5 * (volts - 0.75)))


def bank(*megahertz):
    return {band: linear_ring(f * 1e6) for band, f in enumerate(megahertz)}


BANK = (1000, 900, 800, 720, 650, 590, 530, 480)


def test_band_search_keeps_the_nearer_of_final_code_and_neighbour():
    assert top.band_search(bank(*BANK), 7) == (3, [3, 4])
    assert top.band_search(bank(1000, 900, 800, 760, 690, 590, 530, 480), 7) == (4, [3, 4])


def test_band_search_at_other_n():
    assert top.band_search(bank(*BANK), 5) == (7, [6, 7])
    assert top.band_search(bank(*BANK), 6) == (5, [4, 5])


def test_band_search_never_fails_on_a_slow_bank():
    assert top.band_search(bank(*(f / 3 for f in BANK)), 7) == (0, [0, 1])


def test_choose_band_takes_the_search_result():
    assert top.choose_band(bank(*BANK), 7) == 3


def test_choose_band_falls_back_to_a_neighbour_that_locks():
    rings = bank(*BANK)
    # band 3 runs too fast over the whole control range, so acquisition moves to the slower band
    rings[3] = model.Ring(top.SWEEP_VOLTS, np.linspace(715e6, 702e6, len(top.SWEEP_VOLTS)))
    assert top.band_search(rings, 7)[0] == 3
    assert top.choose_band(rings, 7) == 4
    # and too slow everywhere, so it moves to the faster one
    rings = bank(*BANK)
    rings[3] = model.Ring(top.SWEEP_VOLTS, np.linspace(698e6, 690e6, len(top.SWEEP_VOLTS)))
    rings[4] = linear_ring(600e6)
    assert top.band_search(rings, 7)[0] == 3
    assert top.choose_band(rings, 7) == 2


def screened(rings):
    return {band: top.Screened(ring.frequency(top.VMID)) for band, ring in rings.items()}


def test_screened_bands_give_the_same_search():
    rings = bank(*BANK)
    assert top.band_search(screened(rings), 7) == top.band_search(rings, 7)


def test_screened_band_is_read_at_vmid_only():
    with pytest.raises(ValueError, match="read at"):
        top.Screened(700e6).frequency(0.3)


def test_choose_band_sweeps_only_the_bands_it_needs():
    rings = bank(*BANK)
    rings[3] = model.Ring(top.SWEEP_VOLTS, np.linspace(715e6, 702e6, len(top.SWEEP_VOLTS)))
    swept = []

    def curve(band):
        swept.append(band)
        return rings[band]

    assert top.choose_band(screened(rings), 7, curve) == 4
    assert swept == [3, 4]


def test_choose_band_fails_when_no_band_reaches():
    with pytest.raises(ValueError, match="locks at 700 MHz"):
        top.choose_band(bank(*(f / 3 for f in BANK)), 7)


def test_trim_search_known_answers():
    calls = []

    def charge(null):
        def at(code):
            calls.append(code)
            return (code - null) * 1e-15
        return at

    assert top.trim_search(charge(13.3)) == (13, pytest.approx(-0.3e-15))
    assert len(calls) <= 7
    assert top.trim_search(charge(13.7))[0] == 14
    assert top.trim_search(charge(-4))[0] == 0
    assert top.trim_search(charge(40))[0] == 31


def test_trim_search_fails_on_a_missing_reading():
    with pytest.raises(ValueError, match="no charge reading"):
        top.trim_search(lambda code: float("nan"))


class Blocks:
    def __init__(self, rings):
        self.rings = rings

    def params(self, n, band):
        return model.LoopParams(n=n, ring=self.rings[band])


def test_lock_points_are_the_chosen_band_and_its_neighbours():
    points = model_bench.lock_points(Blocks(bank(*BANK)))
    at_seven = sorted(band for n, band, v in points if n == 7)
    assert at_seven == [2, 3, 4]
    for n, band, v in points:
        assert 0.3 <= v <= 1.2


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
    stop = top.LAUNCH + (cycles + 0.5) * top.T_REF
    t = np.arange(0, stop, 1e-12)
    ref = top.LAUNCH + top.T_REF * np.arange(cycles + 1)
    fb_at_ref = ref + np.concatenate((np.zeros(loop.PUMP_DELAY_CYCLES), errors, [0.0]))
    fb = np.concatenate([np.linspace(a, b, top.N_LOOP + 1)[:-1] for a, b in zip(fb_at_ref[:-1], fb_at_ref[1:])])
    # the output lags the reference by a buffer delay and ends 2 ns after the last reference edge,
    # as in the loop deck
    out_period = top.T_REF / top.N_LOOP
    out = top.LAUNCH + 0.3e-9 + out_period * np.arange(top.N_LOOP * (cycles + 1))
    out = out[out < ref[-2] + 2e-9]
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
    volts = top.SWEEP_VOLTS
    return model.LoopParams(n=top.N_LOOP, ring=model.Ring(volts, 700e6 * (1 - 0.5 * (volts - 0.75))))


@pytest.mark.parametrize("peak, trough", [(20e-12, -30e-12), (30e-12, -20e-12)])
def test_loop_figures_known_answers(tmp_path, peak, trough):
    errors = 150e-12 * 0.7 ** np.arange(26) - 5e-12
    errors[-7], errors[-3] = peak, trough
    stop_estimate = top.LAUNCH + (len(errors) + loop.PUMP_DELAY_CYCLES) * top.T_REF
    raw = loop_raw(errors, vctrl_slope=0.1e6, long_period_at=stop_estimate - 12 * top.T_REF)
    figures, trace = loop.loop_figures(Corner(tmp_path), raw, locked_params(), 0.75)
    assert trace.errors == pytest.approx(errors, abs=1.5e-12)
    assert trace.vctrl == pytest.approx(0.75 + 0.1e6 * (trace.edges - 2e-9))
    assert figures["start_error_ps"] == pytest.approx(145, abs=1.5)
    assert figures["lock_error_ps"] == pytest.approx(30, abs=1.5)
    assert figures["vctrl_drift_mv"] == pytest.approx(10, rel=0.01)
    assert figures["period_spread_ps"] == pytest.approx(20, abs=1.5)
    # one long period among the twenty windows at its position, against the mean of the seven
    assert figures["period_pattern_ps"] == pytest.approx(20 / 20 * 6 / 7, abs=0.1)
    assert figures["power_analog_mw"] == pytest.approx(5.4, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(6.4, rel=1e-3)


def test_loop_figures_fail_when_feedback_is_lost(tmp_path):
    errors = np.full(26, 10e-12)
    raw = loop_raw(errors, vctrl_slope=0.0, long_period_at=1.0)
    raw["v(xmdll.ph0)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError, match="no feedback edge"):
        loop.loop_figures(Corner(tmp_path), raw, locked_params(), 0.75)


def regulator_raw(tau, final, step=2e-9):
    t = np.arange(0, top.REGULATOR_STOP + step, step)
    after = np.clip(t - top.REGULATOR_EN, 0, None)
    return {"time": t, "v(vreg)": final * (1 - np.exp(-after / tau))}


@pytest.mark.parametrize("tau", [0.2e-6, 0.4e-6])
def test_regulator_settle_known_answer(tau):
    settle, final = top.regulator_settle(regulator_raw(tau, 1.5), 1.5)
    assert final == pytest.approx(1.5, abs=1e-4)
    assert settle == pytest.approx(tau * np.log(1.5 / top.REGULATOR_BAND), rel=0.02)


def test_regulator_settle_fails_off_target_or_without_start():
    with pytest.raises(ValueError, match="not near"):
        top.regulator_settle(regulator_raw(0.2e-6, 1.2), 1.5)
    flat = regulator_raw(0.2e-6, 1.5)
    flat["v(vreg)"] = np.full_like(flat["time"], 1.5)
    with pytest.raises(ValueError, match="did not start"):
        top.regulator_settle(flat, 1.5)


def test_start_point_early_where_the_band_reaches():
    ring = linear_ring(700e6)
    v = loop.start_point(ring, 7)
    assert 7 / ring.frequency(v) - top.T_REF == pytest.approx(loop.START_ERROR, abs=1e-14)


def test_start_point_late_where_the_band_tops_out():
    ring = model.Ring(top.SWEEP_VOLTS, np.linspace(705e6, 600e6, len(top.SWEEP_VOLTS)))
    v = loop.start_point(ring, 7)
    assert 7 / ring.frequency(v) - top.T_REF == pytest.approx(-loop.START_ERROR, abs=1e-14)


def test_start_point_fails_on_a_narrow_band():
    ring = model.Ring(top.SWEEP_VOLTS, np.linspace(701e6, 699e6, len(top.SWEEP_VOLTS)))
    with pytest.raises(ValueError, match="neither start error"):
        loop.start_point(ring, 7)


def test_logic_bench_is_reachable_from_the_model_bench():
    assert callable(model_bench.logic_bench.lock_time_us)
    assert issubclass(model_bench.logic_bench.BenchError, Exception)


def test_charge_table_is_discharge_less_the_untrimmed_rest():
    # charge into vctrl per cycle: a 1 fC rest, late feedback discharges
    charges = {40e-12: 1e-15 - 4e-15, -40e-12: 1e-15 + 5e-15, 400e-12: 1e-15 - 30e-15, -400e-12: 1e-15 + 36e-15}
    table = loop.charge_table(charges, 1e-15)
    assert table(40e-12) == pytest.approx(4e-15)
    assert table(-40e-12) == pytest.approx(-5e-15)
    assert table(220e-12) == pytest.approx(17e-15)
    assert table(800e-12) == pytest.approx(60e-15)


def test_charge_table_fails_on_a_pump_that_helps_the_error():
    with pytest.raises(ValueError, match="does not oppose"):
        loop.charge_table({40e-12: 4e-15, -40e-12: 5e-15}, 0.0)


def test_carry_points_late_and_early_or_the_band_end():
    ring = linear_ring(700e6)
    points = loop.carry_points(ring, 7)
    drifts = sorted(points.values())
    assert len(points) == 4
    assert drifts == pytest.approx([-150e-12, -40e-12, 40e-12, 150e-12], abs=0.5e-12)
    assert all(points[v] > 0 for v in points if v > 0.75) and all(points[v] < 0 for v in points if v < 0.75)
    # a band that tops out just above 700 MHz at 0.3 V runs early only as far as its end, once
    short = model.Ring(top.SWEEP_VOLTS, 702e6 * (1 - 0.3 * (top.SWEEP_VOLTS - 0.3)))
    points = loop.carry_points(short, 7)
    assert min(points) == 0.3
    assert points[0.3] == pytest.approx(7 / 702e6 - 10e-9)
    assert len(points) == 3


def carry_raw(errors):
    """Reference edges from the carry launch every 10 ns, feedback edges off them by errors, from the edge after launch."""
    # one more cycle at the end, whose edge closes the last pulse of each wave
    errors = np.append(errors, errors[-1])
    ref = loop.CARRY_LAUNCH + top.T_REF * np.arange(len(errors) + 1)
    fb = np.concatenate(([ref[0]], ref[1:] + errors))
    fb = np.concatenate([np.linspace(a, b, 8)[:-1] for a, b in zip(fb[:-1], fb[1:])] + [fb[-1:]])
    t = np.arange(0, ref[-1] + 2e-9, 1e-12)
    return {"time": t, "v(xmdll.reftap)": square_from_edges(t, ref, VRING),
            "v(xmdll.ph0)": square_from_edges(t, fb, VRING)}


def test_carry_errors_read_each_reference_edge_after_launch():
    errors = np.array([150, 260, 340, -20, -35]) * 1e-12
    read = loop.carry_errors(carry_raw(errors), VRING, 1 / 700e6)
    assert read == pytest.approx(errors, abs=1.5e-12)


def test_carry_errors_end_where_the_error_wraps_past_half_a_period():
    errors = np.array([199, 332, 448, 577, 690, 800]) * 1e-12
    read = loop.carry_errors(carry_raw(errors), VRING, 1 / 700e6)
    assert read == pytest.approx(errors[:5], abs=1.5e-12)


def test_carry_errors_fail_without_feedback_or_edges():
    raw = carry_raw(np.full(5, 10e-12))
    raw["v(xmdll.ph0)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError, match="no feedback edge"):
        loop.carry_errors(raw, VRING, 1 / 700e6)
    with pytest.raises(ValueError, match="too few"):
        loop.carry_errors(carry_raw(np.full(1, 10e-12)), VRING, 1 / 700e6)


def carried_run(drift, share, offset, cycles=6):
    errors, left = [], 0.0
    for _ in range(cycles):
        errors.append(left + drift + offset)
        left = share(errors[-1] - offset)
    return np.array(errors)


def test_carry_table_recovers_a_known_carry():
    def share(x):
        return 0.7 * x if x > 0 else 0.1 * x

    runs = [(carried_run(d, share, 5e-12), d) for d in (150e-12, 40e-12, -40e-12, -150e-12)]
    table = loop.carry_table(runs, 5e-12)
    for x in (30e-12, 200e-12, 480e-12, -60e-12, -160e-12):
        assert table(x) == pytest.approx(share(x), rel=1e-6)
    assert loop.carry_table(runs[::-1], 5e-12)(200e-12) == pytest.approx(140e-12, rel=1e-6)


def test_carry_table_fails_on_garbled_errors():
    runs = [(np.array([40e-12, np.nan, 60e-12]), 40e-12), (np.array([-40e-12, -44e-12]), -40e-12)]
    with pytest.raises(ValueError, match="NaN"):
        loop.carry_table(runs, 0.0)


def test_step_agreement_of_a_matching_and_a_halved_run(tmp_path):
    params = locked_params()
    v0 = model.lock_point(params) + 0.02
    run = model.simulate(params, v0, 60)
    trace = loop.Trace(top.LAUNCH + top.T_REF * np.arange(60), run.e, run.v)
    assert loop.step_agreement(Corner(tmp_path), params, trace) == pytest.approx(0.0, abs=1e-3)
    assert (tmp_path / "lock.csv").read_text().startswith("cycle,t_ref_ns,error_ps,vctrl_v,model_error_ps")
    halved = loop.Trace(trace.edges, run.e / 2, run.v)
    # the model starts from the halved first error and the same vctrl, so it settles near the full run
    assert loop.step_agreement(Corner(tmp_path), params, halved) > 40


def counted_raw(sweep, hertz, step=2e-12):
    """ph0 and div of a ring that runs at hertz[k] in window k of sweep, from the launch."""
    t = np.arange(0, sweep.bounds[-1] + 1e-9, step)
    index = np.clip(np.searchsorted(sweep.bounds, t, side="right") - 1, 0, len(hertz) - 1)
    phase = np.cumsum(np.asarray(hertz)[index]) * step
    ph0 = np.where(np.mod(phase, 1.0) < 0.5, VRING, 0.0)
    div = np.where(np.mod(phase / top.N_LOOP, 1.0) < 0.5, VRING, 0.0)
    return {"time": t, "v(xmdll.ph0)": ph0, "v(div)": div}


def test_counted_sweep_windows_hold_the_counted_edges():
    sweep = top.Sweep(2, np.full(len(top.SWEEP_VOLTS), 500e6), 1e9)
    first = (top.COUNT_START_EDGES + top.COUNT_CYCLES + 1) / 500e6
    later = (top.COUNT_SETTLE_EDGES + top.COUNT_CYCLES + 1) / 500e6
    assert sweep.windows == pytest.approx((first,) + (later,) * (len(top.SWEEP_VOLTS) - 1))
    assert sweep.bounds[0] == top.COUNT_START
    assert sweep.step == pytest.approx(1 / (50 * 1e9))
    assert sweep.longer().windows == pytest.approx(tuple(2 * w for w in sweep.windows))
    assert sweep.finer(2e9).step == pytest.approx(sweep.step / 2)


def test_counted_sweep_deck_steps_vctrl_at_its_windows(corner):
    sweep = top.Sweep(5, np.full(len(top.SWEEP_VOLTS), 600e6), 1.1e9)
    deck = sweep.deck(corner)
    assert "vhold hold 0 pwl(0.0000e+00 0.300" in deck
    assert f"rhold hold vctrl {top.COUNT_HOLD_OHMS}" in deck
    assert f"pulse(0 {{vdd}} {top.COUNT_LAUNCH:.4e}" in deck
    assert f"{sweep.bounds[1]:.4e} 0.300 {sweep.bounds[1] + 0.2e-9:.4e} 0.450" in deck
    tran = [line for line in deck.splitlines() if line.startswith(".tran")][0].split()
    assert float(tran[1]) == pytest.approx(1 / (50 * 1.1e9), rel=1e-3)
    assert float(tran[2]) == pytest.approx(sweep.bounds[-1] + sweep.step, rel=1e-3)


def test_counted_sweep_reads_each_window_and_the_div_count():
    hertz = np.linspace(900e6, 520e6, len(top.SWEEP_VOLTS))
    sweep = top.Sweep(1, hertz * 0.95, 1e9)
    raw = counted_raw(sweep, hertz)
    assert sweep.table(raw, VRING) == pytest.approx(hertz, rel=1e-3)
    assert top.div_count_error(raw, VRING) == 0


def test_counted_sweep_short_of_edges_is_a_short_run():
    hertz = np.linspace(900e6, 520e6, len(top.SWEEP_VOLTS))
    sweep = top.Sweep(1, hertz * 1.3, 1e9)
    with pytest.raises(ringdeck.ShortRun, match="rising edges in its window"):
        sweep.table(counted_raw(sweep, hertz), VRING)


def test_swept_runs_a_short_band_twice_as_long_and_a_fast_one_at_its_own_step(monkeypatch, corner):
    hertz = np.linspace(900e6, 520e6, len(top.SWEEP_VOLTS))
    monkeypatch.setattr(top.spice, "read_raw", lambda raw: raw)
    sweeps = []

    def run(deck, folder, name):
        sweeps.append(name)
        return counted_raw(current[0], hertz)

    original = top.Sweep.deck

    def deck(self, corner):
        current[0] = self
        return original(self, corner)

    current = [None]
    monkeypatch.setattr(top.Sweep, "deck", deck)
    # windows sized for a faster ring, and a time step for a slower one
    ring, _ = top.swept(corner, top.Sweep(3, hertz * 1.3, 800e6), "folder", "ring_band3", run=run)
    assert sweeps == ["ring_band3", "ring_band3_long", "ring_band3_long_step"]
    assert ring.hertz == pytest.approx(hertz, rel=1e-3)
    assert current[0].fastest_hz == pytest.approx(top.STEP_MARGIN * 900e6, rel=2e-3)


def test_expected_frequencies_from_the_band_before_and_from_the_screen():
    hertz = np.linspace(900e6, 520e6, len(top.SWEEP_VOLTS))
    slowest, fastest = top.expected_after(hertz)
    assert slowest == pytest.approx(hertz * top.NEIGHBOUR_SHARE) and fastest == pytest.approx(900e6)
    slowest, fastest = top.expected_from_screen(700e6)
    assert slowest == pytest.approx(700e6 * np.array(top.SHAPE_LOW))
    assert fastest == pytest.approx(700e6 * top.SHAPE_HIGH)
    assert len(top.SHAPE_LOW) == len(top.SWEEP_VOLTS) == len(top.FIRST_SLOWEST_MHZ) == len(top.FIRST_SHAPE_LOW)


@pytest.mark.parametrize("null", [13.3, 13.7, 0.2, 30.6])
def test_trim_search_takes_four_runs_on_a_straight_charge(null):
    calls = []

    def at(code):
        calls.append(code)
        return (code - null) * 1e-15

    assert top.trim_search(at)[0] == int(round(null))
    assert len(set(calls)) <= 4


def test_trim_search_walks_to_the_sign_change_of_a_bent_charge():
    calls = []

    def at(code):
        calls.append(code)
        # steeper above code 16, so the line through 8 and 24 puts the null too high
        return ((code - 11.2) if code < 16 else 4.8 + 3 * (code - 16)) * 1e-15

    assert top.trim_search(at)[0] == 11
    assert len(set(calls)) <= 8


def test_trim_search_fails_on_a_charge_that_falls_with_the_code():
    with pytest.raises(ValueError, match="does not rise"):
        top.trim_search(lambda code: (10 - code) * 1e-15)


@pytest.mark.parametrize("workers", [1, 2])
def test_every_band_is_swept_out_from_the_first_each_from_its_neighbour(monkeypatch, workers):
    curves = {band: np.linspace(1.2e9, 0.6e9, len(top.SWEEP_VOLTS)) * 0.96 ** band for band in top.BANDS}
    asked = {}

    def swept(corner, sweep, folder, name, run=None):
        asked[sweep.band] = (sweep, name)
        return model.Ring(top.SWEEP_VOLTS, curves[sweep.band]), name

    def swept_hertz(corner, sweep, folder, name, run=None):
        assert sweep.volts == (0.3,) and sweep.fastest_hz == top.FIRST_FASTEST_HZ
        asked["anchor"] = name
        return curves[sweep.band][:1], name

    monkeypatch.setattr(top, "swept", swept)
    monkeypatch.setattr(top, "swept_hertz", swept_hertz)
    found = top.sweep_every_band(None, "folder", workers)
    assert sorted(found) == list(top.BANDS)
    assert all(found[band][1] == f"ring_band{band}" for band in top.BANDS)
    assert asked["anchor"] == f"ring_band{top.FIRST_BAND}_anchor"
    first, _ = asked[top.FIRST_BAND]
    fastest = curves[top.FIRST_BAND][0]
    assert first.fastest_hz == pytest.approx(top.STEP_MARGIN * fastest)
    assert first.windows == pytest.approx(top.Sweep(0, fastest * np.array(top.FIRST_SHAPE_LOW), 1e9).windows)
    for band in top.BANDS:
        sweep, _ = asked[band]
        if band > top.FIRST_BAND:
            # sized from the faster band before it
            assert sweep.fastest_hz == pytest.approx(curves[band - 1].max())
            slowest = curves[band - 1] * top.NEIGHBOUR_SHARE
        elif band < top.FIRST_BAND:
            # sized from the slower band after it
            assert sweep.fastest_hz == pytest.approx(curves[band + 1].max() / top.NEIGHBOUR_SHARE)
            slowest = curves[band + 1]
        else:
            continue
        assert sweep.windows == pytest.approx(top.Sweep(band, slowest, 1e9).windows)


def test_carry_deck_launches_early_with_the_pump_off(corner):
    class Blocks:
        band, n, trim = 3, 7, 13
    deck = loop.carry_deck(corner, Blocks, 0.7512)
    assert f"pulse(0 {{vdd}} {loop.CARRY_LAUNCH:.4e}" in deck
    assert "vhold hold 0 0.7512" in deck and "vcp_en cp_en_drive 0 0.0" in deck
    stop = float([line for line in deck.splitlines() if line.startswith(".tran")][0].split()[2])
    assert stop == pytest.approx(loop.CARRY_LAUNCH + (loop.CARRY_CYCLES + 0.5) * top.T_REF)


def test_step_agreement_takes_the_offset_from_the_blocks_not_from_the_run(tmp_path):
    share = model.Table([-100e-12, 100e-12], [-20e-12, 30e-12])
    params = replace(locked_params(), offset=-3e-12, carry=share)
    v0 = model.lock_point(params) + 0.02
    run = model.simulate(params, v0, 60)
    # the taps' error is the detector's less the offset: the run settles 3 ps late at the taps
    taps = run.e - params.offset
    assert taps[-1] == pytest.approx(3e-12, abs=0.05e-12)
    trace = loop.Trace(top.LAUNCH + top.T_REF * np.arange(60), taps, run.v)
    assert loop.step_agreement(Corner(tmp_path), params, trace) == pytest.approx(0.0, abs=1e-3)
    written = np.loadtxt(tmp_path / "lock.csv", delimiter=",", skiprows=1)
    assert written[:, 4] == pytest.approx(taps * 1e12, abs=1e-3)
    # a run that settles elsewhere than the blocks' offset gives is not fitted to it
    settled_off = loop.Trace(trace.edges, taps + np.where(np.arange(60) > 30, 4e-12, 0.0), run.v)
    expected = 4e-12 / np.max(np.abs(settled_off.errors)) * 100
    assert loop.step_agreement(Corner(tmp_path), params, settled_off) == pytest.approx(expected, rel=1e-3)
