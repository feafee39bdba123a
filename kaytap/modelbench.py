"""Model bench: measures the loop's blocks at the corner, fits the sampled model and prints its figures."""

import argparse
import math
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from kaytap import edges, loop, model
from kaytap.ngspice import NGSPICE_ERROR, ROOT, BenchError, Reference, settings, simulate, write_deck
from kaytap.waveforms import read_wrdata

LINE_DECK = ROOT / "benches" / "model_line.sp"
PUMP_DECK = ROOT / "benches" / "model_pump.sp"
GAIN_DECK = ROOT / "benches" / "model_gain.sp"
HOLD_DECK = ROOT / "benches" / "hold.sp"
BANDS = 4
TAPS = ("tap0p", "tap0n", "tap4p", "tap4n")

# The line's delay follows the reference period through its stages' coupling (band 1 at ff and
# 105 C reads 855 ps at 450 MHz and 742 ps at 622 MHz at the same vctl), so bands 0 and 1, which
# hold the 622 MHz point at every corner, are read at 622 MHz. The slow bands run only with
# --bands, at their own frequencies, for the logic's parameter sets.
BAND_FREQUENCIES = (622e6, 622e6, 320e6, 240e6)
FIT_BANDS = (0, 1)
LOCK_FREQUENCY = 622e6
LEVELS = (0.60, 0.475, 0.41, 0.385, 0.36)

# Listing a band outside the fit makes the run a record for the logic's parameter sets. Every
# listed band is then read at LEVELS in a run of its own. Band 1 is read at 450 MHz as well,
# which shows how its shape follows the period near the slow end, where the logic's temperature
# ramp holds it at 400 to 500 MHz. The fit keeps its own curves of bands 0 and 1.
RECORD_FREQUENCIES = ((622e6,), (622e6, 450e6), (320e6,), (240e6,))

# Levels of the fit, all in one run. Band 0 is read at the fast end, where the line starts from
# its operating point, and just below the nominal low trip, which tells whether it reaches T/2.
# Band 1 takes about 1.2 times band 0's delay at one vctl (1.17 to 1.25 at ss and ff), which
# places its first level, 100 mV above the predicted lock point. From there the lock point is
# taken along 1.35 times band 0's slope (the lock bands' slopes near lock were 1.2 to 1.5 times
# band 0's from end to end at tt, ss and ff), and the pair 40 mV either side of it follows from
# the fast side down, as does a level on the slow side where the loop's start would lie past
# the pair. The first level only places the pair and has settled less.
PROBE_LEVELS = (0.60, 0.36)
BAND_RATIO = 1.2
GUESS_ABOVE = 0.1
SLOPE_FACTOR = 1.35
FINE_OFFSETS = (0.04, -0.04)
REUSE_DISTANCE = 0.012
START_COVER = 65e-12
WIDE_SEGMENT = 0.1

# The start level is placed along the slope of the curve's slowest segment. The band flattens
# towards its slow end, so a level can fall short of START_COVER (at ss a level placed for
# 65 ps read 61.2 ps, and the loop started 61.4 ps off lock); then another is placed beyond
# it along the new slowest segment. A level that has not settled is held again. Either way
# the run takes at most START_HOLDS start levels, while it has room.
START_HOLDS = 3

# Cycles a level is held before its read cycles (least, most). vbn follows a small vctl step
# with a time constant of 3 to 6 ns, a large one more slowly, and the first level starts from
# the operating point. A level ends at its least count once its read cycles have settled, and
# is checked again every CHECK_CYCLES up to its most.
FIRST_SETTLE_CYCLES = (6, 18)
LARGE_SETTLE_CYCLES = (12, 22)
SETTLE_CYCLES = (12, 18)
PLACING_SETTLE_CYCLES = 8
CHECK_CYCLES = 2
LARGE_STEP = 0.15
READ_CYCLES = 5
SETTLE_LIMIT = 5e-12
EARLY_SETTLE_LIMIT = 1e-12
PAIR_LIMIT = 0.85
DUTY_LIMIT = 0.25
PERIOD_TOLERANCE = 0.1
MIN_SWING = 0.04
LEVEL_TOLERANCE = 2e-3
MONOTONIC_SLACK = 2e-12
HYSTERESIS = 0.02
LINE_CYCLES = 200

# The line's bias follows vctl through the replica's amplifier with a time constant of about
# three reference cycles, which the model carries. It is read on the vctl steps of 20 to 150 mV
# within the lock band, over the part of vbn's settling from 80% to 5% of its step.
BIAS_STEP = (0.02, 0.15)
BIAS_FIT = (0.8, 0.05)
MIN_BIAS_STEP = 1e-3
BIAS_FIT_RESIDUAL = 0.1

MARK = "@@kaytap@@"
SESSION_ERROR = re.compile(r"Command '\w+' failed|interrupted due to error", re.IGNORECASE)

PUMP_FIGURES = tuple(f"pump_{side}_ua_{code}" for side in ("up", "dn") for code in range(4)) + (
    "filter_pf", "filter_step_mv")
GAIN_FIGURES = ("pump_gain_ua", "reset_ps")

# Pump gain: fb_c moved this far either side of ref_c, and the charge of two cycles from the
# eighth of the 16 reset clock edges on, once the pumps have settled
GAIN_SKEW = 20e-12
GAIN_EDGES = (7, 9)
TRIP_FIGURES = ("trip_high_outer", "trip_low_outer", "trip_high_search", "trip_low_search")
HOLD_FIGURES = ("droop_mv",)
HOLD_TIME = 1e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_figures(text, names):
    """Values of `name = number` lines of an ngspice log; every name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log holds no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{', '.join(bad)} is not a finite number")
    return found


def level_delays(data, spans, period, settle_limit=SETTLE_LIMIT):
    """(point, reason) for each level: point is (vctl, delay, drift, tap 0 duty error, spread of
    the read cycles), or None with the reason.

    The delay of a cycle is the mean of the rising delay (tap 0 rising to the next tap 4
    rising) and the falling delay, which takes out the duty error that the dcc and the line's
    coupling networks are still correcting. A level is read over its last READ_CYCLES whole
    cycles, and gives no point where the edges can't be paired soundly (a delay past
    PAIR_LIMIT of the period, rising and falling delays apart by a quarter period, an edge
    lost or added, tap 4 too small to read) or where it has not settled. At low swing and
    at the slow bands' long periods the line's delay wanders by 10 to 40 ps from cycle to
    cycle, so a level counts as settled where the mean of its last two read cycles lies within
    settle_limit of its first two, or within half the spread of its read cycles, and the
    reading is the mean of the read cycles with that spread kept beside it.
    """
    time = data["time"]
    rise0, fall0, rise4, fall4 = (
        edges.differential_crossings(time, data[p], data[n], direction=direction, hysteresis=HYSTERESIS)
        for p, n, direction in (("tap0p", "tap0n", "rising"), ("tap0p", "tap0n", "falling"),
                                ("tap4p", "tap4n", "rising"), ("tap4p", "tap4n", "falling")))
    results = []
    for begin, end in spans:
        starts = rise0[(rise0 >= begin) & (rise0 + 1.5 * period <= end)][-READ_CYCLES:]
        if starts.size < READ_CYCLES:
            results.append((None, f"{starts.size} whole cycles of tap 0 in the level"))
            continue
        falls = loop.next_edges(fall0, starts)
        rises4 = loop.next_edges(rise4, starts)
        falls4 = loop.next_edges(fall4, falls)
        rising, falling = rises4 - starts, falls4 - falls
        span = (starts[0], np.nanmax(falls4) if np.all(np.isfinite(falls4)) else end)
        inside = (time >= span[0]) & (time <= span[1])
        swing = float(np.ptp(data["tap4p"][inside] - data["tap4n"][inside])) if inside.any() else 0.0
        intervals = [np.diff(edge_times[(edge_times >= span[0] - 0.1 * period) & (edge_times <= span[1])])
                     for edge_times in (rise0, fall0, rise4, fall4)]
        if swing < MIN_SWING:
            reason = f"tap 4 swings {swing * 1e3:.0f} mV pp"
        elif not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
            reason = "tap 4 has no edge after the last tap 0 edge"
        elif np.any(falls - starts >= period) or np.any(rising <= 0) or np.any(falling <= 0):
            reason = "tap 0 lost an edge"
        elif np.any(rising > PAIR_LIMIT * period) or np.any(falling > PAIR_LIMIT * period):
            reason = f"a delay of {max(rising.max(), falling.max()) * 1e12:.0f} ps, past {PAIR_LIMIT} T"
        elif np.any(np.abs(rising - falling) > DUTY_LIMIT * period):
            reason = f"rising and falling delays {np.abs(rising - falling).max() * 1e12:.0f} ps apart"
        elif any(gaps.size == 0 or np.any(np.abs(gaps - period) > PERIOD_TOLERANCE * period) for gaps in intervals):
            reason = "an edge lost or added in the read cycles"
        else:
            reason = ""
        if reason:
            results.append((None, reason))
            continue
        delays = (rising + falling) / 2
        half = READ_CYCLES // 2
        drift = float(abs(delays[-half:].mean() - delays[:half].mean()))
        control = data["control"][inside]
        if np.ptp(control) > LEVEL_TOLERANCE:
            results.append((None, f"vctl moves {np.ptp(control) * 1e3:.1f} mV in the read cycles"))
            continue
        if drift > settle_limit and drift > np.ptp(delays) / 2:
            results.append((None, f"delay still moves {drift * 1e12:.1f} ps over the read cycles "
                                  f"(cycle to cycle {np.ptp(delays) * 1e12:.1f} ps)"))
            continue
        duty = float(np.mean(falls - starts) - period / 2)
        results.append(((float(control.mean()), float(delays.mean()), drift, duty, float(np.ptp(delays))), ""))
    return results


def bias_time_constant(time, bias, step_time, end_time, period):
    """Time constant of the line's bias (vbn) after a vctl step at step_time, or None where the
    bias moved too little or did not settle like one pole.

    The bias carries a kick from every edge of the line, so it is averaged over each reference
    period after the step, and the part of its settling between BIAS_FIT of the way to its
    last period's mean is fitted with one exponential."""
    time, bias = np.asarray(time, dtype=float), np.asarray(bias, dtype=float)
    count = int((end_time - step_time) / period)
    if count < 4:
        return None
    before = time <= step_time
    if not np.any(before):
        return None
    starts = step_time + period * np.arange(count)
    means = np.array([_period_mean(time, bias, start, start + period) for start in starts])
    centres = starts + period / 2
    initial = float(np.interp(step_time, time, bias))
    final = means[-1]
    span = initial - final
    if abs(span) < MIN_BIAS_STEP:
        return None
    remaining = (means - final) / span
    high, low = BIAS_FIT
    use = (remaining < high) & (remaining > low)
    if np.count_nonzero(use) < 3:
        return None
    slope, offset = np.polyfit(centres[use], np.log(remaining[use]), 1)
    residual = np.log(remaining[use]) - slope * centres[use] - offset
    if slope >= 0 or np.sqrt(np.mean(residual ** 2)) > BIAS_FIT_RESIDUAL:
        return None
    return float(-1 / slope)


def _period_mean(time, signal, start, stop):
    grid = np.linspace(start, stop, 65)
    return float(np.mean(np.interp(grid, time, signal)))


def make_band(points, band=None):
    """Band from (vctl, delay, drift) points, or None with fewer than two.

    The delay must fall as vctl rises. A curve that turns back is a wrong pair (a delay
    past a period read as its remainder) or a line that failed, so it ends the bench.
    """
    sound = sorted({round(point[0], 4): point for point in points if point is not None}.values())
    if len(sound) < 2:
        return None
    delays = [point[1] for point in sound]
    for (low_v, low_d), (high_v, high_d) in zip(zip([p[0] for p in sound], delays),
                                                zip([p[0] for p in sound[1:]], delays[1:])):
        if high_d > low_d + MONOTONIC_SLACK:
            raise BenchError(f"band {band}: delay {high_d * 1e12:.1f} ps at {high_v:.3f} V exceeds "
                             f"{low_d * 1e12:.1f} ps at {low_v:.3f} V, so edges were mispaired or the line failed")
    return model.Band(tuple(point[0] for point in sound), tuple(delays))


class Session:
    """An ngspice run in pipe mode, stopped and resumed from here."""

    def __init__(self, deck, timeout):
        self.deck = Path(deck)
        self.timeout = timeout
        self.deadline = time.monotonic() + timeout
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.log = open(self.deck.with_suffix(".log"), "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.deck.parent, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise BenchError("ngspice is not on PATH") from None
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.lines.put(line)
        self.lines.put(None)

    def send(self, *commands):
        """Run commands and wait for them; any error line of ngspice ends the bench."""
        try:
            self.process.stdin.write("\n".join(commands + (f"echo {MARK}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice stopped; see {self.log.name}") from None
        output = []
        while True:
            remaining = self.deadline - time.monotonic()
            if remaining <= 0:
                self.process.kill()
                raise BenchError(f"ngspice ran past {self.timeout} s; see {self.log.name}")
            try:
                line = self.lines.get(timeout=remaining)
            except queue.Empty:
                continue
            if line is None:
                raise BenchError(f"ngspice stopped before the bench was done; see {self.log.name}")
            # after an error ngspice prints its next prompt and the mark on one line
            if line.rstrip().endswith(MARK) and not line.rstrip().endswith(f"echo {MARK}"):
                break
            output.append(line)
        errors = [line.strip() for line in output if NGSPICE_ERROR.search(line) or SESSION_ERROR.search(line)]
        if errors:
            raise BenchError(f"ngspice reported: {errors[0][:200]}; see {self.log.name}")
        return output

    def close(self):
        """Quit ngspice and return the CPU seconds of the whole run."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.reader.join(timeout=10)
        self.log.close()
        return (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)


class LineRun:
    """One transient of the line deck at one reference frequency, held at a level at a time.

    Each level sets the band and vctl with alter and runs until its last READ_CYCLES have
    settled. Returns (point, reason, estimate) per level, estimate being the mean delay of the
    read cycles where the edges pair soundly, settled or not, for placing the next level.
    """

    COLUMNS = {name: f"v({name})" for name in TAPS} | {"control": "v(vctl)", "bias": "v(vbn)"}

    def __init__(self, values, folder, frequency, name, timeout):
        self.vdd = values["SIGNOFF_VDD"]
        self.reference = Reference(frequency=frequency, step=0.0, cycles=LINE_CYCLES, step_cycle=LINE_CYCLES - 1)
        self.period = self.reference.period
        self.folder = Path(folder)
        self.name = name
        deck = write_deck(self.folder, LINE_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                          values["SIGNOFF_CORNER"], self.reference, self.vdd, name=f"{name}.sp")
        (self.folder / f"{name}.dat").unlink(missing_ok=True)
        self.session = Session(deck, timeout)
        try:
            self.session.send(f"source {deck.name}")
        except BenchError:
            self.session.close()
            raise
        self.band = self.vctl = None
        self.time = 0.0
        self.bias_steps = []

    def _run_to(self, stop, commands):
        if self.time == 0.0:
            commands += [f"stop when time > {stop:.6e}", f"tran {self.period / 50:.6e} {self.reference.stop_time:.6e} 0 {self.reference.max_step:.3e}"]
        else:
            commands += ["delete all", f"stop when time > {stop:.6e}", "resume"]
        self.session.send(*commands)
        self.session.send(f"wrdata {self.name}.dat {' '.join(self.COLUMNS.values())}")
        columns = read_wrdata(self.folder / f"{self.name}.dat", self.COLUMNS.values())
        data = {"time": columns["time"], **{name: columns[column] for name, column in self.COLUMNS.items()}}
        if data["time"][-1] < stop:
            raise BenchError(f"{self.name} stopped at {data['time'][-1]:.4g} s, before {stop:.4g} s")
        self.time = float(data["time"][-1])
        return data

    def level(self, band, vctl, settle=True, least=None):
        """Hold band and vctl and return (point, reason, estimate). With settle, the level is held
        until its read cycles have settled or for its most cycles; without, for its least."""
        commands = []
        if band != self.band:
            commands += [f"alter vband1 dc = {self.vdd if band // 2 else 0}",
                         f"alter vband0 dc = {self.vdd if band % 2 else 0}"]
        commands.append(f"alter vctl dc = {vctl:.5f}")
        if self.vctl is None:
            least_cycles, most = FIRST_SETTLE_CYCLES
        elif band != self.band or abs(vctl - self.vctl) > LARGE_STEP:
            least_cycles, most = LARGE_SETTLE_CYCLES
        else:
            least_cycles, most = SETTLE_CYCLES
        least = least or least_cycles
        step = vctl - self.vctl if band == self.band and self.vctl is not None else None
        self.band, self.vctl = band, vctl
        if self.time + (most + READ_CYCLES + 2) * self.period > self.reference.stop_time:
            raise BenchError(f"{self.name} has no room for another level in {LINE_CYCLES} cycles")
        begin = self.time
        cycles = least
        while True:
            data = self._run_to(begin + (cycles + READ_CYCLES + 1.5) * self.period, commands)
            commands = []
            span = [(begin, self.time)]
            early = cycles < most and settle
            point, reason = level_delays(data, span, self.period, EARLY_SETTLE_LIMIT if early else SETTLE_LIMIT)[0]
            if point is not None or cycles >= most or not settle:
                break
            cycles = min(cycles + CHECK_CYCLES, most)
        loose, _ = level_delays(data, span, self.period, math.inf)[0]
        if step is not None and BIAS_STEP[0] <= abs(step) <= BIAS_STEP[1]:
            self.bias_steps.append((band, vctl, step, bias_time_constant(data["time"], data["bias"], begin, self.time,
                                                                         self.period)))
        return point, reason, (loose[1] if loose is not None else None)

    def has_room(self):
        """Whether the run has cycles left for another level at its present band."""
        return self.time + (SETTLE_CYCLES[1] + READ_CYCLES + 2) * self.period <= self.reference.stop_time

    def close(self):
        return self.session.close()


def run_levels(values, folder, band, levels, frequency, name, timeout):
    """Readings at fixed vctl levels in one band, with the CPU time and cycles of the run."""
    run = LineRun(values, folder, frequency, name, timeout)
    try:
        results = []
        for level in levels:
            point, reason, _ = run.level(band, level)
            results.append((band, frequency, level, point, reason, "fixed"))
    finally:
        cpu = run.close()
    return results, cpu, run.time / run.period


def measure_line(values, folder, timeout):
    """Curves of bands 0 and 1 at 622 MHz around the lock point, in one run.

    Band 0 is read at its fast end and below the nominal low trip. Where it reaches T/2 there
    it holds the lock point, else band 1 does, as the logic's search would find. The lock band
    is then read above the predicted lock point, at a pair 40 mV either side of the lock point
    that this reading gives, and on the slow side as far as the loop's start. A level without
    a sound reading is left out and listed.

    Returns (bands, readings, CPU seconds, cycles, the bias's time constant in seconds), readings
    being [(band, frequency, level, point, reason, role)].
    """
    vdd = values["SIGNOFF_VDD"]
    target = Reference().period / 2
    readings, estimates = [], []
    run = LineRun(values, folder, LOCK_FREQUENCY, "model_line", timeout)

    def read(band, level, settle=True, role="curve", least=None):
        point, reason, estimate = run.level(band, level, settle, least)
        readings.append((band, LOCK_FREQUENCY, level, point, reason, role))
        if estimate is not None:
            estimates.append((band, level, estimate))
        return estimate

    def curve_of(band):
        return make_band([point for index, _, _, point, _, role in readings
                          if index == band and role in ("curve", "start")], band)

    try:
        high_level, low_level = (fraction * vdd for fraction in PROBE_LEVELS)
        high, low = read(0, high_level, settle=False), read(0, low_level, settle=False)
        if high is None or low is None:
            raise BenchError("band 0 gave no delay at its fast end or below the low trip: "
                             + "; ".join(reason for _, _, _, point, reason, _ in readings if point is None))
        slope = (low - high) / (low_level - high_level)
        if slope >= 0:
            raise BenchError(f"band 0 reads {high * 1e12:.1f} ps at {high_level:.3f} V and {low * 1e12:.1f} ps at "
                             f"{low_level:.3f} V, so edges were mispaired or the line failed")
        band, ratio = (0, 1.0) if low >= target else (1, BAND_RATIO)
        predicted = high_level + (target / ratio - high) / slope
        guess = min(max(predicted + GUESS_ABOVE, low_level + 0.02), high_level - 0.02)
        reading = read(band, guess, settle=False, role="placing", least=PLACING_SETTLE_CYCLES)
        if reading is None:
            raise BenchError(f"band {band} gave no delay at {guess:.3f} V: {readings[-1][4]}")
        _read_pair(read, band, guess + (target - reading) / (SLOPE_FACTOR * ratio * slope), readings)

        curve = curve_of(band)
        lock = curve.vctl_for(target) if curve is not None else None
        if lock is None:
            # the pair missed the lock point, so it is placed again from every reading of the band
            _read_pair(read, band, _crossing([(level, value) for index, level, value in estimates if index == band],
                                             target), readings)
            curve = curve_of(band)
            lock = curve.vctl_for(target) if curve is not None else None
        if lock is not None:
            below = [level for level in curve.vctl_v if level <= lock]
            above = [level for level in curve.vctl_v if level >= lock]
            if below and above and min(above) - max(below) > WIDE_SEGMENT:
                _read_pair(read, band, lock, readings)
                curve = curve_of(band)
            # the model's comparison starts from the loop's own start error, up to START_COVER slow
            for _ in range(START_HOLDS):
                if curve.vctl_for(target + START_COVER) is not None:
                    break
                slowest = min(curve.vctl_v)
                if curve.gain(slowest) >= 0:
                    break
                settled = readings[-1][3] is not None or readings[-1][5] != "start"
                if settled:
                    start = slowest + (target + START_COVER - curve.delay(slowest)) / curve.gain(slowest)
                    start -= REUSE_DISTANCE
                read(band, start, role="start")
                curve = curve_of(band)
                if not run.has_room():
                    break
    finally:
        cpu = run.close()
    sound = [level for index, _, level, point, _, role in readings if index == band and point is not None]
    # a level held more than once is listed once, and not at all once it read soundly
    missing = list({level: f"{level:.3f} V ({reason})" for index, _, level, point, reason, role in readings
                    if index == band and point is None and role in ("curve", "start") and level not in sound}.values())
    if missing:
        print(f"modelbench: band {band} at 622 MHz gave no delay at {', '.join(missing)}; "
              "the curve falls back on its other levels there", file=sys.stderr)
    bands = tuple(curve_of(number) if number in FIT_BANDS else None for number in range(BANDS))
    constants = [tau for index, _, _, tau in run.bias_steps if index == band and tau is not None]
    if not constants:
        raise BenchError(f"no vctl step of {BIAS_STEP[0] * 1e3:g} to {BIAS_STEP[1] * 1e3:g} mV in band {band} gave "
                         "the bias's time constant")
    return bands, readings, cpu, run.time / run.period, float(np.median(constants))


def _crossing(readings, target):
    """vctl where (vctl, delay) readings cross target, between the two readings that bracket it,
    else along the two nearest it."""
    readings = sorted(readings)
    if len(readings) < 2:
        raise BenchError(f"{len(readings)} readings of the lock band, too few to place its pair")
    for (low, slow), (high, fast) in zip(readings, readings[1:]):
        if fast <= target <= slow and slow != fast:
            return low + (slow - target) / (slow - fast) * (high - low)
    (first, first_delay), (second, second_delay) = sorted(readings, key=lambda item: abs(item[1] - target))[:2]
    if first_delay == second_delay or first == second:
        raise BenchError("the lock band's readings give no slope to place its pair")
    return first + (target - first_delay) * (second - first) / (second_delay - first_delay)


def _read_pair(read, band, centre, readings):
    """Levels 40 mV either side of centre, from the faster one down, skipping any sound reading
    that the band already has there."""
    done = [level for index, _, level, point, _, role in readings if index == band and point is not None
            and role == "curve"]
    for offset in sorted(FINE_OFFSETS, reverse=True):
        level = centre + offset
        if all(abs(level - other) > REUSE_DISTANCE for other in done):
            read(band, level)
            done.append(level)


def monitor_instances(netlist):
    """Two monitor instances (outer and search trips) on the ports that the netlist gives the cell."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(r"^\s*\.subckt\s+vctl_monitor\s+(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"{netlist} holds no vctl_monitor")
    ports = match.group(1).replace("\n+", " ").split()
    ports = [port for port in ports if "=" not in port]
    lines = ["vmonitor monitor_vctl 0 pwl(0 0.3 130n 1.5 260n 0.3)", "xmonitor_bias vdd 0 monitor_pb bias_core"]
    for name, search in (("outer", "logic_low"), ("search", "logic_high")):
        nets = {"vdd": "vdd", "vss": "0", "pb": "monitor_pb", "vctl": "monitor_vctl", "search": search,
                "enable": "logic_high", "vctl_high": f"high_{name}", "vctl_low": f"low_{name}"}
        unknown = [port for port in ports if port.lower() not in nets]
        if unknown:
            raise BenchError(f"vctl_monitor has ports the bench does not know: {' '.join(unknown)}")
        lines.append(f"xmonitor_{name} {' '.join(nets[port.lower()] for port in ports)} vctl_monitor")
    return "\n".join(lines) + "\n", "search" in (port.lower() for port in ports)


def _pulses(vdd, period, cycles, delay, edge):
    points = [(0.0, 0.0)]
    for index in range(cycles):
        rise = delay + index * period
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd), (rise + period / 2 + edge, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def reset_clocks(vdd, period, cycles=16, delay=2e-9, edge=40e-12, skew=GAIN_SKEW, gain_edges=GAIN_EDGES):
    """Text of model_clocks.sp: two equal PWL clocks (ref_source and fb_source) of cycles pulses,
    then low, two copies of fb_source moved skew later and earlier (fb_late_source and
    fb_early_source), and the pump gain's charge window. The gain cases' PFD inputs invert the
    sources, so their pulses follow the sources' falling edges, and the window runs from the
    rising edge gain_edges[0] to the rising edge gain_edges[1] (counted from 0), half a period
    from any pulse."""
    first, last = gain_edges
    lines = [f"vref ref_source 0 pwl({_pulses(vdd, period, cycles, delay, edge)})",
             f"vfb fb_source 0 pwl({_pulses(vdd, period, cycles, delay, edge)})",
             f"vfblate fb_late_source 0 pwl({_pulses(vdd, period, cycles, delay + skew, edge)})",
             f"vfbearly fb_early_source 0 pwl({_pulses(vdd, period, cycles, delay - skew, edge)})",
             f".param gain_skew={skew:.6e} gain_cycles={last - first}",
             f".param gain_from={delay + first * period:.6e} gain_to={delay + last * period:.6e}",
             *(f".csparam {name}={{{name}}}" for name in ("gain_skew", "gain_cycles", "gain_from", "gain_to"))]
    return "\n".join(lines) + "\n"


def measure_blocks(values, folder, lock_vctl, timeout):
    """Pump currents per code, reset time, filter capacitance, monitor trips and pump gain."""
    instances, has_search = monitor_instances(values["SIGNOFF_NETLIST"])
    (folder / "model_monitor.sp").write_text(f"* monitor instances, written by kaytap.modelbench\n{instances}")
    (folder / "model_point.sp").write_text(f"* lock point, written by kaytap.modelbench\n.param lock_vctl={lock_vctl:.5f}\n")
    (folder / "model_clocks.sp").write_text("* reset clocks, written by kaytap.modelbench\n"
                                            + reset_clocks(values["SIGNOFF_VDD"], Reference().period))
    figures, cpu = {}, 0.0
    for deck_file, names in ((PUMP_DECK, PUMP_FIGURES + TRIP_FIGURES), (GAIN_DECK, GAIN_FIGURES)):
        deck = write_deck(folder, deck_file, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                          values["SIGNOFF_CORNER"], Reference(), values["SIGNOFF_VDD"], name=deck_file.name)
        text, deck_cpu = simulate(deck, timeout)
        figures.update(printed_figures(text, names))
        cpu += deck_cpu
    return figures, has_search, cpu


def measure_hold(values, folder, timeout):
    # write_deck gives way the hold bench's own kit, cell and supply lines to the run's
    deck = write_deck(folder, HOLD_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      values["SIGNOFF_CORNER"], Reference(), values["SIGNOFF_VDD"], name="hold.sp")
    text, cpu = simulate(deck, timeout)
    return printed_figures(text, HOLD_FIGURES), cpu


def fit(bands, blocks, hold, temperature, vdd, bias_tau=0.0):
    """Parameters from the measured figures. Checks that each is physical before it is used."""
    for side in ("up", "dn"):
        for code in range(4):
            if not blocks[f"pump_{side}_ua_{code}"] > 0:
                raise BenchError(f"pump_{side}_ua_{code} = {blocks[f'pump_{side}_ua_{code}']:g}, not a current")
    if not blocks["filter_pf"] > 0:
        raise BenchError(f"filter_pf = {blocks['filter_pf']:g}, the filter took no charge")
    if not blocks["reset_ps"] > 0:
        raise BenchError(f"reset_ps = {blocks['reset_ps']:g}, up and dn never overlapped")
    if not blocks["pump_gain_ua"] > 0:
        raise BenchError(f"pump_gain_ua = {blocks['pump_gain_ua']:g}, a later fb_c gave no more charge")
    trips = [blocks[name] for name in TRIP_FIGURES]
    if not (blocks["trip_low_outer"] <= blocks["trip_low_search"] < blocks["trip_high_search"]
            <= blocks["trip_high_outer"]) or not all(0 < trip < vdd for trip in trips):
        raise BenchError("the monitor's trips are out of order: " + ", ".join(
            f"{name} {blocks[name]:.3f}" for name in TRIP_FIGURES))

    capacitance = blocks["filter_pf"] * 1e-12
    droop = hold["droop_mv"] * 1e-3
    return model.Parameters(
        bands=bands,
        temperature_c=temperature,
        trip_low_v=blocks["trip_low_outer"],
        trip_high_v=blocks["trip_high_outer"],
        search_low_v=blocks["trip_low_search"],
        search_high_v=blocks["trip_high_search"],
        preset_v=0.62 * vdd,
        pump_up_a=tuple(blocks[f"pump_up_ua_{code}"] * 1e-6 for code in range(4)),
        pump_dn_a=tuple(blocks[f"pump_dn_ua_{code}"] * 1e-6 for code in range(4)),
        reset_s=blocks["reset_ps"] * 1e-12,
        pump_gain_a=blocks["pump_gain_ua"] * 1e-6,
        line_tau_s=bias_tau,
        capacitance_f=capacitance,
        leakage_a=-droop * capacitance / HOLD_TIME,
        droop_v=droop,
        droop_time_s=HOLD_TIME,
    )


def measure_and_fit(values, folder, timeout=1800, fit_bands=FIT_BANDS):
    """Run the model's block decks at the corner in values (from ngspice.settings) and fit the Parameters.

    Returns (parameters, figures), figures being the measured and fitted values to print.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = values["SIGNOFF_VDD"]
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a number") from None

    bands, readings, line_cpu, line_cycles, bias_tau = measure_line(values, folder, timeout)
    run_cpu = {"line_fit_cpu_s": line_cpu}
    record = any(band not in FIT_BANDS for band in fit_bands)
    for band in fit_bands if record else ():
        for frequency in RECORD_FREQUENCIES[band]:
            name = f"band{band}_{frequency / 1e6:.0f}"
            extra, run_cpu[f"line_{name}_cpu_s"], cycles = run_levels(
                values, folder, band, [fraction * vdd for fraction in LEVELS], frequency, f"model_{name}", timeout)
            readings += extra
            line_cycles += cycles
            if band not in FIT_BANDS and frequency == BAND_FREQUENCIES[band]:
                bands = tuple(make_band([point for _, _, _, point, _, _ in extra], band) if index == band else curve
                              for index, curve in enumerate(bands))
    line_cpu = sum(run_cpu.values())
    write_readings(folder / "model_curves.txt", readings, vdd)
    target = Reference().period / 2
    first_guess = model.Parameters(bands=bands, temperature_c=temperature, trip_low_v=0.37 * vdd,
                                   trip_high_v=0.58 * vdd, search_low_v=0.37 * vdd, search_high_v=0.58 * vdd)
    try:
        _, lock_vctl = model.lock_point(first_guess)
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    blocks, has_search, pump_cpu = measure_blocks(values, folder, lock_vctl, timeout)
    hold, hold_cpu = measure_hold(values, folder, timeout)
    parameters = fit(bands, blocks, hold, temperature, vdd, bias_tau)

    try:
        band, vctl = model.lock_point(parameters)
        figures = {
            "bandwidth_mhz": model.bandwidth_mhz(parameters),
            "relock_ns": model.relock_ns(parameters),
            "loop_gain": model.loop_gain(parameters, band, vctl),
            "lock_band": band,
            "lock_vctl_v": vctl,
            "k_dl_ns_per_v": parameters.bands[band].gain(vctl) * 1e9,
            **{f"bandwidth_mhz_code{code}": model.bandwidth_mhz(parameters, code) for code in range(4)},
        }
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    figures.update({
        "pump_up_ua": blocks[f"pump_up_ua_{model.NOMINAL_PUMP_CODE}"],
        "pump_dn_ua": blocks[f"pump_dn_ua_{model.NOMINAL_PUMP_CODE}"],
        **{name: blocks[name] for name in PUMP_FIGURES + GAIN_FIGURES},
        "filter_pf": blocks["filter_pf"],
        "line_tau_ns": bias_tau * 1e9,
        "droop_mv": hold["droop_mv"],
        "leak_na": parameters.leakage_a * 1e9,
        "trip_low_v": parameters.trip_low_v,
        "trip_high_v": parameters.trip_high_v,
        "search_low_v": parameters.search_low_v,
        "search_high_v": parameters.search_high_v,
        "search_trips_measured": int(has_search),
        **line_figures(readings),
        **run_cpu,
        "line_cycles": round(line_cycles),
        "line_cpu_s": line_cpu,
        "pump_cpu_s": pump_cpu,
        "hold_cpu_s": hold_cpu,
        "cpu_s": line_cpu + pump_cpu + hold_cpu,
    })
    for index, curve in enumerate(bands):
        if curve is None:
            continue
        for side, trip in (("low", parameters.trip_low_v), ("high", parameters.trip_high_v)):
            if curve.vctl_v[0] <= trip <= curve.vctl_v[-1]:
                figures[f"band{index}_delay_{side}_trip_ps"] = curve.delay(trip) * 1e12
    figures["target_ps"] = target * 1e12
    return parameters, figures


def write_readings(path, readings, vdd):
    lines = ["# line readings of bench model, written by kaytap.modelbench, in the order they were taken",
             "# a placing level only places the next ones and is left out of the curve",
             "# band frequency_mhz role level_v vctl_v delay_ps drift_ps tap0_duty_error_ps spread_ps, or the reason"]
    for band, frequency, level, point, reason, role in readings:
        if point is None:
            lines.append(f"{band} {frequency / 1e6:g} {role} {level:.4f} - - - {reason}")
        else:
            lines.append(f"{band} {frequency / 1e6:g} {role} {level:.4f} {point[0]:.4f} {point[1] * 1e12:.2f} "
                         f"{point[2] * 1e12:.2f} {point[3] * 1e12:.1f} {point[4] * 1e12:.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def line_figures(readings):
    """Largest drift, tap 0 duty error and cycle-to-cycle spread of a sound level, and the count
    of levels read and of those without a reading."""
    points = [point for _, _, _, point, _, _ in readings if point is not None]
    return {"line_settling_ps": max(point[2] for point in points) * 1e12,
            "line_tap0_duty_error_ps": max(abs(point[3]) for point in points) * 1e12,
            "line_wander_ps": max(point[4] for point in points) * 1e12,
            "line_levels": len(readings),
            "line_levels_rejected": sum(point is None for _, _, _, point, _, _ in readings)}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.modelbench")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds before an ngspice run is stopped")
    parser.add_argument("--bands", default=",".join(str(band) for band in FIT_BANDS),
                        help="bands whose curves are measured, with commas between them (default %(default)s); "
                             "a band outside the default makes a record run, which reads every listed band at "
                             "fixed levels")
    arguments = parser.parse_args(argv)
    try:
        values = settings()
        fit_bands = tuple(sorted({int(band) for band in arguments.bands.split(",")}))
        if not fit_bands or not all(0 <= band < BANDS for band in fit_bands):
            raise BenchError(f"--bands {arguments.bands}: bands run from 0 to {BANDS - 1}")
        _, figures = measure_and_fit(values, values["SIGNOFF_DIR"], arguments.timeout, fit_bands)
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
