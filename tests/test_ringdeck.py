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
    assert ".tran 2.0000e-11 1.0000e-08 0 2.0000e-11" in text


def test_band_out_of_range_is_refused():
    with pytest.raises(ValueError):
        ringdeck.deck("bad", [ringdeck.Ring(8, (0.3,), 10e-9)], 1e9)


def synthetic(ring, periods, rail):
    t = np.linspace(0, ring.window * len(ring.volts), 200001)
    phase = np.zeros_like(t)
    for k, period in enumerate(periods):
        inside = t >= k * ring.window
        phase[inside] = (t[inside] - k * ring.window) / period + (phase[np.argmax(inside) - 1] if k else 0)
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
