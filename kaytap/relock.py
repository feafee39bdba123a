"""Relock figures of a standby exit on transistors, from a run of the standby-exit loop deck."""

import argparse
import sys
from pathlib import Path

import numpy as np

from kaytap import arming, edges, loop, loopbench
from kaytap.waveforms import WaveformError, read_wrdata

CONTROL_FILE = "standby.dat"
CONTROL_VECTORS = ("line_en", "pfd_en", "hold")
STANDBY_PIN = "standby"
DIVIDER_CLOCK = "clk_div"
RELOCK_BAND = 5e-12
RELEASE_PERIODS = 2
FINAL_CYCLES = loop.LOCK_CYCLES


class RelockError(ValueError):
    """A run or its files that cannot give the relock figures."""


def exit_timeline(data):
    """Times of the standby exit's steps, in seconds, from the pin levels of standby.dat.

    The exit counts from the standby pin falling where the deck drives one, else from line_en
    rising. line_en must have fallen first (entry), and then rise, pfd_en rise and hold fall,
    in that order. Where the deck writes clk_div, its first rising edge after the exit is the
    divider's restart.
    """
    time = data["time"]

    def edge(name, direction, after):
        signal = data[name]
        threshold = (float(np.max(signal)) + float(np.min(signal))) / 2
        found = edges.crossings(time, signal, threshold, direction)
        found = found[found > after]
        if found.size == 0:
            raise RelockError(f"no {name} {direction} edge after {after * 1e9:.3f} ns")
        return float(found[0])

    entry = edge("line_en", "falling", time[0])
    timeline = {"entry": entry}
    if STANDBY_PIN in data:
        timeline["exit"] = edge(STANDBY_PIN, "falling", entry)
        timeline["counted_from"] = "standby falling"
    timeline["line_on"] = edge("line_en", "rising", timeline.get("exit", entry))
    timeline.setdefault("exit", timeline["line_on"])
    timeline.setdefault("counted_from", "line_en rising")
    if DIVIDER_CLOCK in data:
        timeline["restart"] = edge(DIVIDER_CLOCK, "rising", timeline["exit"])
    timeline["armed"] = edge("pfd_en", "rising", timeline["line_on"])
    timeline["release"] = edge("hold", "falling", timeline["armed"])
    return timeline


def figures(times, errors, control, timeline, wave, period, cycles=FINAL_CYCLES):
    """Relock figures from the per-cycle tap 0 times, errors and vctl of loop_cycles.csv.

    Relock is the first cycle from hold's release on after which the error stays within 5 ps of
    the mean of the last `cycles` errors, timed at its tap 0 edge from the exit. Before the
    release the loop is open, so a line that happens to lie inside the band then does not count.
    wave is (time, vctl) of loop.dat, from which the vctl moves at hold's entry and release are read.
    """
    times, errors, control = (np.asarray(values, dtype=float) for values in (times, errors, control))
    if not times.size == errors.size == control.size:
        raise RelockError("times, errors and vctl differ in length")
    release = timeline["release"]
    first = int(np.searchsorted(times, release))
    if first == 0:
        raise RelockError("no cycle before hold's release")
    if times.size - first < cycles + 1:
        raise RelockError(f"{times.size - first} cycles after hold's release, at least {cycles + 1} needed")

    final = errors[-cycles:]
    mean = float(np.mean(final))
    after = errors[first:]
    settle = loop.settle_index(after, RELOCK_BAND, target=mean)
    largest = after[int(np.argmax(np.abs(after)))]
    offset = after - mean
    exit_time = timeline["exit"]
    return {
        "counted_from": timeline["counted_from"],
        "locked": int(loop.locked(errors, cycles) and loop.control_drift(control, cycles) <= loop.LOCK_CONTROL_DRIFT),
        "relock_ns": None if settle is None else (times[first + settle] - exit_time) * 1e9,
        "static_error_ps": mean * 1e12,
        "spread_ps": float(np.ptp(final)) * 1e12,
        "clk_div_restart_ns": (timeline["restart"] - exit_time) * 1e9 if "restart" in timeline else None,
        "line_on_ns": (timeline["line_on"] - exit_time) * 1e9,
        "pfd_en_ns": (timeline["armed"] - exit_time) * 1e9,
        "hold_release_ns": (release - exit_time) * 1e9,
        **vctl_moves(*wave, timeline, period),
        "largest_error_after_release_ps": float(largest) * 1e12,
        "largest_offset_after_release_ps": float(offset[int(np.argmax(np.abs(offset)))]) * 1e12,
        "vctl_end_v": float(control[-1]),
    }


def vctl_moves(time, vctl, timeline, period):
    """vctl's moves in mV: from the start to the line's restart (hold's entry and the standby
    stretch), and across hold's release, read RELEASE_PERIODS after it against just before it,
    with the largest excursion in between. The read after the release takes in the loop's first
    two corrections as well, which a line far from its rest makes large."""
    time, vctl = np.asarray(time, dtype=float), np.asarray(vctl, dtype=float)
    release = timeline["release"]
    if not (time[0] < release - 0.1 * period and release + RELEASE_PERIODS * period <= time[-1]):
        raise RelockError("vctl does not span hold's release")
    before = float(np.interp(release - 0.1 * period, time, vctl))
    inside = (time >= release) & (time <= release + RELEASE_PERIODS * period)
    kick = vctl[inside] - before
    if kick.size == 0:
        raise RelockError("no vctl point after hold's release")
    return {
        "entry_move_mv": (float(np.interp(timeline["line_on"], time, vctl)) - vctl[0]) * 1e3,
        "hold_step_mv": (float(np.interp(release + RELEASE_PERIODS * period, time, vctl)) - before) * 1e3,
        "hold_kick_mv": float(kick[int(np.argmax(np.abs(kick)))]) * 1e3,
    }


def report(folder):
    """Figures of the run in folder, from loop_cycles.csv and standby.dat."""
    folder = Path(folder)
    times, errors, control = arming.read_cycles(folder / loopbench.CYCLES_FILE)
    data = read_wrdata(folder / CONTROL_FILE, CONTROL_VECTORS)
    period, = arming.parameters(folder / loopbench.REFERENCE_FILE, ["loop_period"])
    wave = read_wrdata(folder / loopbench.DATA_FILE, (loopbench.CONTROL,))
    if not np.array_equal(data["time"], wave["time"]):
        raise RelockError(f"{CONTROL_FILE} and {loopbench.DATA_FILE} have different time points")
    return figures(times, errors, control, exit_timeline(data), (wave["time"], wave[loopbench.CONTROL]), period)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.relock")
    parser.add_argument("folder", help="run folder of the standby-exit loop deck")
    arguments = parser.parse_args(argv)
    try:
        found = report(arguments.folder)
    except (RelockError, arming.ArmingError, WaveformError, edges.EdgeError, loop.LoopError, OSError) as error:
        print(f"relock: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if isinstance(value, float):
            value = f"{value:.4f}"
        print(f"{name} = {'none' if value is None else value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
