import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import ringdeck, spice, tune  # noqa: E402

BANDS = range(8)
VOLTS = np.round(np.arange(0.3, 1.201, 0.1), 2)
MEASURED_CYCLES = 4
# a ring settles within a period of a vctrl step and within two of its kick
SETTLE_EDGES = 1
START_EDGES = 3
# band 0 at each step, below what any corner or crossing gives; it sizes band 0's windows only
BAND0_SLOWEST_MHZ = (655, 635, 610, 585, 555, 520, 485, 450, 425, 405)
# band 0 at 0.3 V, above what any corner gives; it sets band 0's time step only
FASTEST_HZ = 1.6e9
# a band runs at no less than this share of the band before it at any vctrl
NEIGHBOUR_SHARE = 0.92
# a ring faster than its time step allows runs again at its own frequency and this margin
STEP_MARGIN = 1.02


def expected(band, rows):
    """Slowest frequency expected at each step and the fastest of the band: band 0 from the prior,
    every other band from the band before it, which is faster at every step."""
    if band == 0:
        return np.array(BAND0_SLOWEST_MHZ) * 1e6, FASTEST_HZ
    before = rows[band - 1].hertz
    return before * NEIGHBOUR_SHARE, float(before.max())


def band_ring(band, slowest, length=1):
    windows = ringdeck.counted_windows(slowest, MEASURED_CYCLES, SETTLE_EDGES, START_EDGES)
    return ringdeck.Ring(band, tuple(float(v) for v in VOLTS), tuple(length * w for w in windows))


def read(raw, ring):
    return ringdeck.read_counted(raw, 0, ring, MEASURED_CYCLES, SETTLE_EDGES, START_EDGES)


def measure_band(folder, band, slowest, fastest, run=spice.run):
    """The band's reading from one ring on its own rail. A short or unsettled run goes again twice
    as long, then twice as long at half the step; a ring faster than its step allows goes again at
    its own frequency."""
    length, step_hz, runs = 1, fastest, []
    while True:
        ring = band_ring(band, slowest, length)
        name = f"tune_band{band}" + "".join(f"_{r}" for r in runs)
        raw = run(ringdeck.deck(f"tune band {band}", [ring], step_hz), folder, name)
        try:
            reading = read(spice.read_raw(raw), ring)
        except ringdeck.ShortRun as error:
            if "long" not in runs:
                runs.append("long")
                length = 2
            elif "fine" not in runs:
                runs.append("fine")
                step_hz *= 2
            else:
                raise
            print(f"retry of band {band}, {runs[-1]}: {error}")
            continue
        except (spice.RawError, KeyError, ValueError) as error:
            raise SystemExit(f"tune: band {band}: unreadable result ({error})")
        if reading.hertz.max() > step_hz:
            if "step" in runs:
                raise SystemExit(f"tune: band {band} outran its time step twice")
            runs.append("step")
            step_hz = STEP_MARGIN * float(reading.hertz.max())
            print(f"retry of band {band}, step: {reading.hertz.max() / 1e6:.1f} MHz is faster than its time step allows")
            continue
        return reading


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("tune: $SIGNOFF_DIR is not set; run under signoff")
    folder = Path(folder).resolve()
    ringdeck.prepare(folder)
    os.chdir(folder)
    rows = {}
    try:
        for band in BANDS:
            rows[band] = measure_band(folder, band, *expected(band, rows))
    except ringdeck.ShortRun as error:
        raise SystemExit(f"tune: {error}")
    except spice.SpiceError as error:
        raise SystemExit(f"tune: {error}")

    frequencies = [rows[band].hertz / 1e6 for band in BANDS]
    values = tune.table(frequencies)
    for band, row in zip(BANDS, values):
        print(f"band {band}: " + " ".join(f"{f:7.1f}" for f in row) + " MHz")
    for band in BANDS:
        print(f"rail of band {band}: " + " ".join(f"{v:7.4f}" for v in rows[band].rail) + " V")
    rails = np.concatenate([rows[band].rail for band in BANDS])
    print(f"rail_min_v = {rails.min():.4f}")
    print(f"rail_max_v = {rails.max():.4f}")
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
