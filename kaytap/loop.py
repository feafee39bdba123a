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



def next_edges(edges, times):
    """For each time, the first edge after it, or nan."""
    edges, times = np.asarray(edges, dtype=float), np.asarray(times, dtype=float)
    index = np.searchsorted(edges, times, side="right")
    found = index < edges.size
    result = np.full(times.shape, np.nan)
    result[found] = edges[index[found]]
    return result


def cycle_delay_errors(tap0_rising, tap0_falling, tap4_rising, tap4_falling, period):
    """Per-cycle error of the line's delay, the mean of its rising delay (tap 0 rising to the
    next tap 4 rising) and its falling delay (the next tap 0 falling to the tap 4 falling after
    it), less T/2. Their difference is the duty error that the line adds on its way to tap 4,
    which rings for tens of cycles after a start while the mean follows vctl.

    Returns the tap 0 rising times of the cycles that pair soundly (both edges found, and the two
    delays within a quarter period of each other) and their errors, in seconds.
    """
    rising0, falling0, rising4, falling4 = (np.asarray(edges, dtype=float) for edges in (
        tap0_rising, tap0_falling, tap4_rising, tap4_falling))
    if period <= 0:
        raise LoopError(f"period must be positive, not {period}")
    fall0 = next_edges(falling0, rising0)
    rise4 = next_edges(rising4, rising0)
    fall4 = next_edges(falling4, fall0)
    rising_delay, falling_delay = rise4 - rising0, fall4 - fall0
    # a rising and a falling delay a quarter period apart are edges of different cycles
    with np.errstate(invalid="ignore"):
        sound = (np.isfinite(rising_delay) & np.isfinite(falling_delay) & (fall0 - rising0 < period)
                 & (np.abs(rising_delay - falling_delay) < period / 4))
    if not np.any(sound):
        raise LoopError("no tap 0 cycle has both tap 4 edges after it")
    delay = (rising_delay + falling_delay)[sound] / 2
    return rising0[sound], delay - period / 2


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


def spacing_errors(clocks, period, start, stop):
    """Mean spacing of each sampling clock to the next, less T/4, over the cycles from start to stop.

    `clocks` holds the rising edge times of the four clocks in phase order. Each clock 0 edge
    in the window starts a chain through the first clock 1, 2 and 3 edges after it and the
    next clock 0 edge, so entry k is clock k to clock k+1, and entry 3 is clock 3 to clock 0.
    """
    clocks = [np.asarray(edges, dtype=float) for edges in clocks]
    if len(clocks) != 4:
        raise LoopError(f"{len(clocks)} sampling clocks, 4 needed")
    if period <= 0:
        raise LoopError(f"period must be positive, not {period}")
    first = clocks[0][(clocks[0] >= start) & (clocks[0] <= stop - period)]
    spacings = []
    for edge in first:
        chain = [edge]
        for clock in clocks[1:] + clocks[:1]:
            following = np.searchsorted(clock, chain[-1], side="right")
            if following == clock.size:
                break
            chain.append(clock[following])
        if len(chain) == 5:
            spacings.append(np.diff(chain))
    if len(spacings) < 2:
        raise LoopError(f"{len(spacings)} complete cycles of the sampling clocks between {start:.4e} and {stop:.4e} s")
    return np.mean(spacings, axis=0) - period / 4


def output_spacing(clocks, period, start, stop):
    """Worst magnitude of the sampling clocks' spacing error against T/4."""
    return float(np.max(np.abs(spacing_errors(clocks, period, start, stop))))
