import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

JUNIT = """<testsuites><testsuite name="all">
<testcase name="lock/corner=tt/n=5" classname="test_logic"/>
<testcase name="band_unreachable" classname="test_logic"><failure message="no"/></testcase>
<testcase name="div_at_reference" classname="test_logic"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def test_results_counts_failures_and_errors(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text(JUNIT)
    names, failed = logic.results(xml)
    assert names == ["lock/corner=tt/n=5", "band_unreachable", "div_at_reference"]
    assert failed == ["band_unreachable", "div_at_reference"]


LISTED = {"drift/rate=1.0": "too fast"}


@pytest.mark.parametrize(
    "names, failed, failures, misses",
    [
        (["a", "drift/rate=1.0"], ["drift/rate=1.0"], [], ["drift/rate=1.0"]),
        (["a", "drift/rate=1.0"], ["a", "drift/rate=1.0"], ["a"], ["drift/rate=1.0"]),
        (["drift/rate=1.0", "a"], ["a"], ["a", "drift/rate=1.0 (listed miss passed)"], []),
        (["a"], [], ["drift/rate=1.0 (listed miss did not run)"], []),
    ],
)
def test_listed_misses_are_kept_apart_and_held_to_their_miss(names, failed, failures, misses):
    assert logic.judged(names, failed, LISTED) == (failures, misses)


def test_listed_misses_name_cases_of_the_bench():
    text = (ROOT / "benches" / "logic" / "test_logic.py").read_text()
    for name in logic.LISTED_MISSES:
        assert f"def {name.split('/')[0]}(" in text


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no results file"),
        ("<testsuites><testsuite", "garbled"),
        ("<testsuites><testsuite/></testsuites>", "no cases"),
        ('<testsuites><testsuite><testcase name="a"><skipped/></testcase></testsuite></testsuites>', "skipped"),
    ],
)
def test_results_missing_or_garbled_fail(tmp_path, text, message):
    xml = tmp_path / "results.xml"
    if text is not None:
        xml.write_text(text)
    with pytest.raises(logic.BenchError, match=message):
        logic.results(xml)


def test_parse_reset_known_answer():
    assert logic.parse_reset("unknown_samples = 9\nunknown_outputs = 3\nreset_tb.sv:65: $finish called\n") == 3
    assert logic.parse_reset("unknown_outputs = 0\n$finish called\n") == 0


@pytest.mark.parametrize(
    "text, code",
    [("", 0), ("unknown_outputs = x\n$finish", 0), ("unknown_outputs = 1\nunknown_outputs = 0\n$finish", 0),
     ("unknown_outputs = 0\n$finish", 1)],
)
def test_parse_reset_garbled_fails(text, code):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text, code)


def test_lock_time_rejects_bad_inputs(tmp_path):
    with pytest.raises(logic.BenchError, match="no fit file"):
        logic.lock_time_us(tmp_path / "missing.json", 7)
    with pytest.raises(logic.BenchError, match="N is 5, 6 or 7"):
        logic.lock_time_us(ROOT / "tests" / "cases" / "logic_fit_tt.json", 8)


def test_lock_time_known_fit(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = logic.lock_time_us(ROOT / "tests" / "cases" / "logic_fit_tt.json", 7)
    # 200 start cycles, five band windows and three acquisition windows come first
    assert 8.0 < t < 16.1


def test_lock_time_fails_without_lock(tmp_path, monkeypatch):
    data = json.loads((ROOT / "tests" / "cases" / "logic_fit_tt.json").read_text())
    for band in data["bands"]:
        band["frequency"] = [f * 0.3 for f in band["frequency"]]
    slow = tmp_path / "slow.json"
    slow.write_text(json.dumps(data))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logic.NoLock, match="no lock"):
        logic.lock_time_us(slow, 5)


def test_weak_acquisition_is_not_taken_for_the_range_end(tmp_path, monkeypatch):
    # one drive cycle moves the count by 0.2 to 0.3 here; with a single cycle a count and no
    # doubling after a window that did not improve, this cold start never locks
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = logic.lock_time_us(ROOT / "tests" / "cases" / "logic_fit_weak_acquisition.json", 5)
    assert 10.9 < t < 20


def test_late_lock_keeps_its_figure(tmp_path):
    answer = tmp_path / "lock_time.json"
    answer.write_text(json.dumps({"lock_time_us": 27.6, "n": 5, "corner": "ff", "failures": []}))
    assert logic.read_answer(answer, "ff at N 5", tmp_path / "log") == 27.6


@pytest.mark.parametrize("text, error, match", [
    (None, logic.NoLock, "no lock"),
    ('{"lock_time_us": 12.0, "failures": ["band search chose 2"]}', logic.NoLock, "band search chose 2"),
    ('{"lock_time_us": 12.0', logic.BenchError, "not a lock-time answer"),
    ('{"failures": []}', logic.BenchError, "not a lock-time answer"),
    ('{"lock_time_us": 0, "failures": []}', logic.BenchError, "lock time 0"),
    ('{"lock_time_us": "12", "failures": []}', logic.BenchError, "lock time '12'"),
])
def test_lock_answer_misses_and_garbles(tmp_path, text, error, match):
    answer = tmp_path / "lock_time.json"
    if text is not None:
        answer.write_text(text)
    with pytest.raises(error, match=match):
        logic.read_answer(answer, "tt at N 7", tmp_path / "log")


def test_read_figures_known_answer(tmp_path):
    figures = tmp_path / "figures.json"
    figures.write_text('{"trim_moves": 6, "other": 3}')
    assert logic.read_figures(figures) == {"trim_moves": 6}
    figures.write_text('{"trim_moves": 156}')
    assert logic.read_figures(figures) == {"trim_moves": 156}


def test_read_figures_case_without_lock(tmp_path):
    figures = tmp_path / "figures.json"
    figures.write_text('{"trim_moves": null}')
    assert logic.read_figures(figures) == {"trim_moves": None}


@pytest.mark.parametrize("text, match", [
    (None, "no figures file"),
    ('{"trim_moves": 6', "garbled"),
    ("[6]", "no object"),
    ("{}", "lacks trim_moves"),
    ('{"trim_moves": "6"}', "not a count"),
    ('{"trim_moves": 6.5}', "not a count"),
    ('{"trim_moves": -1}', "not a count"),
    ('{"trim_moves": true}', "not a count"),
])
def test_read_figures_missing_or_garbled_fail(tmp_path, text, match):
    figures = tmp_path / "figures.json"
    if text is not None:
        figures.write_text(text)
    with pytest.raises(logic.BenchError, match=match):
        logic.read_figures(figures)
