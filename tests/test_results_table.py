import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "results_table", Path(__file__).resolve().parents[1] / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, lines):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


def config(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    return path


ROWS = '''
[[spec]]
name = "spread"
figure = "loop.period_spread_ps"
max = 30
unit = "ps"

[[spec]]
name = "reach"
figure = "offset.untrimmed_share"
min = -1
max = 1
statistic = "3sigma"

[[spec]]
name = "floor"
figure = "tune.f_high_mhz"
min = 700
unit = "MHz"
corners = ["ss_125C_1v71"]
'''


def test_known_answer(tmp_path):
    run = run_folder(tmp_path, [
        "spread,tt_027C_1v80,8.2,ps,schematic",
        "spread,ss_125C_1v71,9.5,ps,schematic",
        "spread,ff_n40C_1v89,9.2,ps,schematic",
        'reach,"tt_027C_1v80, 3sigma of 12 samples",-0.88,,schematic',
        'reach,"tt_027C_1v80, 3sigma of 12 samples",0.86,,schematic',
        'reach,"ss_125C_1v71, 3sigma of 12 samples",-1.16,,schematic',
        'reach,"ss_125C_1v71, 3sigma of 12 samples",1.10,,schematic',
        "floor,ss_125C_1v71,758.4,MHz,schematic",
    ])
    pending = tmp_path / "pending"
    pending.write_text("milregmdll:spec:reach     short on one side\nring.headroom   not a row\n")
    lines = results_table.table(run, config(tmp_path, ROWS), pending).splitlines()
    assert lines[2] == "| spread | at most 30 ps | 8.2 | 9.5 | 9.2 | loop.period_spread_ps | schematic | met |"
    assert lines[3].startswith("| reach | at least -1, at most 1 | -0.88 to 0.86 | -1.16 to 1.1 | not measured |")
    assert lines[3].endswith("| pending |")
    assert lines[4] == "| floor | at least 700 MHz |  | 758.4 |  | tune.f_high_mhz | schematic | met |"


def test_sources_of_drawn_benches():
    drawn = results_table.drawn_benches(ROOT / "signoff" / "milregmdll.toml")
    assert {"tune", "loop", "model", "offset", "selmargin"} <= drawn
    assert "ldo" not in drawn and "logic" not in drawn
    assert results_table.source("tune.f_high_mhz", "schematic", drawn) == "extracted delay line, other cells schematic"
    assert results_table.source("ldo.rejection_db", "schematic", drawn) == "schematic"
    assert results_table.source("model.bw_min_mhz", "schematic", drawn) == (
        "model fitted to the extracted delay line, other cells schematic")


def test_sources_of_model_and_logic_figures():
    assert results_table.source("model.bw_min_mhz", "schematic") == "model fitted to the schematic"
    assert results_table.source("model.div_count_error", "schematic") == "schematic"
    assert results_table.source("logic.failures", "schematic") == "RTL and plant model"


@pytest.mark.parametrize("values", [[3.0, 12.0, 7.0], [12.0, 7.0, 3.0]])
def test_worst_under_a_max_in_both_orders(values):
    assert results_table.worst({"max": 15}, values) == 12.0


@pytest.mark.parametrize("values", [[805.0, 760.0], [760.0, 805.0]])
def test_worst_under_a_min_in_both_orders(values):
    assert results_table.worst({"min": 700}, values) == 760.0


@pytest.mark.parametrize("values", [[-0.5, 0.9], [0.9, -0.5]])
def test_worst_under_a_band_in_both_orders(values):
    assert results_table.worst({"min": -1, "max": 1}, values) == 0.9


def test_a_row_without_value_or_pending_fails(tmp_path):
    run = run_folder(tmp_path, ["spread,tt_027C_1v80,8.2,ps,schematic"])
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(results_table.TableError, match="reach"):
        results_table.table(run, config(tmp_path, ROWS), pending)


def test_an_unknown_corner_fails(tmp_path):
    run = run_folder(tmp_path, ["spread,nokit_hot,8.2,ps,schematic"])
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(results_table.TableError, match="not one of the corners"):
        results_table.table(run, config(tmp_path, ROWS), pending)


def test_a_missing_or_garbled_values_file_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(results_table.crossing.CrossingError):
        results_table.table(tmp_path / "none", config(tmp_path, ROWS), pending)
    run = run_folder(tmp_path, ["spread,tt_027C_1v80,lots,ps,schematic"])
    with pytest.raises(results_table.crossing.CrossingError):
        results_table.table(run, config(tmp_path, ROWS), pending)


def test_the_project_configuration_reads_every_locked_row():
    names = [row["name"] for row in results_table.rows(results_table.ROOT / "signoff" / "milregmdll.toml")]
    assert names[:2] == ["range_low", "range_high"]
    assert "vreg_low" in names and "trim_hold" in names


def test_corner_log_values_fill_an_errored_row(tmp_path):
    for corner, value in (("tt_027C_1v80", "3.5"), ("ff_n40C_1v89", "7.25")):
        folder = tmp_path / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"lock error\nperiod_spread_ps = {value}\nother = 1\n")
    found = results_table.corner_logs(tmp_path, "loop.period_spread_ps")
    assert found == {"tt_027C_1v80": [3.5], "ff_n40C_1v89": [7.25]}
    assert results_table.corner_logs(tmp_path, "loop.lock_error_ps") == {}


def test_corner_log_values_of_samples(tmp_path):
    for sample, value in ((1, "9.5"), (2, "12.25")):
        folder = tmp_path / "spec" / "offset" / f"tt_027C_1v80_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"trimmed_ps = {value}\n")
    assert results_table.corner_logs(tmp_path, "offset.trimmed_ps") == {"tt_027C_1v80": [9.5, 12.25]}


def test_a_garbled_corner_log_line_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt_027C_1v80"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("period_spread_ps = fast\n")
    with pytest.raises(results_table.TableError):
        results_table.corner_logs(tmp_path, "loop.period_spread_ps")
