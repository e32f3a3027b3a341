import numpy as np


def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def increasing(name, values, least):
    values = finite(name, values)
    if len(values) < least:
        raise ValueError(f"{name} has {len(values)} points, at least {least} are needed")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def waveform(t, v, name="signal"):
    t = increasing("time", t, 2)
    v = finite(name, v)
    if len(v) != len(t):
        raise ValueError(f"time has {len(t)} points but {name} has {len(v)}")
    return t, v


def window_inside(t, t_from, t_to):
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window {t_from:g} .. {t_to:g} is not inside the run {t[0]:g} .. {t[-1]:g}")


def crossings(t, v, level, edge="rise"):
    t, v = waveform(t, v)
    if edge == "rise":
        at = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        at = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[at] + (level - v[at]) * (t[at + 1] - t[at]) / (v[at + 1] - v[at])


def periods(edges):
    return np.diff(increasing("edges", edges, 2))


def frequency(t, v, level, cycles):
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    edges = crossings(t, v, level, "rise")
    if len(edges) < cycles + 1:
        raise ValueError(f"{len(edges)} rising crossings of {level:g}, {cycles} cycles need {cycles + 1}")
    return cycles / (edges[-1] - edges[-cycles - 1])


def phase_errors(ref_edges, fb_edges, window, allow_missing=False):
    ref_edges = increasing("reference edges", ref_edges, 1)
    fb_edges = increasing("feedback edges", fb_edges, 0)
    if not window > 0:
        raise ValueError(f"window must be positive, not {window}")
    padded = np.concatenate(([-np.inf], fb_edges, [np.inf]))
    after = np.searchsorted(padded, ref_edges)
    earlier, later = padded[after - 1] - ref_edges, padded[after] - ref_edges
    nearest = np.where(np.abs(earlier) <= np.abs(later), earlier, later)
    errors = np.where(np.abs(nearest) <= window, nearest, np.nan)
    missing = np.flatnonzero(np.isnan(errors))
    if len(missing) and not allow_missing:
        first = missing[0]
        raise ValueError(
            f"{len(missing)} reference edges have no feedback edge within +-{window:g},"
            f" the first is edge {first} at {ref_edges[first]:g}"
        )
    return errors


def period_spread(edges, t_from):
    edges = increasing("edges", edges, 2)
    spans = np.diff(edges)[edges[:-1] >= t_from]
    if len(spans) < 2:
        raise ValueError(f"{len(spans)} periods start at or after {t_from:g}, at least 2 are needed")
    return spans.max() - spans.min()


def period_by_position(edges, t_from, marks, n):
    """Mean period at each position 0 .. n - 1 of the n-cycle windows that start at marks, over the
    periods that start at or after t_from. A period's position is the number of edges from the first
    edge at or after the last mark up to its start; every window that ends inside the edges must
    hold n periods."""
    edges = increasing("edges", edges, 2)
    marks = increasing("marks", marks, 1)
    if n < 1:
        raise ValueError(f"n must be at least 1, not {n}")
    starts, spans = edges[:-1], np.diff(edges)
    kept = starts >= t_from
    window = np.searchsorted(marks, starts, side="right") - 1
    if np.any(window[kept] < 0):
        raise ValueError(f"periods start at or after {t_from:g} before the first mark at {marks[0]:g}")
    first = np.searchsorted(edges, marks)
    position = np.arange(len(starts)) - first[np.maximum(window, 0)]
    if np.any(position[kept] >= n):
        raise ValueError(f"a window from a mark holds more than {n} periods")
    for begin, end in zip(marks[:-1], marks[1:]):
        if begin >= t_from and end <= edges[-1]:
            count = np.count_nonzero((edges >= begin) & (edges < end))
            if count != n:
                raise ValueError(f"the window from {begin:g} holds {count} edges, not {n}")
    means = []
    for k in range(n):
        at = spans[kept & (position == k)]
        if len(at) == 0:
            raise ValueError(f"no period at position {k} starts at or after {t_from:g}")
        means.append(at.mean())
    return np.array(means)


def period_pattern(edges, t_from, marks, n):
    """Largest deviation of the mean period at a window position from the mean over the n positions."""
    means = period_by_position(edges, t_from, marks, n)
    return np.max(np.abs(means - means.mean()))


def drift(t, v, sample_times):
    t, v = waveform(t, v)
    sample_times = finite("sample times", sample_times)
    if len(sample_times) < 2:
        raise ValueError(f"{len(sample_times)} sample times, at least 2 are needed")
    if sample_times.min() < t[0] or sample_times.max() > t[-1]:
        raise ValueError(f"sample times reach outside the run {t[0]:g} .. {t[-1]:g}")
    samples = np.interp(sample_times, t, v)
    return samples.max() - samples.min()


def average_power(t, current, volts, t_from, t_to):
    t, current = waveform(t, current, "current")
    volts = np.asarray(volts, dtype=float)
    if volts.ndim:
        _, volts = waveform(t, volts, "volts")
    elif not np.isfinite(volts):
        raise ValueError("volts is NaN or infinity")
    window_inside(t, t_from, t_to)
    inside = (t > t_from) & (t < t_to)
    span = np.concatenate(([t_from], t[inside], [t_to]))
    power = np.interp(span, t, volts * current)
    return np.trapezoid(power, span) / (t_to - t_from)
