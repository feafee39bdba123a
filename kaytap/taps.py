"""Tap spacing of the line in the loop's frame, from the taps testbench's waveforms."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaytap.edges import EdgeError, crossings
from kaytap.modelbench import printed_figures
from kaytap.ngspice import BenchError
from kaytap.waveforms import WaveformError, read_wrdata

TAPS = 5
CLOCKS = 4
WINDOWS = 3
HYSTERESIS_V = 0.02
DATA_FILE = "taps.dat"


class TapsError(RuntimeError):
    """A run whose waveforms or log cannot give the tap figures."""


@dataclass
class TapTimes:
    """Mean tap edge figures over the windows read, in seconds."""

    rise_delays: np.ndarray
    fall_delays: np.ndarray
    high_times: np.ndarray


def _first_after(edges, time, what):
    later = edges[edges > time]
    if later.size == 0:
        raise TapsError(f"no {what} after {time:.4e} s")
    return later[0]


def tap_times(rises, falls, period, windows=WINDOWS):
    """Stage delays and tap high times averaged over the last `windows` periods.

    `rises` and `falls` hold each tap's rising and falling zero crossings. Each window
    starts at a rising edge of tap 0 and follows the rising and falling edges down the
    line from it, so a window needs both edges of every tap after its start.
    """
    if len(rises) != TAPS or len(falls) != TAPS:
        raise TapsError(f"edges of {TAPS} taps needed")
    starts = []
    for start in rises[0][::-1]:
        try:
            window = _window(rises, falls, start)
        except TapsError:
            continue
        if window[1][-1] - start > 1.5 * period:
            raise TapsError(f"tap 4 falls {(window[1][-1] - start) * 1e12:.0f} ps after tap 0 rises, more than 1.5 periods")
        starts.append(window)
        if len(starts) == windows:
            break
    if len(starts) < windows:
        raise TapsError(f"{len(starts)} complete windows of tap edges, {windows} needed")

    rise = np.array([window[0] for window in starts])
    fall = np.array([window[1] for window in starts])
    return TapTimes(rise_delays=np.diff(rise, axis=1).mean(axis=0),
                    fall_delays=np.diff(fall, axis=1).mean(axis=0),
                    high_times=(fall - rise).mean(axis=0))


def _window(rises, falls, start):
    rise = [start]
    fall = [_first_after(falls[0], start, "fall of tap 0")]
    for tap in range(1, TAPS):
        rise.append(_first_after(rises[tap], rise[-1], f"rise of tap {tap}"))
        fall.append(_first_after(falls[tap], fall[-1], f"fall of tap {tap}"))
    return np.array(rise), np.array(fall)


def loop_frame(times, period):
    """The eight phases' spacings once the line delay is scaled to the loop's lock.

    The loop sets tap 4's fall one period after tap 0's rise, so every stage delay is
    scaled by (T - tap 0's high time) over the falling line delay. Returns the scale and
    the spacings from 0 to 45 degrees on to 315 to 360 degrees.
    """
    high = times.high_times[0]
    scale = (period - high) / times.fall_delays.sum()
    rising = scale * np.cumsum(times.rise_delays[:3])
    falling = high + scale * np.cumsum(times.fall_delays[:3])
    phases = np.concatenate(([0.0], rising, [high], falling, [period]))
    return scale, np.diff(phases)


def worst_offset(values, target):
    """The value furthest from target, signed."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise TapsError("no values to pick a worst from")
    offsets = values - target
    return offsets[np.argmax(np.abs(offsets))]


def clock_spacings(edges, period, windows=WINDOWS):
    """Mean spacings of the four sampling clocks' rising edges over the last windows."""
    if len(edges) != CLOCKS:
        raise TapsError(f"edges of {CLOCKS} clocks needed")
    found = []
    for start in edges[0][::-1]:
        try:
            chain = [start]
            for clock in range(1, CLOCKS):
                chain.append(_first_after(edges[clock], chain[-1], f"rise of clock {clock}"))
            chain.append(_first_after(edges[0], chain[-1], "next rise of clock 0"))
        except TapsError:
            continue
        if chain[-1] - chain[0] > 1.5 * period:
            raise TapsError("a sampling clock misses an edge within the period")
        found.append(np.diff(chain))
        if len(found) == windows:
            break
    if len(found) < windows:
        raise TapsError(f"{len(found)} complete windows of clock edges, {windows} needed")
    return np.mean(found, axis=0)


def figures(data, period, vdd):
    """Every figure of one run, in ps, from the differential taps x0 to x4 and clocks s0 to s3."""
    time = data["time"]
    try:
        rises = [crossings(time, data[f"x{tap}"], 0.0, "rising", HYSTERESIS_V) for tap in range(TAPS)]
        falls = [crossings(time, data[f"x{tap}"], 0.0, "falling", HYSTERESIS_V) for tap in range(TAPS)]
        clocks = [crossings(time, data[f"s{clock}"], vdd / 2, "rising", 0.1 * vdd) for clock in range(CLOCKS)]
    except (EdgeError, KeyError) as error:
        raise TapsError(str(error)) from None

    times = tap_times(rises, falls, period)
    scale, spacings = loop_frame(times, period)
    result = {
        "spacing_error_ps": abs(worst_offset(spacings, period / 8)) * 1e12,
        "delay_scale": scale,
        "line_delay_fall_ps": times.fall_delays.sum() * 1e12,
        "tap0_duty_error_ps": (times.high_times[0] - period / 2) * 1e12,
        "sampling_spacing_error_ps": abs(worst_offset(clock_spacings(clocks, period), period / 4)) * 1e12,
    }
    for tap in range(TAPS):
        result[f"tap{tap}_slope_v_per_ns"] = crossing_slope(time, data[f"x{tap}"], rises[tap][-WINDOWS:]) * 1e-9
    for tap in range(1, TAPS):
        result[f"tap{tap}_shift_ps"] = (times.high_times[tap] - period / 2) / 2 * 1e12
        result[f"stage{tap}_rise_ps"] = times.rise_delays[tap - 1] * 1e12
        result[f"stage{tap}_fall_ps"] = times.fall_delays[tap - 1] * 1e12
    for index, spacing in enumerate(spacings):
        result[f"spacing{index}_ps"] = spacing * 1e12
    return result


def crossing_slope(time, signal, edges):
    """Mean slope of a signal at the given crossing times, from its sampled derivative."""
    if len(edges) == 0:
        raise TapsError("no crossings to read a slope at")
    slope = np.gradient(signal, time)
    return float(np.mean(np.interp(edges, time, slope)))


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text(errors="replace")
        printed = printed_figures(log, ("period_s", "vdd_v"))
        period, vdd = printed["period_s"], printed["vdd_v"]
        data = read_wrdata(folder / DATA_FILE, ["x0", "x1", "x2", "x3", "x4", "s0", "s1", "s2", "s3"], min_rows=100)
        result = figures(data, period, vdd)
    except (OSError, WaveformError, TapsError, BenchError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
