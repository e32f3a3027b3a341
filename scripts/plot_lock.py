import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(csv_path, png_path):
    data = np.genfromtxt(csv_path, delimiter=",", names=True)
    if data.size == 0:
        raise SystemExit(f"{csv_path}: no cycles")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(data["cycle"], data["error_ps"], "o-", markersize=3, label="transistors")
    top.plot(data["cycle"], data["model_error_ps"], "--", color="grey", label="model, same step")
    top.legend(frameon=False)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("detector error (ps)")
    bottom.plot(data["cycle"], 1e3 * data["vctrl_v"], "o-", markersize=3, color="tab:red")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("reference cycle")
    top.set_title(Path(csv_path).parent.name + ", N = 7, extracted delay line, other cells schematic")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py LOCK_CSV PNG")
    main(sys.argv[1], sys.argv[2])
