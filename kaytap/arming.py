"""Arming sweep of the transistor loop: the band the search takes, and the figures of a run from preset."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from kaytap import edges, loop, loopbench, start
from kaytap.waveforms import read_wrdata

# Monitor trips with search high, hold bench at tt and 105 C
SEARCH_TRIPS = (0.6943, 1.0080)
SETTLE_BAND = 5e-12
FINAL_CYCLES = loop.LOCK_CYCLES

# The loop starts at the minimum delay, so vctl must fall once the PFD is armed. A first move
# up by more than this means the PFD paired a reference edge with the following feedback edge.
WRONG_WAY = 5e-3
FIRST_MOVE_CYCLES = 10


class ArmingError(ValueError):
    """A run or its files that cannot give the figures."""


# Band search

def search_band(curve, lock_delay, trips, bands=loopbench.BANDS):
    """Band on which the logic's search settles, and the lock vctl of every band tried.

    curve(band) gives that band's (vctl, delay) readings, and is asked only for the bands the
    search visits. The search starts in band 0 and moves to a slower band when the loop settles
    below the low trip, or where the band never reaches the lock delay, and to a faster one above
    the high trip. Each band is tried at most once here, which is the search without its
    outer-trip fallback. Returns (band, {band: lock vctl or None}).
    """
    low, high = trips
    tried = {}
    band = 0
    while band not in tried:
        control, delays = (np.asarray(values, dtype=float) for values in curve(band))
        lock = start.vctl_for(control, delays, lock_delay)
        tried[band] = lock
        if lock is None:
            # Too fast everywhere pumps vctl down, too slow everywhere up
            slower = np.max(delays) < lock_delay
            band += 1 if slower else -1
        elif lock < low:
            band += 1
        elif lock > high:
            band -= 1
        else:
            return band, tried
        if not 0 <= band < bands:
            break
    raise ArmingError(f"the search finds no band for {lock_delay * 1e12:.0f} ps (tried {sorted(tried)})")


def run_search(values, frequency, timeout):
    """Open-loop line curves of every band at this frequency, from the loop bench's start deck.

    Returns a function that reads one band's curve, the reference and the CPU seconds. A band
    whose taps do not switch at this period fails only when the search asks for it.
    """
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    reference = loopbench.Reference(frequency=frequency, cycles=loopbench.START_CYCLES)
    deck = loopbench.write_deck(folder, loopbench.START_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                                values["SIGNOFF_CORNER"], reference, values["SIGNOFF_VDD"], name="line_start.sp")
    for band in range(loopbench.BANDS):
        (folder / f"start_band{band}.dat").unlink(missing_ok=True)
    _, cpu = loopbench.simulate(deck, timeout)
    return lambda band: band_curve(folder, band, reference), reference, cpu


def band_curve(folder, band, reference):
    data = read_wrdata(Path(folder) / f"start_band{band}.dat", loopbench.TAP0 + loopbench.TAP4 + ("control",),
                       min_rows=loopbench.MIN_POINTS_PER_CYCLE * reference.cycles, end_time=reference.stop_time,
                       end_tolerance=reference.end_tolerance)
    return start.delay_curve(data["time"], *(data[name] for name in loopbench.TAP0 + loopbench.TAP4), data["control"],
                             settle_time=loopbench.START_SETTLE_CYCLES * reference.period)


# Figures of one run

def read_cycles(path):
    """Columns of loop_cycles.csv: cycle index, tap 0 time, error and vctl, in seconds and volts.
    The bench's later tables add delay_error_ps, which may be empty, and which this leaves out."""
    path = Path(path)
    if not path.is_file():
        raise ArmingError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    columns = ["cycle", "time_ns", "error_ps", "vctl_v"]
    if not lines or lines[0].split(",") not in (columns, columns + ["delay_error_ps"]):
        raise ArmingError(f"{path}: not a loop_cycles.csv table")
    width = len(lines[0].split(","))
    rows = []
    for number, row in enumerate(csv.reader(lines[1:]), 2):
        if len(row) != width:
            raise ArmingError(f"{path}: row {number} has {len(row)} fields, not {width}")
        try:
            values = [float(value) for value in row[:4]]
        except ValueError:
            raise ArmingError(f"{path}: row {number} is not numeric: {','.join(row)[:60]}") from None
        if not all(np.isfinite(values)):
            raise ArmingError(f"{path}: row {number} holds NaN or infinity")
        rows.append(values)
    if not rows:
        raise ArmingError(f"{path}: no cycles")
    table = np.array(rows)
    if np.any(np.diff(table[:, 1]) <= 0):
        raise ArmingError(f"{path}: the cycle times do not increase")
    return table[:, 1] * 1e-9, table[:, 2] * 1e-12, table[:, 3]


def figures(times, errors, control, release_time, period, cycles=FINAL_CYCLES):
    """Figures of a run from its per-cycle tap 0 times, errors and vctl, pfd_en rising at release_time."""
    times, errors, control = (np.asarray(values, dtype=float) for values in (times, errors, control))
    if not times.size == errors.size == control.size:
        raise ArmingError("times, errors and vctl differ in length")
    first = int(np.searchsorted(times, release_time))
    if times.size - first < cycles + FIRST_MOVE_CYCLES:
        raise ArmingError(f"{times.size - first} cycles after the release, at least {cycles + FIRST_MOVE_CYCLES} needed")

    final = errors[-cycles:]
    steps = np.diff(final)
    mean = float(np.mean(final))
    drift = loop.control_drift(control, cycles)
    after = errors[first:]
    settle = loop.settle_index(after, SETTLE_BAND, cycles=cycles)
    first_move = float(control[first + FIRST_MOVE_CYCLES] - control[first])

    # The error must settle near zero rather than a period off, and vctl must first fall
    wrong = bool(first_move > WRONG_WAY or abs(mean) > period / 4)
    return {
        "locked": int(loop.locked(errors, cycles) and drift <= loop.LOCK_CONTROL_DRIFT),
        "static_error_ps": mean * 1e12,
        "step_pp_ps": float(np.ptp(steps)) * 1e12,
        "step_rms_ps": float(np.sqrt(np.mean(steps ** 2))) * 1e12,
        "vctl_end_v": float(control[-1]),
        "vctl_drift_mv": drift * 1e3,
        "release_cycle": first,
        "settle_cycle": None if settle is None else first + settle,
        "settle_after_release": settle,
        "first_move_mv": first_move * 1e3,
        "wrong_pairing": int(wrong),
    }


ARMING_FILE = "arming.dat"
ARMING_VECTORS = ("ref_c", "fb_c", "up", "dn", "armed", "enable")
FIRST_PULSES = 3


def pulses(time, signal, threshold, after):
    """(rise, fall) of every high pulse of signal that rises after `after`."""
    rises = edges.crossings(time, signal, threshold, "rising")
    falls = edges.crossings(time, signal, threshold, "falling")
    pairs = []
    for rise in rises[rises > after]:
        following = falls[falls > rise]
        if following.size:
            pairs.append((rise, following[0]))
    return pairs


def first_edges(data, period, pulse_count=FIRST_PULSES):
    """Where pfd_en rose against ref_c and fb_c, when the PFD armed, and its first pump pulses.

    The first pulse must be dn: the line starts short, so fb_c's edge comes before the next
    ref_c edge. An up pulse first pairs ref_c with the feedback edge after it.
    """
    time = data["time"]
    threshold = float(np.max(data["enable"])) / 2
    release = edges.require_edges(edges.crossings(time, data["enable"], threshold, "rising"), "pfd_en rising", 1)[0]
    armed = edges.crossings(time, data["armed"], threshold, "rising")
    armed = armed[armed >= release]
    if armed.size == 0:
        raise ArmingError("the PFD never armed after pfd_en rose")
    armed = armed[0]
    found = {}
    for name in ("ref_c", "fb_c"):
        rises = edges.require_edges(edges.crossings(time, data[name], threshold, "rising"), f"{name} rising", 2)
        before = rises[rises < release]
        if before.size == 0:
            raise ArmingError(f"no {name} edge before pfd_en rose")
        found[f"release_after_{name}"] = (release - before[-1]) / period
    up = pulses(time, data["up"], threshold, armed)[:pulse_count]
    dn = pulses(time, data["dn"], threshold, armed)[:pulse_count]
    if len(up) < pulse_count or len(dn) < pulse_count:
        raise ArmingError(f"{len(up)} up and {len(dn)} dn pulses after the PFD armed, {pulse_count} of each needed")
    found["armed_after_release_ps"] = (armed - release) * 1e12
    found["first_pulse"] = "up" if up[0][0] < dn[0][0] else "dn"
    found["first_net_dn_ps"] = " ".join(f"{(fall - rise - (up_fall - up_rise)) * 1e12:.1f}"
                                        for (rise, fall), (up_rise, up_fall) in zip(dn, up))
    return found


def following(starts, edges_after):
    """Time from each start to the first edge after it, for the starts that have one."""
    index = np.searchsorted(edges_after, starts, side="right")
    keep = index < edges_after.size
    return edges_after[index[keep]] - starts[keep]


def static_split(tap0_rising, tap4_rising, tap4_falling, ref_rising, feedback_rising, period):
    """Parts of the mean error of the given tap 0 edges, in seconds.

    The loop holds fb_c rising, which tap 4's falling edge makes, on the next rising edge of
    ref_c. The error is then T/2 minus tap 4's high time, plus tap 0's converter delay less
    tap 4's, plus the time by which fb_c rises after ref_c.
    """
    error = float(np.mean(following(tap0_rising, tap4_rising))) - period / 2
    tap4 = tap0_rising + error + period / 2
    high = float(np.mean(following(tap4, tap4_falling)))
    reference = float(np.mean(following(tap0_rising, ref_rising)))
    feedback = float(np.mean(following(tap4 + high, feedback_rising)))
    skew = float(np.mean(following(tap0_rising + reference + period / 2, feedback_rising))) - period / 2
    return {
        "error": error,
        "tap4_low_less_half": period / 2 - high,
        "tap0_converter": reference,
        "tap4_converter": feedback,
        "converter_difference": reference - feedback,
        "feedback_after_reference": skew,
        "sum": period / 2 - high + reference - feedback + skew,
    }


def split_figures(loop_data, arming_data, period, cycles=FINAL_CYCLES):
    """static_split over the last `cycles` whole cycles of a run, in ps."""
    time = loop_data["time"]
    if not np.array_equal(time, arming_data["time"]):
        raise ArmingError("loop.dat and arming.dat have different time points")
    threshold = float(np.max(arming_data["enable"])) / 2
    found = {}
    for name, positive, negative in (("tap0_rising", "tap0p", "tap0n"), ("tap4_rising", "tap4p", "tap4n"),
                                     ("tap4_falling", "tap4n", "tap4p")):
        found[name] = edges.require_edges(
            edges.differential_crossings(time, loop_data[positive], loop_data[negative],
                                         hysteresis=loopbench.TAP_HYSTERESIS), name, cycles + 2)
    for name, column in (("ref_rising", "ref_c"), ("feedback_rising", "fb_c")):
        found[name] = edges.require_edges(edges.crossings(time, arming_data[column], threshold, "rising"),
                                          f"{column} rising", cycles + 2)
    # Tap 0 edges whose tap 4, ref_c and fb_c edges all lie inside the data
    starts = found.pop("tap0_rising")
    starts = starts[starts < time[-1] - 2 * period][-cycles:]
    if starts.size < cycles:
        raise ArmingError(f"{starts.size} whole cycles for the split, {cycles} needed")
    return {f"split_{name}_ps": value * 1e12 for name, value in static_split(starts, **found, period=period).items()}


PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


def parameters(path, names):
    """Numeric .param values of a SPICE file written by the bench."""
    path = Path(path)
    if not path.is_file():
        raise ArmingError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if line.lstrip().lower().startswith((".param", "+")):
            found.update((name, float(value)) for name, value in PARAMETER.findall(line))
    missing = [name for name in names if name not in found]
    if missing:
        raise ArmingError(f"{path}: no parameter {', '.join(missing)}")
    return [found[name] for name in names]


def report(folder):
    """Figures of the run in folder, from loop_cycles.csv, ref.pwl.sp and start_point.sp."""
    folder = Path(folder)
    period, = parameters(folder / loopbench.REFERENCE_FILE, ["loop_period"])
    arm_cycle, arm_phase = parameters(folder / loopbench.START_FILE, ["arm_cycle", "arm_phase"])
    times, errors, control = read_cycles(folder / loopbench.CYCLES_FILE)
    found = figures(times, errors, control, (arm_cycle + arm_phase) * period, period)
    pfd = read_wrdata(folder / ARMING_FILE, ARMING_VECTORS)
    found.update(first_edges(pfd, period))
    taps = read_wrdata(folder / loopbench.DATA_FILE, loopbench.TAP0 + loopbench.TAP4)
    found.update(split_figures(taps, pfd, period))
    if found["first_pulse"] == "up":
        found["wrong_pairing"] = 1
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.arming")
    commands = parser.add_subparsers(dest="command", required=True)
    search = commands.add_parser("search", help="open-loop curves and the band the search would take")
    search.add_argument("--frequency", type=float, required=True)
    search.add_argument("--timeout", type=float, default=3600)
    figures_command = commands.add_parser("figures", help="figures of a finished arming run")
    figures_command.add_argument("folder")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "search":
            curve, reference, cpu = run_search(loopbench.settings(), arguments.frequency, arguments.timeout)
            band, tried = search_band(curve, reference.period / 2, SEARCH_TRIPS)
            for index, lock in tried.items():
                control, delays = curve(index)
                print(f"band{index}_delay_ps = {np.min(delays) * 1e12:.1f} to {np.max(delays) * 1e12:.1f} "
                      f"(vctl {np.min(control):.3f} to {np.max(control):.3f} V)")
                print(f"band{index}_lock_vctl_v = {'none' if lock is None else f'{lock:.4f}'}")
            print(f"search_band = {band}")
            print(f"cpu_s = {cpu:.2f}")
        else:
            for name, value in report(arguments.folder).items():
                if isinstance(value, float):
                    value = f"{value:.4f}"
                print(f"{name} = {'none' if value is None else value}")
    except (ArmingError, loopbench.BenchError, ValueError, OSError) as error:
        print(f"arming: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
