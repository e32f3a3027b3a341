import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import measure, spice, tune  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BANDS = range(8)
VOLTS = np.round(np.arange(0.3, 1.201, 0.1), 2)
TAP_LOAD = "20f"
# 35 steps and two settling cycles moved no row by more than 0.15 % from 50 steps and three at any
# corner (design-time runs at full length); with the fast rail's shorter runs the ff gain spread
# moved 1 % (whole run D). At ss -40 C every band needed its second, longer run
STEPS_PER_PERIOD = 35
# slowest and fastest ring expected in a band, with room for the corners; on the fast rail the
# slowest ring is 418 MHz against 328 at tt and 273 at ss, so its runs can be shorter
SLOWEST_HZ = 450e6
SLOWEST_HZ_FAST_RAIL = 650e6
# halfway between the typical rail (1.5 V) and the fast corner's (1.545 V)
FAST_RAIL = 1.52
FASTEST_HZ = 1.8e9
# each band runs ten rings in about 1.6 GB; one at a time, as the loop bench (LOOP_WORKERS)
WORKERS = int(os.environ.get("TUNE_WORKERS", "1"))
SETTLE_CYCLES = 2
MEASURED_CYCLES = 4
# the last periods of a settled ring agree far better than this
STEADY = 2e-3
# ngspice reads this from its working folder; without it, expanding the kit's device
# wrappers of eight rings takes minutes before the run starts
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def expected(band, vring):
    scale = 1 + 0.12 * band
    slowest = SLOWEST_HZ_FAST_RAIL if vring > FAST_RAIL else SLOWEST_HZ
    return slowest / scale, FASTEST_HZ / scale


def deck(band, vring, length=1, fine=1):
    slowest, fastest = expected(band, vring)
    stop = length * (SETTLE_CYCLES + MEASURED_CYCLES + 1) / slowest
    lines = [f"tune band {band}", spice.preamble(), f'.include "{ROOT / "blocks" / "ring.sp"}"']
    lines += [
        "vring vring_pin 0 {vring}",
        "rring vring_pin vreg 0.5",
        "vlogic logic 0 {vdd}",
        "vlow low 0 0",
        "rrefp low refp 100",
        "rrefn vreg refn 100",
        "rsel low sel 100",
    ]
    band_bits = [("logic" if (band >> bit) & 1 else "low") for bit in range(3)]
    for bit, level in enumerate(band_bits):
        lines.append(f"rb{bit} {level} b{bit} 100")
    saves = []
    for index, volts in enumerate(VOLTS):
        taps = " ".join(f"ph{k}_{index}" for k in range(8))
        lines.append(f"vctrl{index} vctrl_drive{index} 0 {volts}")
        lines.append(f"rctrl{index} vctrl_drive{index} vctrl{index} 100")
        lines.append(f"xring{index} refp refn refp refn sel b0 b1 b2 vctrl{index} {taps} s1_{index} fbp_{index} fbn_{index}"
                     " vreg 0 ring")
        lines += [f"cload{k}_{index} ph{k}_{index} 0 {TAP_LOAD}" for k in range(8)]
        # the analog top's sampler takes both feedback nodes; here it is idle, its clock at the quiet reference
        lines.append(f"xsample{index} refp refn fbp_{index} fbn_{index} early_{index} vreg 0 bbsampler")
        # a differential kick on stage one starts every ring the same way
        lines.append(f".ic v(s1_{index})={{vring}} v(xring{index}.out1_n)=0")
        saves += [f"v(fbp_{index})", f"v(fbn_{index})"]
    lines += [
        ".options method=trap klu",
        f".save {' '.join(saves)}",
        f".tran {1 / (fine * STEPS_PER_PERIOD * fastest):.4e} {stop:.4e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class ShortRun(Exception):
    """Too few edges, or last periods that have not settled: the band runs again, twice as long."""


def frequency(t, positive, negative, name):
    edges = measure.crossings(t, positive - negative, 0.0, "rise")
    if len(edges) < SETTLE_CYCLES + MEASURED_CYCLES + 1:
        raise ShortRun(
            f"{name} made {len(edges)} rising edges, {SETTLE_CYCLES + MEASURED_CYCLES + 1} are needed"
            " (no oscillation, or slower than the run allows)"
        )
    periods = measure.periods(edges[-MEASURED_CYCLES - 1:])
    if np.ptp(periods) > STEADY * periods.mean():
        raise ShortRun(f"{name} has not settled, its last periods spread {np.ptp(periods) * 1e12:.2f} ps")
    return 1 / periods.mean()


def band_row(band, raw):
    try:
        plot = spice.read_raw(raw)
        t = plot["time"]
        return [
            frequency(t, plot[f"v(fbp_{index})"], plot[f"v(fbn_{index})"],
                      f"band {band} at {volts:.1f} V")
            for index, volts in enumerate(VOLTS)
        ]
    except (spice.RawError, KeyError, ValueError) as error:
        raise SystemExit(f"tune: band {band}: unreadable result ({error})")


def simulate(jobs):
    try:
        return spice.run_many(jobs, workers=WORKERS)
    except spice.SpiceError as error:
        raise SystemExit(f"tune: {error}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("tune: $SIGNOFF_DIR is not set; run under signoff")
    folder = Path(folder).resolve()
    try:
        vring = float(os.environ["SIGNOFF_VRING"])
    except (KeyError, ValueError):
        raise SystemExit("tune: $SIGNOFF_VRING is not set to a number; run under signoff")
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.chdir(folder)
    raws = simulate([(deck(band, vring), folder, f"tune_band{band}") for band in BANDS])
    rows, short = {}, []
    for band, raw in zip(BANDS, raws):
        try:
            rows[band] = band_row(band, raw)
        except ShortRun:
            short.append(band)

    # a band slower than expected, or slower to settle (a corner crossing), runs once more at twice the length
    raws = simulate([(deck(band, vring, 2), folder, f"tune_band{band}_long") for band in short])
    noisy = []
    for band, raw in zip(short, raws):
        try:
            rows[band] = band_row(band, raw)
        except ShortRun:
            noisy.append(band)

    # A ring that still spreads after twice the length may be settled but read through the time
    # step, whose crossing noise near 65 steps a period is about the STEADY limit. Such a band
    # runs a third time, as long and at half the step.
    raws = simulate([(deck(band, vring, 2, 2), folder, f"tune_band{band}_fine") for band in noisy])
    for band, raw in zip(noisy, raws):
        try:
            rows[band] = band_row(band, raw)
        except ShortRun as error:
            raise SystemExit(f"tune: {error}")

    frequencies = [np.array(rows[band]) / 1e6 for band in BANDS]
    values = tune.table(frequencies)
    for band, row in zip(BANDS, values):
        print(f"band {band}: " + " ".join(f"{f:7.1f}" for f in row) + " MHz")
    print(f"f_low_mhz = {tune.f_low(values):.1f}")
    print(f"f_high_mhz = {tune.f_high(values):.1f}")
    print(f"overlap_min_pct = {tune.overlap_min_pct(values):.1f}")
    print(f"wrong_steps = {tune.wrong_steps(values)}")
    print(f"gain_spread = {tune.gain_spread(values):.3f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        if os.environ.get("SIGNOFF_DIR"):
            spice.record_cpu(os.environ["SIGNOFF_DIR"])
