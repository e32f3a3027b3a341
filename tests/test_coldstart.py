import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("coldstart", ROOT / "benches" / "coldstart.py")
coldstart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coldstart)

T_REF = coldstart.T_REF
VRING = 1.5


def record(name):
    """A testbench record from tests/cases, without its note."""
    return "".join(line for line in (CASES / name).read_text().splitlines(keepends=True) if not line.startswith("# "))


# the testbench's records of the RTL before the start passed stop's align pulse, and of the RTL now
UNLAUNCHED = record("coldstart_sequence_unlaunched.txt")
LAUNCHED = record("coldstart_sequence_launched.txt")


def edited(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


def test_launched_record_known_answer():
    sequence = coldstart.parse_sequence(LAUNCHED)
    assert sequence.initial == {"en": 0, "band": 0, "trim": 16, "nsel": 0, "align": 0, "inj_en": 0, "cp_en": 0,
                                "preset": 1, "acq_up": 0, "acq_dn": 0}
    assert [(round(at * 1e9, 3), name, value) for at, name, value in sequence.changes] == [
        (80.0, "en", 1), (2080.0, "align", 1), (2100.0, "align", 0), (2120.0, "band", 4)]
    assert sequence.window == pytest.approx(2.21e-6, abs=1e-15)
    assert sequence.end == pytest.approx(2.37e-6, abs=1e-15)


def test_unlaunched_record_has_no_align_pulse():
    sequence = coldstart.parse_sequence(UNLAUNCHED)
    assert [name for _, name, _ in sequence.changes] == ["en", "band"]
    assert sequence.window == pytest.approx(2.17e-6, abs=1e-15)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "initial values"),
        (edited(LAUNCHED, "window 2210000\n", ""), "no window"),
        (edited(LAUNCHED, "end 2370000\n", ""), "no end"),
        ("\n".join(LAUNCHED.splitlines()[:-1]), "finish"),
        ("\n".join(LAUNCHED.splitlines()[:-3]), "no window"),
        (edited(LAUNCHED, "change 2080000 align 1", "change 2080000 align x"), "garbled"),
        (edited(LAUNCHED, "change 2080000 align 1", "change 2080000 align 2"), "does not fit"),
        (edited(LAUNCHED, "change 2120000 band 4", "change 2120000 band 8"), "does not fit"),
        (edited(LAUNCHED, "change 2120000 band 4", "change 2120000 bands 4"), "names no recorded output"),
        (edited(LAUNCHED, "change 2100000 align 0", "change 2100350 align 0"), "not a reference edge"),
        (edited(LAUNCHED, "change 2100000 align 0", "change 2070000 align 0"), "out of order"),
        (edited(LAUNCHED, "change 2100000 align 0", "change 2100000 align 1"), "changes nothing"),
        (edited(LAUNCHED, "initial 10000 preset 1\n", ""), "before every initial value"),
        (edited(LAUNCHED, "initial 10000 acq_dn 0\n", "initial 20000 acq_dn 0\n"), "at one time"),
        (edited(LAUNCHED, "window 2210000", "window 2210000\nwindow 2220000"), "repeats window"),
        (edited(LAUNCHED, "end 2370000", "end 2360000"), "not 16 cycles after"),
        (edited(LAUNCHED, "end 2370000", "end 2370000\nchange 2380000 align 1"), "follows the end"),
        (edited(LAUNCHED, "change 80000 en 1", "error outputs unknown until 60000 ps, after the release"),
         "the testbench stopped"),
        (edited(LAUNCHED, "window 2210000", "window at 2210000"), "garbled"),
    ],
)
def test_missing_or_garbled_record_fails(text, message):
    with pytest.raises(coldstart.SequenceError, match=message):
        coldstart.parse_sequence(text)


def test_failed_vvp_fails_even_with_a_whole_record():
    with pytest.raises(coldstart.SequenceError, match="vvp exited 1"):
        coldstart.parse_sequence(LAUNCHED, returncode=1)


def flat(points):
    return [value for point in points for value in point]


def test_logic_points_move_the_right_bits_after_clock_to_output():
    sequence = coldstart.parse_sequence(LAUNCHED)
    points = coldstart.logic_points(sequence, ramp=20e-9, delay=0.35e-9, edge=0.1e-9)
    assert set(points) == set(coldstart.INPUTS)
    # band 0 to 4 sets b2 alone
    assert flat(points["b2"]) == pytest.approx(flat([(0, 0), (20e-9, 0), (2.12035e-6, 0), (2.12045e-6, 1)]), abs=1e-16)
    for name in ("b0", "b1"):
        assert points[name] == [(0.0, 0), (20e-9, 0)]
    # trim 16 holds t4 alone high, rising with the supply
    assert points["t4"] == [(0.0, 0), (20e-9, 1)]
    for name in ("t0", "t1", "t2", "t3", "nsel0", "nsel1", "inj_en", "cp_en", "acq_up", "acq_dn"):
        assert points[name] == [(0.0, 0), (20e-9, 0)]
    assert points["preset"] == [(0.0, 0), (20e-9, 1)]
    assert flat(points["en"]) == pytest.approx(flat([(0, 0), (20e-9, 0), (80.35e-9, 0), (80.45e-9, 1)]), abs=1e-16)
    assert flat(points["align"]) == pytest.approx(flat([(0, 0), (20e-9, 0), (2.08035e-6, 0), (2.08045e-6, 1),
                                                       (2.10035e-6, 1), (2.10045e-6, 0)]), abs=1e-16)


def test_logic_points_refuse_a_change_before_the_supplies_are_up():
    sequence = coldstart.parse_sequence(edited(LAUNCHED, "change 80000 en 1", "change 20000 en 1"))
    with pytest.raises(coldstart.SequenceError, match="before the supplies are up"):
        coldstart.logic_points(sequence, ramp=30e-9)


@pytest.mark.parametrize("text, expected", [(LAUNCHED, 2.10e-6), (UNLAUNCHED, 2.17e-6)])
def test_ring_start_is_the_launch_or_else_the_window(text, expected):
    assert coldstart.ring_start(coldstart.parse_sequence(text)) == pytest.approx(expected, abs=1e-15)


def test_ring_start_takes_the_window_when_align_falls_after_it():
    sequence = coldstart.parse_sequence(LAUNCHED)
    late = coldstart.Sequence(sequence.initial, ((80e-9, "en", 1), (2.3e-6, "align", 1), (2.32e-6, "align", 0)),
                              sequence.window, sequence.end)
    assert coldstart.ring_start(late) == pytest.approx(sequence.window)


def ring(t, hertz, start, rail=VRING, edge=60e-12):
    """ph0 of a ring that starts at start: low before, then rising at start + k / hertz, with straight
    edges edge long and falls half a period after each rise."""
    phase = np.where(t >= start, (t - start) * hertz, -1.0)
    frac = np.mod(phase, 1.0)
    rise, fall = edge * hertz, 0.5
    level = np.clip(np.minimum(frac / rise, (fall + rise - frac) / rise), 0, 1)
    return np.where(phase < 0, 0.0, level * rail)


WINDOW = 2.21e-6
STOP = WINDOW + 16 * T_REF


@pytest.mark.parametrize("hertz, count", [(600e6, 96), (300e6, 48), (1.2e9, 192)])
def test_window_edges_known_answer(hertz, count):
    # rises at the ring's 50 % points, a quarter of an edge after each start
    start = WINDOW - 20.3e-9
    t = np.arange(0, STOP + 1e-12, 2e-12)
    edges, first = coldstart.window_edges(t, ring(t, hertz, start), VRING, WINDOW)
    assert edges == count
    assert first == pytest.approx(start + 30e-12, abs=2e-12)


def test_window_edges_counts_rises_not_falls():
    # a ring whose rise sits just after the window's end and whose fall sits inside it
    hertz = 100e6
    start = WINDOW - 0.5 / hertz + 1e-9
    t = np.arange(2.0e-6, STOP + 1e-12, 2e-12)
    edges, first = coldstart.window_edges(t, ring(t, hertz, start), VRING, WINDOW)
    assert first == pytest.approx(start + 30e-12, abs=2e-12)
    assert first < WINDOW
    # rises at start + k * 10 ns: 16 of them in the window, none a fall
    assert edges == 16


def test_window_edges_leave_out_rises_before_the_window_and_after_it():
    t = np.arange(2.0e-6, STOP + 5e-9, 2e-12)
    v = ring(t, 1e9, WINDOW - 5e-9)
    inside = coldstart.window_edges(t, v, VRING, WINDOW)[0]
    assert inside == 160
    before = coldstart.window_edges(t, ring(t, 1e9, STOP + 1e-9), VRING, WINDOW)
    assert before == (0, pytest.approx(STOP + 1e-9 + 30e-12, abs=2e-12))


def test_stopped_ring_gives_no_edge_and_no_first_edge():
    t = np.arange(0, STOP + 1e-12, 10e-12)
    assert coldstart.window_edges(t, np.full_like(t, 1.2), VRING, WINDOW) == (0, None)


@pytest.mark.parametrize("end", [STOP - 1e-9, WINDOW - 1e-9])
def test_window_edges_fail_on_a_run_that_ends_short(end):
    t = np.arange(0, end, 10e-12)
    with pytest.raises(ValueError, match="does not hold the window"):
        coldstart.window_edges(t, ring(t, 600e6, 1e-6), VRING, WINDOW)


def test_window_edges_fail_on_a_garbled_wave():
    t = np.arange(0, STOP + 1e-12, 10e-12)
    v = ring(t, 600e6, 1e-6)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        coldstart.window_edges(t, v, VRING, WINDOW)


def test_sparsest_stretch_known_answer():
    step = coldstart.MAX_STEP * 0.999
    t = np.concatenate((np.arange(0, 1e-6, 0.5e-9), np.arange(1e-6, 1.2e-6, step)))
    assert coldstart.sparsest(t, 1e-6, t[-1]) == 20
    # one step twice as long in the stretch
    gap = np.delete(t, np.flatnonzero(t > 1.1e-6)[0])
    assert coldstart.sparsest(gap, 1e-6, t[-1]) == 19
    # the coarse steps before the start count from it on
    assert coldstart.sparsest(t, 0.9e-6, t[-1]) == 1


@pytest.mark.parametrize("start, stop", [(1.1e-6, 1.1e-6 + 0.5e-9), (1.3e-6, 1.4e-6)])
def test_sparsest_stretch_needs_a_whole_cycle_inside_the_run(start, stop):
    t = np.arange(0, 1.2e-6, 10e-12)
    with pytest.raises(ValueError):
        coldstart.sparsest(t, start, stop)


def raw_with_stages(levels, t=None):
    t = np.arange(0, STOP + 1e-12, 1e-9) if t is None else t
    raw = {"time": t}
    for node, volts in levels.items():
        raw[f"v(xmdll.{node})"] = np.full_like(t, volts)
    return raw


def test_stage_levels_read_the_ring_nodes_by_their_top_level_names():
    values = {name: 0.1 * k for k, name in enumerate(coldstart.STAGES, 1)}
    raw = raw_with_stages({node: values[stage] for stage, node in coldstart.STAGES.items()})
    assert coldstart.stage_levels(raw) == pytest.approx(values)


def test_stage_levels_fail_on_a_missing_node():
    raw = raw_with_stages({node: 1.0 for node in list(coldstart.STAGES.values())[1:]})
    with pytest.raises(ValueError, match="no vector"):
        coldstart.stage_levels(raw)


def test_deck_powers_up_from_zero_with_the_sequence(corner):
    deck = coldstart.coldstart_deck(corner, coldstart.parse_sequence(LAUNCHED))
    lines = deck.splitlines()
    assert "vdd vdd_pin 0 pwl(0 0 2.000000e-08 {vdd})" in lines
    assert "vring vring_pin 0 pwl(0 0 2.000000e-08 {vring})" in lines
    assert "cring vreg 0 200p" in lines
    assert any(line.startswith("vref ref_drive 0 pulse(0 {vdd} 0.0000e+00 100p 100p") for line in lines)
    assert not re.search(r"^\s*\.ic\b", deck, re.IGNORECASE | re.MULTILINE)
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].endswith(" uic")
    assert float(tran[0].split()[2]) == pytest.approx(2.37e-6)
    # the logic level is the corner's, moved after clock to output
    align = [line for line in lines if line.startswith("valign ")][0]
    assert "2.080350e-06 0.0000 2.080450e-06 1.8000 2.100350e-06 1.8000 2.100450e-06 0.0000" in align
    # the pacer starts at the ring's launch
    for phase in (0, 60, 120):
        assert f"vpace{phase} pace{phase} 0 sin(0 1 4.2000e+09 2.100000e-06 0 {phase})" in lines
    assert deck.count("xmdll ref_in") == 1


def run_main(monkeypatch, capsys, sequence=None, raw=None, error=None):
    def run(deck, folder, name):
        if error:
            raise error
        return raw

    monkeypatch.setattr(coldstart, "run_sequence", lambda folder: sequence or coldstart.parse_sequence(LAUNCHED))
    monkeypatch.setattr(coldstart.spice, "run", run)
    monkeypatch.setattr(coldstart.spice, "read_raw", lambda path: path)
    status = coldstart.main()
    return status, capsys.readouterr()


def running_raw(t, hertz=None, start=2.105e-6):
    raw = raw_with_stages({node: 0.75 for node in coldstart.STAGES.values()}, t)
    raw["v(xmdll.ph0)"] = ring(t, hertz, start) if hertz else np.full_like(t, 1.49)
    return raw


def paced_time():
    return np.concatenate((np.arange(0, 2.1e-6, 0.5e-9), np.arange(2.1e-6, 2.37e-6 + 1e-12, 30e-12)))


def test_main_prints_the_figures(corner, monkeypatch, capsys):
    status, out = run_main(monkeypatch, capsys, raw=running_raw(paced_time(), 600e6))
    assert status == 0
    assert "window_edges = 96" in out.out.splitlines()
    assert "window_start_us = 2.21" in out.out.splitlines()
    assert re.search(r"^first_edge_us = 2\.105", out.out, re.MULTILINE)


def test_main_leaves_out_first_edge_of_a_ring_that_never_rose(corner, monkeypatch, capsys):
    status, out = run_main(monkeypatch, capsys, raw=running_raw(paced_time()))
    assert status == 0
    assert "window_edges = 0" in out.out.splitlines()
    assert "first_edge_us" not in out.out
    assert "ph0 never rose" in out.err


@pytest.mark.parametrize(
    "error",
    [coldstart.spice.SpiceError("coldstart: run void"), coldstart.SequenceError("no window line"),
     FileNotFoundError("iverilog")],
)
def test_main_fails_without_a_zero_when_a_run_fails(corner, monkeypatch, capsys, error):
    status, out = run_main(monkeypatch, capsys, error=error)
    assert status == 2
    assert "window_edges" not in out.out
    assert "could not run" in out.err


def test_main_fails_on_a_run_too_coarse_while_the_ring_runs(corner, monkeypatch, capsys):
    t = np.concatenate((np.arange(0, 2.1e-6, 0.5e-9), np.arange(2.1e-6, 2.37e-6 + 1e-12, 50e-12)))
    status, out = run_main(monkeypatch, capsys, raw=running_raw(t, 600e6))
    assert status == 2
    assert "window_edges" not in out.out
    assert "steps" in out.err


def test_main_fails_on_a_missing_vector(corner, monkeypatch, capsys):
    raw = running_raw(paced_time(), 600e6)
    del raw["v(xmdll.ph0)"]
    status, out = run_main(monkeypatch, capsys, raw=raw)
    assert status == 2
    assert "window_edges" not in out.out


def test_shipped_rtl_gives_a_whole_record(tmp_path):
    sequence = coldstart.run_sequence(tmp_path)
    assert sequence.end == pytest.approx(sequence.window + 16 * T_REF)
    assert sequence.window > coldstart.RELEASE
    assert (80e-9, "en", 1) in [(round(at, 12), name, value) for at, name, value in sequence.changes]
    # the start's align pulse launches the ring before the first band window
    assert coldstart.ring_start(sequence) < sequence.window


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(coldstart, "IVERILOG", str(tmp_path / "no_iverilog"))
    with pytest.raises(OSError):
        coldstart.run_sequence(tmp_path)
