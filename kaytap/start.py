"""Start point of the closed loop: the band and vctl that put the line a set delay from lock."""

import numpy as np

from kaytap import edges


class StartError(ValueError):
    """No band reaches the wanted delay inside the vctl window."""


def delay_samples(time, tap0p, tap0n, tap4p, tap4n, control, settle_time, hysteresis=0.02):
    """Time, vctl and line delay of every cycle after settle_time, vctl taken at tap 0's edge.

    Each tap 0 rising edge is paired with the first tap 4 rising edge after it, which holds
    while the line is shorter than a period.
    """
    tap0 = edges.require_edges(edges.differential_crossings(time, tap0p, tap0n, hysteresis=hysteresis), "tap 0 rising", 4)
    tap4 = edges.require_edges(edges.differential_crossings(time, tap4p, tap4n, hysteresis=hysteresis), "tap 4 rising", 4)
    starts = tap0[tap0 >= settle_time]
    following = np.searchsorted(tap4, starts, side="right")
    keep = following < tap4.size
    starts, delays = starts[keep], tap4[following[keep]] - starts[keep]
    if starts.size < 4:
        raise StartError(f"only {starts.size} line delays after {settle_time:.3g} s")
    return starts, np.interp(starts, time, control), delays


def delay_curve(time, tap0p, tap0n, tap4p, tap4n, control, settle_time, hysteresis=0.02):
    """Line delay of every cycle after settle_time, against vctl at tap 0's edge."""
    _, values, delays = delay_samples(time, tap0p, tap0n, tap4p, tap4n, control, settle_time, hysteresis)
    return values, delays


def vctl_for(control, delays, target):
    """vctl at which the curve crosses the target delay, or None where it never does."""
    order = np.argsort(control)
    control, delays = control[order], delays[order]
    above = delays >= target
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        return None
    index = crossings[0]
    share = (target - delays[index]) / (delays[index + 1] - delays[index])
    return float(control[index] + share * (control[index + 1] - control[index]))


def choose(curves, lock_delay, offset, window):
    """(band, start vctl) from {band: (vctl, delay)}.

    A band qualifies when both the lock delay and the start delay (lock_delay + offset) lie on
    its curve inside the vctl window (low, high). Of those, the band whose lock vctl sits
    nearest the window's middle wins, as the band search would settle there with the most room.
    """
    low, high = window
    middle = (low + high) / 2
    best = None
    for band, (control, delays) in sorted(curves.items()):
        lock = vctl_for(control, delays, lock_delay)
        start = vctl_for(control, delays, lock_delay + offset)
        if lock is None or start is None or not (low <= lock <= high and low <= start <= high):
            continue
        if best is None or abs(lock - middle) < abs(best[2] - middle):
            best = (band, start, lock)
    if best is None:
        raise StartError(f"no band reaches {lock_delay * 1e12:.0f} ps and {(lock_delay + offset) * 1e12:.0f} ps "
                         f"between {low:.3f} V and {high:.3f} V")
    return best
