import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from milregmdll import model, top

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


class Blocks:
    """The model bench's characterisation as the lock points read it: a ring table a band."""

    def __init__(self, rings, i_cp=110e-6, c=4.6e-12):
        self.rings, self.i_cp, self.c = rings, i_cp, c

    def params(self, n, band):
        return model.LoopParams(n=n, i_cp=self.i_cp, c=self.c, ring=self.rings[band])


def straight(f_at_mid):
    """f = f_mid (1 - 0.5 (v - 0.75)), so the lock point at N is 0.75 + 2 (1 - N f_ref / f_mid)."""
    volts = top.SWEEP_VOLTS
    return model.Ring(volts, f_at_mid * (1 - 0.5 * (volts - 0.75)))


def bank(*megahertz):
    return Blocks({band: straight(f * 1e6) for band, f in enumerate(megahertz)})


def from_fit(path, scale=1.0):
    fit = json.loads(Path(path).read_text())
    rings = {band: model.Ring(entry["vctrl"], scale * np.asarray(entry["frequency"]))
             for band, entry in enumerate(fit["bands"])}
    return Blocks(rings, fit["i_cp"], fit["c"])


def lock(n, f_mid_mhz):
    return 0.75 + 2 * (1 - n * 100 / f_mid_mhz)


# the search leaves band 7 at N = 5, band 5 at N = 6 and band 3 at N = 7
BANK = (1000, 900, 800, 720, 650, 590, 530, 480)
# at N = 5 the search leaves band 7, nearer 500 MHz at vmid than band 6 but short of it at 0.3 V,
# while band 6 would lock
SHORT_END = (1000, 900, 800, 720, 650, 620, 600, 405)


def test_known_answer_over_every_n(capsys):
    figures = model_bench.lock_range_figures(bank(*BANK))
    assert figures["vlock_n5_v"] == pytest.approx(lock(5, 480), abs=1e-6)
    assert figures["vlock_n6_v"] == pytest.approx(lock(6, 590), abs=1e-6)
    assert figures["vlock_n7_v"] == pytest.approx(lock(7, 720), abs=1e-6)
    assert figures["vlock_min_v"] == pytest.approx(lock(5, 480), abs=1e-6)
    assert figures["vlock_max_v"] == pytest.approx(lock(7, 720), abs=1e-6)
    out = capsys.readouterr().out
    assert "N = 5 in band 7" in out and "N = 6 in band 5" in out and "N = 7 in band 3" in out


def test_only_the_chosen_band_counts():
    # the neighbours lock too, far wider apart
    neighbours = [v for n, band, v in model_bench.lock_points(bank(*BANK))]
    figures = model_bench.lock_range_figures(bank(*BANK))
    assert min(neighbours) < figures["vlock_min_v"] - 0.1
    assert max(neighbours) > figures["vlock_max_v"] + 0.1


def test_an_n_without_a_lock_point_in_its_band_is_named_and_leaves_both_figures_out(capsys):
    blocks = bank(*SHORT_END)
    assert top.band_search(blocks.rings, 5)[0] == 7
    # band 6 would lock at N = 5, and the neighbours' lock points hold it
    assert (5, 6) in [(n, band) for n, band, v in model_bench.lock_points(blocks)]
    figures = model_bench.lock_range_figures(blocks)
    assert "vlock_min_v" not in figures and "vlock_max_v" not in figures
    assert "vlock_n5_v" not in figures
    assert figures["vlock_n6_v"] == pytest.approx(0.75, abs=1e-6)
    assert figures["vlock_n7_v"] == pytest.approx(lock(7, 720), abs=1e-6)
    out = capsys.readouterr().out
    assert "N = 5 has none in the band that the search chooses, band 7:" in out
    assert "N = 6 has none" not in out and "N = 7 has none" not in out


def test_every_n_missing_prints_no_lock_figure(capsys):
    blocks = bank(*[250] * 8)
    figures = model_bench.lock_range_figures(blocks)
    assert figures == {}
    out = capsys.readouterr().out
    assert all(f"N = {n} has none" in out for n in (5, 6, 7))


def test_model_figures_carry_the_lock_range(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench.logic_bench, "lock_time_us", lambda path, n: 1.0)
    figures = model_bench.model_figures(bank(*BANK), tmp_path / "fit.json")
    assert figures["vlock_min_v"] == pytest.approx(lock(5, 480), abs=1e-6)
    assert figures["vlock_max_v"] == pytest.approx(lock(7, 720), abs=1e-6)


def test_model_figures_leave_the_lock_range_out_where_an_n_misses(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(model_bench.logic_bench, "lock_time_us", lambda path, n: 1.0)
    figures = model_bench.model_figures(bank(*SHORT_END), tmp_path / "fit.json")
    model_bench.report(figures)
    out = capsys.readouterr().out
    assert "vlock_min_v" not in out and "vlock_max_v" not in out
    assert "vlock_n6_v = " in out and "N = 5 has none" in out


def test_ss_fit_locks_low_at_n_seven():
    # the ss fit of the logic bench: N = 7 lowest, in band 0; N = 6 highest, in band 0 as well
    figures = model_bench.lock_range_figures(from_fit(CASES / "logic_fit_ss.json"))
    assert figures["vlock_min_v"] == pytest.approx(figures["vlock_n7_v"])
    assert figures["vlock_min_v"] == pytest.approx(0.570, abs=2e-3)
    assert figures["vlock_max_v"] == pytest.approx(figures["vlock_n6_v"])
    assert figures["vlock_max_v"] == pytest.approx(0.829, abs=2e-3)


def test_ff_fit_rings_too_fast_for_n_five(capsys):
    # the ff fit with every band 60 % faster: band 7 at 1.2 V above 500 MHz
    blocks = from_fit(CASES / "logic_fit_ff.json", scale=1.6)
    assert blocks.rings[7].hertz[-1] > 500e6
    figures = model_bench.lock_range_figures(blocks)
    assert "vlock_min_v" not in figures and "vlock_max_v" not in figures
    assert "N = 5 has none in the band that the search chooses, band 7" in capsys.readouterr().out


def test_extracted_ff_fit_misses_n_five_in_band_seven(capsys):
    # the model bench's ff fit on the extracted delay line: every N chooses band 7, which stops
    # short of 500 MHz at 1.2 V
    figures = model_bench.lock_range_figures(from_fit(CASES / "model_fit_ff_extracted.json"))
    assert "vlock_min_v" not in figures and "vlock_max_v" not in figures
    assert figures["vlock_n6_v"] == pytest.approx(0.9848, abs=1e-4)
    assert figures["vlock_n7_v"] == pytest.approx(0.8442, abs=1e-4)
    out = capsys.readouterr().out
    assert "N = 5 has none in the band that the search chooses, band 7: 500.0 MHz is outside" in out
