import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tune"

spec = importlib.util.spec_from_file_location("speed_ratio", ROOT / "scripts" / "speed_ratio.py")
speed_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(speed_ratio)


def test_known_ratios():
    schematic = np.full((8, 10), 1000.0)
    extracted = np.full((8, 10), 800.0)
    extracted[3, 0] = 500.0
    extracted[5, -1] = 900.0
    low, high, lowest = speed_ratio.ratios(schematic, extracted)
    assert low[3] == pytest.approx(0.5)
    assert low[0] == pytest.approx(0.8)
    assert high[5] == pytest.approx(0.9)
    assert lowest[3] == pytest.approx(0.5)
    assert lowest[5] == pytest.approx(0.8)


def test_ratio_is_extracted_over_schematic():
    slow = np.full((8, 10), 600.0)
    fast = np.full((8, 10), 900.0)
    assert speed_ratio.ratios(fast, slow)[0][0] == pytest.approx(2 / 3)
    assert speed_ratio.ratios(slow, fast)[0][0] == pytest.approx(1.5)


def test_shape_and_sign_fail():
    with pytest.raises(speed_ratio.plot_tuning.TuneLogError):
        speed_ratio.ratios(np.ones((8, 10)), np.ones((7, 10)))
    bad = np.ones((8, 10))
    bad[2, 2] = 0
    with pytest.raises(speed_ratio.plot_tuning.TuneLogError):
        speed_ratio.ratios(np.ones((8, 10)), bad)


def test_document_from_two_runs(tmp_path):
    out = tmp_path / "speed.rst"
    speed_ratio.main(["speed_ratio.py", str(CASES), str(CASES), str(out)])
    text = out.read_text()
    assert "tt_027C_1v80" in text and "ff_n40C_1v89" in text
    assert "1.000" in text


def test_missing_corner_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "tune")
    shutil.rmtree(tmp_path / "tune" / "ss_125C_1v71")
    with pytest.raises(SystemExit, match="ss_125C_1v71"):
        speed_ratio.main(["speed_ratio.py", str(CASES), str(tmp_path / "tune"), str(tmp_path / "out.rst")])
