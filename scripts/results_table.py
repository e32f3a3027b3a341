"""The README's results table, from a run's spec/values.csv and the configuration's rows.
Usage: results_table.py RUN_FOLDER [CONFIG] [PENDING]"""
import importlib.util
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
# figures that the model bench computes from its fits, and the logic bench's, which is no netlist
FROM_MODEL = {"model.rj_rms_ps", "model.lock_time_us", "model.bw_min_mhz", "model.bw_max_mhz"}

spec = importlib.util.spec_from_file_location("crossing", Path(__file__).resolve().parent / "crossing.py")
crossing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing)


class TableError(ValueError):
    pass


def rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    text = tomllib.loads(config.read_text())
    found = []
    for included in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        found += rows(ROOT / included)
    return found + text.get("spec", [])


def drawn_benches(config):
    """Benches whose cells include a drawn one: those simulate its extracted netlist."""
    text = tomllib.loads(config.read_text())
    drawn = {cell["name"] for cell in text.get("cell", []) if cell.get("layout")}
    if text.get("library", {}).get("layout"):
        drawn |= set(text["library"].get("cells", []))
    found = set()
    for bench in text.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if drawn & set(cells):
            found.add(bench["name"])
    return found


def corner_logs(run, figure):
    """A figure as the bench printed it in each corner's (or sample's) command.log, for a row that
    signoff left without values because a run at another corner failed."""
    bench, name = figure.split(".", 1)
    found = {}
    folder = run / "spec" / bench
    if not folder.is_dir():
        return found
    for log in sorted(folder.glob("*/command.log")):
        corner = next((c for c in CORNERS if log.parent.name == c or log.parent.name.startswith(c + "_sample_")), None)
        if corner is None:
            continue
        for line in log.read_text().splitlines():
            if line.split("=")[0].strip() != name or "=" not in line:
                continue
            try:
                found.setdefault(corner, []).append(float(line.split("=", 1)[1]))
            except ValueError:
                raise TableError(f"{log}: unparsed line: {line!r}") from None
    return found


def pending_rows(path):
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def worst(row, values):
    """The value nearest its limit: the largest under a lone max, the smallest under a lone min, and
    under both the farthest from the middle of the band."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["max"] + row["min"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def cell(row, found):
    if not found:
        return "not measured"
    values = [value for value, _ in found]
    if row.get("statistic") == "3sigma":
        return f"{number(min(values))} to {number(max(values))}"
    return number(worst(row, values))


def source(figure, netlist, drawn=frozenset()):
    if figure.split(".")[0] in drawn:
        netlist = "extracted delay line, other cells schematic"
    if figure.startswith("logic."):
        return "RTL and plant model"
    if figure in FROM_MODEL:
        return f"model fitted to the {netlist}"
    if figure == "loop.step_error_pct":
        return f"{netlist} and model"
    return netlist


def table(run, config, pending):
    measured, netlists = {}, {}
    found = crossing.values(run / "spec" / "values.csv")
    with open(run / "spec" / "values.csv", newline="") as stream:
        for line in list(crossing.csv.reader(stream))[1:]:
            netlists[line[0]] = line[4]
    for name, where, value, unit in found:
        corner = where.split(",")[0].split()[0]
        if corner not in CORNERS:
            raise TableError(f"{run}: row {name} at {where!r}, not one of the corners")
        measured.setdefault(name, {}).setdefault(corner, []).append((value, where))
    open_rows = pending_rows(pending)
    drawn = drawn_benches(config)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Figure | Source | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for row in rows(config):
        name = row["name"]
        held = row.get("corners", CORNERS)
        logged = corner_logs(run, row["figure"]) if name not in measured and name in open_rows else {}
        cells = [cell(row, measured.get(name, {}).get(corner, [])) if corner in held else "" for corner in CORNERS]
        for index, corner in enumerate(CORNERS):
            if corner in held and corner in logged:
                values = logged[corner]
                text = f"{number(min(values))} to {number(max(values))}" if len(values) > 1 else number(values[0])
                cells[index] = f"{text} (log)"
        if row.get("stretch"):
            status = "stretch, gates nothing"
        elif name in open_rows:
            status = "pending"
        elif name not in measured:
            raise TableError(f"{run}: row {name} has no value and is not pending")
        else:
            status = "met"
        made = source(row["figure"], netlists.get(name, "schematic"), drawn) if name in measured or logged else ""
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {row['figure']} | {made} | {status} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if not 2 <= len(sys.argv) <= 4:
        raise SystemExit("usage: results_table.py RUN_FOLDER [CONFIG] [PENDING]")
    run = Path(sys.argv[1])
    config = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "signoff" / "milregmdll.toml"
    pending = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "signoff" / "pending"
    try:
        print(table(run, config, pending))
    except (TableError, crossing.CrossingError, OSError) as error:
        raise SystemExit(f"results_table: {error}")
