"""Static offset of detector, pump and sampler at the mux, after the trim search, at the lock point
of N f_ref (doc/offset.rst). Usage: offset.py [N]; N is 7 unless given."""
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import measure, model, spice, top  # noqa: E402

DECK = Path(__file__).resolve().parent / "offset.sp"
PARAM_LINE = re.compile(r"^\.param skew=.*$", re.MULTILINE)
# second reference cycle of the deck: input edges at 1 and 6 ns, 5 ns apart
CYCLE = (3.6e-9, 8.6e-9)
SECOND_EDGE = 5.5e-9
LAST_EDGE = 8.0e-9
VOTE_AT = 8.5e-9
# a vote nearer mid-rail than this share of the rail is no decision
VOTE_MARGIN = 0.2
BITS = 5
FIRST_CODE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1
# first guesses from typical runs at the lock point, which only set how many runs a code takes: charge
# per skew with the feedback edge late (the pump's dn switch stretches) and early (up stretches, at
# code 16), lock skew per code, the placement less the skew at the mux, and the lock at code 16
SLOPE_LATE = -1.17e-4
SLOPE_EARLY = -1.36e-4
TRIM_STEP = 4.3e-12
PLACE_TO_MUX = 15e-12
GUESS_16 = 12e-12
# a step shorter than SETTLED ends a code; one shorter than ONE_RUN ends it too once the votes so
# far settle the sampler's vote at the lock. The end code only sets the reach: there a step up to
# END_ONE_RUN ends it once a secant at that code has measured the slope, since the early side's
# slope at code 0 differs much from the search's.
SETTLED = 0.3e-12
ONE_RUN = 4e-12
END_ONE_RUN = 25e-12
RUNS_PER_CODE = 6
UNDECIDED_NUDGE = -0.5e-12


def early_scale(code):
    """The early side's slope follows the up current, 64 + code half units."""
    return (64 + code) / 80


def fill(template, skew, code, band, v_lock):
    if not 0 <= code <= TOP_CODE or band not in top.BANDS:
        raise ValueError(f"trim code {code} or band {band} out of range")
    line = f".param skew={skew:.5e} code={code} band={band} vlock={v_lock:.5f}"
    text, count = PARAM_LINE.subn(line, template)
    if count != 1:
        raise ValueError(f"{DECK.name} holds {count} '.param skew=' lines, not one")
    return text


def offset_deck(template, skew, code, band, v_lock):
    title, _, body = fill(template, skew, code, band, v_lock).partition("\n")
    return f"{title}, code {code}, placement {skew * 1e12:.2f} ps\n{spice.preamble()}{body}"


@dataclass(frozen=True)
class Reading:
    charge: float
    at_mux: float
    early: bool | None
    single: float
    ref_tap: float
    fb_tap: float
    refbuf: float


def edge_after(t, v, level, after, name):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > after]
    if len(edges) == 0 or edges[0] > LAST_EDGE:
        raise ValueError(f"no rising {name} between {after * 1e9:.2f} and {LAST_EDGE * 1e9:.2f} ns")
    return edges[0]


def reading(raw):
    """Charge over the second cycle (positive into vctrl), skew at the mux, the vote and the delays."""
    t = raw["time"]
    rail, rail18 = raw["v(rail)"][0], raw["v(rail18)"][0]
    if not (rail > 0 and rail18 > 0):
        raise ValueError(f"rails at {rail:g} and {rail18:g} V")
    charge = measure.average_power(t, raw["i(vhold)"], 1.0, *CYCLE) * (CYCLE[1] - CYCLE[0])
    ref = edge_after(t, raw["v(refp)"] - raw["v(refn)"], 0.0, SECOND_EDGE, "reference crossing")
    fb = edge_after(t, raw["v(fbp)"] - raw["v(fbn)"], 0.0, SECOND_EDGE, "feedback crossing")
    vote = float(np.interp(VOTE_AT, t, raw["v(early)"])) / rail
    if not -0.1 < vote < 1.1:
        raise ValueError(f"sampler output at {vote:.2f} of the rail")
    half = rail / 2
    refp = edge_after(t, raw["v(refp)"], half, SECOND_EDGE, "refp")
    fbp = edge_after(t, raw["v(fbp)"], half, SECOND_EDGE, "fbp")
    return Reading(
        charge=charge,
        at_mux=fb - ref,
        early=None if VOTE_MARGIN < vote < 1 - VOTE_MARGIN else bool(vote > 0.5),
        single=fbp - refp,
        ref_tap=edge_after(t, raw["v(reftap)"], half, SECOND_EDGE, "reftap") - ref,
        fb_tap=edge_after(t, raw["v(fbtap)"], half, SECOND_EDGE, "fbtap") - fb,
        refbuf=ref - edge_after(t, raw["v(ref_in)"], rail18 / 2, SECOND_EDGE, "ref_in"),
    )


@dataclass(frozen=True)
class Lock:
    skew: float
    early: bool
    residual: float
    reading: Reading


class TrimSearch:
    """The trim search over run(code, placement) -> Reading."""

    def __init__(self, run):
        self.run = run
        self.slope_late, self.slope_early = SLOPE_LATE, SLOPE_EARLY
        self.trim_step, self.place_to_mux = TRIM_STEP, PLACE_TO_MUX
        self.locks, self.order, self.votes = {}, [], []
        self.runs = 0

    def slope(self, late, code):
        return self.slope_late if late else self.slope_early * early_scale(code)

    def predict(self, code):
        """Lock skew between the nearest visited codes on either side, else along the trim step."""
        below = [c for c in self.locks if c < code]
        above = [c for c in self.locks if c > code]
        if not below and not above:
            return GUESS_16 + (code - FIRST_CODE) * self.trim_step
        if below and above:
            b, a = max(below), min(above)
            return self.locks[b].skew + (self.locks[a].skew - self.locks[b].skew) * (code - b) / (a - b)
        if below:
            b = max(below)
            return self.locks[b].skew + (code - b) * self.trim_step
        a = min(above)
        return self.locks[a].skew - (a - code) * self.trim_step

    def vote_at(self, skew):
        """The sampler's vote at skew where the votes so far settle it, else None. Early (feedback
        first) below the sampler's null, late above it."""
        early = [at for at, vote in self.votes if vote]
        late = [at for at, vote in self.votes if not vote]
        lowest_late = min(late) if late else np.inf
        highest_early = max(early) if early else -np.inf
        if highest_early >= lowest_late:
            return None
        if skew <= highest_early:
            return True
        if skew >= lowest_late:
            return False
        return None

    def step(self, reading, code):
        """Placement step to zero charge, taking the other side's slope where it crosses zero skew."""
        late = reading.at_mux > 0
        slope = self.slope(late, code)
        step = -reading.charge / slope
        if (reading.at_mux + step > 0) != late:
            to_zero = -reading.at_mux
            step = to_zero - (reading.charge + slope * to_zero) / self.slope(not late, code)
        return step

    def lock(self, code, one_run=ONE_RUN, end=False):
        if code in self.locks:
            return self.locks[code]
        place = self.predict(code) + self.place_to_mux
        previous, secant_made, nudged = None, False, False
        for _ in range(RUNS_PER_CODE):
            now = self.run(code, place)
            self.runs += 1
            if not (np.isfinite(now.charge) and np.isfinite(now.at_mux)):
                raise ValueError(f"trim code {code} gives no reading at placement {place * 1e12:.2f} ps")
            self.place_to_mux = place - now.at_mux
            if now.early is not None:
                self.votes.append((now.at_mux, now.early))
            late = now.at_mux > 0
            # a secant step on one side of zero skew refines that side's slope
            if previous is not None and (previous[2].at_mux > 0) == late and abs(place - previous[0]) > 1e-15:
                secant = (now.charge - previous[2].charge) / (place - previous[0])
                if late:
                    self.slope_late = secant
                else:
                    self.slope_early = secant / early_scale(code)
                secant_made = True
            step = self.step(now, code)
            skew = now.at_mux + step
            vote = self.vote_at(skew)
            if end:
                done = abs(step) < SETTLED or (abs(step) < one_run and secant_made)
            else:
                done = abs(step) < SETTLED or (abs(step) < one_run and vote is not None)
            if now.early is None and vote is None and not end:
                # the sampler sat within its metastable window of the null, so either vote is
                # right there; the next run is placed a little early to read a decision, and that
                # decision stands for the lock, which the search then keeps as the nearer code
                done, nudged = False, True
                step += UNDECIDED_NUDGE
            elif nudged and vote is None and now.early is not None and abs(step) < ONE_RUN:
                done, vote = True, now.early
            if done:
                found = Lock(skew, now.early if vote is None else vote, step, now)
                self.locks[code] = found
                self.order.append(code)
                return found
            previous = (place, step, now)
            place += step
        raise ValueError(f"trim code {code}: the charge did not settle to zero in {RUNS_PER_CODE} runs")

    def search(self):
        """Successive approximation on the votes; early means the feedback edge leads, and the lock
        skew rises with the code. Returns the final code and the end code."""
        code, bit = FIRST_CODE, FIRST_CODE
        for index in range(BITS):
            found = self.lock(code)
            if index == 1:
                self.trim_step = (found.skew - self.locks[FIRST_CODE].skew) / (code - FIRST_CODE)
            if not found.early:
                code -= bit
            bit //= 2
            if index < BITS - 1:
                code += bit
        final = code
        self.lock(final)
        end = 0 if self.locks[FIRST_CODE].skew * self.trim_step > 0 else TOP_CODE
        self.lock(end, END_ONE_RUN, end=True)
        return final, end


def figures(search, final, end):
    untrimmed = search.locks[FIRST_CODE].skew
    reach = abs(untrimmed - search.locks[end].skew)
    if not reach > 0:
        raise ValueError("the end code moves the lock skew by nothing")
    last = search.locks[final].reading
    early = [at for at, vote in search.votes if vote]
    late = [at for at, vote in search.votes if not vote]
    found = {
        "trimmed_ps": abs(search.locks[final].skew) * 1e12,
        "untrimmed_share": untrimmed / reach,
        "untrimmed_ps": untrimmed * 1e12,
        "offset_final_ps": search.locks[final].skew * 1e12,
        "single_final_ps": last.single * 1e12,
        "final_code": final,
        "end_code": end,
        "reach_ps": reach * 1e12,
        "step_ps": search.trim_step * 1e12,
        "worst_residual_ps": max(abs(lock.residual) for code, lock in search.locks.items() if code != end) * 1e12,
        "end_residual_ps": abs(search.locks[end].residual) * 1e12,
        "tapbuf_ref_delay_ps": last.ref_tap * 1e12,
        "tapbuf_fb_delay_ps": last.fb_tap * 1e12,
        "refbuf_delay_ps": last.refbuf * 1e12,
        "runs": search.runs,
    }
    if early and late:
        found["sampler_null_ps"] = (max(early) + min(late)) / 2 * 1e12
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def operating_point(corner, n, folder):
    """Band and lock voltage from the corner's band screen and the chosen band's ring sweep."""
    screen = top.screen_table(spice.read_raw(spice.run(top.screen_deck(corner, n), folder, "band_screen")),
                              corner.vring)
    print(f"band screen at {top.VMID:.2f} V: " + " ".join(f"{f / 1e6:.1f}" for f in screen) + " MHz")
    rings = {}

    def curve(band):
        if band not in rings:
            raw = spice.run(top.ring_sweep_deck(corner, band), folder, f"ring_band{band}")
            rings[band] = model.Ring(top.SWEEP_VOLTS, top.sweep_table(spice.read_raw(raw), corner.vring))
        return rings[band]

    band = top.choose_band({b: top.Screened(hertz) for b, hertz in zip(top.BANDS, screen)}, n, curve)
    v_lock = model.lock_point(model.LoopParams(n=n, f_ref=top.F_REF, ring=curve(band)))
    return band, v_lock, float(curve(band).frequency(v_lock))


def measure_corner(corner, n):
    folder = corner.folder / "blocks"
    start = cpu_seconds()
    band, v_lock, hertz = operating_point(corner, n, folder)
    located = cpu_seconds()
    template = DECK.read_text()

    def run(code, place):
        name = f"offset_code{code}_run{search.runs + 1}"
        deck = offset_deck(template, place, code, band, v_lock)
        found = reading(spice.read_raw(spice.run(deck, corner.folder, name)))
        print(f"run {search.runs + 1}: code {code}, placement {place * 1e12:.2f} ps, at the mux"
              f" {found.at_mux * 1e12:.2f} ps, charge {found.charge * 1e15:.3f} fC,"
              f" {'undecided' if found.early is None else 'early' if found.early else 'late'}")
        return found

    search = TrimSearch(run)
    final, end = search.search()
    done = cpu_seconds()
    print(f"cpu: operating point {located - start:.1f} s, trim search {done - located:.1f} s"
          f" in {search.runs} runs")
    print("codes in order: " + ", ".join(
        f"{code} {search.locks[code].skew * 1e12:.2f} ps {'early' if search.locks[code].early else 'late'}"
        for code in search.order))
    found = {"n": n, "band": band, "vctrl_v": v_lock, "ring_mhz": hertz / 1e6}
    found.update(figures(search, final, end))
    top.report(found)


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["5"], ["6"], ["7"]):
        raise SystemExit("usage: offset.py [5|6|7]")
    try:
        top.run("offset", measure_corner, int(sys.argv[1]) if len(sys.argv) == 2 else top.N_LOOP)
    except (spice.SpiceError, ValueError) as error:
        raise SystemExit(f"offset: {error}")
