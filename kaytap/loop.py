"""Lock figures of the delay line from its tap edges."""

import numpy as np

LOCK_CYCLES = 20
# A noiseless transistor loop still moves a few ps from cycle to cycle (pump ripple and bias
# kicks from the other blocks), so lock allows that ripple but no drift.
LOCK_RIPPLE = 10e-12
LOCK_DRIFT = 2e-12
LOCK_WINDOW = 50e-12
# A loop pinned at the end of its range shows a flat error too, so vctl must hold still
LOCK_CONTROL_DRIFT = 2e-3


class LoopError(ValueError):
    """Too few cycles, or inputs that cannot be paired."""


def cycle_errors(tap0, tap4, period):
    """Per-cycle error e_k = t4 - t0 - T/2 of each tap 0 rising edge that has a tap 4 edge after it.

    Each tap 0 edge is paired with the first tap 4 rising edge after it, which is only right
    while the line delay stays below one reference period.
    Returns the tap 0 times and the errors, both in seconds.
    """
    tap0 = np.asarray(tap0, dtype=float)
    tap4 = np.asarray(tap4, dtype=float)
    if period <= 0:
        raise LoopError(f"period must be positive, not {period}")
    following = np.searchsorted(tap4, tap0, side="right")
    paired = following < tap4.size
    if not np.any(paired):
        raise LoopError("no tap 0 edge has a tap 4 edge after it")
    return tap0[paired], tap4[following[paired]] - tap0[paired] - period / 2


def _last(errors, cycles):
    errors = np.asarray(errors, dtype=float)
    if cycles < 1 or errors.size < cycles:
        raise LoopError(f"{errors.size} cycles, at least {cycles} needed")
    return errors[-cycles:]


def phase_error(errors, cycles=LOCK_CYCLES):
    """Magnitude of the mean error over the last `cycles`, so a fast line and a slow one both read positive."""
    return abs(float(np.mean(_last(errors, cycles))))


def locked(errors, cycles=LOCK_CYCLES, ripple=LOCK_RIPPLE, drift=LOCK_DRIFT, window=LOCK_WINDOW):
    """1 when the last `cycles` errors all lie inside +-`window`, span no more than `ripple`
    peak to peak, and the mean of their second half is within `drift` of their first half's."""
    tail = _last(errors, cycles)
    half = cycles // 2
    moved = abs(float(np.mean(tail[half:]) - np.mean(tail[:half])))
    return int(bool(np.all(np.abs(tail) <= window) and np.ptp(tail) <= ripple and moved <= drift))


def control_drift(control, cycles=LOCK_CYCLES):
    """Largest move of vctl, sampled once a cycle, over the last `cycles` samples."""
    return float(np.ptp(_last(control, cycles)))


def settle_index(errors, band, target=None, cycles=LOCK_CYCLES):
    """First index from which every error stays within `band` of `target`, or None.

    The target defaults to the mean of the last `cycles` errors.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise LoopError("no cycles to settle")
    if target is None:
        target = float(np.mean(_last(errors, min(cycles, errors.size))))
    outside = np.flatnonzero(np.abs(errors - target) > band)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1]) + 1


def average_power(time, vdd, idd, start, stop):
    """Time average of vdd times idd from `start` to `stop`, by the trapezoid rule over the samples."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise LoopError(f"power window {start:.4e} to {stop:.4e} s lies outside the data")
    power = np.asarray(vdd, dtype=float) * np.asarray(idd, dtype=float)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, power)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise LoopError("no values to pick the worst of")
    return max(values, key=abs)
