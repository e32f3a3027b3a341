import os
import subprocess
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from milregmdll import measure, spice

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def raw_bytes(plotname, names, rows, flags="real"):
    rows = np.asarray(rows, dtype=complex if flags == "complex" else float)
    variables = "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    header = (
        f"Title: written by the test\nDate: today\nPlotname: {plotname}\nFlags: {flags}\n"
        f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n{variables}Binary:\n"
    )
    return header.encode() + rows.astype("<c16" if flags == "complex" else "<f8").tobytes()


def ring_deck(stages=21):
    lines = ["bsim4 ring for the thread count", "vdd vdd 0 1.8"]
    lines += [".model nm nmos level=54", ".model pm pmos level=54"]
    for stage in range(stages):
        node, following = f"n{stage}", f"n{(stage + 1) % stages}"
        lines.append(f"mp{stage} {following} {node} vdd vdd pm w=2u l=0.15u")
        lines.append(f"mn{stage} {following} {node} 0 0 nm w=1u l=0.15u")
    return "\n".join(lines + [".ic v(n0)=0", ".tran 1p 4n", ".end"]) + "\n"


def ngspice_threads(action):
    seen = []

    def children():
        for status in Path("/proc").glob("[0-9]*/status"):
            try:
                fields = dict(line.split(":\t", 1) for line in status.read_text().splitlines() if ":\t" in line)
            except OSError:
                continue
            if fields.get("Name", "").strip() == "ngspice" and int(fields["PPid"]) == os.getpid():
                yield int(fields["Threads"])

    worker = threading.Thread(target=action)
    worker.start()
    while worker.is_alive():
        seen += list(children())
        time.sleep(0.005)
    worker.join()
    return seen


def test_rc_step(tmp_path):
    raw = spice.run(case("rc.sp"), tmp_path, "rc")
    assert raw == tmp_path / "rc.raw"
    values = spice.read_raw(raw)
    assert {"time", "v(in)", "v(out)", "v(tap)", "v(x1.inner)", "i(v1)"} <= set(values)
    t, out = values["time"], values["v(out)"]
    tau = 1e3 * 1e-12 * (1 / (1 + 1e3 / 20e3))
    final = 20e3 / 21e3
    assert np.interp(1e-9 + tau, t, out) == pytest.approx(final * (1 - np.exp(-1)), abs=2e-3)
    assert np.interp(1e-9 + 10 * tau, t, out) == pytest.approx(final, abs=1e-3)
    assert measure.crossings(t, out, final / 2, "rise") == pytest.approx([1e-9 + tau * np.log(2)], abs=2e-12)
    assert len(measure.crossings(t, out, final / 2, "fall")) == 0


def test_supply_current_sign(tmp_path):
    values = spice.read_raw(spice.run(case("rc.sp"), tmp_path, "rc"))
    t, current = values["time"], values["i(v1)"]
    assert current[-1] < 0
    drawn = 1 / 1e3 + 1 / 21e3
    assert measure.average_power(t, -current, 1.0, 10e-9, 11e-9) == pytest.approx(drawn, rel=1e-3)


def test_deck_asks_for_one_thread(tmp_path):
    spice.run(case("rc.sp"), tmp_path, "rc")
    lines = (tmp_path / "rc.sp").read_text().splitlines()
    assert lines[0] == case("rc.sp").splitlines()[0]
    assert lines[1] == ".options num_threads=1"


def test_one_ngspice_thread(tmp_path):
    deck = ring_deck()
    seen = ngspice_threads(lambda: spice.run(deck, tmp_path, "ring"))
    assert seen and max(seen) == 1
    plain = tmp_path / "plain.sp"
    plain.write_text(deck)
    command = ["ngspice", "-b", "-r", str(tmp_path / "plain.raw"), "-o", str(tmp_path / "plain.log"), str(plain)]
    seen = ngspice_threads(lambda: subprocess.run(command, capture_output=True, check=True))
    assert max(seen) == 2, "without the option ngspice starts 2 threads, so the check above can see them"


def test_preamble_includes_corner_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
    text = spice.preamble()
    assert text.splitlines() == [
        f'.include "{(CASES / "header.spice").resolve()}"',
        f'.include "{(CASES / "cells.spice").resolve()}"',
    ]
    title, _, body = case("corner.sp").partition("\n")
    values = spice.read_raw(spice.run(f"{title}\n{text}{body}", tmp_path, "corner"))
    assert values["v(supply)"][-1] == pytest.approx(1.5)
    assert values["i(v1)"][-1] == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_preamble_needs_both_files(variable, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
    monkeypatch.delenv(variable)
    with pytest.raises(spice.SpiceError, match=f"\\${variable} is not set"):
        spice.preamble()
    monkeypatch.setenv(variable, str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SpiceError, match="missing.spice, which is not a file"):
        spice.preamble()


@pytest.mark.parametrize(
    "deck, message",
    [
        ("unknown_subckt.sp", "exited with 1(.|\n)*unknown subckt"),
        ("timestep.sp", "Timestep too small"),
        ("measure.sp", "No .measure possible"),
    ],
)
def test_failed_runs_raise(deck, message, tmp_path):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(case(deck), tmp_path, "failing")


def test_control_section_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="without a .control"):
        spice.run("title\nr1 a 0 1\n.control\nrun\n.endc\n.end\n", tmp_path, "control")


def test_stale_results_are_removed(tmp_path):
    (tmp_path / "failing.raw").write_bytes(raw_bytes("Transient Analysis", ["time"], [[0.0]]))
    with pytest.raises(spice.SpiceError):
        spice.run(case("unknown_subckt.sp"), tmp_path, "failing")
    assert not (tmp_path / "failing.raw").exists()


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(log, raw, code=0):
        (folder / "log.txt").write_text(log)
        if raw is not None:
            (folder / "result.raw").write_bytes(raw)
        script = folder / "ngspice"
        script.write_text(
            "#!/bin/sh\n"
            f'cp "{folder}/log.txt" "$5"\n'
            + (f'cp "{folder}/result.raw" "$3"\n' if raw is not None else "")
            + f"exit {code}\n"
        )
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return install


GOOD = raw_bytes("Transient Analysis", ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]])


def test_fake_ngspice_passes_a_clean_run(fake_ngspice, tmp_path):
    fake_ngspice("Circuit: fine\nNo. of Data Rows : 2\n", GOOD)
    assert spice.read_raw(spice.run("title\n.end\n", tmp_path, "fake"))["v(a)"] == pytest.approx([0, 1])


@pytest.mark.parametrize(
    "log, raw, code, message",
    [
        ("Error on line 4 or its substitute:\n", GOOD, 0, "run void, 'Error on line 4"),
        ("ERROR: fatal error in ngspice, exit(1)\n", GOOD, 0, "run void"),
        ("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", GOOD, 0, "Timestep too small"),
        ("run simulation(s) aborted\n", GOOD, 0, "aborted"),
        ("fine\n", GOOD, 3, "exited with 3"),
        ("fine\n", None, 0, "no raw file"),
        ("fine\n", b"", 0, "empty raw file"),
        ("fine\n", raw_bytes("Transient Analysis", ["time"], np.zeros((0, 1))), 0, "no points"),
        ("fine\n", GOOD[:-3], 0, "truncated"),
    ],
)
def test_fake_ngspice_failures(fake_ngspice, tmp_path, log, raw, code, message):
    fake_ngspice(log, raw, code)
    with pytest.raises(spice.SpiceError, match=message):
        spice.run("title\n.end\n", tmp_path, "fake")


def test_warnings_do_not_void_a_run(fake_ngspice, tmp_path):
    fake_ngspice("Warning: singular matrix:  check node out\nNote: gmin stepping\n", GOOD)
    spice.run("title\n.end\n", tmp_path, "fake")


def test_run_many_keeps_order(tmp_path):
    jobs = [(case("rc.sp"), tmp_path / "first", "rc"), (case("ac.sp"), tmp_path / "second", "ac")]
    raws = spice.run_many(jobs, workers=1)
    assert raws == [tmp_path / "first" / "rc.raw", tmp_path / "second" / "ac.raw"]


def test_run_many_raises_after_all_finish(tmp_path):
    jobs = [
        (case("unknown_subckt.sp"), tmp_path, "failing"),
        (case("rc.sp"), tmp_path, "rc"),
        (case("timestep.sp"), tmp_path, "timestep"),
    ]
    with pytest.raises(spice.SpiceError, match="2 of 3 runs failed(.|\n)*unknown subckt(.|\n)*Timestep too small"):
        spice.run_many(jobs, workers=1)
    assert spice.read_raw(tmp_path / "rc.raw")["time"][-1] == pytest.approx(11e-9)


def test_run_many_holds_the_worker_count(monkeypatch):
    lock, active, most = threading.Lock(), [0], [0]

    def fake_run(deck, folder, name):
        with lock:
            active[0] += 1
            most[0] = max(most[0], active[0])
        time.sleep(0.05)
        with lock:
            active[0] -= 1
        return name

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.run_many([("", "", str(index)) for index in range(7)], workers=3) == list("0123456")
    assert most[0] == 3


def test_read_raw_ac_and_noise(tmp_path):
    raw = spice.run(case("ac.sp"), tmp_path, "ac")
    names = [name for name, _ in spice.read_plots(raw)]
    assert names == ["AC Analysis", "Noise Spectral Density Curves", "Integrated Noise"]
    with pytest.raises(spice.RawError, match="3 plots.*name one with plot="):
        spice.read_raw(raw)
    ac = spice.read_raw(raw, plot="ac analysis")
    frequency, out = ac["frequency"], ac["v(out)"]
    assert frequency.dtype == float and out.dtype == complex
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    assert np.abs(out) == pytest.approx(1 / np.sqrt(1 + (frequency / corner) ** 2), rel=1e-6)
    assert np.angle(out[frequency == 1e9]) == pytest.approx(-np.arctan(1e9 / corner), rel=1e-6)
    noise = spice.read_raw(raw, plot="noise spectral density curves")
    assert noise["onoise_spectrum"][0] == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3), rel=2e-3)
    with pytest.raises(spice.RawError, match="0 plots named 'dc transfer"):
        spice.read_raw(raw, plot="dc transfer characteristic")


def test_read_raw_synthetic(tmp_path):
    rows = [[0.0, 0.5, -1e-3], [1e-9, 0.75, -2e-3]]
    names = ["time", "V(XRING.PH0)", "I(VRING)"]
    path = tmp_path / "synthetic.raw"
    path.write_bytes(raw_bytes("Transient Analysis", names, rows))
    values = spice.read_raw(path)
    assert list(values) == ["time", "v(xring.ph0)", "i(vring)"]
    assert values["i(vring)"] == pytest.approx([-1e-3, -2e-3])


def garbled_cases():
    good = raw_bytes("Transient Analysis", ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]])
    header, _, data = good.partition(b"Binary:\n")
    return {
        "empty.raw": (b"", "empty raw file"),
        "text.raw": (b"this is not a raw file\n", "no plot header at byte 0"),
        "no_binary.raw": (header, "no 'Binary:' line \\(truncated\\)"),
        "ascii.raw": (header + b"Values:\n 0 0.0\n", "ascii raw file"),
        "short_data.raw": (good[:-1], "truncated: 2 points need 32 bytes, 31 remain"),
        "trailing.raw": (good + b"\x00" * 5, "no plot header at byte"),
        "no_points_line.raw": (good.replace(b"No. Points: 2\n", b""), "no 'no. points' line"),
        "bad_count.raw": (good.replace(b"No. Points: 2", b"No. Points: two"), "garbled count"),
        "few_variables.raw": (good.replace(b"No. Variables: 2", b"No. Variables: 3"), "lists 2 variables but says 3"),
        "bad_index.raw": (good.replace(b"\t1\tv(a)", b"\t7\tv(a)"), "garbled variable line"),
        "repeated.raw": (good.replace(b"v(a)", b"time"), "repeats a variable name"),
        "flags.raw": (good.replace(b"Flags: real", b"Flags: double"), "neither real nor complex"),
    }


@pytest.mark.parametrize("name", sorted(garbled_cases()))
def test_read_raw_garbled(name, tmp_path):
    content, message = garbled_cases()[name]
    path = tmp_path / name
    path.write_bytes(content)
    with pytest.raises(spice.RawError, match=message):
        spice.read_raw(path)


def test_read_raw_truncated_ngspice_file(tmp_path):
    raw = spice.run(case("rc.sp"), tmp_path, "rc")
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(spice.RawError, match="truncated"):
        spice.read_raw(cut)
    with pytest.raises(spice.RawError, match="no raw file"):
        spice.read_raw(tmp_path / "absent.raw")
