import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "milregmdll.limits.toml"
LOG = "command.log"
VOLTS = np.round(np.arange(0.3, 1.201, 0.1), 2)
BANDS = 8
FIGURES = ("f_low_mhz", "f_high_mhz", "overlap_min_pct", "wrong_steps", "gain_spread")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BAND_LINE = re.compile(rf"^band (\d+):((?:\s+{NUMBER})+)\s+MHz$")
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")


class TuneLogError(ValueError):
    pass


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise TuneLogError(f"{limits}: no corners")
    return names


def parse(text, source="log"):
    """Band rows (MHz, band 0 first) and figures from the tune bench's printed lines."""
    rows, figures = {}, {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{number}"
        if line.startswith("band"):
            match = BAND_LINE.match(line)
            if not match:
                raise TuneLogError(f"{where}: unparsed band line: {line!r}")
            band = int(match.group(1))
            values = [float(value) for value in match.group(2).split()]
            if band >= BANDS:
                raise TuneLogError(f"{where}: band {band} is beyond band {BANDS - 1}")
            if len(values) != len(VOLTS):
                raise TuneLogError(f"{where}: band {band} has {len(values)} values, {len(VOLTS)} are needed")
            if band in rows:
                raise TuneLogError(f"{where}: band {band} printed twice")
            rows[band] = values
            continue
        name = line.split("=")[0].strip()
        if name in FIGURES:
            match = FIGURE_LINE.match(line)
            if not match:
                raise TuneLogError(f"{where}: unparsed figure line: {line!r}")
            if name in figures:
                raise TuneLogError(f"{where}: {name} printed twice")
            figures[name] = float(match.group(2))
    missing = [band for band in range(BANDS) if band not in rows]
    if missing:
        raise TuneLogError(f"{source}: no line for band {', '.join(map(str, missing))}")
    absent = [name for name in FIGURES if name not in figures]
    if absent:
        raise TuneLogError(f"{source}: no figure {', '.join(absent)}")
    return np.array([rows[band] for band in range(BANDS)]), figures


def find_logs(folders, names):
    """Each folder is a corner's run folder or holds them; every corner exactly once."""
    found = {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise TuneLogError(f"{folder}: no such folder")
        candidates = [folder] if (folder / LOG).is_file() else sorted(p for p in folder.iterdir() if p.is_dir())
        for candidate in candidates:
            if candidate.name not in names:
                continue
            if not (candidate / LOG).is_file():
                raise TuneLogError(f"{candidate}: no {LOG}")
            if candidate.name in found:
                raise TuneLogError(f"corner {candidate.name} found twice: {found[candidate.name]} and {candidate}")
            found[candidate.name] = candidate / LOG
    missing = [name for name in names if name not in found]
    if missing:
        raise TuneLogError(f"no tune run for corner {', '.join(missing)} in {', '.join(map(str, folders))}")
    return {name: found[name] for name in names}


def plot(results, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), sharey=True, figsize=(3.2 * len(results), 3.4), dpi=100)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, BANDS))
    for axis, (corner, (table, figures)) in zip(np.atleast_1d(axes), results.items()):
        for band, row in enumerate(table):
            axis.plot(VOLTS, row, "o-", markersize=2.5, linewidth=1, color=colours[band], label=f"band {band}")
        axis.axhline(700, color="grey", linewidth=0.5, linestyle="--")
        axis.axhline(500, color="grey", linewidth=0.5, linestyle="--")
        axis.set_title(f"{corner}\nhigh {figures['f_high_mhz']:.0f}, low {figures['f_low_mhz']:.0f} MHz, "
                       f"spread {figures['gain_spread']:.2f}", fontsize=8)
        axis.set_xlabel("vctrl (V)")
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel("ring frequency (MHz)")
    np.atleast_1d(axes)[-1].legend(fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_tuning.py PNG TUNE_FOLDER [TUNE_FOLDER ...]")
    png, folders = argv[1], argv[2:]
    try:
        logs = find_logs(folders, corners())
        results = {name: parse(path.read_text(), str(path)) for name, path in logs.items()}
    except (OSError, TuneLogError) as error:
        raise SystemExit(f"plot_tuning: {error}")
    plot(results, png)


if __name__ == "__main__":
    main(sys.argv)
