import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "mdll_ctrl"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
# counts that the cases write, printed as figures
FIGURES = ("trim_moves",)
# Cases that fail and stay in, each with its reason; signoff/pending lists them. A listed case that
# passes or does not run counts as a failure, so the list cannot outlive its miss.
LISTED_MISSES = {
    "drift_after_hold/rate=1.0": "at 3.75 ps/us after a hold at a midway null the ss fit's held windows"
    " show the drift too late to follow within 2 codes (doc/logic.rst)",
    "drift_after_hold_seeds": "with the fits' jitter (0.79 ps at ss) the held code's windows at a midway"
    " null are one-sided by chance, so at seeds 1 and 5 of the six the release run of 10 comes before the"
    " drift and the hold is not kept for its 1500 cycles (doc/logic.rst)",
    "nearer_code/corner=tt/thirds=2": "with the tt fit's jitter (0.61 ps) both windows of the final pair"
    " are one-sided, 32 and 0 early votes, and the tie keeps the search's code 21 where 22 is nearer"
    " (doc/logic.rst)",
}


class BenchError(Exception):
    pass


class NoLock(BenchError):
    """The cold start ran and did not lock: a result, not a bench failure."""


def build_root():
    folder = os.environ.get("SIGNOFF_DIR")
    root = Path(folder) / "logic" if folder else ROOT / "build" / "logic"
    root.mkdir(parents=True, exist_ok=True)
    return root


def runner(build_dir):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        try:
            from cocotb.runner import get_runner
        except ImportError as error:
            raise BenchError(f"cocotb runner not importable: {error}") from error
    if not RTL:
        raise BenchError("no SystemVerilog under rtl/")
    sim = get_runner("icarus")
    sim.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, always=True, timescale=("1ps", "1ps"),
              log_file=build_dir / "build.log")
    return sim


def results(xml_path):
    """(names of the cases, names of failed cases) from cocotb's JUnit file."""
    if not Path(xml_path).is_file():
        raise BenchError(f"cocotb wrote no results file {xml_path}")
    try:
        tree = ElementTree.parse(xml_path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {xml_path} is garbled: {error}") from error
    names, failed = [], []
    for case in tree.iter("testcase"):
        if case.find("skipped") is not None:
            raise BenchError(f"case {case.get('name')} was skipped")
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not names:
        raise BenchError(f"results file {xml_path} holds no cases")
    return names, failed


def judged(names, failed, listed=None):
    """(failures, misses): the failed cases that are not listed, with every listed case that passed or
    did not run; and the listed cases that failed."""
    listed = LISTED_MISSES if listed is None else listed
    failures = [name for name in failed if name not in listed]
    failures += [f"{name} (listed miss passed)" for name in listed if name in names and name not in failed]
    failures += [f"{name} (listed miss did not run)" for name in listed if name not in names]
    return failures, [name for name in failed if name in listed]


def run_cocotb(build_dir, module, extra_env=None, testcase=None):
    sim = runner(build_dir)
    env = dict(extra_env or {})
    env["PYTHONPATH"] = os.pathsep.join([str(LOGIC), str(ROOT)] + [p for p in [os.environ.get("PYTHONPATH")] if p])
    xml = build_dir / f"{module}.xml"
    xml.unlink(missing_ok=True)
    # the runner judges results itself under pytest; hide pytest so that it behaves as on the command line
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        sim.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=LOGIC, results_xml=str(xml),
                 extra_env=env, testcase=testcase, timescale=("1ps", "1ps"), log_file=build_dir / f"{module}.log")
    except SystemExit as stop:
        raise BenchError(f"simulator exited {stop.code}; see {build_dir / (module + '.log')}") from stop
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    return results(xml)


def read_figures(path, names=FIGURES):
    """Figures the cases wrote; None for a case that did not reach lock, whose failure is counted."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the cases wrote no figures file {path}")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"figures file {path} is garbled: {error}") from error
    if not isinstance(figures, dict):
        raise BenchError(f"figures file {path} holds no object")
    values = {}
    for name in names:
        if name not in figures:
            raise BenchError(f"figures file {path} lacks {name}")
        value = figures[name]
        if value is not None and (isinstance(value, bool) or not isinstance(value, int) or value < 0):
            raise BenchError(f"figure {name} is {value!r}, not a count")
        values[name] = value
    return values


def reset_test(build_dir):
    """Icarus reset test: the number of output bits ever unknown after reset."""
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset.vvp"
    compile_run = subprocess.run([IVERILOG, "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, RTL),
                                  str(LOGIC / "reset_tb.sv")], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()}")
    sim_run = subprocess.run([VVP, "-n", str(image)], capture_output=True, text=True)
    (build_dir / "reset.log").write_text(sim_run.stdout + sim_run.stderr)
    return parse_reset(sim_run.stdout, sim_run.returncode)


def parse_reset(text, returncode=0):
    if returncode != 0:
        raise BenchError(f"vvp exited {returncode}")
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or "$finish" not in text:
        raise BenchError("reset test printed no single unknown_outputs line")
    return int(found[0])


def lock_time_us(fit_file, n):
    """Cold start with the fit at N; microseconds from reset to lock (model plant, RTL logic)."""
    fit_file = Path(fit_file).resolve()
    if not fit_file.is_file():
        raise BenchError(f"no fit file {fit_file}")
    if n not in (5, 6, 7):
        raise BenchError(f"N is 5, 6 or 7, not {n}")
    build_dir = build_root() / f"cold_start_{fit_file.stem}_n{n}"
    build_dir.mkdir(parents=True, exist_ok=True)
    answer = build_dir / "lock_time.json"
    answer.unlink(missing_ok=True)
    trace = build_dir / "trace.csv"
    names, _ = run_cocotb(build_dir, "cold_start", {"LOGIC_FIT": str(fit_file), "LOGIC_N": str(n),
                                                    "LOGIC_ANSWER": str(answer), "LOGIC_TRACE": str(trace)})
    if len(names) != 1:
        raise BenchError(f"the cold start ran {len(names)} cases, not 1; see {build_dir / 'cold_start.log'}")
    return read_answer(answer, f"{fit_file.name} at N {n}", build_dir / "cold_start.log")


def read_answer(answer, case, log):
    """The cold start's lock time; a late lock keeps its figure, for its row to judge."""
    if not answer.is_file():
        raise NoLock(f"no lock with {case}; see {log}")
    try:
        result = json.loads(answer.read_text())
        time, failures = result["lock_time_us"], result["failures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{answer}: not a lock-time answer ({error})") from error
    if isinstance(time, bool) or not isinstance(time, (int, float)) or not time > 0 or not isinstance(failures, list):
        raise BenchError(f"{answer}: lock time {time!r}, failures {failures!r}")
    if failures:
        raise NoLock(f"lock with {case} after {time} us, but " + "; ".join(map(str, failures)))
    return float(time)


def main():
    root = build_root()
    figures_file = (root / "figures.json").resolve()
    try:
        figures_file.unlink(missing_ok=True)
        names, failed = run_cocotb(root / "cocotb", "test_logic", {"LOGIC_FIGURES": str(figures_file)})
        figures = read_figures(figures_file)
        unknown = reset_test(root / "reset")
    except (BenchError, OSError, subprocess.SubprocessError, RuntimeError, ValueError) as error:
        print(f"logic: the bench could not run: {error}", file=sys.stderr)
        return 2
    failures, misses = judged(names, failed)
    for name in failures:
        print(f"failed: {name}")
    for name in misses:
        print(f"listed miss: {name}: {LISTED_MISSES[name]}")
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(misses)}")
    print(f"cases = {len(names) + 1}")
    print(f"unknown_outputs = {unknown}")
    for name, value in figures.items():
        if value is None:
            print(f"logic: no {name}, its case did not lock", file=sys.stderr)
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
