import json
import sys
from pathlib import Path

CORNERS = {"tt": "tt_027C_1v80", "ss": "ss_125C_1v71", "ff": "ff_n40C_1v89"}


def saved(fit, source, run):
    """The model bench's fit with a note of the run that made it."""
    for key in ("bands", "i_cp", "c", "offset", "settle"):
        if key not in fit:
            raise ValueError(f"{source}: the fit lacks {key}")
    fit = dict(fit)
    fit.pop("synthetic", None)
    fit["note"] = (f"written by scripts/save_fits.py from {source}, the model bench of {run}"
                   " (extracted delay line, other cells schematic); the logic bench's corner fits")
    return fit


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: save_fits.py SIGNOFF_OUT RUN_NAME FOLDER")
    out, run, folder = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    for short, corner in CORNERS.items():
        source = out / "spec" / "model" / corner / "fit.json"
        if not source.is_file():
            raise SystemExit(f"save_fits: no fit at {source}")
        fit = saved(json.loads(source.read_text()), f"spec/model/{corner}/fit.json", run)
        (folder / f"logic_fit_{short}.json").write_text(json.dumps(fit, indent=1) + "\n")
