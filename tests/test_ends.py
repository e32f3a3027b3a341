import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from milregmdll import ringdeck

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ends.py"


def ends_bench():
    spec = importlib.util.spec_from_file_location("ends_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Rings:
    """ngspice in place: each deck gives a steady ring at the frequency that hertz(band, vctrl) sets,
    sampled at the deck's own time step, on a rail of 1.49 V. hertz may give None for a ring that
    does not run."""

    def __init__(self, hertz):
        self.hertz, self.decks = hertz, []

    def run(self, deck, folder, name):
        self.decks.append((name, deck))
        lines = deck.splitlines()
        band = sum(1 << bit for bit in range(3) if f"rb{bit}_0 logic b{bit}_0 100" in lines)
        volts = float(re.search(r"vctrl0 vctrl_drive0 0 pwl\(\S+ (\S+)\)", deck).group(1))
        _, step, stop = [line for line in lines if line.startswith(".tran")][0].split()[:3]
        t = np.arange(0, float(stop) + float(step) / 2, float(step))
        hertz = self.hertz(band, volts)
        phase = 2 * np.pi * hertz * t + 0.3 if hertz else np.zeros_like(t)
        return {"time": t, "v(fbp_0)": np.sin(phase), "v(fbn_0)": -np.sin(phase), "v(vreg0)": np.full_like(t, 1.49)}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    module = ends_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # main works in its run folder; the fixture brings the tests back
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(ringdeck.spice, "preamble", lambda: "* kit\n")
    monkeypatch.setattr(ringdeck.spice, "read_raw", lambda raw: raw)
    return module


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def ends(low, high):
    return lambda band, volts: {(7, 1.2): low, (0, 0.3): high}[(band, volts)]


def test_band_seven_is_the_low_end_and_band_zero_the_high(bench, capsys):
    rings = Rings(ends(400e6, 900e6))
    bench.main(rings.run)
    assert figures(capsys.readouterr().out) == pytest.approx(
        {"f_low_mhz": 400.0, "f_high_mhz": 900.0, "rail_low_v": 1.49, "rail_high_v": 1.49})
    assert [name for name, _ in rings.decks] == ["ends_band7", "ends_band0"]


def test_each_ring_in_its_own_deck_on_its_own_rail_with_band_bits_from_vdd(bench):
    rings = Rings(ends(400e6, 900e6))
    bench.main(rings.run)
    for name, deck in rings.decks:
        assert sum(line.startswith("xring") for line in deck.splitlines()) == 1
        assert "rring0 rail_pin0 vreg0 0.5" in deck and "cring0 vreg0 0 200p" in deck
        assert "vlogic logic 0 {vdd}" in deck
    seven, zero = (deck for _, deck in rings.decks)
    assert all(f"rb{bit}_0 logic b{bit}_0" in seven for bit in range(3))
    assert all(f"rb{bit}_0 0 b{bit}_0" in zero for bit in range(3))
    assert "pwl(0.0000e+00 1.2000)" in seven and "pwl(0.0000e+00 0.3000)" in zero


def test_windows_from_the_slowest_expected_and_steps_from_the_fastest(bench):
    rings = Rings(ends(400e6, 900e6))
    bench.main(rings.run)
    count = bench.COUNT
    for end, (_, deck) in zip(bench.ENDS, rings.decks):
        _, step, stop = [line for line in deck.splitlines() if line.startswith(".tran")][0].split()[:3]
        assert float(step) == pytest.approx(1 / (50 * end.fastest_hz), rel=1e-3)
        window = (count.start_edges + count.cycles + 1) / end.slowest_hz
        assert float(stop) == pytest.approx(window + float(step), rel=1e-3)


# the ends bench on the extracted delay line of the band plan at every corner, -40 and 125 C, 1.71 V:
# band 7 at 1.2 V from 129.9 MHz (ss, -40 C) to 452.5 MHz (ff, 125 C), band 0 at 0.3 V from
# 777.3 MHz (ss, 125 C) to 1385.9 MHz (ff, -40 C)
CHECKED = {"low": (129.9e6, 452.5e6), "high": (777.3e6, 1385.9e6)}


def test_the_checked_runs_fit_one_run_each(bench):
    for end in bench.ENDS:
        slowest, fastest = CHECKED[end.figure]
        assert end.slowest_hz < 0.9 * slowest and end.fastest_hz > 1.1 * fastest


def test_a_ring_slower_than_expected_runs_twice_as_long(bench, capsys):
    rings = Rings(ends(100e6, 900e6))
    bench.main(rings.run)
    out = capsys.readouterr().out
    assert "retry of band 7, long" in out
    assert figures(out)["f_low_mhz"] == pytest.approx(100.0)
    assert [name for name, _ in rings.decks] == ["ends_band7", "ends_band7_long", "ends_band0"]


def test_a_ring_faster_than_its_step_runs_again_at_its_own(bench, capsys):
    rings = Rings(ends(400e6, 1.8e9))
    bench.main(rings.run)
    out = capsys.readouterr().out
    assert "retry of band 0, step" in out
    assert figures(out)["f_high_mhz"] == pytest.approx(1800.0)
    assert [name for name, _ in rings.decks] == ["ends_band7", "ends_band0", "ends_band0_step"]


def test_a_ring_that_does_not_run_prints_no_figure(bench, capsys):
    rings = Rings(ends(400e6, None))
    with pytest.raises(SystemExit, match="ends: band 0 at 0.30 V made 0 rising edges"):
        bench.main(rings.run)
    assert figures(capsys.readouterr().out) == {}
    assert [name for name, _ in rings.decks] == ["ends_band7", "ends_band0", "ends_band0_long", "ends_band0_long_fine"]


def test_without_signoff_it_stops(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        bench.main(Rings(ends(400e6, 900e6)).run)
