"""Closed-loop transistor bench: runs ngspice on the loop deck and prints the lock figures.

The bench deck (benches/loop.sp by default) is an ordinary ngspice deck whose title line
is replaced. It includes ref.pwl.sp, which this runner writes beside it, and drives the
reference pin from node ref_source through its own source resistance. ref.pwl.sp also
sets the parameters and control vectors loop_period, loop_step_time, loop_tstop and
loop_tstep, so the deck can run `tran $&loop_tstep $&loop_tstop`. The deck's control block
must end with `wrdata loop.dat` under wr_singlescale and wr_vecnames, with the vectors
tap0p tap0n tap4p tap4n vdd idd vctl, where idd is the current drawn from the supply.
"""

import argparse
import csv
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaytap import edges, loop, start
from kaytap.waveforms import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_DECK = ROOT / "benches" / "loop.sp"
START_DECK = ROOT / "benches" / "loop_start.sp"
START_FILE = "start_point.sp"
START_CYCLES = 45
START_SETTLE_CYCLES = 17
BANDS = 4

# The band search accepts a band between the vctl monitor's trips, less an offset allowance
TRIP_FRACTIONS = (0.37, 0.58)
TRIP_OFFSET = 0.02
LOCK_OFFSET = 50e-12
DECK_VARIABLE = "KAYTAP_LOOP_DECK"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")

DATA_FILE = "loop.dat"
REFERENCE_FILE = "ref.pwl.sp"
CYCLES_FILE = "loop_cycles.csv"
TAP0 = ("tap0p", "tap0n")
TAP4 = ("tap4p", "tap4n")
SUPPLY = ("vdd", "idd")
CONTROL = "vctl"

# Taps swing a few hundred mV, so 40 mV of hysteresis rejects only noise and glitches
TAP_HYSTERESIS = 0.04
SETTLE_BAND = 5e-12
POINTS_PER_CYCLE = 200
MIN_POINTS_PER_CYCLE = 10


@dataclass(frozen=True)
class Reference:
    """The reference clock and its phase step."""

    frequency: float = 622e6
    duty: float = 0.5
    edge: float = 40e-12
    step: float = 50e-12
    step_cycle: int = 120
    cycles: int = 220

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def step_time(self):
        return self.step_cycle * self.period

    @property
    def stop_time(self):
        return (self.cycles + 1) * self.period

    def rising_edges(self):
        """Start of each rising ramp. Edges from the step time on are late by the step."""
        cycles = np.arange(1, self.cycles + 1)
        return cycles * self.period + np.where(cycles >= self.step_cycle, self.step, 0.0)

    def pwl_points(self, amplitude):
        points = [(0.0, 0.0)]
        for start in self.rising_edges():
            fall = start + self.duty * self.period
            points += [(start, 0.0), (start + self.edge, amplitude), (fall, amplitude), (fall + self.edge, 0.0)]
        return points

    def source(self, amplitude):
        """Text of ref.pwl.sp: the source on node ref_source and the run's parameters."""
        lines = [
            f"* reference clock, {self.frequency / 1e6:g} MHz, {self.step * 1e12:g} ps step at cycle "
            f"{self.step_cycle} of {self.cycles}, written by kaytap.loopbench",
            f".param loop_period={self.period:.6e} loop_step_time={self.step_time:.6e}",
            f"+ loop_tstop={self.stop_time:.6e} loop_tstep={self.period / POINTS_PER_CYCLE:.6e}",
            *(f".csparam {name}={{{name}}}" for name in ("loop_period", "loop_step_time", "loop_tstop", "loop_tstep")),
            "vref ref_source 0 pwl(",
        ]
        lines += [f"+ {time:.6e} {value:.6g}" for time, value in self.pwl_points(amplitude)]
        lines.append("+ )")
        return "\n".join(lines) + "\n"


class BenchError(RuntimeError):
    """The run failed, so there are no figures."""


# Lines of an ngspice log that void the run
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|could not find|unknown subckt|undefined parameter|too (few|many) parameters",
    re.IGNORECASE)


def settings():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment variable {', '.join(missing)} not set (the loop bench runs under signoff)")
    values = {name: os.environ[name] for name in ENVIRONMENT}
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def write_deck(folder, body_deck, header, netlist, corner, reference, vdd, name="loop.sp"):
    body_deck = Path(body_deck)
    if not body_deck.is_file():
        raise BenchError(f"no bench deck {body_deck}")
    body = body_deck.read_text().split("\n", 1)
    (folder / REFERENCE_FILE).write_text(reference.source(vdd))
    deck = folder / name
    deck.write_text(
        f"* kaytap {deck.stem} at {corner}, from {body_deck.name}\n"
        f'.include "{Path(header).resolve()}"\n'
        f'.include "{Path(netlist).resolve()}"\n'
        f"{body[1].replace('$ROOT', str(ROOT)) if len(body) > 1 else ''}\n.end\n")
    return deck


def simulate(deck, timeout):
    """Run ngspice in the deck's folder. Returns the log text and the CPU seconds of the run."""
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {timeout} s; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")

    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0][:200]}; see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")

    # CPU time of the whole ngspice process (user and system), model loading included, as the
    # kernel counts it. ngspice only prints its own analysis time when the deck calls rusage.
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return text, cpu


def measure(data, reference, cycles=loop.LOCK_CYCLES):
    """Figures of one run from the columns of loop.dat."""
    time = data["time"]
    tap0 = edges.require_edges(
        edges.differential_crossings(time, *(data[name] for name in TAP0), hysteresis=TAP_HYSTERESIS), "tap 0 rising",
        2 * cycles)
    tap4 = edges.require_edges(
        edges.differential_crossings(time, *(data[name] for name in TAP4), hysteresis=TAP_HYSTERESIS), "tap 4 rising",
        2 * cycles)
    times, errors = loop.cycle_errors(tap0, tap4, reference.period)

    # The first tap 0 edge after the step time carries the step while the reference buffer is faster than a period
    step_index = int(np.searchsorted(times, reference.step_time, side="right"))
    if step_index < cycles or times.size - step_index < cycles:
        raise loop.LoopError(f"{step_index} cycles before the step and {times.size - step_index} after it, "
                             f"{cycles} needed on each side")

    settle = loop.settle_index(errors[step_index:], SETTLE_BAND, cycles=cycles)
    stop = time[-1]
    power = loop.average_power(time, data[SUPPLY[0]], data[SUPPLY[1]], stop - cycles * reference.period, stop)
    if power < 0:
        raise BenchError(f"negative supply power {power:.4g} W: idd must be the current drawn from vdd")
    if CONTROL not in data:
        raise BenchError(f"the deck wrote no {CONTROL}, so lock can't be told from a loop pinned at its end")
    drift = loop.control_drift(np.interp(times, time, data[CONTROL]), cycles)
    figures = {
        "locked": int(loop.locked(errors, cycles) and drift <= loop.LOCK_CONTROL_DRIFT),
        "vctl_drift_mv": drift * 1e3,
        "phase_error_ps": loop.phase_error(errors, cycles) * 1e12,
        "phase_error_before_step_ps": loop.phase_error(errors[:step_index], cycles) * 1e12,
        "settle_cycles": settle,
        "power_mw": power * 1e3,
        "cycles": times.size,
    }
    return figures, times, errors, step_index


def write_cycles(path, times, errors, data, step_index, run_name, reference):
    control = np.interp(times, data["time"], data[CONTROL])
    with open(path, "w", newline="") as output:
        output.write(f"# {run_name}, {reference.step * 1e12:g} ps reference step at cycle {step_index}, "
                     "written by kaytap.loopbench\n")
        table = csv.writer(output)
        table.writerow(["cycle", "time_ns", "error_ps", "vctl_v"])
        for index, (time, error) in enumerate(zip(times, errors)):
            table.writerow([index, f"{time * 1e9:.6f}", f"{error * 1e12:.4f}", f"{control[index]:.5f}"])


def find_start(values, folder, timeout):
    """Band and vctl that put the line LOCK_OFFSET slow of lock at this corner.

    The line, its bias and its tap loads run open loop with vctl ramped across the window in
    every band. This stands in for the band search of the logic, which is not part of the run.
    """
    vdd = values["SIGNOFF_VDD"]
    reference = Reference(step=0.0, cycles=START_CYCLES, step_cycle=START_CYCLES - 1)
    deck = write_deck(folder, START_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      values["SIGNOFF_CORNER"], reference, vdd, name="line_start.sp")
    for band in range(BANDS):
        (folder / f"start_band{band}.dat").unlink(missing_ok=True)
    _, cpu = simulate(deck, timeout)

    curves = {}
    for band in range(BANDS):
        data = read_wrdata(folder / f"start_band{band}.dat", TAP0 + TAP4 + ("control",),
                           min_rows=MIN_POINTS_PER_CYCLE * reference.cycles, end_time=reference.stop_time)
        curves[band] = start.delay_curve(data["time"], *(data[name] for name in TAP0 + TAP4), data["control"],
                                         settle_time=START_SETTLE_CYCLES * reference.period)
    window = tuple(fraction * vdd + sign * TRIP_OFFSET for fraction, sign in zip(TRIP_FRACTIONS, (1, -1)))
    band, vctl, lock_vctl = start.choose(curves, reference.period / 2, LOCK_OFFSET, window)
    (folder / START_FILE).write_text(
        f"* start point found by kaytap.loopbench at {values['SIGNOFF_CORNER']}\n"
        f".param start_band1={band // 2} start_band0={band % 2} start_vctl={vctl:.5f}\n")
    return band, vctl, lock_vctl, cpu


def run(arguments):
    values = settings()
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    reference = Reference(cycles=arguments.cycles, step_cycle=arguments.step_cycle, duty=arguments.duty)
    if not 0 < reference.step_cycle < reference.cycles:
        raise BenchError(f"step cycle {reference.step_cycle} lies outside the run of {reference.cycles} cycles")

    if arguments.start_point:
        # A given start point, for stand-in decks that have no line to search
        (folder / START_FILE).write_text(Path(arguments.start_point).read_text())
        band = start_vctl = lock_vctl = start_cpu = None
    else:
        band, start_vctl, lock_vctl, start_cpu = find_start(values, folder, arguments.timeout)
    deck = write_deck(folder, arguments.deck, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      values["SIGNOFF_CORNER"], reference, values["SIGNOFF_VDD"])
    (folder / DATA_FILE).unlink(missing_ok=True)
    _, cpu = simulate(deck, arguments.timeout)

    data = read_wrdata(folder / DATA_FILE, TAP0 + TAP4 + SUPPLY, min_rows=MIN_POINTS_PER_CYCLE * reference.cycles,
                       end_time=reference.stop_time)
    figures, times, errors, step_index = measure(data, reference)
    run_name = f"loop bench ({Path(arguments.deck).name}) at {values['SIGNOFF_CORNER']}"
    write_cycles(folder / CYCLES_FILE, times, errors, data, step_index, run_name, reference)

    for name in ("locked", "vctl_drift_mv", "phase_error_ps", "phase_error_before_step_ps", "settle_cycles", "power_mw"):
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
        print(f"start_cpu_s = {start_cpu:.2f}")
    print(f"cpu_s = {cpu:.2f}")
    print(f"cycles = {figures['cycles']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.loopbench")
    parser.add_argument("--deck", default=os.environ.get(DECK_VARIABLE, str(DEFAULT_DECK)),
                        help=f"bench deck (default ${DECK_VARIABLE} or benches/loop.sp)")
    parser.add_argument("--cycles", type=int, default=Reference.cycles, help="reference cycles in the run")
    parser.add_argument("--step-cycle", type=int, default=Reference.step_cycle, help="cycle of the phase step")
    parser.add_argument("--duty", type=float, default=Reference.duty, help="reference duty cycle")
    parser.add_argument("--start-point", help="file of start parameters to use instead of the open-loop search")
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
