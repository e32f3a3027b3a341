import numpy as np


def table(frequencies):
    """Frequencies in MHz, one row a band (band 0 first), one column a control step."""
    try:
        values = np.array(frequencies, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"frequency table is not numeric: {error}") from None
    if values.ndim != 2:
        raise ValueError(f"frequency table must be bands by steps, not of shape {values.shape}")
    bands, points = values.shape
    if bands < 2 or points < 2:
        raise ValueError(f"frequency table has {bands} bands of {points} points, at least 2 of 2 are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("frequency table holds NaN or infinity (a ring that did not oscillate)")
    if np.any(values <= 0):
        raise ValueError("frequency table holds a frequency at or below zero")
    return values


def f_low(frequencies):
    return table(frequencies)[-1].min()


def f_high(frequencies):
    return table(frequencies)[0].max()


def overlap_pct(upper, lower):
    """Overlap of two bands as a share of the narrower span; negative for a gap."""
    upper, lower = np.asarray(upper, dtype=float), np.asarray(lower, dtype=float)
    overlap = min(upper.max(), lower.max()) - max(upper.min(), lower.min())
    narrower = min(np.ptp(upper), np.ptp(lower))
    if narrower <= 0:
        raise ValueError("a band has no span, so its overlap is undefined")
    return 100 * overlap / narrower


def overlap_min_pct(frequencies):
    values = table(frequencies)
    return min(overlap_pct(values[band], values[band + 1]) for band in range(len(values) - 1))


def steps(frequencies):
    """Frequency change of each control step, per band; negative is the right sign."""
    return np.diff(table(frequencies), axis=1)


def wrong_steps(frequencies):
    return int(np.count_nonzero(steps(frequencies) >= 0))


def gain_spread(frequencies):
    change = np.abs(steps(frequencies))
    if change.min() == 0:
        return np.inf
    return change.max() / change.min()
