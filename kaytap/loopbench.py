"""Closed-loop transistor bench: runs ngspice on the loop deck and prints the lock figures.

The bench deck (benches/loop.sp by default) is an ordinary ngspice deck whose title line
is replaced. It includes ref.pwl.sp, which this runner writes beside it, and drives the
reference pin from node ref_source through its own source resistance. ref.pwl.sp also
sets the parameters and control vectors loop_period, loop_step_time, loop_tstop, loop_tstep
and loop_max_step, so the deck can run `tran $&loop_tstep $&loop_tstop 0 $&loop_max_step`, and
the parameter
loop_arm_time, at which the deck raises pfd_en. The deck's control block
must end with `wrdata loop.dat` under wr_singlescale and wr_vecnames, with the vectors
tap0p tap0n tap4p tap4n vdd idd vctl and clk_sample0 to clk_sample3, where idd is the
current drawn from the supply.
"""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from kaytap import edges, loop, start
from kaytap.ngspice import (ARM_CYCLES, LOOP_MAX_STEP, LOOP_STEPS_PER_PERIOD, REFERENCE_FILE, ROOT, RUN_CYCLES,
                            BenchError, Reference, settings, simulate, write_deck)
from kaytap.waveforms import WaveformError, read_wrdata

DEFAULT_DECK = ROOT / "benches" / "loop.sp"
START_DECK = ROOT / "benches" / "loop_start.sp"
START_FILE = "start_point.sp"
# Open-loop search: 15 cycles at the fast end, then vctl down across the window over 30 cycles.
# A faster ramp, or one down and back up in the same 30 cycles, lags the line far more.
START_CYCLES = 45
START_SETTLE_CYCLES = 17
BANDS = 4

# The band search accepts a band between the vctl monitor's trips, less an offset allowance
TRIP_FRACTIONS = (0.37, 0.58)
TRIP_OFFSET = 0.02
LOCK_OFFSET = 50e-12
DECK_VARIABLE = "KAYTAP_LOOP_DECK"

DATA_FILE = "loop.dat"
CYCLES_FILE = "loop_cycles.csv"
TAP0 = ("tap0p", "tap0n")
TAP4 = ("tap4p", "tap4n")
SUPPLY = ("vdd", "idd")
CONTROL = "vctl"
CLOCKS = tuple(f"clk_sample{index}" for index in range(4))

# Tap 4 swings only about 70 mV at the slow end of a band (the line does not regenerate its
# swing yet), so the hysteresis is 20 mV
TAP_HYSTERESIS = 0.02
CLOCK_HYSTERESIS = 0.1
SETTLE_BAND = 5e-12
MIN_POINTS_PER_CYCLE = 10

# Start check: vctl at time zero must be the start vctl, and the open-loop cycles just before
# pfd_en rises must show the intended offset. The first edges leave a line at rest.
START_VCTL_TOLERANCE = 5e-3
EARLY_CYCLES = slice(ARM_CYCLES - 4, ARM_CYCLES)
FIRST_CYCLES_LOGGED = ARM_CYCLES + 8
START_ERROR_RANGE = (LOCK_OFFSET - 15e-12, LOCK_OFFSET + 15e-12)

TRANSIENT_OPERATING_POINT = "Transient op started"

# Closed-run cycles by corner. The runs of 168 cycles at tt and ss and 128 at ff (runs
# tt-loop-fix, ss-loop-fix2 and ff-loop-fix), read as if they had stopped earlier, lock from
# 110, 135 and 105 cycles on, so each corner runs 20 to 25 cycles past its first lock: 130 at tt
# and ff and 150 at ss, which keeps every closed run well inside the CPU a corner may take.
CORNER_CYCLES = {"tt": 130, "ss": 150, "ff": 130}


def run_cycles(corner, given=None):
    """Cycles of the closed run: the given count, else the corner's own, else RUN_CYCLES."""
    return given or CORNER_CYCLES.get(corner, RUN_CYCLES)


def clock_edges(data, vdd):
    """Rising edges of the four sampling clocks at their CMOS midpoint."""
    return [edges.require_edges(edges.crossings(data["time"], data[name], vdd / 2, "rising",
                                                hysteresis=CLOCK_HYSTERESIS * vdd), f"{name} rising", 2)
            for name in CLOCKS]


def measure(data, reference, vdd, cycles=loop.LOCK_CYCLES):
    """Figures of one run from the columns of loop.dat, the per-cycle times, errors and vctl, and
    the (times, errors) of the line's mean delay."""
    time = data["time"]
    tap0 = edges.require_edges(
        edges.differential_crossings(time, *(data[name] for name in TAP0), hysteresis=TAP_HYSTERESIS), "tap 0 rising",
        2 * cycles)
    tap4 = edges.require_edges(
        edges.differential_crossings(time, *(data[name] for name in TAP4), hysteresis=TAP_HYSTERESIS), "tap 4 rising",
        2 * cycles)
    times, errors = loop.cycle_errors(tap0, tap4, reference.period)
    if times.size < EARLY_CYCLES.stop + cycles:
        raise loop.LoopError(f"{times.size} cycles, {EARLY_CYCLES.stop + cycles} needed")

    stop = time[-1]
    lock_start = stop - cycles * reference.period
    power = loop.average_power(time, data[SUPPLY[0]], data[SUPPLY[1]], lock_start, stop)
    if power < 0:
        raise BenchError(f"negative supply power {power:.4g} W: idd must be the current drawn from vdd")
    control = np.interp(times, time, data[CONTROL])
    drift = loop.control_drift(control, cycles)
    spacing = loop.output_spacing(clock_edges(data, vdd), reference.period, lock_start, stop)
    falling0, falling4 = (edges.differential_crossings(time, *(data[name] for name in tap), direction="falling",
                                                       hysteresis=TAP_HYSTERESIS) for tap in (TAP0, TAP4))
    delay_times, delay_error = delays = loop.cycle_delay_errors(tap0, falling0, tap4, falling4, reference.period)
    early = (delay_times >= times[EARLY_CYCLES.start]) & (delay_times <= times[EARLY_CYCLES.stop - 1])
    if not np.any(early):
        raise loop.LoopError("no cycle before pfd_en rises has both tap 4 edges")
    figures = {
        "locked": int(loop.locked(errors, cycles) and drift <= loop.LOCK_CONTROL_DRIFT),
        "vctl_drift_mv": drift * 1e3,
        "phase_error_ps": loop.phase_error(errors, cycles) * 1e12,
        "output_spacing_ps": spacing * 1e12,
        "power_mw": power * 1e3,
        "initial_error_ps": float(np.mean(delay_error[early])) * 1e12,
        "initial_vctl_v": float(data[CONTROL][0]),
        "settle_cycles": loop.settle_index(errors, SETTLE_BAND, cycles=cycles),
        "cycles": times.size,
    }
    return figures, times, errors, control, delays


def check_start(figures, start_vctl):
    """Refuse a run that did not start at the intended vctl, and say where the offset differs.

    Where the operating point fails, ngspice's transient fallback drops the .ic on vctl, and
    the run then starts wherever that transient left the filter, so its figures mean nothing.
    A start offset away from 50 ps still gives a closed run that settles from it, so the bench
    logs it and prints initial_error_ps rather than refusing the run.
    """
    if abs(figures["initial_vctl_v"] - start_vctl) > START_VCTL_TOLERANCE:
        raise BenchError(f"the run started at vctl {figures['initial_vctl_v']:.4f} V, not at {start_vctl:.4f} V "
                         "(did the operating point fail?)")
    low, high = (limit * 1e12 for limit in START_ERROR_RANGE)
    if not low <= figures["initial_error_ps"] <= high:
        return (f"the open-loop cycles before pfd_en rises are {figures['initial_error_ps']:.1f} ps from lock, "
                f"not {low:g} to {high:g} ps")
    return None


def write_cycles(path, times, errors, control, run_name, delays=None):
    """One row a cycle. delays, (times, errors) of the line's mean delay, fills delay_error_ps
    where a cycle has one, else the column is left empty."""
    matched = {}
    if delays is not None:
        matched = {round(time * 1e15): error for time, error in zip(*delays)}
    with open(path, "w", newline="") as output:
        output.write(f"# {run_name}, written by kaytap.loopbench\n")
        table = csv.writer(output)
        table.writerow(["cycle", "time_ns", "error_ps", "vctl_v", "delay_error_ps"])
        for index, (time, error) in enumerate(zip(times, errors)):
            delay = matched.get(round(time * 1e15))
            table.writerow([index, f"{time * 1e9:.6f}", f"{error * 1e12:.4f}", f"{control[index]:.5f}",
                            "" if delay is None else f"{delay * 1e12:.4f}"])


def write_start(folder, corner, band, vctl):
    (folder / START_FILE).write_text(
        f"* start point found by kaytap.loopbench at {corner}\n"
        f".param start_band1={band // 2} start_band0={band % 2} start_vctl={vctl:.5f}\n")


def trip_window(vdd):
    return tuple(fraction * vdd + sign * TRIP_OFFSET for fraction, sign in zip(TRIP_FRACTIONS, (1, -1)))


def find_start(values, folder, timeout, reference=Reference()):
    """Band and vctl that put the line LOCK_OFFSET slow of lock at this corner, from an open-loop run.

    The line, its bias and its tap loads run open loop with vctl ramped across the window in
    every band, clocked at the frequency and duty of the run's reference. This stands in for the
    band search of the logic, which is not part of the run. A band whose taps give too few edges
    at this period (tap 4 of a slow band near the top of the frequency range) is left out and
    named on stderr, so that another band can serve. A missing or truncated band file still
    ends the bench. Returns the band, the start vctl, the lock vctl and the CPU seconds.
    """
    vdd = values["SIGNOFF_VDD"]
    reference = Reference(frequency=reference.frequency, duty=reference.duty, cycles=START_CYCLES)
    deck = write_deck(folder, START_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      values["SIGNOFF_CORNER"], reference, vdd, name="line_start.sp")
    for band in range(BANDS):
        (folder / f"start_band{band}.dat").unlink(missing_ok=True)
    _, cpu = simulate(deck, timeout)

    curves, left_out = {}, []
    settle_time = START_SETTLE_CYCLES * reference.period
    for band in range(BANDS):
        data = read_wrdata(folder / f"start_band{band}.dat", TAP0 + TAP4 + ("control",),
                           min_rows=MIN_POINTS_PER_CYCLE * reference.cycles, end_time=reference.stop_time,
                           end_tolerance=reference.end_tolerance)
        try:
            curves[band] = start.delay_curve(data["time"], *(data[name] for name in TAP0 + TAP4), data["control"],
                                             settle_time=settle_time, hysteresis=TAP_HYSTERESIS)
        except (edges.EdgeError, start.StartError) as error:
            left_out.append(f"band {band} ({error})")
    if left_out:
        print(f"loopbench: the start search leaves out {'; '.join(left_out)} at "
              f"{reference.frequency / 1e6:g} MHz", file=sys.stderr)
    band, vctl, lock_vctl = start.choose(curves, reference.period / 2, LOCK_OFFSET, trip_window(vdd))
    return band, vctl, lock_vctl, cpu


# The sampled model is a part of its own. Where it is present, the bench measures its blocks
# at the corner first, takes the start point from the model's line curves and compares the
# model's decay of the initial error with the run's.
try:
    from kaytap import model, modelbench
except ImportError:
    model = modelbench = None
MODEL_FUNCTIONS = (("modelbench", "measure_and_fit"), ("model", "model_error_pct"))
MODEL_LOGGED = ("bandwidth_mhz", "loop_gain", "k_dl_ns_per_v", "pump_up_ua", "pump_gain_ua", "reset_ps", "filter_pf",
                "line_tau_ns")


def model_missing():
    """Why the model comparison can't run, or None when it can."""
    if model is None or modelbench is None:
        return "kaytap.model or kaytap.modelbench is not present"
    parts = {"model": model, "modelbench": modelbench}
    absent = [f"{part}.{name}" for part, name in MODEL_FUNCTIONS if not hasattr(parts[part], name)]
    return f"{', '.join(absent)} is not present" if absent else None


def model_start(parameters, reference, vdd):
    """Start point from the model's fitted line curves, as the own search would pick it."""
    curves = {index: (np.asarray(band.vctl_v), np.asarray(band.delay_s))
              for index, band in enumerate(parameters.bands) if band is not None}
    return start.choose(curves, reference.period / 2, LOCK_OFFSET, trip_window(vdd))


def run(arguments):
    values = settings()
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = values["SIGNOFF_CORNER"]
    vdd = values["SIGNOFF_VDD"]
    cycles = run_cycles(corner, arguments.cycles)
    reference = Reference(frequency=arguments.frequency, cycles=cycles, duty=arguments.duty,
                          steps_per_period=LOOP_STEPS_PER_PERIOD, step_ceiling=LOOP_MAX_STEP)
    timings = {}

    # model fit, then the start point
    missing = None if arguments.start_point else model_missing()
    parameters = band = start_vctl = lock_vctl = None
    if arguments.start_point:
        # A given start point, for stand-in decks that have no line to search
        (folder / START_FILE).write_text(Path(arguments.start_point).read_text())
    elif missing is None:
        # A fit that fails leaves the comparison unmeasured, not the run's own figures
        try:
            parameters, model_figures = modelbench.measure_and_fit(values, folder / "model", arguments.timeout)
            timings["model_cpu_s"] = model_figures["cpu_s"]
            print("loopbench: model fit: " + ", ".join(
                f"{name} {model_figures[name]:.4g}" for name in MODEL_LOGGED if name in model_figures), file=sys.stderr)
            band, start_vctl, lock_vctl = model_start(parameters, reference, vdd)
        except (BenchError, model.ModelError, start.StartError, WaveformError, edges.EdgeError) as error:
            missing = f"the model's fit gave no start ({error})"
            print(f"loopbench: {missing}, so the bench searches its own", file=sys.stderr)
            parameters = None
    if not arguments.start_point and parameters is None:
        band, start_vctl, lock_vctl, timings["start_cpu_s"] = find_start(values, folder, arguments.timeout, reference)
    if band is not None:
        write_start(folder, corner, band, start_vctl)

    # closed run
    deck = write_deck(folder, arguments.deck, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], corner,
                      reference, vdd)
    (folder / DATA_FILE).unlink(missing_ok=True)
    log, timings["cpu_s"] = simulate(deck, arguments.timeout)
    if TRANSIENT_OPERATING_POINT in log:
        raise BenchError("the operating point did not converge and ngspice fell back to its transient operating "
                         "point, which drops the .ic on vctl")
    data = read_wrdata(folder / DATA_FILE, TAP0 + TAP4 + SUPPLY + (CONTROL,) + CLOCKS,
                       min_rows=MIN_POINTS_PER_CYCLE * reference.cycles, end_time=reference.stop_time,
                       end_tolerance=reference.end_tolerance)
    figures, times, errors, control, delays = measure(data, reference, vdd)
    run_name = f"loop bench ({Path(arguments.deck).name}) at {corner}, {reference.frequency / 1e6:g} MHz"
    write_cycles(folder / CYCLES_FILE, times, errors, control, run_name, delays)
    first = " ".join(f"{error * 1e12:.1f}" for error in errors[:FIRST_CYCLES_LOGGED])
    print(f"loopbench: first cycles' errors (ps): {first}", file=sys.stderr)
    if start_vctl is not None:
        warning = check_start(figures, start_vctl)
        if warning:
            print(f"loopbench: {warning}", file=sys.stderr)

    for name in ("locked", "vctl_drift_mv", "phase_error_ps", "output_spacing_ps", "power_mw", "initial_error_ps",
                 "initial_vctl_v", "settle_cycles"):
        if figures[name] is None:
            print(f"loopbench: {name} not printed, the error never stayed within "
                  f"{SETTLE_BAND * 1e12:g} ps of its final mean", file=sys.stderr)
        elif isinstance(figures[name], int):
            print(f"{name} = {figures[name]}")
        else:
            print(f"{name} = {figures[name]:.4f}")
    if band is not None:
        print(f"start_band = {band}")
        print(f"start_vctl_v = {start_vctl:.4f}")
        print(f"open_loop_lock_vctl_v = {lock_vctl:.4f}")

    # comparison with the model's decay of the same initial error
    # The model's line curves are the mean of the rising and falling delays, so the run's
    # decay is read on the same mean, which leaves out the duty ring of the line's start.
    # A run that gives no decay to compare prints no model_error_pct, so the row fails on its
    # own, while the run's other figures still stand.
    if parameters is not None:
        delay_times, delay_error = delays
        armed = delay_error[np.searchsorted(delay_times, reference.arm_time):]
        try:
            difference = model.model_error_pct(parameters, armed, band=band)
        except model.ModelError as error:
            print(f"loopbench: model_error_pct not printed, {error}", file=sys.stderr)
        else:
            print(f"model_error_pct = {difference:.4f}")
    elif not arguments.start_point:
        print(f"loopbench: model_error_pct not printed, {missing}", file=sys.stderr)

    print_timings(timings, figures["cycles"])


def print_timings(timings, cycles):
    """Each part's CPU seconds, their sum and the run's cycles, as the loop's benches print them."""
    for name, value in timings.items():
        print(f"{name} = {value:.2f}")
    print(f"total_cpu_s = {sum(timings.values()):.2f}")
    print(f"cycles = {cycles}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.loopbench")
    parser.add_argument("--deck", default=os.environ.get(DECK_VARIABLE, str(DEFAULT_DECK)),
                        help=f"bench deck (default ${DECK_VARIABLE} or benches/loop.sp)")
    parser.add_argument("--cycles", type=int,
                        help="reference cycles in the run (default: the corner's own, "
                             f"{', '.join(f'{name} {count}' for name, count in CORNER_CYCLES.items())}, else {RUN_CYCLES})")
    parser.add_argument("--frequency", type=float, default=Reference.frequency, help="reference frequency in Hz")
    parser.add_argument("--duty", type=float, default=Reference.duty, help="reference duty cycle")
    parser.add_argument("--start-point", help="file of start parameters to use instead of the start search")
    parser.add_argument("--timeout", type=float, default=3600, help="seconds before ngspice is stopped")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (BenchError, ValueError, KeyError, OSError) as error:  # StartError is a ValueError
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
