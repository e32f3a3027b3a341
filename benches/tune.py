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
# band 0 at each step, below what any corner gives; it sizes band 0's windows only, and the slower
# ring of ss at -40 C runs again twice as long
BAND0_SLOWEST_MHZ = (653, 634, 611, 583, 553, 519, 478, 435, 400, 375)
# band 0 at 0.3 V, above what any corner gives; it sets band 0's time step only
FASTEST_HZ = 1.6e9
# a band runs at no less than this share of the band before it at any vctrl
NEIGHBOUR_SHARE = 0.85
COUNT = ringdeck.Count(MEASURED_CYCLES, SETTLE_EDGES, START_EDGES)


def expected(band, rows):
    """Slowest frequency expected at each step and the fastest of the band: band 0 from the prior,
    every other band from the band before it, which is faster at every step."""
    if band == 0:
        return np.array(BAND0_SLOWEST_MHZ) * 1e6, FASTEST_HZ
    before = rows[band - 1].hertz
    return before * NEIGHBOUR_SHARE, float(before.max())


def measure_band(folder, band, slowest, fastest, run=None):
    """The band's reading from one ring on its own rail, with ringdeck's retries."""
    return ringdeck.measure_band(folder, f"tune_band{band}", band, VOLTS, slowest, fastest, COUNT, run)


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
    except (ringdeck.ShortRun, ringdeck.BadReading, spice.SpiceError) as error:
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
