import importlib.util
import re
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("crossing", Path(__file__).resolve().parents[1] / "scripts" / "crossing.py")
crossing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing)

VALUES = """row,where,value,unit,netlist
f_high,ss_125C_1v71 temp=-40.0,812.5,MHz,schematic
lock_error,ss_125C_1v71 temp=-40.0,3.25,ps,schematic
lock_error,ss_125C_1v71 temp=-40.0,-1.5,ps,schematic
"""
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest output frequency | at least 800 | 812.5 | MHz | ss_125C_1v71 temp=-40.0 | 812.5 | 812.5 | met on the schematic |
| lock error \\| both ways | at most 3 | 3.25 | ps | ss_125C_1v71 temp=-40.0 | -1.5 | 3.25 | missed on the schematic |
"""


def folder(root, name="ss_n40C_1v71", values=VALUES, table=TABLE, status="1"):
    out = root / name
    (out / "spec").mkdir(parents=True)
    if values is not None:
        (out / "spec" / "values.csv").write_text(values)
    if table is not None:
        (out / "spec" / "table.md").write_text(table)
    if status is not None:
        (root / f"{name}.exit").write_text(status + "\n")
    return out


def test_known_answer(tmp_path):
    lines, failed = crossing.crossing(folder(tmp_path))
    assert not failed
    assert lines == [
        "ss_n40C_1v71:",
        "  f_high = 812.5 MHz  (ss_125C_1v71 temp=-40.0)",
        "  lock_error = 3.25 ps  (ss_125C_1v71 temp=-40.0)",
        "  lock_error = -1.5 ps  (ss_125C_1v71 temp=-40.0)",
        "  signoff's table: 1 met on the schematic, 1 missed on the schematic",
    ]


def test_a_failed_bench_fails(tmp_path):
    table = TABLE + "| sel open margin | at least 40 |  | ps |  |  |  | not measured |\n"
    lines, failed = crossing.crossing(folder(tmp_path, table=table))
    assert failed
    assert "  FAILED: 1 of 3 rows have no value; their bench failed" in lines


def test_a_row_left_out_of_the_values_fails(tmp_path):
    values = "\n".join(VALUES.splitlines()[:2]) + "\n"
    assert crossing.crossing(folder(tmp_path, values=values))[1]


@pytest.mark.parametrize("missing, message", [("values", "no .*values.csv"), ("table", "no .*table.md"),
                                              ("status", "no .*exit: signoff sim did not end")])
def test_a_missing_file_fails(tmp_path, missing, message):
    lines, failed = crossing.crossing(folder(tmp_path, **{missing: None}))
    assert failed
    assert len(lines) == 2
    assert lines[1].startswith("  FAILED: ")
    assert re.search(message, lines[1])


def test_signoff_that_could_not_run_fails(tmp_path):
    lines, failed = crossing.crossing(folder(tmp_path, status="2"))
    assert failed and lines[1] == "  FAILED: signoff sim could not run (exit 2)"


@pytest.mark.parametrize("name, text, message", [
    ("values.csv", VALUES.replace("row,where", "name,where"), "does not start with"),
    ("values.csv", VALUES.replace("812.5", "fast"), "'fast' is not a number"),
    ("values.csv", VALUES.replace("3.25", "nan"), "lock_error is nan"),
    ("values.csv", VALUES.replace(",MHz,schematic", ",MHz"), "has 4 fields"),
    ("values.csv", "row,where,value,unit,netlist\n", "holds no row"),
    ("table.md", TABLE.replace("| Status |", "| Verdict |"), "not signoff's row table"),
    ("table.md", TABLE + "lock error met\n", "unparsed line"),
    ("table.md", "", "not signoff's row table"),
])
def test_garbled_files_fail(tmp_path, name, text, message):
    path = tmp_path / name
    path.write_text(text)
    read = crossing.values if name == "values.csv" else crossing.statuses
    with pytest.raises(crossing.CrossingError, match=message):
        read(path)


def test_garbled_exit_status_fails(tmp_path):
    path = tmp_path / "x.exit"
    path.write_text("ended\n")
    with pytest.raises(crossing.CrossingError, match="no exit status"):
        crossing.exit_status(path)


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_main_prints_every_crossing_and_fails_on_one(tmp_path, capsys, order):
    made = {"good": folder(tmp_path, "ff_125C_1v71", status="0"), "bad": folder(tmp_path, status="2")}
    with pytest.raises(SystemExit) as ended:
        crossing.main([str(made[name]) for name in order])
    assert ended.value.code == 1
    printed = capsys.readouterr().out
    assert "ff_125C_1v71:\n  f_high = 812.5 MHz" in printed and "ss_n40C_1v71:\n  FAILED" in printed


def test_main_passes_when_every_bench_ran(tmp_path, capsys):
    crossing.main([str(folder(tmp_path, "ff_125C_1v71", status="0")), str(folder(tmp_path, status="1"))])
    assert capsys.readouterr().out.count("signoff's table") == 2
