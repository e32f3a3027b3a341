import json
from dataclasses import replace

import numpy as np
import pytest

from milregmdll import model, plant
from milregmdll.plant import Controls, Plant

T_REF = 1e-8
STEP = 3 * 90e-6 / 32 * T_REF / 2e-12
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def linear_band(f_mid, descending=False):
    # 600 MHz at vmid when f_mid is 600 MHz, falling linearly through 0.3 .. 1.2 V
    volts = [0.3, 0.75, 1.2]
    hertz = [f_mid * (1.3 - v) / 0.55 for v in volts]
    if descending:
        volts, hertz = volts[::-1], hertz[::-1]
    return {"vctrl": volts, "frequency": hertz}


def fit_data(**changes):
    data = {
        "bands": [linear_band(600e6 / (1 + 0.2 * b)) for b in range(8)],
        "i_cp": 90e-6, "c": 2e-12, "offset": 10e-12, "settle": 1e-9, "jitter": 3e-12,
    }
    data.update(changes)
    return data


def make_plant(**changes):
    return Plant(plant.fit_from_dict(fit_data()), **changes)


def run(p, cycles, **controls):
    out = []
    for _ in range(cycles):
        out.append(p.edge(Controls(**controls)))
    return out


def edges(cycles):
    return np.array([t for cycle in cycles for t in cycle.div_edges])


def launch(p, **controls):
    """Settle, then an align pulse: its fall at the next edge launches the ring."""
    run(p, 2, en=1, preset=1, **controls)
    p.edge(Controls(en=1, preset=1, align=1, **controls))


@pytest.mark.parametrize("nsel0, nsel1, n", [(0, 0, 5), (1, 0, 6), (0, 1, 7), (1, 1, 7)])
def test_nsel_coding(nsel0, nsel1, n):
    assert plant.n_from_nsel(nsel0, nsel1) == n


@pytest.mark.parametrize("nsel0, nsel1, spacing", [(1, 0, 10e-9), (0, 0, 5 / 600e6), (0, 1, 7 / 600e6)])
def test_free_ring_div_spacing(nsel0, nsel1, spacing):
    p = make_plant()
    launch(p, nsel0=nsel0, nsel1=nsel1)
    times = edges(run(p, 60, en=1, preset=1, nsel0=nsel0, nsel1=nsel1))
    assert len(times) > 20
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, spacing), rel=1e-9)


def test_slower_band_gives_fewer_edges():
    fast, slow = make_plant(), make_plant()
    launch(fast, band=0)
    launch(slow, band=3)
    count_fast = len(edges(run(fast, 74, en=1, preset=1, band=0)[10:]))
    count_slow = len(edges(run(slow, 74, en=1, preset=1, band=3)[10:]))
    assert count_fast == pytest.approx(64 * 6.0 / 5, abs=1)
    assert count_slow == pytest.approx(64 * 6.0 / 5 / 1.6, abs=1)


def test_ring_stays_stopped_until_an_align_after_the_settle():
    p = Plant(plant.fit_from_dict(fit_data(settle=200e-9)))
    assert edges(run(p, 40, en=1, preset=1)).size == 0
    # an align that falls before the settle launches nothing
    q = Plant(plant.fit_from_dict(fit_data(settle=200e-9)))
    run(q, 5, en=1, preset=1)
    run(q, 2, en=1, preset=1, align=1)
    assert edges(run(q, 30, en=1, preset=1)).size == 0
    t_launch = q.k * T_REF
    run(q, 2, en=1, preset=1, align=1)
    assert edges(run(q, 30, en=1, preset=1))[0] == pytest.approx(t_launch + 2 * T_REF + 5 / 600e6 + plant.DIV_DELAY)
    assert edges(run(make_plant(), 40, en=0, preset=1)).size == 0


def test_en_low_stops_the_ring_until_the_next_align():
    p = make_plant()
    launch(p)
    assert edges(run(p, 10, en=1, preset=1)).size > 10
    run(p, 2, en=0, preset=1)
    assert edges(run(p, 20, en=1, preset=1)).size == 0
    run(p, 1, en=1, preset=1, align=1)
    assert edges(run(p, 10, en=1, preset=1)).size > 10


@pytest.mark.parametrize("up, dn, sign", [(1, 0, 1), (0, 1, -1)])
def test_acquisition_step(up, dn, sign):
    p = make_plant()
    run(p, 2, en=1, preset=1)
    p.edge(Controls(en=1, preset=0, acq_up=up, acq_dn=dn))
    assert p.vctrl == pytest.approx(0.75 + sign * STEP, abs=1e-12)
    assert STEP == pytest.approx(42.1875e-3)


def test_measured_acquisition_current_replaces_the_share():
    p = Plant(plant.fit_from_dict(fit_data(i_acq=2.8e-6)))
    run(p, 2, en=1, preset=1)
    p.edge(Controls(en=1, preset=0, acq_up=1, acq_dn=0))
    assert p.vctrl == pytest.approx(0.75 + 2.8e-6 * T_REF / 2e-12, abs=1e-12)


@pytest.mark.parametrize("up, dn", [(1, 0), (0, 1)])
def test_unequal_acquisition_currents_each_way(up, dn):
    p = Plant(plant.fit_from_dict(fit_data(i_acq_up=2.8e-6, i_acq_dn=4.2e-6)))
    run(p, 2, en=1, preset=1)
    p.edge(Controls(en=1, preset=0, acq_up=up, acq_dn=dn))
    current = 2.8e-6 if up else -4.2e-6
    assert p.vctrl == pytest.approx(0.75 + current * T_REF / 2e-12, abs=1e-12)


def test_preset_and_compliance():
    p = make_plant()
    run(p, 100, en=1, preset=0, acq_up=1)
    assert p.vctrl == pytest.approx(1.2) and p.clamped > 0
    run(p, 1, en=1, preset=1)
    assert p.vctrl == pytest.approx(0.75)
    run(p, 100, en=1, preset=0, acq_dn=1)
    assert p.vctrl == pytest.approx(0.3)


def start_locked(p, v0, trim=16):
    # settle, align, enable injection under align, launch, then pump four cycles later
    launch(p, nsel0=1)
    run(p, 3, en=1, preset=1, nsel0=1)
    p.vctrl = v0
    p.edge(Controls(en=1, preset=0, nsel0=1, align=1, trim=trim))
    p.edge(Controls(en=1, preset=0, nsel0=1, align=1, inj_en=1, trim=trim))
    p.edge(Controls(en=1, preset=0, nsel0=1, inj_en=1, trim=trim))


@pytest.mark.parametrize("offset", [10e-12, -10e-12])
def test_pumped_loop_matches_model(offset):
    data = fit_data(offset=offset)
    p = Plant(plant.fit_from_dict(data))
    v0 = 0.74
    start_locked(p, v0)
    cycles = run(p, 30, en=1, preset=0, nsel0=1, inj_en=1, cp_en=1)
    params = model.LoopParams(n=6, ring=p.fit.rings[0], offset=offset)
    v, expected = v0, []
    for _ in range(30):
        e, v = model.step(params, v)
        expected.append(e - offset)
    assert [c.error for c in cycles] == pytest.approx(expected, abs=1e-15)
    assert cycles[-1].error == pytest.approx(-offset, abs=0.2e-12)
    assert all(c.injected for c in cycles) and p.violations == {} and p.dropped == 0


@pytest.mark.parametrize("trim, early, error", [(16, 1, -10e-12), (20, 0, 5e-12), (19, 0, 1.25e-12), (18, 1, -2.5e-12)])
def test_trim_moves_the_locked_edge(trim, early, error):
    p = make_plant()
    start_locked(p, 0.75, trim)
    cycles = run(p, 80, en=1, preset=0, nsel0=1, inj_en=1, cp_en=1, trim=trim)
    assert cycles[-1].error == pytest.approx(error, abs=0.05e-12)
    assert cycles[-1].early == early


def test_align_stops_and_launches_the_ring():
    p = make_plant()
    launch(p, nsel0=1)
    run(p, 5, en=1, preset=1, nsel0=1)
    t_align = p.k * T_REF
    held = run(p, 3, en=1, preset=1, nsel0=1, align=1)
    assert all(t < t_align + T_REF / 2 + plant.DIV_DELAY for t in edges(held))
    assert edges(held[1:]).size == 0
    t_launch = p.k * T_REF
    launched = run(p, 2, en=1, preset=1, nsel0=1)
    assert edges(launched)[0] == pytest.approx(t_launch + 10e-9 + plant.DIV_DELAY, abs=1e-15)


def test_reference_outside_sel_is_dropped():
    p = make_plant()
    launch(p, nsel0=1)
    run(p, 5, en=1, preset=1, nsel0=1)
    # the ring half a div period from the reference
    p.feedback += 5e-9
    p.edge(Controls(en=1, preset=0, nsel0=1))
    v = p.vctrl
    cycles = run(p, 10, en=1, preset=0, nsel0=1, inj_en=1, cp_en=1)
    assert p.dropped == 10 and p.pumped == 0 and p.vctrl == v
    assert not any(c.injected for c in cycles)
    assert p.violations["inj_en moved without align"] == 1
    assert "pump without injection" not in p.violations


def test_protocol_flags():
    p = make_plant()
    run(p, 2, en=1, preset=1)
    p.edge(Controls(en=1, preset=1, inj_en=1))
    p.edge(Controls(en=1, preset=0, cp_en=1))
    p.edge(Controls(en=1, preset=0, acq_up=1, acq_dn=1))
    assert p.violations == {
        "inj_en moved without align": 2, "pump without injection": 1, "acquisition both ways": 1,
    }
    q = make_plant()
    start_locked(q, 0.75)
    q.edge(Controls(en=1, preset=0, nsel1=1, inj_en=1))
    assert q.violations == {"N moved with injection on": 1}


def test_reset_moves_are_no_protocol_fault():
    p = make_plant()
    start_locked(p, 0.75)
    run(p, 3, en=1, preset=0, nsel0=1, inj_en=1, cp_en=1)
    p.edge(Controls(en=0, preset=1))
    assert p.violations == {} and not p.running
    p.edge(Controls(en=1, preset=1, inj_en=1))
    assert p.violations == {"inj_en moved without align": 1}


def early_share(null, trim, cycles=3200, seed=5):
    # pumped loop with 1 ps of jitter, the null at code null
    offset = (null - plant.TRIM_NOMINAL) * plant.TRIM_STEP
    p = Plant(plant.fit_from_dict(fit_data(offset=offset, jitter=1e-12)), noise=True, seed=seed)
    start_locked(p, 0.75, trim)
    votes = [c.early for c in run(p, 100 + cycles, en=1, preset=0, nsel0=1, inj_en=1, cp_en=1, trim=trim)]
    return sum(votes[100:]) / cycles


@pytest.mark.parametrize("null, nearer", [(21 + 2 / 3, 22), (21 + 1 / 3, 21)])
def test_early_share_marks_the_nearer_code(null, nearer):
    below, above = early_share(null, 21), early_share(null, 22)
    assert below > 0.5 > above
    near, far = (below, above) if nearer == 21 else (above, below)
    # a third of a step (1.25 ps) against two thirds: clearly apart, neither one-sided
    assert abs(far - 0.5) - abs(near - 0.5) > 0.1


def test_early_share_alike_at_midway_null():
    below, above = early_share(21.5, 21), early_share(21.5, 22)
    assert below + above == pytest.approx(1.0, abs=0.03)


def test_noise_is_seeded_and_sized():
    def errors(seed, noise=True):
        p = make_plant(noise=noise, seed=seed)
        start_locked(p, 0.75)
        return np.array([c.error for c in run(p, 2000, en=1, preset=0, nsel0=1, inj_en=1, cp_en=1)])

    first, again, other = errors(3), errors(3), errors(4)
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    # a pumped first-order loop leaves the cycle's own jitter plus a little carried over
    assert np.std(first[100:]) == pytest.approx(3e-12, rel=0.15)
    assert np.std(errors(3, noise=False)[100:]) < 1e-15


def test_offset_drift_starts_when_told():
    p = make_plant(offset_drift=1e-6, drift_start=1e-6)
    assert p.offset(0.5e-6, 16) == pytest.approx(10e-12)
    assert p.offset(2e-6, 16) == pytest.approx(11e-12)
    assert p.offset(2e-6, 20) == pytest.approx(11e-12 - 15e-12)


def test_table_order_does_not_matter():
    ascending = plant.fit_from_dict(fit_data())
    descending = plant.fit_from_dict(fit_data(bands=[linear_band(600e6 / (1 + 0.2 * b), True) for b in range(8)]))
    for v in (0.3, 0.6, 1.1):
        assert ascending.rings[2].frequency(v) == pytest.approx(descending.rings[2].frequency(v))


def test_project_fits_load():
    # the model bench's fits: band 0 at 0.3 V and band 7 at 1.2 V as its ring sweeps gave them
    for corner, name, f_fast, f_slow in [("tt", "tt_027C_1v80", 1025.796e6, 258.850e6),
                                         ("ss", "ss_125C_1v71", 772.627e6, 215.541e6),
                                         ("ff", "ff_n40C_1v89", 1380.610e6, 335.052e6)]:
        fit = plant.load_fit(CASES / f"logic_fit_{corner}.json")
        assert not fit.synthetic
        assert fit.corner == name
        assert fit.rings[0].frequency(0.3) == pytest.approx(f_fast, rel=1e-5)
        assert fit.rings[7].frequency(1.2) == pytest.approx(f_slow, rel=1e-5)
        assert fit.acquisition(1) < fit.acquisition(-1)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"bands": [linear_band(6e8)] * 7}, "needs 8 bands"),
        ({"bands": [{"vctrl": [0.3, 1.2], "frequency": [5e8, 6e8]}] * 8}, "must fall"),
        ({"bands": [{"vctrl": [0.4, 1.2], "frequency": [6e8, 5e8]}] * 8}, "must span"),
        ({"bands": [{"vctrl": [0.3, 1.2]}] * 8}, "needs vctrl and frequency"),
        ({"i_cp": -90e-6}, "'i_cp' must be a positive number"),
        ({"c": "2p"}, "'c' must be a positive number"),
        ({"i_acq": -1e-6}, "'i_acq' must be a positive number"),
        ({"i_acq_dn": "9e-6"}, "'i_acq_dn' must be a positive number"),
        ({"offset": None}, "'offset' must be a number"),
        ({"jitter": -1e-12}, "'jitter'"),
    ],
)
def test_garbled_fit_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        plant.fit_from_dict(fit_data(**changes))


def test_missing_field_and_bad_file_fail(tmp_path):
    data = fit_data()
    del data["settle"]
    with pytest.raises(ValueError, match="lacks settle"):
        plant.fit_from_dict(data)
    bad = tmp_path / "fit.json"
    bad.write_text('{"bands": [')
    with pytest.raises(ValueError, match="not JSON"):
        plant.load_fit(bad)
    with pytest.raises(FileNotFoundError):
        plant.load_fit(tmp_path / "missing.json")


@pytest.mark.parametrize("changes", [{"band": 8}, {"trim": 32}, {"nsel0": 2}, {"align": -1}, {"en": 0.5}])
def test_garbled_controls_fail(changes):
    with pytest.raises(ValueError, match="control"):
        make_plant().edge(Controls(**changes))


def test_phase_at_align_range():
    with pytest.raises(ValueError, match="phase_at_align"):
        make_plant(phase_at_align=-0.1)
    with pytest.raises(ValueError, match="phase_at_align"):
        make_plant(phase_at_align=1.0)


@pytest.mark.parametrize("phase, count", [(0.25, 1), (0.75, 0)])
def test_phase_at_align(phase, count):
    p = make_plant(phase_at_align=phase)
    launch(p, nsel0=1)
    run(p, 5, en=1, preset=1, nsel0=1)
    t = p.k * T_REF
    held = edges(run(p, 1, en=1, preset=1, nsel0=1, align=1))
    assert len(held) == count
    assert p.align_phases == [pytest.approx(phase)]
    if count:
        assert held[0] == pytest.approx(t + phase * 10e-9 + plant.DIV_DELAY, abs=1e-15)


@pytest.mark.parametrize(
    "counts, band",
    [
        ([105.9, 87.2, 74.1, 64.5, 57.0, 51.1, 46.3, 42.4], 3),
        ([100, 90, 80, 70, 60, 50, 40, 30], 4),
        ([100, 90, 80, 65, 55, 50, 40, 30], 3),
        ([100, 90, 80, 70, 62, 50, 40, 30], 4),
        ([54, 47, 41, 37, 33, 30, 28, 26], 0),
        ([180, 160, 140, 120, 100, 90, 80, 72], 7),
        ([120, 110, 100, 90, 80, 66.5, 63, 58], 6),
        ([120, 110, 100, 90, 80, 65, 62.5, 58], 5),
    ],
)
def test_band_search_rule(counts, band):
    assert plant.band_search(counts) == band


def test_band_search_matches_vmid_counts_of_the_fits():
    ss = plant.load_fit(CASES / "logic_fit_ss.json")
    counts = [64 * ring.frequency(0.75) / (7 * 100e6) for ring in ss.rings]
    assert counts[0] == pytest.approx(58.10, abs=0.01)
    assert plant.band_search(counts) == 0


@pytest.mark.parametrize("counts", [[64] * 7, [64] * 7 + [float("nan")], [64] * 7 + [-1]])
def test_band_search_rejects_garbled_counts(counts):
    with pytest.raises(ValueError, match="8 counts"):
        plant.band_search(counts)


def test_free_ring_votes_walk():
    p = make_plant()
    launch(p, nsel0=1, band=1)
    run(p, 5, en=1, preset=1, nsel0=1, band=1)
    p.vctrl = 0.7
    votes = [c.early for c in run(p, 400, en=1, preset=0, nsel0=1, band=1)]
    assert 0.3 < sum(votes) / len(votes) < 0.7


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_frequency_step(step):
    p = make_plant(frequency_step=step, drift_start=20 * T_REF)
    before = p.frequency(0, 0.75)
    run(p, 20, en=1, preset=1)
    assert before == pytest.approx(600e6)
    assert p.frequency(0, 0.75) == pytest.approx(600e6 * (1 + step))
