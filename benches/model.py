import importlib.util
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import model, noise, spice  # noqa: E402
from milregmdll.top import (  # noqa: E402
    BANDS, F_REF, MODEL_WORKERS, N_LOOP, NSEL, Characterisation, band_search, block_figures, report, run,
)

logic_spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parent / "logic.py")
logic_bench = importlib.util.module_from_spec(logic_spec)
logic_spec.loader.exec_module(logic_bench)


def lock_points(blocks):
    """Every (N, band, vctrl) the band search can leave: the band it chose and its neighbours, where they lock."""
    found = []
    for n in NSEL:
        chosen, _ = band_search(blocks.rings, n)
        for band in (chosen - 1, chosen, chosen + 1):
            if band not in blocks.rings:
                continue
            try:
                found.append((n, band, model.lock_point(blocks.params(n, band))))
            except ValueError:
                continue
    return found


def chosen_lock_points(blocks):
    """{N: (band, vctrl)} in the band that the search chooses, and {N: reason} for each N that has
    no lock point there."""
    found, missed = {}, {}
    for n in NSEL:
        chosen, _ = band_search(blocks.rings, n)
        try:
            found[n] = (chosen, model.lock_point(blocks.params(n, chosen)))
        except ValueError as error:
            missed[n] = f"band {chosen}: {error}"
    return found, missed


def lock_range_figures(blocks):
    """Lowest and highest lock point over every N in the band that the search chooses. An N without
    one there is named and leaves both unprinted, so that their rows fail."""
    found, missed = chosen_lock_points(blocks)
    for n, (band, v) in found.items():
        print(f"lock point: N = {n} in band {band} at {v:.4f} V")
    for n, reason in missed.items():
        print(f"lock point: N = {n} has none in the band that the search chooses, {reason}")
    figures = {f"vlock_n{n}_v": v for n, (band, v) in found.items()}
    if not missed:
        figures["vlock_min_v"] = min(v for band, v in found.values())
        figures["vlock_max_v"] = max(v for band, v in found.values())
    return figures


def model_figures(blocks, fit_path):
    points = lock_points(blocks)
    if not points:
        raise ValueError("no lock point at any N")
    bandwidths = [model.bandwidth_3db_hz(model.gain(blocks.params(n, band), v), F_REF) for n, band, v in points]
    figures = {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6, "lock_points": len(points)}
    figures.update(lock_range_figures(blocks))
    # cold start of the logic around the fitted model, worst over N; an N that does not lock
    # leaves lock_time_us unprinted, so that its row fails
    lock_times = {}
    for n in NSEL:
        try:
            lock_times[n] = logic_bench.lock_time_us(fit_path, n)
        except logic_bench.NoLock as missed:
            print(f"lock time: {missed}")
    if len(lock_times) == len(NSEL):
        figures["lock_time_us"] = max(lock_times.values())
    figures.update({f"lock_time_n{n}_us": value for n, value in lock_times.items()})
    return figures


def write_fit(blocks, path, **measured):
    """The corner's fitted model in the logic bench's fit format, for the lock-time run and the record."""
    fit = {
        "corner": blocks.corner.name,
        "bands": [{"vctrl": list(map(float, blocks.rings[band].volts)),
                   "frequency": list(map(float, blocks.rings[band].hertz))} for band in BANDS],
        "i_cp": float(blocks.i_cp),
        "c": float(blocks.c),
        "offset": float(blocks.offset),
        "settle": float(blocks.regulator_settle),
        "i_acq_up": float(blocks.i_acq_up),
        "i_acq_dn": float(blocks.i_acq_dn),
    }
    fit.update(measured)
    path.write_text(json.dumps(fit, indent=1) + "\n")


def noise_figures(corner, blocks):
    """Random jitter (an estimate from .noise and the impulse sensitivity through the model), its regulator's
    part from .noise of the regulator through the rail sensitivity, and the rail sensitivity."""
    folder = corner.folder / "noise"
    hertz = blocks.n * F_REF
    # the supply sweep and then the regulator's noise run beside the two ISF runs
    workers = max(1, MODEL_WORKERS - 1)
    with ThreadPoolExecutor(1) as beside:
        supply = beside.submit(noise.supply_sensitivity, folder, band=blocks.band, vctrl=blocks.v_lock, hertz=hertz)
        regulator = beside.submit(noise.regulator_noise, folder, vring=corner.vring)
        ring = noise.isf(folder, band=blocks.band, vctrl=blocks.v_lock, hertz=hertz, workers=workers)
        sources = noise.noise_sources(folder, ring, band=blocks.band, vctrl=blocks.v_lock, trim=blocks.trim,
                                      workers=workers)
        supply, sources["regulator"] = supply.result(), regulator.result()
    estimate = noise.jitter_estimate(blocks.params(blocks.n, blocks.band), blocks.v_lock, ring, sources,
                                     per_volt=supply["per_volt"])
    figures = {
        "rj_rms_ps": estimate["rms_ps"],
        "rj_ring_white_ps": estimate["ring_white_ps"],
        "rj_ring_flicker_ps": estimate["ring_flicker_ps"],
        "rj_pump_ps": estimate["pump_ps"],
        "rj_regulator_ps": estimate["regulator_ps"],
        "rj_rail_period_ps": estimate["rail_period_ps"],
        "vreg_noise_uv": sources["regulator"]["rms"] * 1e6,
        "vreg_noise_high_uv": sources["regulator"]["rms_high"] * 1e6,
        "rj_accumulated_ps": estimate["accumulated_ps"],
        "isf_rms": estimate["gamma_rms"],
        "vreg_sensitivity_per_v": supply["per_volt"],
        "vreg_sensitivity_mhz_per_v": supply["hertz_per_volt"] / 1e6,
    }
    measured = {"jitter": estimate["accumulated_ps"] * 1e-12, "vreg_per_volt": supply["per_volt"]}
    return figures, measured


def measure_corner(corner, n):
    blocks = Characterisation(corner, n, every_band=True)
    fit_path = corner.folder / "fit.json"
    figures = block_figures(blocks)
    figures["div_count_error"] = max(blocks.div_error.values())
    jitter, measured = noise_figures(corner, blocks)
    write_fit(blocks, fit_path, **measured)
    figures.update(jitter)
    figures.update(model_figures(blocks, fit_path))
    report(figures)


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: model.py")
    try:
        run("model", measure_corner, N_LOOP)
    except (spice.SpiceError, logic_bench.BenchError, ValueError) as error:
        raise SystemExit(f"model: {error}")
