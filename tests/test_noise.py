from pathlib import Path

import numpy as np
import pytest

from milregmdll import model, noise

T = 1.0e-9
BOLTZMANN = 1.380649e-23


def ring_edges(count, shift_at=(), shift_by=(), period=T, start=0.2e-9):
    edges = start + period * np.arange(count)
    moved = edges.copy()
    for at, by in zip(shift_at, shift_by):
        moved[edges > at] += by
    return edges, moved


# kick shifts and phases

def test_kick_shifts_reads_each_step():
    centres = np.array([10.3, 14.6, 18.9]) * T
    reference, kicked = ring_edges(30, centres, [-2e-12, 3e-12, -0.5e-12])
    shifts = noise.kick_shifts(centres, reference, kicked, T)
    assert shifts == pytest.approx([-2e-12, 3e-12, -0.5e-12], abs=1e-18)


def test_kick_shifts_ignore_the_recovery_cycle():
    centres = np.array([10.3, 14.6]) * T
    reference, kicked = ring_edges(24, centres, [-2e-12, 1e-12])
    # a transient of the amplitude on the first edge after each kick
    for centre in centres:
        kicked[np.searchsorted(reference, centre)] += 7e-12
    assert noise.kick_shifts(centres, reference, kicked, T) == pytest.approx([-2e-12, 1e-12], abs=1e-18)


def test_kick_shifts_reject_missing_and_garbled_edges():
    centres = np.array([10.3, 14.6]) * T
    reference, kicked = ring_edges(24, centres, [-2e-12, 1e-12])
    with pytest.raises(ValueError, match="edges, the reference"):
        noise.kick_shifts(centres, reference, kicked[:-1], T)
    with pytest.raises(ValueError, match="NaN"):
        noise.kick_shifts(centres, reference, np.where(np.arange(24) == 5, np.nan, kicked), T)
    with pytest.raises(ValueError, match="too far"):
        noise.kick_shifts(centres, reference, kicked + 0.3 * T, T)
    with pytest.raises(ValueError, match="before the first kick"):
        noise.kick_shifts(np.array([0.1, 4.4]) * T, reference, kicked, T)
    with pytest.raises(ValueError, match="no edge between"):
        noise.kick_shifts(np.array([10.3, 11.0]) * T, reference, kicked, T)


def test_kick_phases():
    reference = 0.2e-9 + T * np.arange(10)
    centres = np.array([3.45, 5.2, 7.95]) * T
    assert noise.kick_phases(centres, reference, T) == pytest.approx([0.25, 0.0, 0.75])
    with pytest.raises(ValueError, match="before the first rising edge"):
        noise.kick_phases(np.array([0.1]) * T, reference, T)


def test_kick_schedule_steps_phase_through_a_cycle():
    centres, points = noise.kick_schedule(12 * T, T, kicks=8, spacing=4, charge=2e-15)
    phases = np.mod(centres / T, 1.0)
    assert np.sort(phases) == pytest.approx(np.arange(8) / 8, abs=1e-9)
    times = np.array([t for t, _ in points])
    amps = np.array([a for _, a in points])
    assert np.all(np.diff(times) > 0)
    charge = np.trapezoid(amps[:4], times[:4])
    assert charge == pytest.approx(2e-15)


def test_isf_sign_and_scale():
    # 1 ps earlier at 1 GHz from 1 fC: 2 pi 1e-3 rad per fC
    values = noise.isf_values(np.array([-1e-12, 2e-12]), T, 1e-15)
    assert values == pytest.approx([2 * np.pi * 1e-3 / 1e-15, -4 * np.pi * 1e-3 / 1e-15])
    with pytest.raises(ValueError, match="positive"):
        noise.isf_values(np.array([1e-12]), T, -1e-15)


def test_isf_rms_and_dc_from_a_synthetic_table():
    phase = np.arange(32) / 32
    # Gamma = 0.1 + 0.5 cos: rms sqrt(0.01 + 0.125), dc 0.1
    gamma = 0.1 + 0.5 * np.cos(2 * np.pi * phase)
    q_max = 40e-15 * 1.2
    found = noise.Isf(phase=phase, gamma_per_coulomb=gamma / q_max, period=T, swing=1.2, c_node=40e-15, bias=[])
    assert found.rms == pytest.approx(np.sqrt(0.01 + 0.125), rel=2e-3)
    assert found.dc == pytest.approx(0.1, rel=1e-6)
    flipped = noise.Isf(phase=phase[::-1], gamma_per_coulomb=-gamma[::-1] / q_max, period=T, swing=1.2,
                        c_node=40e-15, bias=[])
    assert flipped.dc == pytest.approx(-0.1, rel=1e-6)


def test_cycle_mean_wraps_and_rejects_garbage():
    assert noise.cycle_mean(np.array([0.25, 0.75]), np.array([1.0, 3.0])) == pytest.approx(2.0)
    assert noise.cycle_mean(np.array([0.75, 0.25]), np.array([3.0, 1.0])) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="0 .. 1"):
        noise.cycle_mean(np.array([0.2, 1.2]), np.array([1.0, 2.0]))
    with pytest.raises(ValueError, match="repeats"):
        noise.cycle_mean(np.array([0.2, 0.2]), np.array([1.0, 2.0]))
    with pytest.raises(ValueError, match="equal tables"):
        noise.cycle_mean(np.array([0.2, 0.4]), np.array([1.0]))


# waveforms of the ring run

def ring_raw(period=T, cycles=6, points=6000):
    t = np.linspace(0, cycles * period, points)
    phase = 2 * np.pi * t / period
    positive = 0.7 + 0.7 * np.tanh(4 * np.sin(phase))
    negative = 0.7 - 0.7 * np.tanh(4 * np.sin(phase))
    return {"time": t, "v(s1)": positive, "v(xring.out1_n)": negative,
            "v(xring.in1_p)": 0.1 + t / t[-1], "v(xring.in1_n)": 2 - t / t[-1],
            "v(xring.sin1_p)": np.full_like(t, 0.3), "v(xring.sin1_n)": np.full_like(t, 1.1)}


def test_differential_edges_rise_where_out1_p_crosses_out1_n():
    edges = noise.differential_edges(ring_raw())
    assert edges == pytest.approx(T * np.arange(1, 6), abs=1e-14)


def test_bias_points_sample_one_cycle_after_start():
    raw = ring_raw()
    points = noise.bias_points(raw, T, 1.5 * T, points=4)
    assert [point["phase"] for point in points] == pytest.approx([0, 0.25, 0.5, 0.75])
    t_end = raw["time"][-1]
    # first rising edge after 1.5 T is at 2 T
    assert [point["inp"] for point in points] == pytest.approx([0.1 + (2 + k / 4) * T / t_end for k in range(4)])
    assert points[1]["outp"] == pytest.approx(1.4, abs=1e-3)
    assert points[3]["outn"] == pytest.approx(1.4, abs=1e-3)
    with pytest.raises(ValueError, match="no settled cycle"):
        noise.bias_points(raw, T, 5.5 * T)


def kicked_raw(centres, steps, tau=200e-12):
    reference = ring_raw()
    t = reference["time"]
    kicked = dict(reference)
    bump = np.zeros_like(t)
    for centre, step in zip(centres, steps):
        end = centre + noise.KICK_RISE + noise.KICK_FLAT / 2
        bump += np.where(t >= end, step * np.exp(-(t - end) / tau), 0.0)
    kicked["v(s1)"] = reference["v(s1)"] + bump
    return reference, kicked


@pytest.mark.parametrize("order", [1, -1])
def test_node_capacitance_is_the_mean_of_both_levels(order):
    # high plateau at a quarter period, low plateau at three quarters
    centres = np.array([2.25, 3.75])[::order] * T
    steps = np.array([2e-15 / 40e-15, 2e-15 / 80e-15])[::order]
    reference, kicked = kicked_raw(centres, steps)
    found = noise.node_capacitance(reference, kicked, centres, np.zeros(2), 2e-15, 1.4)
    assert found == pytest.approx(60e-15, rel=1e-3)


def test_node_capacitance_needs_both_levels_and_a_rising_step():
    centres = np.array([2.25, 3.25]) * T
    reference, kicked = kicked_raw(centres, [0.05, 0.05])
    with pytest.raises(ValueError, match="one of the settled levels"):
        noise.node_capacitance(reference, kicked, centres, np.zeros(2), 2e-15, 1.4)
    centres = np.array([2.25, 3.75]) * T
    reference, kicked = kicked_raw(centres, [0.05, -0.02])
    with pytest.raises(ValueError, match="lowered the node"):
        noise.node_capacitance(reference, kicked, centres, np.zeros(2), 2e-15, 1.4)


# noise fit

def test_white_level_and_flicker_coefficient_known_answer():
    hertz = np.logspace(3, 10, 71)
    density = 4e-24 + 2e-19 / hertz
    white = noise.white_level(hertz, density, 1e9)
    assert white == pytest.approx(4e-24 + 2e-28, rel=1e-9)
    assert noise.flicker_coefficient(hertz, density, white) == pytest.approx(2e-19, rel=1e-6)
    assert noise.flicker_coefficient(hertz, np.full(71, 4e-24), 4e-24) == 0


@pytest.mark.parametrize("density, message", [
    (np.full(71, -1e-24), "negative"),
    (np.where(np.arange(71) == 3, np.nan, 1e-24), "NaN"),
    (np.full(70, 1e-24), "71 frequencies but 70"),
])
def test_spectra_reject_garbled_tables(density, message):
    with pytest.raises(ValueError, match=message):
        noise.white_level(np.logspace(3, 10, 71), density, 7e8)
    with pytest.raises(ValueError, match=message):
        noise.flicker_coefficient(np.logspace(3, 10, 71), density, 1e-24)


def test_white_level_rejects_a_point_outside():
    with pytest.raises(ValueError, match="outside"):
        noise.white_level(np.logspace(3, 8, 51), np.full(51, 1e-24), 7e8)


def test_noise_spectrum_reads_a_resistor_through_the_sense(tmp_path):
    deck = (Path(__file__).parent / "cases" / "sense.sp").read_text()
    hertz, density = noise.noise_spectrum(noise.spice.run(deck, tmp_path, "sense"))
    white = noise.white_level(hertz, density, 1e8)
    # 4 k T / R at 27 C, the noiseless resistors adding nothing
    assert white == pytest.approx(4 * BOLTZMANN * 300.15 / 1e3, rel=1e-3)
    assert noise.flicker_coefficient(hertz, density, white) < 1e-6 * white * 1e3


def test_noise_spectrum_rejects_a_run_without_noise(tmp_path):
    deck = (Path(__file__).parent / "cases" / "rc.sp").read_text()
    with pytest.raises(noise.spice.RawError, match="Noise Spectral Density"):
        noise.noise_spectrum(noise.spice.run(deck, tmp_path, "rc"))


def test_noise_spectrum_rejects_missing_raw(tmp_path):
    with pytest.raises(noise.spice.RawError, match="no raw file"):
        noise.noise_spectrum(tmp_path / "none.raw")


# spectra and band rms

def test_band_rms_of_white_sequence():
    rate, sigma = 700e6, 1e-12
    sequence = sigma * np.random.default_rng(3).standard_normal(2**20)
    found = noise.band_rms(sequence, rate, (1e6, 50e6), segment=2**14)
    # one-sided density 2 sigma^2 / rate, over 49 MHz
    assert found == pytest.approx(sigma * np.sqrt(2 * 49e6 / rate), rel=0.03)


def test_band_rms_of_tones_in_and_out_of_band():
    rate = 700e6
    t = np.arange(2**20) / rate
    tone = 2e-12 * np.sin(2 * np.pi * 5e6 * t)
    far = 5e-12 * np.sin(2 * np.pi * 120e6 * t)
    assert noise.band_rms(tone + far, rate, (10e3, 50e6)) == pytest.approx(2e-12 / np.sqrt(2), rel=0.02)
    assert noise.band_rms(far, rate, (10e3, 50e6)) < 0.01e-12


def test_band_rms_rejects_short_or_garbled_sequences():
    with pytest.raises(ValueError, match="at least"):
        noise.band_rms(np.zeros(1000), 700e6, (10e3, 50e6))
    with pytest.raises(ValueError, match="does not fit"):
        noise.band_rms(np.zeros(2**20), 70e6, (10e3, 50e6))
    with pytest.raises(ValueError, match="NaN"):
        noise.band_rms(np.full(2**20, np.nan), 700e6, (10e3, 50e6))


def test_flicker_sequence_has_a_one_over_f_spectrum():
    rate = 100e6
    sequence = noise.flicker_sequence(2**18, rate, np.random.default_rng(5))
    # power over a band of a 1/f density is ln(f2 / f1)
    found = noise.band_rms(sequence, rate, (1e5, 1e7), segment=2**14)
    assert found**2 == pytest.approx(np.log(100), rel=0.1)
    found = noise.band_rms(sequence, rate, (1e7, 4e7), segment=2**14)
    assert found**2 == pytest.approx(np.log(4), rel=0.1)


# edge-by-edge propagation

def test_ring_white_alone_gives_a_walk_reset_at_each_reference_edge():
    n, sigma = 7, 1e-12
    errors = noise.edge_errors(n, 0.2, 0.0, 2**14, sigma, None, 0, None, np.random.default_rng(1)).reshape(-1, n)
    assert np.all(errors[:, 0] == 0)
    # the last ring edge carries six cycles of the walk, less the loop's small correction
    assert np.std(errors[:, 6]) == pytest.approx(sigma * np.sqrt(6), rel=0.05)
    assert np.std(errors[:, 1]) == pytest.approx(sigma, rel=0.05)


def test_pump_white_alone_matches_the_first_order_loop():
    n, g, b, sigma_q = 7, 0.2, 1e-12 / 1e-15, 1e-15
    errors = noise.edge_errors(n, g, b, 2**16, 0, None, sigma_q, None, np.random.default_rng(2)).reshape(-1, n)
    per_cycle = errors[:, 1]
    # a(k+1) = (1 - G) a(k) + b q(k): variance b^2 sigma^2 / (1 - (1 - G)^2)
    expected = b * sigma_q / np.sqrt(1 - (1 - g) ** 2)
    assert np.std(per_cycle) == pytest.approx(expected, rel=0.05)
    assert errors[:, 6] == pytest.approx(6 * per_cycle)


def test_loop_takes_out_ring_flicker():
    n = 7
    slow = (np.array([1e3, 1e9]), 1e-26 / np.array([1e3, 1e9]))
    free = noise.edge_errors(n, 1e-6, 0.0, 2**16, 0, slow, 0, None, np.random.default_rng(3)).reshape(-1, n)
    held = noise.edge_errors(n, 0.2, 0.0, 2**16, 0, slow, 0, None, np.random.default_rng(3)).reshape(-1, n)
    # a first-order loop of G = 0.2 at 100 MHz passes about f / 3.2 MHz of the slow drift
    slow = [noise.band_rms(errors[:, 1], 100e6, (3e4, 3e5), segment=2**15) for errors in (free, held)]
    assert slow[1] < 0.15 * slow[0]
    assert slow[1] > 0.01 * slow[0]


def test_edge_errors_reject_unstable_loops():
    with pytest.raises(ValueError, match="no stable loop"):
        noise.edge_errors(7, 2.5, 0.0, 64, 1e-12, None, 0, None, np.random.default_rng(1))
    with pytest.raises(ValueError, match="no stable loop"):
        noise.edge_errors(7, -0.1, 0.0, 64, 1e-12, None, 0, None, np.random.default_rng(1))


def loop_params():
    volts = np.linspace(0.3, 1.2, 10)
    ring = model.Ring(volts, 900e6 * (1 - 0.4 * (volts - 0.3)))
    return model.LoopParams(n=7, ring=ring)


def flat_isf(gamma, c_node=50e-15, swing=1.0, points=32):
    phase = np.arange(points) / points
    return noise.Isf(phase=phase, gamma_per_coulomb=np.asarray(gamma) / (c_node * swing), period=1 / 700e6,
                     swing=swing, c_node=c_node, bias=[])


def spectrum(white, flicker, phase=0.0, hertz=None):
    hertz = np.logspace(3, 10, 71) if hertz is None else hertz
    return dict(phase=phase, hertz=hertz, density=white + flicker / hertz, white=white)


def rail(density=0.0, hertz=None):
    hertz = np.logspace(3, 9.3, 127) if hertz is None else hertz
    return dict(hertz=hertz, density=np.broadcast_to(density, hertz.shape).astype(float))


def test_cell_terms_known_answer():
    # Gamma / q_max constant at 1e12 rad/C: diffusion 0.5 g^2 S_w, phase rate g^2 K / f
    ring = noise.Isf(phase=np.arange(8) / 8, gamma_per_coulomb=np.full(8, 1e12), period=1e-9, swing=1.0,
                     c_node=1e-12, bias=[])
    cell = [spectrum(2e-22, 1e-16, phase=p) for p in (0.0, 0.25, 0.5, 0.75)]
    diffusion, (hertz, rate) = noise.cell_terms(ring, cell)
    assert diffusion == pytest.approx(0.5 * 1e24 * 2e-22)
    assert rate == pytest.approx(1e24 * 1e-16 / hertz, rel=1e-9)
    # an ISF of both signs over equal noise cancels in the slow part, not in the white part
    ring = noise.Isf(phase=np.arange(8) / 8, gamma_per_coulomb=np.r_[np.full(4, 1e12), np.full(4, -1e12)],
                     period=1e-9, swing=1.0, c_node=1e-12, bias=[])
    diffusion, (hertz, rate) = noise.cell_terms(ring, cell)
    assert diffusion == pytest.approx(0.5 * 1e24 * 2e-22)
    assert np.max(rate) < 1e-6 * 1e24 * 1e-16 / 1e3


def test_shaped_sequence_of_a_flat_table():
    rate = 100e6
    sequence = noise.shaped_sequence(2**18, rate, np.array([1e3, 1e9]), np.array([4e-24, 4e-24]),
                                     np.random.default_rng(9))
    found = noise.band_rms(sequence, rate, (1e6, 40e6), segment=2**14)
    assert found == pytest.approx(np.sqrt(4e-24 * 39e6), rel=0.03)
    with pytest.raises(ValueError, match="below half the rate"):
        noise.shaped_sequence(64, rate, np.array([1e3, 1e7]), np.array([1.0, 1.0]), np.random.default_rng(9))
    with pytest.raises(ValueError, match="garbled or negative"):
        noise.shaped_sequence(64, rate, np.array([1e3, 1e9]), np.array([1.0, -1.0]), np.random.default_rng(9))


def test_white_level_interpolates_in_log_frequency():
    hertz = np.array([1e8, 1e9])
    assert noise.white_level(hertz, np.array([1.0, 3.0]), np.sqrt(1e17)) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="outside"):
        noise.white_level(hertz, np.array([1.0, 3.0]), 2e9)


def test_jitter_estimate_ring_white_matches_hajimiri():
    phase = np.arange(32) / 32
    gamma = 0.5 * np.cos(2 * np.pi * phase)
    ring = flat_isf(gamma)
    white = 1e-22
    sources = dict(cell=[spectrum(white, 0.0, phase=p) for p in (0.0, 0.5)], pump=spectrum(0.0, 0.0), regulator=rail())
    params = loop_params()
    v_lock = model.lock_point(params)
    found = noise.jitter_estimate(params, v_lock, ring, sources, per_volt=1.8, cycles=2**17)
    assert found["kind"] == "estimate"
    f0 = 700e6
    q_max = 50e-15
    # sigma^2 = Gamma_rms^2 S T / (2 q_max^2 omega^2), eight nodes
    expected = np.sqrt(8 * 0.125 * white / (2 * q_max**2 * (2 * np.pi * f0) ** 2 * f0))
    assert found["cycle_jitter_ps"] == pytest.approx(expected * 1e12, rel=2e-3)
    assert found["accumulated_ps"] == pytest.approx(expected * np.sqrt(7) * 1e12, rel=2e-3)
    assert found["ring_flicker_ps"] == 0 and found["pump_ps"] == 0 and found["regulator_ps"] == 0
    assert 0 < found["ring_white_ps"] < found["accumulated_ps"]
    assert found["rms_ps"] == pytest.approx(found["ring_white_ps"])
    double = noise.jitter_estimate(params, v_lock, flat_isf(2 * gamma), sources, per_volt=1.8, cycles=2**17)
    assert double["ring_white_ps"] == pytest.approx(2 * found["ring_white_ps"], rel=1e-6)


def test_jitter_estimate_parts_add_in_power():
    phase = np.arange(32) / 32
    ring = flat_isf(0.1 + 0.5 * np.cos(2 * np.pi * phase))
    sources = dict(cell=[spectrum(1e-22, 1e-16, phase=p) for p in (0.0, 0.5)], pump=spectrum(1e-23, 1e-18),
                   regulator=rail(regulator_table(1e-3)[1], regulator_table(1e-3)[0]))
    params = loop_params()
    found = noise.jitter_estimate(params, model.lock_point(params), ring, sources, per_volt=0.3, cycles=2**17)
    names = ("ring_white_ps", "ring_flicker_ps", "pump_ps", "regulator_ps")
    parts = np.sqrt(sum(found[name] ** 2 for name in names))
    assert found["rms_ps"] == pytest.approx(parts, rel=0.05)
    assert min(found[name] for name in names) > 0


def test_jitter_estimate_rejects_garbled_sources():
    ring = flat_isf(np.full(32, 0.3))
    params = loop_params()
    v_lock = model.lock_point(params)
    quiet = spectrum(0.0, 0.0)
    cell = [spectrum(1e-22, 0.0, phase=p) for p in (0.0, 0.5)]

    def estimate(sources, **options):
        options.setdefault("per_volt", 1.8)
        return noise.jitter_estimate(params, v_lock, ring, sources, cycles=2**17, **options)

    with pytest.raises(ValueError, match="lack pump, regulator"):
        estimate(dict(cell=[]))
    with pytest.raises(ValueError, match="lack regulator"):
        estimate(dict(cell=cell, pump=quiet))
    with pytest.raises(TypeError, match="per_volt"):
        noise.jitter_estimate(params, v_lock, ring, dict(cell=cell, pump=quiet, regulator=rail()), cycles=2**17)
    with pytest.raises(ValueError, match="0 bias points"):
        estimate(dict(cell=[], pump=quiet, regulator=rail()))
    with pytest.raises(ValueError, match="NaN"):
        estimate(dict(cell=[dict(spectrum(1e-22, 0.0), white=np.nan), cell[1]], pump=quiet, regulator=rail()))
    with pytest.raises(ValueError, match="differ in frequency"):
        short = spectrum(1e-22, 0.0, phase=0.5, hertz=np.logspace(3, 10, 36))
        estimate(dict(cell=[cell[0], short], pump=quiet, regulator=rail()))
    with pytest.raises(ValueError, match="below half the rate"):
        estimate(dict(cell=cell, pump=spectrum(1e-23, 1e-18, hertz=np.logspace(3, 7, 41)), regulator=rail()))
    with pytest.raises(ValueError, match="pulse"):
        estimate(dict(cell=cell, pump=quiet, regulator=rail()), pulse=0.0)
    with pytest.raises(ValueError, match="below half the ring"):
        estimate(dict(cell=cell, pump=quiet, regulator=rail(1e-15, np.logspace(3, 8, 51))))
    with pytest.raises(ValueError, match="not a number"):
        estimate(dict(cell=cell, pump=quiet, regulator=rail(1e-15)), per_volt=np.nan)


# regulator

# vreg's density as the regulator's .noise gave it at ss_125C_1v71 (nV/rtHz, rounded), a shape for synthetic runs
REGULATOR_SHAPE = (np.logspace(3, 9, 13),
                   np.array([9300, 5730, 3610, 2300, 1400, 907, 606, 294, 96, 32, 2.4, 0.029, 0.0038]) * 1e-9)


def regulator_table(rms, band=noise.JITTER_BAND):
    hertz = np.logspace(3, 9.3, 127)
    density = np.exp(np.interp(np.log(hertz), np.log(REGULATOR_SHAPE[0]), 2 * np.log(REGULATOR_SHAPE[1])))
    return hertz, density * rms**2 / noise.band_power(hertz, density, band)


def flat_table(rms, top, band=noise.JITTER_BAND):
    """Flat density from 1 kHz to top, nothing above, rms over the part of band below top."""
    hertz = np.array([1e3, top, top * 1.001, 2e9])
    level = rms**2 / (min(top, band[1]) - band[0])
    return hertz, np.array([level, level, 0.0, 0.0])


def window_mean_closed_form(n, gain, per_volt, hertz, density, f_ref=100e6, band=noise.JITTER_BAND):
    """The window's mean error, (N - 1) / 2 periods of the rail's period deviation, through a
    first-order high-pass at the loop bandwidth (design review D6)."""
    t0 = 1 / (n * f_ref)
    corner = model.bandwidth_hz(gain, f_ref)
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), 20000)
    s = np.exp(np.interp(np.log(f), np.log(hertz), np.log(np.maximum(density, 1e-300))))
    return (n - 1) / 2 * abs(per_volt) * t0 * np.sqrt(np.trapezoid(s * f**2 / (f**2 + corner**2), f))


def regulator_part(n, gain, per_volt, hertz, density, cycles=2**18, seed=4):
    rail = noise.rail_deviation(hertz, density, per_volt, n * 100e6)
    errors = noise.edge_errors(n, gain, 0.0, cycles, 0, None, 0, None, np.random.default_rng(seed), rail=rail)
    return noise.band_rms(errors, n * 100e6)


def test_band_power_of_known_tables():
    assert noise.band_power(np.array([1e3, 1e9]), np.full(2, 4e-18), (1e4, 5e7)) == pytest.approx(4e-18 * (5e7 - 1e4))
    # 1/f: ln(f2 / f1)
    found = noise.band_power(np.array([1e3, 1e9]), np.array([1e-3, 1e-9]), (1e4, 1e6))
    assert found == pytest.approx(np.log(100), rel=1e-4)
    with pytest.raises(ValueError, match="outside the table"):
        noise.band_power(np.array([1e5, 1e9]), np.full(2, 1.0), (1e4, 5e7))


def test_rail_deviation_of_a_flat_density():
    f0, per_volt, level = 700e6, 2.0, 1e-16
    hertz, density = noise.rail_deviation(np.array([1e3, 2e9]), np.full(2, level), per_volt, f0)
    assert hertz[-1] == pytest.approx(f0 / 2) and hertz[0] == pytest.approx(1e3)
    # slow vreg moves each period by per_volt T0 v
    assert density[0] == pytest.approx((per_volt / f0) ** 2 * level, rel=1e-6)
    # folding keeps the power of the period mean: the sinc-weighted density up to the table's end
    f = np.linspace(0, 2e9, 400001)
    expected = (per_volt / f0) ** 2 * level * np.trapezoid(np.sinc(f / f0) ** 2, f)
    assert np.trapezoid(density, hertz) == pytest.approx(expected, rel=0.02)
    # sign of the sensitivity and a quiet rail
    assert noise.rail_deviation(np.array([1e3, 2e9]), np.full(2, level), -per_volt, f0)[1] == pytest.approx(density)
    assert np.all(noise.rail_deviation(np.array([1e3, 2e9]), np.zeros(2), per_volt, f0)[1] == 0)


def test_rail_deviation_rejects_garbled_tables():
    with pytest.raises(ValueError, match="below half the ring"):
        noise.rail_deviation(np.array([1e3, 3e8]), np.full(2, 1e-16), 1.8, 700e6)
    with pytest.raises(ValueError, match="garbled or negative"):
        noise.rail_deviation(np.array([1e3, 2e9]), np.array([1e-16, -1e-16]), 1.8, 700e6)
    with pytest.raises(ValueError, match="NaN"):
        noise.rail_deviation(np.array([1e3, 2e9]), np.array([1e-16, np.nan]), 1.8, 700e6)
    with pytest.raises(ValueError, match="not a number"):
        noise.rail_deviation(np.array([1e3, 2e9]), np.full(2, 1e-16), np.inf, 700e6)


@pytest.mark.parametrize("bandwidth", [1e6, 3e6])
@pytest.mark.parametrize("top, tolerance", [(5e6, 0.03), (50e6, 0.08)])
def test_regulator_part_matches_the_window_mean_closed_form(bandwidth, top, tolerance):
    # a slow flat density is the closed form's own case; flat to 50 MHz the window mean of a
    # fast vreg is less than three periods' worth, and the closed form reads about 5 % high
    n, gain = 7, 2 * np.pi * bandwidth / 100e6
    hertz, density = flat_table(1273e-6, top)
    found = regulator_part(n, gain, 1.8, hertz, density)
    assert found == pytest.approx(window_mean_closed_form(n, gain, 1.8, hertz, density), rel=tolerance)


@pytest.mark.parametrize("bandwidth, review", [(1e6, 6.2), (3e6, 4.4)])
def test_regulator_part_of_the_present_regulator_at_ss(bandwidth, review):
    # 1273 uV over 10 kHz to 50 MHz shaped as at ss, 1.8 per volt: 4.4 to 6.2 ps in design review D6
    n, gain = 7, 2 * np.pi * bandwidth / 100e6
    hertz, density = regulator_table(1273e-6)
    found = regulator_part(n, gain, 1.8, hertz, density)
    assert found * 1e12 == pytest.approx(review, rel=0.05)
    assert found == pytest.approx(window_mean_closed_form(n, gain, 1.8, hertz, density), rel=0.03)
    # the same rms spread flat to 50 MHz lies mostly above the loop bandwidth and gives about 9 ps
    flat = regulator_part(n, gain, 1.8, *flat_table(1273e-6, 50e6))
    assert 8.5e-12 < flat < 9.5e-12


def test_regulator_part_is_zero_without_noise_and_scales():
    ring = flat_isf(np.full(32, 0.3))
    params = loop_params()
    v_lock = model.lock_point(params)
    cell = [spectrum(0.0, 0.0, phase=p) for p in (0.0, 0.5)]
    hertz, density = regulator_table(1e-3)

    def part(scale, per_volt):
        sources = dict(cell=cell, pump=spectrum(0.0, 0.0), regulator=rail(scale * density, hertz))
        found = noise.jitter_estimate(params, v_lock, ring, sources, per_volt=per_volt, cycles=2**17)
        assert found["rms_ps"] == pytest.approx(found["regulator_ps"], rel=1e-9, abs=1e-15)
        return found["regulator_ps"], found["rail_period_ps"]

    one, period = part(1.0, 1.8)
    assert one > 0 and period > 0
    assert part(0.0, 1.8) == (0.0, 0.0)
    assert part(1.0, 0.0) == (0.0, 0.0)
    assert part(1.0, 3.6) == pytest.approx((2 * one, 2 * period), rel=1e-9)
    assert part(1.0, -1.8) == pytest.approx((one, period), rel=1e-9)
    assert part(4.0, 1.8) == pytest.approx((2 * one, 2 * period), rel=1e-9)
    # each period moves by per_volt T0 times vreg, about 2.6 ps for 1 mV at 700 MHz and 1.8 per volt
    assert period == pytest.approx(1.8 / 700e6 * 1e-3 * 1e12, rel=0.1)


def test_regulator_part_leaves_the_other_parts_as_they_were():
    phase = np.arange(32) / 32
    ring = flat_isf(0.1 + 0.5 * np.cos(2 * np.pi * phase))
    params = loop_params()
    v_lock = model.lock_point(params)
    sources = dict(cell=[spectrum(1e-22, 1e-16, phase=p) for p in (0.0, 0.5)], pump=spectrum(1e-23, 1e-18))
    quiet = noise.jitter_estimate(params, v_lock, ring, dict(sources, regulator=rail()), per_volt=1.8, cycles=2**17)
    noisy = noise.jitter_estimate(params, v_lock, ring, dict(sources, regulator=rail(*regulator_table(1e-3)[::-1])),
                                  per_volt=1.8, cycles=2**17)
    for name in ("ring_white_ps", "ring_flicker_ps", "pump_ps"):
        assert noisy[name] == quiet[name]
    assert noisy["rms_ps"] > quiet["rms_ps"]


def stand_in_regulator(tmp_path, monkeypatch, pass_ohms):
    """Cells named bias and ldo: vreg from vdd18 through one noisy resistor, all else noiseless."""
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8 vring=1.5\n")
    cells.write_text("\n".join([
        ".subckt bias en ibias_cp ibias_ldo vmid vdd18 vss",
        "rcp ibias_cp vss 1meg noisy=0", "rldo ibias_ldo vss 1meg noisy=0", "rmid vmid vss 1meg noisy=0",
        "ren en vss 1meg noisy=0",
        ".ends",
        ".subckt ldo en ibias vreg vdd18 vss",
        f"rpass vdd18 vreg {pass_ohms}", "rbias ibias vss 1meg noisy=0",
        ".ends",
    ]) + "\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))


def test_regulator_noise_reads_a_stand_in_regulator(tmp_path, monkeypatch):
    stand_in_regulator(tmp_path, monkeypatch, 75)
    found = noise.regulator_noise(tmp_path / "run", vring=1.5)
    # 1.8 V less 4 mA through 0.5 and 75 ohm; 4 k T R behind an ideal current source
    assert found["vreg"] == pytest.approx(1.8 - 4e-3 * 75.5, rel=1e-6)
    level = 4 * BOLTZMANN * 300.15 * 75
    assert found["density"] == pytest.approx(np.full(len(found["hertz"]), level), rel=1e-3)
    assert found["rms"] == pytest.approx(np.sqrt(level * (50e6 - 10e3)), rel=1e-3)
    assert found["rms_high"] == pytest.approx(np.sqrt(level * 450e6), rel=1e-3)
    assert found["hertz"][0] == pytest.approx(1e3) and found["hertz"][-1] > 1.9e9
    assert (tmp_path / "run" / "regulator_noise.csv").is_file()


def test_regulator_noise_needs_a_regulator_that_is_on(tmp_path, monkeypatch):
    stand_in_regulator(tmp_path, monkeypatch, 150)
    with pytest.raises(ValueError, match="not near 1.500 V"):
        noise.regulator_noise(tmp_path / "run", vring=1.5)


# supply sensitivity

def test_sensitivity_of_a_linear_table():
    volts = np.array([-0.03, -0.015, 0.0, 0.015, 0.03])
    hertz = 700e6 + 1.4e9 * volts
    found = noise.sensitivity(volts, hertz)
    assert found["hertz_per_volt"] == pytest.approx(1.4e9)
    assert found["per_volt"] == pytest.approx(2.0)
    assert found["hertz"] == pytest.approx(700e6)
    falling = noise.sensitivity(volts, 700e6 - 1.4e9 * volts)
    assert falling["per_volt"] == pytest.approx(-2.0)


def test_sensitivity_worst_segment_in_both_orders():
    volts = np.array([-0.03, 0.0, 0.03])
    hertz = np.array([700e6 - 0.03 * 1e9, 700e6, 700e6 + 0.03 * 3e9])
    forward = noise.sensitivity(volts, hertz)
    backward = noise.sensitivity(volts[::-1], hertz[::-1])
    assert forward["worst_hertz_per_volt"] == pytest.approx(3e9)
    assert backward["worst_hertz_per_volt"] == pytest.approx(3e9)
    other = np.array([700e6 - 0.03 * 3e9, 700e6, 700e6 + 0.03 * 1e9])
    assert noise.sensitivity(volts, other)["worst_hertz_per_volt"] == pytest.approx(3e9)
    assert noise.sensitivity(volts[::-1], other[::-1])["worst_hertz_per_volt"] == pytest.approx(3e9)


@pytest.mark.parametrize("volts, hertz, message", [
    ([0.0, 0.01], [1e9, 1.01e9], "at least 3"),
    ([0.0, 0.01, 0.02], [1e9, 1.01e9], "equal tables"),
    ([0.0, 0.01, 0.01], [1e9, 1.01e9, 1.02e9], "repeats"),
    ([0.0, 0.01, 0.02], [1e9, np.nan, 1.02e9], "NaN"),
    ([0.0, 0.01, 0.02], [1e9, 0.0, 1.02e9], "zero or negative"),
])
def test_sensitivity_rejects_garbled_tables(volts, hertz, message):
    with pytest.raises(ValueError, match=message):
        noise.sensitivity(np.array(volts), np.array(hertz))


def test_settled_period_needs_a_running_ring():
    with pytest.raises(ValueError, match="no oscillation"):
        noise.settled_period(np.array([1e-9, 2e-9]), 8)
    edges = np.cumsum(np.r_[1e-9, np.full(9, 1e-9), 1.1e-9])
    with pytest.raises(ValueError, match="not settled"):
        noise.settled_period(edges, 8)
    assert noise.settled_period(1e-9 * np.arange(20), 8) == pytest.approx(1e-9)


# decks

def test_decks_need_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(noise.spice.SpiceError, match="SIGNOFF_HEADER"):
        noise.ring_deck("ring", 0, 0.6, 1e-8, 1e-11)


def test_decks_reject_bad_band_trim_and_vctrl(monkeypatch, tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(ValueError, match="band"):
        noise.ring_deck("ring", 8, 0.6, 1e-8, 1e-11)
    with pytest.raises(ValueError, match="vctrl"):
        noise.ring_deck("ring", 0, -0.1, 1e-8, 1e-11)
    with pytest.raises(ValueError, match="trim"):
        noise.pump_noise_deck(0.6, 32)
    deck = noise.ring_deck("ring", 5, 0.6, 1e-8, 1e-11, kicks=[(1e-9, 0.0), (2e-9, 1e-4)])
    assert "rb0 logic b0" in deck and "rb1 low b1" in deck and "rb2 logic b2" in deck
    assert "ikick 0 s1 pwl(" in deck and "klu" not in deck
    point = dict(phase=0.0, inp=0.1, inn=1.2, sinp=0.2, sinn=1.1, outp=0.3, outn=1.0)
    deck = noise.cell_noise_deck(point, 0, 0.6)
    assert ".noise v(outp,sensep) vsensep" in deck and "klu" not in deck
    assert "vsensep sensep 0 0.300000 ac 1" in deck
    deck = noise.supply_deck(2, 0.7, 700e6)
    assert "{vring-0.0300}" in deck and "{vring+0.0300}" in deck
    deck = noise.regulator_noise_deck()
    assert "xbias en ibias_cp ibias_ldo vmid vdd18 0 bias" in deck and "xldo en ibias_ldo vreg vdd18 0 ldo" in deck
    assert "iload vreg 0 4.0000e-03" in deck and ".noise v(vreg) vdd dec" in deck and "klu" not in deck
    with pytest.raises(ValueError, match="load"):
        noise.regulator_noise_deck(0.0)
