"""Ratio of the extracted ring's speed to the schematic's, per corner and band, from two tune runs.
Usage: speed_ratio.py SCHEMATIC_TUNE_FOLDER EXTRACTED_TUNE_FOLDER OUT.rst [RUNS]"""
import importlib.util
import sys
from pathlib import Path

import numpy as np

spec = importlib.util.spec_from_file_location("plot_tuning", Path(__file__).resolve().parent / "plot_tuning.py")
plot_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_tuning)


def ratios(schematic, extracted):
    """Per band: the ratio at 0.3 V, at 1.2 V, and the lowest over the control range."""
    if schematic.shape != extracted.shape:
        raise plot_tuning.TuneLogError(f"tables differ in shape: {schematic.shape} and {extracted.shape}")
    if np.any(schematic <= 0) or np.any(extracted <= 0):
        raise plot_tuning.TuneLogError("a frequency is not positive")
    ratio = extracted / schematic
    return ratio[:, 0], ratio[:, -1], ratio.min(axis=1)


def document(results, runs):
    lines = ["Extracted ring speed", "====================", "",
             "Written by ``scripts/speed_ratio.py`` from two tune runs: " + runs + ".",
             "The ratio is the extracted ring's frequency over the schematic's at the same band and",
             "control voltage. Both carry the floor plan's estimate for the routes between cells; only the",
             "extracted ring carries the wire inside dcell, injmux and capbank.", "",
             ".. list-table:: Extracted over schematic ring frequency", "   :header-rows: 1", "",
             "   * - Band"]
    for corner in results:
        lines += [f"     - {corner} at 0.3 V", f"     - {corner} at 1.2 V"]
    bands = len(next(iter(results.values()))[0])
    for band in range(bands):
        lines.append(f"   * - {band}")
        for low, high, _ in results.values():
            lines += [f"     - {low[band]:.3f}", f"     - {high[band]:.3f}"]
    lowest = min(float(values[2].min()) for values in results.values())
    lines += ["", f"Lowest ratio over every band, control voltage and corner: {lowest:.3f}.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit("usage: speed_ratio.py SCHEMATIC_TUNE_FOLDER EXTRACTED_TUNE_FOLDER OUT.rst [RUNS]")
    names = plot_tuning.corners()
    try:
        both = [plot_tuning.find_logs([folder], names) for folder in argv[1:3]]
        results = {}
        for name in names:
            tables = [plot_tuning.parse(logs[name].read_text(), str(logs[name]))[0] for logs in both]
            results[name] = ratios(*tables)
    except (OSError, plot_tuning.TuneLogError) as error:
        raise SystemExit(f"speed_ratio: {error}")
    runs = argv[4] if len(argv) == 5 else f"``{argv[1]}`` (schematic) and ``{argv[2]}`` (extracted)"
    Path(argv[3]).write_text(document(results, runs))


if __name__ == "__main__":
    main(sys.argv)
