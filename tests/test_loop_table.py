import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "loop_table", Path(__file__).resolve().parents[1] / "scripts" / "loop_table.py")
loop_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_table)


def write_log(root, n, corner, text):
    folder = root / f"n{n}" / "spec" / f"loop_n{n}" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_reads_values_and_failure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("band = 3\nlock_error_ps = 1.5\nloop: no lock point\n")
    values, failure = loop_table.figures(log)
    assert values == {"band": 3.0, "lock_error_ps": 1.5}
    assert failure == "no lock point"


def test_figures_fails_on_a_garbled_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lock_error_ps = lots\n")
    with pytest.raises(ValueError, match="unreadable"):
        loop_table.figures(log)


def test_cell_marks_misses_both_ways():
    assert loop_table.cell({"a": 60.0}, None, "a", 50, "max") == "60 (missed)"
    assert loop_table.cell({"a": 40.0}, None, "a", 50, "max") == "40"
    assert loop_table.cell({"a": 90.0}, None, "a", 100, "min") == "90 (missed)"
    assert loop_table.cell({"a": 150.0}, None, "a", 100, "min") == "150"


def test_table_names_missing_runs(tmp_path):
    write_log(tmp_path, 5, "tt", "band = 2\nvctrl_lock_v = 0.61\nlock_error_ps = 0.8\n")
    text = loop_table.table(tmp_path, ["tt", "ss"], (5,))
    assert "0.8" in text
    assert "no value (no log" in text
    assert "written by scripts/loop_table.py" in text
