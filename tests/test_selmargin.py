import importlib.util
from pathlib import Path

import numpy as np
import pytest

from milregmdll import model, top

BENCHES = Path(__file__).resolve().parents[1] / "benches"
spec = importlib.util.spec_from_file_location("selmargin", BENCHES / "selmargin.py")
selmargin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(selmargin)

VRING = 1.5
EDGE = 40e-12
STEP = 2e-12
T = 1 / 700e6
T_REF = selmargin.T_REF


def wave(stop, transitions, start_level=0.0):
    """Levels stepping at the given mid-times, with straight edges EDGE long, sampled every STEP."""
    t = np.arange(0, stop, STEP)
    points_t, points_v, level = [0.0], [start_level], start_level
    for at, new in sorted(transitions):
        if new == level or at + EDGE / 2 >= stop:
            continue
        points_t += [at - EDGE / 2, at + EDGE / 2]
        points_v += [level, new]
        level = new
    points_t.append(stop)
    points_v.append(level)
    return t, np.interp(t, points_t, points_v)


def square(rises, falls):
    return [(at, VRING) for at in rises] + [(at, 0.0) for at in falls]


def top_run(sel_lead=200e-12, sel_lag=500e-12, release=400e-12, reftap_shift=None, stop=None):
    """Waveforms of the analog top as the sel run gives them: a ring held under align that follows
    the reference, launched by the edge at LAUNCH, then running at 700 MHz with its feedback edge
    at the mux on every reference edge, and a sel window around every seventh feedback edge."""
    stop = stop or selmargin.stop_time(selmargin.TARGET)
    mux = 0.3e-9          # reference source to the mux
    stage = 0.2e-9        # mux to stage one's output
    tap = 0.25e-9         # ring node to tap
    reftap_shift = reftap_shift or {}
    ref_rise = [top.LAUNCH + k * T_REF + mux for k in range(int(stop / T_REF) + 1)]
    ref_fall = [at + T_REF / 2 for at in ref_rise]
    launch = top.LAUNCH + selmargin.ALIGN_CYCLES * T_REF + mux
    held_rise = [at for at in ref_rise if at < launch]
    held_fall = [at for at in ref_fall if at < launch]
    cycles = int((stop - launch) / T) + 2
    mux_edges = [launch + m * T for m in range(cycles)]
    # stage one follows the reference while held, then the ring
    s1_rise = [at + stage for at in held_rise] + [at + stage for at in mux_edges]
    s1_fall = [at + stage for at in held_fall] + [at + stage + T / 2 for at in mux_edges]
    # the feedback node out4_n: a copy of stage one, inverted, half a period on
    fb_rise = [at + stage + 3 * T / 8 for at in held_fall] + mux_edges[1:]
    fb_fall = [at + stage + 3 * T / 8 for at in held_rise] + [at + T / 2 for at in mux_edges]
    windows = [launch + k * T_REF for k in range(1, selmargin.WINDOWS + 2)]
    sel_rise = [at - sel_lead for at in windows]
    sel_fall = [launch + release] + [at + sel_lag for at in windows]
    tap_rise = [at + tap + reftap_shift.get(k, 0.0) for k, at in enumerate(ref_rise)]
    signals = {
        "refp": square(ref_rise, ref_fall),
        "reftap": square(tap_rise, [at + tap for at in ref_fall]),
        "stage1": square(s1_rise, s1_fall),
        "fbp": square(fb_rise, fb_fall),
        "sel": square(sel_rise, sel_fall),
        "fbwin": square([at - 0.6e-9 for at in windows], [at + 0.6e-9 for at in windows]),
        "ph0": square([at + tap for at in fb_rise], [at + tap for at in fb_fall]),
        "ph1": square([at + tap for at in s1_rise], [at + tap for at in s1_fall]),
        "ph2": square([at + tap + T / 8 for at in s1_rise], [at + tap + T / 8 for at in s1_fall]),
        "ph5": square([at + tap for at in s1_fall], [at + tap for at in s1_rise]),
    }
    starts = {"sel": VRING, "fbp": VRING, "ph0": VRING, "ph5": VRING}
    raw = {}
    for name, transitions in signals.items():
        t, v = wave(stop, transitions, starts.get(name, 0.0))
        raw["time"], raw[f"v(xmdll.{name})"] = t, v
    return raw, launch


def test_windows_against_reference_and_feedback_edge():
    found = selmargin.figures(top_run()[0], VRING)
    assert found["sel_open_margin_ps"] == pytest.approx(200, abs=1)
    assert found["sel_close_margin_ps"] == pytest.approx(500, abs=1)
    for k in range(1, selmargin.WINDOWS + 1):
        assert found[f"sel_fb_open_margin_ps_window{k}"] == pytest.approx(200, abs=1)
        assert found[f"sel_fb_close_margin_ps_window{k}"] == pytest.approx(500, abs=1)
        assert found[f"sel_width_ps_window{k}"] == pytest.approx(700, abs=1)
    assert found["window_count_min"] == found["window_count_max"] == 7
    assert found["uninjected_windows"] == 0
    assert found["aligned_ph0_rises"] == 0


def test_launch_figures():
    found = selmargin.figures(top_run(release=350e-12)[0], VRING)
    assert found["launch_sel_close_ps"] == pytest.approx(350, abs=1)
    assert found["launch_release_ps"] == pytest.approx(150, abs=1)
    assert found["launch_fb_fall_ps"] == pytest.approx(T / 2 * 1e12, abs=1)
    assert found["launch_margin_ps"] == pytest.approx(T / 2 * 1e12 - 350, abs=1)
    assert found["free_period_ps"] == pytest.approx(T * 1e12, abs=1)


def test_margins_against_feedback_edge_differ_from_reference():
    # the reference reaches the mux 100 ps before the ring's own edge: sel leads the edge by 100 ps less
    raw, launch = top_run()
    t = raw["time"]
    raw["v(xmdll.refp)"] = np.interp(t + 100e-12, t, raw["v(xmdll.refp)"])
    found = selmargin.figures(raw, VRING)
    assert found["sel_open_margin_ps"] == pytest.approx(100, abs=1)
    assert found["sel_close_margin_ps"] == pytest.approx(600, abs=1)
    assert found["sel_fb_open_margin_ps"] == pytest.approx(200, abs=1)
    assert found["sel_fb_close_margin_ps"] == pytest.approx(500, abs=1)


def test_uninjected_counts_windows_after_settling():
    # reference tap 80 ps after the feedback tap in windows 3 and 4, 120 ps in the settling window 1
    shifts = {selmargin.ALIGN_CYCLES + k: skew for k, skew in ((1, 120e-12), (3, 80e-12), (4, 80e-12))}
    found = selmargin.figures(top_run(reftap_shift=shifts)[0], VRING)
    assert found["reftap_minus_ph0_ps_window1"] == pytest.approx(120, abs=1)
    assert found["reftap_minus_ph0_ps_window2"] == pytest.approx(0, abs=1)
    assert found["reftap_minus_ph0_ps_window3"] == pytest.approx(80, abs=1)
    assert found["uninjected_windows"] == 2


def test_uninjected_threshold():
    rows = [{"reftap_minus_ph0_ps": skew} for skew in (500, 10, -49, -51, 51)]
    assert selmargin.uninjected(rows, settling=1, skew=50e-12) == 2
    assert selmargin.uninjected(rows, settling=0, skew=50e-12) == 3


def test_a_feedback_edge_under_align_is_counted():
    raw, launch = top_run()
    t = raw["time"]
    # a ring edge in the middle of the settled low half before the launch
    stray = (t > launch - 2.5e-9) & (t < launch - 2.0e-9)
    raw["v(xmdll.ph0)"] = np.where(stray, 0.0, raw["v(xmdll.ph0)"])
    assert selmargin.figures(raw, VRING)["aligned_ph0_rises"] == 1


def test_missing_window_shows_in_the_count():
    raw, launch = top_run(stop=selmargin.stop_time(selmargin.TARGET) + T_REF)
    t = raw["time"]
    window = (t > launch + 2 * T_REF - 1e-9) & (t < launch + 2 * T_REF + 1e-9)
    raw["v(xmdll.sel)"] = np.where(window, 0.0, raw["v(xmdll.sel)"])
    found = selmargin.figures(raw, VRING)
    assert found["window_count_min"] == 7 and found["window_count_max"] == 14


def test_too_few_windows_is_an_error():
    raw, launch = top_run()
    t = raw["time"]
    raw["v(xmdll.sel)"] = np.where(t > launch + 2.5 * T_REF, 0.0, raw["v(xmdll.sel)"])
    with pytest.raises(ValueError, match="2 sel windows after the launch"):
        selmargin.figures(raw, VRING)


def screen_raw(hertz):
    stop = top.SWEEP_START + len(hertz) * top.SCREEN_STEP
    t = np.arange(0, stop, 5e-12)
    phase = np.zeros_like(t)
    phase[t < top.SWEEP_START] = t[t < top.SWEEP_START] * hertz[0]
    for band, f in enumerate(hertz):
        start = top.SWEEP_START + band * top.SCREEN_STEP
        inside = t >= start
        phase[inside] = phase[np.flatnonzero(inside)[0] - 1] + (t[inside] - start) * f
    return {"time": t, "v(xmdll.ph0)": np.where(np.mod(phase, 1.0) < 0.5, VRING, 0.0)}


def test_screen_reads_each_band():
    hertz = np.linspace(1.1e9, 520e6, len(top.BANDS))
    assert top.screen_table(screen_raw(hertz), VRING) == pytest.approx(hertz, rel=3e-3)


def test_screen_reads_a_slow_band_as_a_bound():
    # 300 MHz gives fewer than three edges in a step: read as the bound that its edges give
    hertz = np.array([1.1e9, 900e6, 750e6, 640e6, 560e6, 300e6, 280e6, 260e6])
    table = top.screen_table(screen_raw(hertz), VRING)
    assert table[:5] == pytest.approx(hertz[:5], rel=3e-3)
    assert np.all(table[5:] <= 2 / (top.SCREEN_STEP - top.SCREEN_SETTLE))
    assert selmargin.nearest_band(table) == 2


def test_screen_reads_a_stopped_band_as_slowest():
    hertz = np.linspace(1.1e9, 520e6, len(top.BANDS))
    raw = screen_raw(hertz)
    t = raw["time"]
    start = top.SWEEP_START + 3 * top.SCREEN_STEP
    raw["v(xmdll.ph0)"] = np.where((t > start) & (t < start + top.SCREEN_STEP), 0.0, raw["v(xmdll.ph0)"])
    table = top.screen_table(raw, VRING)
    assert table[3] == 0
    assert selmargin.nearest_band(table, 520e6) == 7


def test_nearest_band():
    assert selmargin.nearest_band([1.0e9, 820e6, 720e6, 640e6, 560e6]) == 2
    assert selmargin.nearest_band([1.0e9, 820e6, 660e6, 600e6]) == 2
    assert selmargin.nearest_band([650e6, 600e6]) == 0


def ring(f_low, f_high):
    volts = top.SWEEP_VOLTS
    return model.Ring(volts, np.linspace(f_high, f_low, len(volts)))


def test_lock_setting_in_the_band():
    swept = []
    rings = {3: ring(500e6, 900e6)}

    def sweep(band):
        swept.append(band)
        return rings[band]

    band, v_lock, found, locks = selmargin.lock_setting(3, sweep)
    assert (band, swept, locks) == (3, [3], True)
    assert found.frequency(v_lock) == pytest.approx(700e6)
    assert 0.3 <= v_lock <= 1.2


@pytest.mark.parametrize("rings, chosen", [
    ({3: ring(750e6, 1.2e9), 4: ring(550e6, 900e6)}, 4),   # too fast: the slower band above
    ({3: ring(450e6, 650e6), 2: ring(550e6, 900e6)}, 2),   # too slow: the faster band below
])
def test_lock_setting_moves_to_the_neighbour(rings, chosen):
    band, v_lock, found, locks = selmargin.lock_setting(3, rings.__getitem__)
    assert (band, locks) == (chosen, True)
    assert found.frequency(v_lock) == pytest.approx(700e6)


@pytest.mark.parametrize("rings, start, chosen, volts, hertz", [
    ({7: ring(750e6, 1.2e9)}, 7, 7, 1.2, 750e6),                          # fastest crossing, last band
    ({0: ring(400e6, 600e6)}, 0, 0, 0.3, 600e6),                          # slowest crossing, first band
    ({2: ring(400e6, 600e6), 1: ring(450e6, 650e6)}, 2, 1, 0.3, 650e6),   # neither band reaches it
])
def test_lock_setting_without_a_lock_point(rings, start, chosen, volts, hertz):
    band, v, found, locks = selmargin.lock_setting(start, rings.__getitem__)
    assert (band, v, locks) == (chosen, volts, False)
    assert found.frequency(v) == pytest.approx(hertz)


def test_stop_time_covers_a_slow_ring():
    assert selmargin.stop_time(700e6) == pytest.approx(selmargin.LAUNCH + selmargin.WINDOWS * T_REF + 4e-9)
    assert selmargin.stop_time(500e6) == pytest.approx(selmargin.LAUNCH + selmargin.WINDOWS * 14e-9 + 4e-9)


def test_sel_deck_holds_the_lock_point(corner):
    deck = selmargin.sel_deck(corner, 5, 0.71234)
    assert "vhold hold 0 0.71234" in deck
    # band 5: b0 and b2 high, b1 low; injection on, pump off
    assert "vb0 b0_drive 0 1.8" in deck and "vb1 b1_drive 0 0.0" in deck and "vb2 b2_drive 0 1.8" in deck
    assert "vinj_en inj_en_drive 0 1.8" in deck and "vcp_en cp_en_drive 0 0.0" in deck
    assert f"{selmargin.RELEASE:.4e} 1.8000 {selmargin.RELEASE + selmargin.ALIGN_EDGE:.4e} 0.0000" in deck
    assert "v(xmdll.fbp)" in deck and "v(xmdll.sel)" in deck


def test_screen_deck_steps_every_band(corner):
    deck = top.screen_deck(corner, selmargin.N)
    assert f"vhold hold 0 {selmargin.VMID}" in deck
    assert "vinj_en inj_en_drive 0 0.0" in deck
    b2 = next(line for line in deck.splitlines() if line.startswith("vb2 "))
    # b2 rises once, at the step to band 4
    at = top.SWEEP_START + 4 * top.SCREEN_STEP + selmargin.ALIGN_EDGE
    assert b2.count("1.8000") == 1 and f"{at:.4e} 1.8000" in b2


def test_ring_sweep_sizes_its_windows_from_the_screen(monkeypatch, corner):
    asked = []

    def swept(corner, sweep, folder, name, run=None):
        asked.append((sweep, name))
        return model.Ring(top.SWEEP_VOLTS, np.linspace(900e6, 500e6, len(top.SWEEP_VOLTS))), None

    monkeypatch.setattr(top, "swept", swept)
    screen = np.linspace(800e6, 560e6, 8)
    selmargin.ring_sweep(corner, "folder", screen)(5)
    (sweep, name), = asked
    assert name == "ring_band5" and sweep.band == 5
    slowest, fastest = top.expected_from_screen(screen[5])
    assert sweep.windows == pytest.approx(top.Sweep(5, slowest, fastest).windows)
    assert sweep.fastest_hz == pytest.approx(fastest)
