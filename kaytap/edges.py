"""Threshold crossings with linear interpolation."""

import numpy as np


class EdgeError(ValueError):
    """Too few edges, or signals that cannot be compared."""


def crossings(time, signal, threshold=0.0, direction="rising", hysteresis=0.0, min_separation=0.0):
    """Times at which `signal` crosses `threshold` in the given direction.

    An edge counts only once the signal has left the band threshold +- hysteresis/2 on one
    side and then on the other, so noise around the threshold gives a single edge. Its
    time is the last threshold crossing before the signal left the band, interpolated
    linearly between samples. Edges closer than `min_separation` to the one before are
    dropped.
    """
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise EdgeError("time and signal must be one-dimensional and of equal length")
    if hysteresis < 0 or min_separation < 0:
        raise ValueError("hysteresis and min_separation cannot be negative")

    # Outside the band only
    low = threshold - hysteresis / 2
    high = threshold + hysteresis / 2
    side = np.where(signal < low, -1, np.where(signal > high, 1, 0))
    outside = np.flatnonzero(side)
    if outside.size < 2:
        return np.empty(0)
    changes = np.flatnonzero(np.diff(side[outside]))
    wanted = 1 if direction == "rising" else -1

    # Interpolate at the last threshold crossing of each excursion
    edges = []
    for change in changes:
        start, stop = outside[change], outside[change + 1]
        if side[stop] != wanted:
            continue
        segment = signal[start:stop + 1] - threshold
        if wanted == 1:
            steps = np.flatnonzero((segment[:-1] <= 0) & (segment[1:] > 0))
        else:
            steps = np.flatnonzero((segment[:-1] >= 0) & (segment[1:] < 0))
        index = start + steps[-1]
        before, after = signal[index] - threshold, signal[index + 1] - threshold
        fraction = before / (before - after)
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))

    # Drop edges too close to the previous kept one
    kept = []
    for edge in edges:
        if not kept or edge - kept[-1] >= min_separation:
            kept.append(edge)
    return np.array(kept)


def differential_crossings(time, positive, negative, direction="rising", hysteresis=0.0, min_separation=0.0):
    """Zero crossings of the pair positive minus negative."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    return crossings(time, difference, 0.0, direction, hysteresis, min_separation)


def require_edges(edges, what, minimum=1):
    """Return `edges`, or raise EdgeError when fewer than `minimum` were found."""
    if len(edges) < minimum:
        raise EdgeError(f"{what}: {len(edges)} edges found, at least {minimum} needed")
    return edges
