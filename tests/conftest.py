import pytest

from milregmdll import top


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """The typical corner as signoff sets it for a bench, with stand-in header and netlist."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_027C_1v80")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VRING", "1.5")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return top.Corner()
