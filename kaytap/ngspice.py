"""ngspice runs of the transistor benches: the signoff settings, the reference clock, deck writing and the run itself."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
REFERENCE_FILE = "ref.pwl.sp"
POINTS_PER_CYCLE = 200

# A coarse step leaves a few ps of error on every crossing, which the stages' input coupling
# integrates into a wander of the line's duty and delay (delay line notes, Duty at the lock
# point). The model's and the start search's open-loop line runs step at most T/80 (20 ps at
# 622 MHz), and slower references keep 20 ps.
STEPS_PER_PERIOD = 80
MAX_STEP = 20e-12

# The closed loop at 20 ps still rang by up to 66 ps between the line's rising and falling
# delays after pfd_en rose, so its decks step at most T/160 (10 ps at 622 MHz). The closed run
# then takes about the same CPU a cycle, but the model's line run at ff took 66% more, so it keeps 20 ps.
LOOP_STEPS_PER_PERIOD = 160
LOOP_MAX_STEP = 10e-12

# ngspice's last point can miss tstop by the rounding of its steps, so the data may end
# this share of a period early. A run that stopped early is short by far more.
END_ROUNDING = 0.01

# The line runs with pfd_en low for ARM_CYCLES, so the pump holds the start vctl while the taps
# and the stages' coupling settle. The reference starts from rest, and the line's mean delay
# rings for about 40 cycles after that (within 2 ps of its settled value from cycle 40 at tt),
# while its rising and falling delays still ring against each other by up to 20 ps. The start
# error is therefore the mean delay's, read in the four cycles before pfd_en rises at cycle 44.
# pfd_en rises at ARM_PHASE of the next period, and the PFD arms on the following falling edge of ref_c.
ARM_CYCLES = 44
ARM_PHASE = 0.45

# Cycles of the closed run: the open-loop start, the settling of the initial error and the 20
# lock cycles. tt, ss and ff have counts of their own (loopbench.CORNER_CYCLES), read from their
# runs; a corner without one, such as a crossing, runs 170, which covers the slowest of them.
RUN_CYCLES = 170


@dataclass(frozen=True)
class Reference:
    """The reference clock. The model's decks may shift its phase by `step` from `step_cycle` on;
    the loop run itself takes no step."""

    frequency: float = 622e6
    duty: float = 0.5
    edge: float = 40e-12
    cycles: int = RUN_CYCLES
    arm_cycle: int = ARM_CYCLES
    step: float = 0.0
    step_cycle: int = 0
    steps_per_period: int = STEPS_PER_PERIOD
    step_ceiling: float = MAX_STEP

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def step_time(self):
        return self.step_cycle * self.period

    @property
    def arm_time(self):
        return (self.arm_cycle + ARM_PHASE) * self.period

    @property
    def stop_time(self):
        return (self.cycles + 1) * self.period

    @property
    def max_step(self):
        return min(self.period / self.steps_per_period, self.step_ceiling)

    def rising_edges(self):
        """Start of each rising ramp."""
        cycles = np.arange(1, self.cycles + 1)
        shift = np.where(cycles >= self.step_cycle, self.step, 0.0) if self.step else 0.0
        return cycles * self.period + shift

    def pwl_points(self, amplitude):
        points = [(0.0, 0.0)]
        for start in self.rising_edges():
            fall = start + self.duty * self.period
            points += [(start, 0.0), (start + self.edge, amplitude), (fall, amplitude), (fall + self.edge, 0.0)]
        return points

    def source(self, amplitude):
        """Text of ref.pwl.sp: the source on node ref_source and the run's parameters."""
        lines = [
            f"* reference clock, {self.frequency / 1e6:g} MHz, {self.cycles} cycles, written by kaytap.ngspice",
            f".param loop_period={self.period:.6e} loop_step_time={self.step_time:.6e}",
            f"+ loop_arm_time={self.arm_time:.6e}",
            f"+ loop_tstop={self.stop_time:.6e} loop_tstep={self.period / POINTS_PER_CYCLE:.6e}",
            f"+ loop_max_step={self.max_step:.6e}",
            *(f".csparam {name}={{{name}}}" for name in ("loop_period", "loop_step_time", "loop_tstop", "loop_tstep",
                                                          "loop_max_step")),
            "vref ref_source 0 pwl(",
        ]
        lines += [f"+ {time:.6e} {value:.6g}" for time, value in self.pwl_points(amplitude)]
        lines.append("+ )")
        return "\n".join(lines) + "\n"

    @property
    def end_tolerance(self):
        return END_ROUNDING * self.period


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
        raise BenchError(f"environment variable {', '.join(missing)} not set (the benches run under signoff)")
    values = {name: os.environ[name] for name in ENVIRONMENT}
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


# Lines of a deck written for signoff sim that the header and netlist already give
SUPPLIED_LINE = re.compile(r"^\s*(\.lib\s|\.include\s+\S*\.\./spice/|\.param\s+vdd\s*=)", re.IGNORECASE)
RELATIVE_INCLUDE = re.compile(r"^(\s*\.include\s+)([^\s/$\"]+)\s*$", re.IGNORECASE)


def own_body(body, deck_folder):
    """A deck's body without the models, cells and supply that the header and netlist give, and
    with its includes of bench files made absolute, so that it runs from another folder."""
    lines = []
    for line in body.splitlines():
        if SUPPLIED_LINE.match(line):
            continue
        match = RELATIVE_INCLUDE.match(line)
        if match and (deck_folder / match.group(2)).is_file():
            line = f'{match.group(1)}"{(deck_folder / match.group(2)).resolve()}"'
        lines.append(line)
    return "\n".join(lines)


def write_deck(folder, body_deck, header, netlist, corner, reference, vdd, name="loop.sp"):
    body_deck = Path(body_deck)
    if not body_deck.is_file():
        raise BenchError(f"no bench deck {body_deck}")
    body = body_deck.read_text().split("\n", 1)
    if len(body) > 1:
        body[1] = own_body(body[1], body_deck.parent)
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
