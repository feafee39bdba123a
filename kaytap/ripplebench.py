"""Supply ripple bench: the closed loop in lock with a sine on the IP's supply, and the wander of the 180-degree output."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from kaytap import edges, loop, loopbench, noisebench
from kaytap.ngspice import LOOP_MAX_STEP, LOOP_STEPS_PER_PERIOD, ROOT, BenchError, Reference, settings, simulate, \
    write_deck
from kaytap.waveforms import read_wrdata

DECK = ROOT / "benches" / "ripple.sp"
PARAMETER_FILE = "ripple.param.sp"
DATA_FILE = "ripple.dat"
OUTPUT = "clk_sample2"

AMPLITUDE = 20e-3
FREQUENCY = 10e6
RIPPLE_PERIODS = 3

# Start points (band, vctl) at the configuration's corners: the band that the lock passes below
# chose and the transistor loop's mean vctl under the same ripple over the three read ripple
# periods (runs ripple2-tt, ripple2-ss and ripple2-ff, schematic). With the loop started at its
# own rest, a few cycles after pfd_en rises are enough before the reading, and the bench leaves
# out the lock passes, which cost 140 to 550 s of CPU: at ff the bench would otherwise pass 30
# CPU minutes. Any other corner runs the passes.
START_POINTS = {"tt": (1, 0.8395), "ss": (0, 0.7742), "ff": (1, 0.8529)}
SETTLE_CYCLES = 6
# Means of the three ripple periods further apart than this say that the loop had not settled
SETTLED_DRIFT = 1e-12

# The supply must show the ripple that the deck was given
SUPPLY_TOLERANCE = 0.05
CLOCK_HYSTERESIS = 0.1
TAP_HYSTERESIS = loopbench.TAP_HYSTERESIS
MIN_POINTS_PER_CYCLE = 10


class RippleError(ValueError):
    """Edges or a window that can't give the ripple figures."""


def run_cycles(period, arm_cycles=loopbench.ARM_CYCLES, settle=SETTLE_CYCLES, frequency=FREQUENCY,
               periods=RIPPLE_PERIODS):
    """Reference cycles that cover the arming, the settling and the read ripple periods."""
    return arm_cycles + settle + math.ceil(periods / frequency / period) + 1


def deviations(edge_times, period, start, stop):
    """(times, deviations) of the edges in [start, stop) from the ideal grid n T, one a period.

    The output sits a fixed delay from the reference, so only the deviation's spread counts.
    A period of the window without an edge, or with two, fails.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if period <= 0 or stop <= start:
        raise RippleError("the window or the period is empty")
    chosen = edge_times[(edge_times >= start) & (edge_times < stop)]
    expected = int(round((stop - start) / period))
    if chosen.size < 2:
        raise RippleError(f"{chosen.size} edges in the window, {expected} expected")
    slots = np.round((chosen - chosen[0]) / period)
    if np.any(np.diff(slots) != 1) or abs(chosen.size - expected) > 1:
        raise RippleError(f"{chosen.size} edges in the window over {expected} periods, "
                          "so an edge was lost or added")
    return chosen, chosen - chosen[0] - slots * period


def ripple_figures(times, values, start, ripple_period, periods=RIPPLE_PERIODS):
    """Peak-to-peak of values over the window, and the spread of their means over each ripple
    period, which is near zero once the loop has settled."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    means, spans = [], []
    for index in range(periods):
        low = start + index * ripple_period
        inside = (times >= low) & (times < low + ripple_period)
        if np.count_nonzero(inside) < 4:
            raise RippleError(f"ripple period {index + 1} holds {np.count_nonzero(inside)} readings")
        means.append(float(np.mean(values[inside])))
        spans.append(float(np.ptp(values[inside])))
    whole = (times >= start) & (times < start + periods * ripple_period)
    return float(np.ptp(values[whole])), float(np.ptp(means)), spans


def measure(data, reference, vdd, arm_cycles=loopbench.ARM_CYCLES, frequency=FREQUENCY,
            amplitude=AMPLITUDE, periods=RIPPLE_PERIODS):
    """Figures of one run from the columns of ripple.dat, in ps, mV and cycles."""
    time = data["time"]
    period = reference.period
    ripple_period = 1 / frequency
    stop = time[-1] - 0.5 * period
    start = stop - periods * ripple_period
    if start < (arm_cycles + 1) * period:
        raise RippleError("the read ripple periods begin before pfd_en rises")

    supply = data["vdd"][time >= start]
    supply_pp = float(np.ptp(supply))
    if abs(supply_pp - 2 * amplitude) > SUPPLY_TOLERANCE * 2 * amplitude:
        raise BenchError(f"the supply swings {supply_pp * 1e3:.2f} mV peak to peak, not {2 * amplitude * 1e3:g} mV")

    output = edges.require_edges(edges.crossings(time, data[OUTPUT], vdd / 2, "rising",
                                                 hysteresis=CLOCK_HYSTERESIS * vdd), f"{OUTPUT} rising", 2)
    tap0, tap4 = (edges.require_edges(edges.differential_crossings(time, data[f"{tap}p"], data[f"{tap}n"],
                                                                   hysteresis=TAP_HYSTERESIS), f"{tap} rising", 2)
                  for tap in ("tap0", "tap4"))
    figures = {}
    for name, edge_times in (("jitter", output), ("tap0", tap0), ("tap4", tap4)):
        times, wander = deviations(edge_times, period, start, stop)
        pp, drift, spans = ripple_figures(times, wander, start, ripple_period, periods)
        figures[f"{name}_pp_ps"] = pp * 1e12
        figures[f"{name}_drift_ps"] = drift * 1e12
        if name == "jitter":
            figures.update({f"jitter_pp_period{index + 1}_ps": span * 1e12 for index, span in enumerate(spans)})

    cycle_times, errors = loop.cycle_errors(tap0, tap4, period)
    read = (cycle_times >= start) & (cycle_times < stop)
    if np.count_nonzero(read) < 4:
        raise RippleError("too few line delays in the window")
    figures["line_error_pp_ps"] = float(np.ptp(errors[read])) * 1e12
    figures["phase_error_ps"] = abs(float(np.mean(errors[read]))) * 1e12
    control = data["vctl"][time >= start]
    figures["vctl_pp_mv"] = float(np.ptp(control)) * 1e3
    figures["vctl_mean_v"] = float(np.mean(control))
    figures["supply_pp_mv"] = supply_pp * 1e3
    return figures


def write_parameters(folder, amplitude=AMPLITUDE, frequency=FREQUENCY):
    (folder / PARAMETER_FILE).write_text(
        "* supply ripple, written by kaytap.ripplebench\n"
        f".param ripple_amplitude={amplitude:.6g} ripple_frequency={frequency:.6g}\n")


def run(arguments):
    values = settings()
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = values["SIGNOFF_CORNER"]
    vdd = values["SIGNOFF_VDD"]
    reference = Reference(frequency=noisebench.FREQUENCY, cycles=run_cycles(1 / noisebench.FREQUENCY),
                          steps_per_period=LOOP_STEPS_PER_PERIOD, step_ceiling=LOOP_MAX_STEP)
    timings = {}

    # start at the corner's rest point, else at the lock point of the phase-setting path
    if corner in START_POINTS:
        band, lock_vctl = START_POINTS[corner]
    else:
        band, lock_vctl, _, passes = noisebench.find_lock(values, folder, [], arguments.timeout, bench="ripplebench")
        timings["start_cpu_s"] = sum(passes.values())
    loopbench.write_start(folder, corner, band, lock_vctl)
    write_parameters(folder)

    # closed run under ripple
    deck = write_deck(folder, DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], corner, reference, vdd,
                      name="ripple.sp")
    (folder / DATA_FILE).unlink(missing_ok=True)
    log, timings["cpu_s"] = simulate(deck, arguments.timeout)
    if loopbench.TRANSIENT_OPERATING_POINT in log:
        raise BenchError("the operating point did not converge and ngspice fell back to its transient operating "
                         "point, which drops the .ic on vctl")
    data = read_wrdata(folder / DATA_FILE, ("tap0p", "tap0n", "tap4p", "tap4n", "vdd", "vctl", OUTPUT),
                       min_rows=MIN_POINTS_PER_CYCLE * reference.cycles, end_time=reference.stop_time,
                       end_tolerance=reference.end_tolerance)
    initial = float(data["vctl"][0])
    if abs(initial - lock_vctl) > loopbench.START_VCTL_TOLERANCE:
        raise BenchError(f"the run started at vctl {initial:.4f} V, not at {lock_vctl:.4f} V")
    figures = measure(data, reference, vdd)
    if figures["jitter_drift_ps"] > SETTLED_DRIFT * 1e12:
        print(f"ripplebench: the output's means over the three ripple periods spread by "
              f"{figures['jitter_drift_ps']:.2f} ps, so the loop had not settled", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"start_band = {band}")
    print(f"start_vctl_v = {lock_vctl:.4f}")
    print(f"start_recorded = {int(corner in START_POINTS)}")
    loopbench.print_timings(timings, reference.cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.ripplebench")
    parser.add_argument("--timeout", type=float, default=3600, help="seconds before ngspice is stopped")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (BenchError, noisebench.NoiseBenchError, ValueError, KeyError, OSError) as error:
        print(f"ripplebench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
