import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import ringdeck, spice  # noqa: E402

# one vctrl step a ring: three edges after the kick, then four measured cycles
COUNT = ringdeck.Count(cycles=4, settle_edges=1, start_edges=3)


@dataclass(frozen=True)
class End:
    """One end of the range: a band at one vctrl, and the slowest and fastest frequency expected of
    it at any corner and temperature at 1.71 V. They size the window and the time step only; a ring
    outside them runs again."""
    figure: str
    band: int
    volts: float
    slowest_hz: float
    fastest_hz: float

    def measure(self, folder, run=None):
        return ringdeck.measure_band(folder, f"ends_band{self.band}", self.band, (self.volts,),
                                     [self.slowest_hz], self.fastest_hz, COUNT, run)


ENDS = (
    End("low", band=7, volts=1.2, slowest_hz=110e6, fastest_hz=800e6),
    End("high", band=0, volts=0.3, slowest_hz=600e6, fastest_hz=1.6e9),
)


def main(run=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("ends: $SIGNOFF_DIR is not set; run under signoff")
    folder = Path(folder).resolve()
    ringdeck.prepare(folder)
    os.chdir(folder)
    readings = {}
    try:
        for end in ENDS:
            readings[end.figure] = end.measure(folder, run)
    except (ringdeck.ShortRun, ringdeck.BadReading, spice.SpiceError) as error:
        raise SystemExit(f"ends: {error}")

    for end in ENDS:
        reading = readings[end.figure]
        print(f"band {end.band} at {end.volts:.2f} V: {reading.hertz[0] / 1e6:.1f} MHz, rail {reading.rail[0]:.4f} V")
    for end in ENDS:
        print(f"f_{end.figure}_mhz = {readings[end.figure].hertz[0] / 1e6:.1f}")
    for end in ENDS:
        print(f"rail_{end.figure}_v = {readings[end.figure].rail[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        if os.environ.get("SIGNOFF_DIR"):
            spice.record_cpu(os.environ["SIGNOFF_DIR"])
