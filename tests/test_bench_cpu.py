import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bench_cpu", Path(__file__).resolve().parents[1] / "scripts" / "bench_cpu.py")
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def run_folder(root, *parts, cpu=None, elapsed=None):
    folder = root.joinpath("spec", *parts)
    folder.mkdir(parents=True)
    if cpu is not None:
        (folder / "cpu_seconds").write_text(f"{cpu}\n")
    if elapsed is not None:
        (folder / "run.log").write_text("".join(f"Total elapsed time (seconds) = {e}\n" for e in elapsed))
    return folder


def test_totals_per_bench_and_corner_and_of_the_run(tmp_path, capsys):
    whole, dline = tmp_path / "whole", tmp_path / "dline"
    run_folder(whole, "tune", "tt_027C_1v80", cpu=120)
    run_folder(whole, "tune", "ff_n40C_1v89", cpu=60)
    run_folder(whole, "offset", "tt_027C_1v80", "sample1", cpu=30)
    run_folder(whole, "offset", "tt_027C_1v80", "sample2", cpu=90)
    run_folder(whole, "ldo", "tt_027C_1v80", elapsed=[6, 6])
    run_folder(dline, "ring_fast", "tt_027C_1v80", elapsed=[12])
    bench_cpu.main([str(whole), str(dline)])
    out = capsys.readouterr().out
    assert "| Bench | ff_n40C_1v89 | tt_027C_1v80 | Total |" in out
    assert "| tune | 1.0 | 2.0 | 3.0 |" in out
    assert "| offset |  | 2.0 | 2.0 |" in out
    assert "| ldo |  | 0.2 | 0.2 |" in out
    assert "| ring_fast |  | 0.2 | 0.2 |" in out
    assert "| all | 1.0 | 4.4 | 5.4 |" in out
    assert "whole run: 5.4 CPU minutes of ngspice" in out


def test_a_run_without_a_time_is_named(tmp_path, capsys):
    folder = run_folder(tmp_path, "loop", "ss_125C_1v71", cpu=60)
    (folder.parent / "tt_027C_1v80").mkdir()
    (folder.parent / "tt_027C_1v80" / "run.log").write_text("no time here\n")
    bench_cpu.main([str(tmp_path)])
    assert "no time recorded for 1 runs, left out of the totals: loop/tt_027C_1v80" in capsys.readouterr().out


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_cpu.main([str(tmp_path)])
