import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("crossing", Path(__file__).resolve().parents[1] / "scripts" / "crossing.py")
crossing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing)


def fake_kit(root, process, res, cap):
    kit = root / "sky130A" / "libs.tech" / "combined"
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/res_{res}__cap_{cap}.spice",
             f"rescap/res_{res}__cap_{cap}__lin.spice"]
    names += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    for name in names:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("")
    return kit


@pytest.mark.parametrize("name", sorted(crossing.CROSSINGS))
def test_header_takes_the_crossing_corner(monkeypatch, tmp_path, name):
    corner = crossing.CROSSINGS[name]
    kit = fake_kit(tmp_path, corner["process"], corner["res"], corner["cap"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = crossing.header(name, **corner).splitlines()
    assert f".temp {corner['temp']}" in text
    assert ".param vdd=1.71" in text and ".param vring=1.4250" in text
    assert f".include {kit}/corners/{corner['process']}.spice" in text
    assert f".include {kit}/rescap/res_{corner['res']}__cap_{corner['cap']}.spice" in text


def test_header_fails_on_a_missing_kit_file(monkeypatch, tmp_path):
    fake_kit(tmp_path, "ss", "high", "high")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="parameters_fet_ff"):
        crossing.header("ff_125C_1v71", **crossing.CROSSINGS["ff_125C_1v71"])


def test_crossings_are_the_two_the_specification_leaves_out():
    assert {(c["process"], c["temp"], c["vdd"]) for c in crossing.CROSSINGS.values()} == {("ss", -40, 1.71), ("ff", 125, 1.71)}


def test_commands_come_from_the_configuration():
    known, cells = crossing.commands()
    assert known["loop"] == "python3 benches/loop.py loop"
    assert {"tune", "selmargin", "loop"} <= set(known)
    assert "dcell" in cells and "ldo" in cells


def test_an_unknown_bench_or_crossing_fails(tmp_path):
    with pytest.raises(SystemExit, match="no command bench or crossing named nobench"):
        crossing.main(tmp_path, ["nobench"])
    with pytest.raises(SystemExit, match="named tt_nokit"):
        crossing.main(tmp_path, ["tune"], ("tt_nokit",))
