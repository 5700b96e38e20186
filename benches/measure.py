import numpy as np


class MeasureError(ValueError):
    pass


def check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    if time.size < 2:
        raise MeasureError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Interpolated times at which values cross level, rising or falling."""
    time, values = check_waveform(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_pct(time, values, level, start, stop):
    """Mean share of each period, rise to rise, spent above level, in percent."""
    rises = window(crossings(time, values, level, "rise"), start, stop)
    falls = crossings(time, values, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges in the duty window")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if between.size != 1:
            raise MeasureError(f"{between.size} falling edges in the period from {first:.4e} s")
        shares.append((between[0] - first) / (second - first))
    return 100.0 * float(np.mean(shares))


def window(edges, start, stop=None):
    edges = np.asarray(edges, dtype=float)
    keep = edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def frequency(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Feedback edge less the reference edge nearest to it, one value per reference edge.

    Positive when the feedback lags. Every reference edge must have a feedback edge within
    half a reference period, or the loop is not locked and no error is defined."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("too few edges for a phase error")
    period = np.median(np.diff(ref_edges))
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for ref, index in zip(ref_edges, nearest):
        candidates = fb_edges[max(index - 1, 0):index + 1]
        error = candidates[np.argmin(np.abs(candidates - ref))] - ref
        if abs(error) >= period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {ref:.4e} s")
        errors.append(error)
    return np.array(errors)


def wander(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise MeasureError("too few phase errors")
    return float(errors.max() - errors.min())


def mean_magnitude(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size < 1:
        raise MeasureError("no phase errors")
    return float(np.mean(np.abs(errors)))


def cycle_ratio(fast_edges, slow_edges):
    """Fast cycles between the first and last slow edge, per slow cycle."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise MeasureError("fewer than two slow edges")
    first, last = slow_edges[0], slow_edges[-1]
    inside = fast_edges[(fast_edges >= first) & (fast_edges < last)]
    if inside.size == 0:
        raise MeasureError("no fast edge between the slow edges")
    return inside.size / (slow_edges.size - 1)


def average(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal."""
    time, values = check_waveform(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
