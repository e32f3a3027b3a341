import numpy as np
import pytest

from milregmdll import ringdeck


@pytest.fixture(autouse=True)
def signoff_files(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.sp"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))


def test_every_ring_has_its_own_rail():
    rings = [ringdeck.Ring(band, (0.3, 1.2), 10e-9) for band in (0, 7)]
    text = ringdeck.deck("two rings", rings, 1e9)
    for index in range(2):
        assert f"rring{index} rail_pin{index} vreg{index} 0.5" in text
        assert f"vreg{index} 0 ring" in text
        assert f"early_{index} vreg{index} 0 bbsampler" in text
    assert text.count("{vring}") >= 2


def test_band_bits_from_the_logic_rail():
    text = ringdeck.deck("band 5", [ringdeck.Ring(5, (0.75,), 10e-9)], 1e9)
    assert "vlogic logic 0 {vdd}" in text
    assert "rb0_0 logic b0_0" in text and "rb1_0 0 b1_0" in text and "rb2_0 logic b2_0" in text


def test_time_step_is_fifty_a_cycle_of_the_fastest():
    text = ringdeck.deck("one", [ringdeck.Ring(0, (0.3,), 10e-9)], 1e9)
    # the run goes one step past the last window
    assert ".tran 2.0000e-11 1.0020e-08 0 2.0000e-11" in text


def test_windows_of_their_own_length():
    ring = ringdeck.Ring(2, (0.3, 0.6, 0.9), (5e-9, 6e-9, 7e-9))
    edges, points = ringdeck.schedule(ring)
    assert edges == pytest.approx([0, 5e-9, 11e-9, 18e-9])
    assert points[1:3] == [(pytest.approx(5e-9), 0.3), (pytest.approx(5.2e-9), 0.6)]
    assert ".tran 2.0000e-11 1.8020e-08" in ringdeck.deck("steps", [ring], 1e9)


@pytest.mark.parametrize("window", [(5e-9, 6e-9), (5e-9, 0.0, 6e-9)])
def test_a_window_a_step_or_one_for_all(window):
    with pytest.raises(ValueError, match="one positive window a step"):
        ringdeck.Ring(2, (0.3, 0.6, 0.9), window).windows()


def test_counted_windows_hold_the_edges_at_the_slowest_frequency():
    windows = ringdeck.counted_windows([1e9, 0.5e9], cycles=4, settle_edges=1, start_edges=3)
    # the part period before the first edge, the skipped edges and cycles + 1 edges
    assert windows == pytest.approx((8e-9, 12e-9))


def test_band_out_of_range_is_refused():
    with pytest.raises(ValueError):
        ringdeck.deck("bad", [ringdeck.Ring(8, (0.3,), 10e-9)], 1e9)


def synthetic(ring, periods, rail):
    edges, _ = ringdeck.schedule(ring)
    t = np.linspace(0, edges[-1], 200001)
    phase = np.zeros_like(t)
    for k, period in enumerate(periods):
        inside = t >= edges[k]
        phase[inside] = (t[inside] - edges[k]) / period + (phase[np.argmax(inside) - 1] if k else 0)
    return {"time": t, "v(fbp_0)": np.sin(2 * np.pi * phase), "v(fbn_0)": -np.sin(2 * np.pi * phase),
            "v(vreg0)": np.full_like(t, rail)}


def test_read_gives_each_window_and_its_rail():
    ring = ringdeck.Ring(3, (0.3, 0.6), 20e-9)
    reading = ringdeck.read(synthetic(ring, (1e-9, 2e-9), 1.49), 0, ring, 4e-9, 4)
    assert reading.hertz == pytest.approx([1e9, 0.5e9], rel=1e-4)
    assert reading.rail == pytest.approx([1.49, 1.49])


def test_a_window_without_enough_edges_is_a_short_run():
    ring = ringdeck.Ring(3, (0.3,), 5e-9)
    with pytest.raises(ringdeck.ShortRun):
        ringdeck.read(synthetic(ring, (2e-9,), 1.5), 0, ring, 1e-9, 4)


def test_read_counted_takes_the_last_cycles_and_their_rail():
    ring = ringdeck.Ring(3, (0.3, 0.6), 20e-9)
    raw = synthetic(ring, (1e-9, 2e-9), 1.49)
    raw["v(vreg0)"] = np.where(raw["time"] < 10e-9, 1.2, 1.49)
    reading = ringdeck.read_counted(raw, 0, ring, cycles=4, settle_edges=1, start_edges=3)
    assert reading.hertz == pytest.approx([1e9, 0.5e9], rel=1e-4)
    assert reading.rail == pytest.approx([1.49, 1.49])


def test_read_counted_needs_the_skipped_edges_too():
    # seven edges in the first window: enough for four cycles, not for three skipped and five used
    ring = ringdeck.Ring(3, (0.3, 0.6), (7.5e-9, 20e-9))
    raw = synthetic(ring, (1e-9, 2e-9), 1.5)
    with pytest.raises(ringdeck.ShortRun, match="band 3 at 0.30 V made 7 rising edges in its window, 8"):
        ringdeck.read_counted(raw, 0, ring, cycles=4, settle_edges=1, start_edges=3)
    assert ringdeck.read_counted(raw, 0, ring, cycles=4, settle_edges=1, start_edges=2).hertz[0] == pytest.approx(1e9, rel=1e-4)


def test_read_counted_refuses_an_unsettled_window():
    ring = ringdeck.Ring(3, (0.3,), 20e-9)
    t = np.linspace(0, 20e-9, 200001)
    phase = 1e9 * t * (1 + 0.5e8 * t)
    raw = {"time": t, "v(fbp_0)": np.sin(2 * np.pi * phase), "v(fbn_0)": -np.sin(2 * np.pi * phase),
           "v(vreg0)": np.full_like(t, 1.5)}
    with pytest.raises(ringdeck.ShortRun, match="not settled"):
        ringdeck.read_counted(raw, 0, ring, cycles=4, settle_edges=1, start_edges=3)


COUNT = ringdeck.Count(cycles=4, settle_edges=1, start_edges=3)


def test_counted_ring_sizes_each_window_from_its_slowest_frequency():
    ring = ringdeck.counted_ring(4, (0.3, 0.6), [1e9, 0.5e9], COUNT)
    assert ring.volts == (0.3, 0.6)
    assert ring.windows() == pytest.approx([8e-9, 12e-9])
    assert ringdeck.counted_ring(4, (0.3, 0.6), [1e9, 0.5e9], COUNT, 2).windows() == pytest.approx([16e-9, 24e-9])


def reading(hertz):
    return ringdeck.Reading(np.asarray(hertz, dtype=float), np.full(len(hertz), 1.5))


def scripted(monkeypatch, outcomes):
    """measure_band's run recording each deck with its name, time step and stop, and its reading
    giving outcomes in turn."""
    monkeypatch.setattr(ringdeck.spice, "read_raw", lambda raw: raw)
    runs, outcomes = [], list(outcomes)

    def run(deck, folder, name):
        tran = [line for line in deck.splitlines() if line.startswith(".tran")][0].split()
        runs.append((name, float(tran[1]), float(tran[2]), deck))
        return name

    def read_counted(raw, index, ring, cycles, settle_edges, start_edges):
        assert (index, cycles, settle_edges, start_edges) == (0, 4, 1, 3)
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return reading(outcome)

    monkeypatch.setattr(ringdeck, "read_counted", read_counted)
    return runs, run


def measure(run, band=5, fastest=1.1e9):
    return ringdeck.measure_band("folder", f"bench_band{band}", band, (0.3, 0.6), [0.5e9, 0.5e9], fastest, COUNT, run)


def test_a_band_is_one_ring_in_its_own_deck_on_its_own_rail(monkeypatch):
    runs, run = scripted(monkeypatch, [[1.0e9, 0.8e9]])
    assert measure(run, band=2, fastest=1.3e9).hertz == pytest.approx([1.0e9, 0.8e9])
    (name, step, stop, deck), = runs
    assert name == "bench_band2"
    assert sum(line.startswith("xring") for line in deck.splitlines()) == 1
    assert "rring0 rail_pin0 vreg0 0.5" in deck and "cring0 vreg0 0 200p" in deck
    assert "vlogic logic 0 {vdd}" in deck and "rb1_0 logic b1_0" in deck
    assert step == pytest.approx(1 / (50 * 1.3e9), rel=1e-3)
    assert stop == pytest.approx(16e-9 + 12e-9 + step, rel=1e-3)


def test_a_short_band_runs_twice_as_long_then_at_half_the_step(monkeypatch):
    short = ringdeck.ShortRun("band 5 at 0.60 V made 3 rising edges")
    runs, run = scripted(monkeypatch, [short, short, [1.0e9, 0.5e9]])
    assert measure(run).hertz[0] == pytest.approx(1.0e9)
    assert [name for name, *_ in runs] == ["bench_band5", "bench_band5_long", "bench_band5_long_fine"]
    assert runs[1][2] == pytest.approx(2 * runs[0][2], rel=1e-3)
    assert runs[2][1] == pytest.approx(runs[1][1] / 2, rel=1e-3)
    assert runs[2][2] == pytest.approx(runs[1][2], rel=1e-3)


def test_a_band_short_three_times_fails(monkeypatch):
    short = ringdeck.ShortRun("no oscillation")
    _, run = scripted(monkeypatch, [short, short, short])
    with pytest.raises(ringdeck.ShortRun):
        measure(run)


def test_a_ring_faster_than_its_step_runs_again_at_its_own(monkeypatch):
    fast = [1.2e9, 0.6e9]
    runs, run = scripted(monkeypatch, [fast, fast])
    measure(run)
    assert [name for name, *_ in runs] == ["bench_band5", "bench_band5_step"]
    assert runs[1][1] == pytest.approx(1 / (50 * ringdeck.STEP_MARGIN * 1.2e9), rel=1e-3)


def test_a_ring_that_outruns_its_step_twice_fails(monkeypatch):
    _, run = scripted(monkeypatch, [[1.2e9, 0.6e9], [1.3e9, 0.6e9]])
    with pytest.raises(ringdeck.BadReading, match="outran its time step twice"):
        measure(run)


@pytest.mark.parametrize("error", [KeyError("v(fbp_0)"), ValueError("time is not strictly increasing")])
def test_an_unreadable_run_fails(monkeypatch, error):
    _, run = scripted(monkeypatch, [error])
    with pytest.raises(ringdeck.BadReading, match="band 5: unreadable result"):
        measure(run)
