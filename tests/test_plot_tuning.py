import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tune"
CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]

spec = importlib.util.spec_from_file_location("plot_tuning", ROOT / "scripts" / "plot_tuning.py")
plot_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_tuning)


def text(corner="tt_027C_1v80"):
    return (CASES / corner / "command.log").read_text()


def test_corners_come_from_the_limits():
    assert plot_tuning.corners() == CORNERS


def test_known_table():
    table, figures = plot_tuning.parse(text())
    assert table.shape == (8, 10)
    # band 0 first, 0.3 V first: a swapped band or control order moves these
    assert table[0, 0] == 1200.0
    assert table[0, -1] == 660.0
    assert table[7, 0] == 640.7
    assert table[7, -1] == 100.7
    assert table[3, 4] == 720.3
    assert np.all(np.diff(table, axis=1) < 0)
    assert figures == {"f_low_mhz": 339.6, "f_high_mhz": 1162.3, "overlap_min_pct": 60.9,
                       "wrong_steps": 0.0, "gain_spread": 3.38}


def test_corner_scale_is_kept():
    tt, _ = plot_tuning.parse(text("tt_027C_1v80"))
    ss, figures = plot_tuning.parse(text("ss_125C_1v71"))
    assert ss[0, 0] == pytest.approx(0.72 * 1200, abs=0.05)
    assert figures["f_high_mhz"] == 837.9
    assert ss[0, 0] < tt[0, 0]


def test_bands_in_any_printed_order():
    lines = text().splitlines()
    bands = [line for line in lines if line.startswith("band")]
    others = [line for line in lines if not line.startswith("band")]
    reversed_table, _ = plot_tuning.parse("\n".join(others + bands[::-1]))
    table, _ = plot_tuning.parse(text())
    assert np.array_equal(reversed_table, table)


@pytest.mark.parametrize("old, new", [
    ("band 3:   960.3", "band 3:   96o.3"),
    ("100.7 MHz", "100.7 GHz"),
    ("band 5:", "band five:"),
    ("band 2:", "band 2"),
    ("gain_spread = 3.380", "gain_spread = inf"),
    ("f_low_mhz = 339.6", "f_low_mhz = "),
])
def test_garbled_line_fails(old, new):
    assert old in text()
    with pytest.raises(plot_tuning.TuneLogError):
        plot_tuning.parse(text().replace(old, new))


def test_short_band_fails():
    garbled = text().replace("  660.0 MHz", " MHz")
    with pytest.raises(plot_tuning.TuneLogError, match="9 values"):
        plot_tuning.parse(garbled)


def test_missing_band_fails():
    lines = [line for line in text().splitlines() if not line.startswith("band 6")]
    with pytest.raises(plot_tuning.TuneLogError, match="band 6"):
        plot_tuning.parse("\n".join(lines))


def test_repeated_band_fails():
    lines = text().splitlines()
    lines.append(next(line for line in lines if line.startswith("band 1")))
    with pytest.raises(plot_tuning.TuneLogError, match="twice"):
        plot_tuning.parse("\n".join(lines))


def test_extra_band_fails():
    with pytest.raises(plot_tuning.TuneLogError, match="band 8"):
        plot_tuning.parse(text() + "band 8: " + " 1.0" * 10 + " MHz\n")


def test_missing_figure_fails():
    lines = [line for line in text().splitlines() if not line.startswith("wrong_steps")]
    with pytest.raises(plot_tuning.TuneLogError, match="wrong_steps"):
        plot_tuning.parse("\n".join(lines))


def test_empty_log_fails():
    with pytest.raises(plot_tuning.TuneLogError):
        plot_tuning.parse("")


def test_all_corners_found():
    logs = plot_tuning.find_logs([CASES], CORNERS)
    assert list(logs) == CORNERS
    separate = plot_tuning.find_logs([CASES / name for name in reversed(CORNERS)], CORNERS)
    assert list(separate) == CORNERS


def test_missing_corner_fails(tmp_path):
    for name in CORNERS[:2]:
        shutil.copytree(CASES / name, tmp_path / name)
    with pytest.raises(plot_tuning.TuneLogError, match="ff_n40C_1v89"):
        plot_tuning.find_logs([tmp_path], CORNERS)


def test_corner_folder_without_log_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "tune")
    (tmp_path / "tune" / "ss_125C_1v71" / "command.log").unlink()
    with pytest.raises(plot_tuning.TuneLogError, match="ss_125C_1v71"):
        plot_tuning.find_logs([tmp_path / "tune"], CORNERS)


def test_corner_twice_fails():
    with pytest.raises(plot_tuning.TuneLogError, match="twice"):
        plot_tuning.find_logs([CASES, CASES / "tt_027C_1v80"], CORNERS)


def test_main_writes_png(tmp_path):
    png = tmp_path / "tuning.png"
    plot_tuning.main(["plot_tuning.py", str(png), str(CASES)])
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_fails_loudly_on_missing_corner(tmp_path):
    shutil.copytree(CASES / "tt_027C_1v80", tmp_path / "tt_027C_1v80")
    png = tmp_path / "tuning.png"
    with pytest.raises(SystemExit, match="no tune run for corner"):
        plot_tuning.main(["plot_tuning.py", str(png), str(tmp_path)])
    assert not png.exists()


def test_printed_by_the_tune_bench():
    table, figures = plot_tuning.parse((ROOT / "tests" / "cases" / "tune_ss_printed.log").read_text())
    assert table[0, 0] == 789.1
    assert table[7, -1] == 236.6
    assert table[0, 0] == figures["f_high_mhz"]
    assert table[7, -1] == figures["f_low_mhz"]
    assert figures["gain_spread"] == 5.851
