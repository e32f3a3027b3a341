"""Command benches at the corner crossings that the specification's corners leave out (ss at -40 C
and ff at 125 C, both at 1.71 V), outside the sign-off run. For each crossing and bench it writes
the kit's corner files, the library's schematic netlists and the bench's environment into
OUT/CROSSING/BENCH, runs the bench's command from the configuration there, one bench a core, and
prints each bench's figures, or its last lines when it fails. --crossing NAME runs one crossing."""
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "milregmdll.toml"
CROSSINGS = {
    "ss_n40C_1v71": dict(process="ss", temp=-40, vdd=1.71, res="high", cap="high"),
    "ff_125C_1v71": dict(process="ff", temp=125, vdd=1.71, res="low", cap="low"),
}
# the delay line's rail is 5/6 of vdd, as in the specification's corners
RAIL_SHARE = 5 / 6
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def header(name, process, temp, vdd, res, cap):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    parts = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    parts += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    for part in parts:
        if not (kit / part).is_file():
            raise SystemExit(f"crossing: the kit has no {kit / part}")
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit / part}" for part in parts]
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param vring={vdd * RAIL_SHARE:.4f}"]
    return "\n".join(lines) + "\n"


def commands():
    config = tomllib.loads(CONFIG.read_text())
    cells = config["library"]["cells"]
    return {bench["name"]: bench["command"] for bench in config["bench"] if "command" in bench}, cells


def run(out, crossing, bench, command, cells):
    corner = CROSSINGS[crossing]
    folder = (out / crossing / bench).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(crossing, **corner))
    netlist = "".join(f"* {cell}\n" + (ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in cells)
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
    told = {"corner": crossing, "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "res": corner["res"], "cap": corner["cap"], "vring": f"{corner['vdd'] * RAIL_SHARE:.4f}",
            "dir": folder, "netlist": folder / "cells.spice", "header": folder / "header.spice"}
    environment = os.environ | {f"SIGNOFF_{key.upper()}": str(value) for key, value in told.items()}
    environment |= {"SPICE_USERINIT_DIR": str(folder), "PDK": "sky130A", "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / "command.log", "w") as log:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "command.log").read_text(errors="replace").splitlines()
    figures = [line for line in text if " = " in line]
    status = "ended" if done.returncode == 0 else f"FAILED (exit {done.returncode})"
    shown = figures if done.returncode == 0 else text[-8:]
    return f"{crossing} {bench}: {status}\n" + "\n".join(f"  {line}" for line in shown)


def main(out, benches, crossings=tuple(CROSSINGS)):
    known, cells = commands()
    unknown = [bench for bench in benches if bench not in known] + [name for name in crossings if name not in CROSSINGS]
    if unknown:
        raise SystemExit(f"crossing: no command bench or crossing named {', '.join(unknown)}")
    jobs = [(crossing, bench) for crossing in crossings for bench in benches]
    with ThreadPoolExecutor(min(len(jobs), os.cpu_count() or 1)) as pool:
        reports = list(pool.map(lambda job: run(out, *job, known[job[1]], cells), jobs))
    print("\n".join(reports))
    if any("FAILED" in report.splitlines()[0] for report in reports):
        raise SystemExit(1)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    chosen = tuple(CROSSINGS)
    if arguments[:1] == ["--crossing"] and len(arguments) > 1:
        chosen, arguments = (arguments[1],), arguments[2:]
    if len(arguments) < 2:
        raise SystemExit("usage: crossing.py [--crossing NAME] OUT BENCH [BENCH ...]")
    main(Path(arguments[0]), arguments[1:], chosen)
