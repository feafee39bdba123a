"""Noise bench: the random jitter that the IP adds at a sampling output, an estimate.

It runs under `signoff run` as a command bench with every block in `cell`, at each corner:

1. Lock passes (benches/noise_lock.sp): the phase-setting path with the bench's own loop on
   vctl, band by band from band 0, until one holds half a period inside the loop's clamp, as the
   band search takes the first band that reaches it. The pass that holds gives vctl and each
   noisy node's slope at its crossing over the last periods.
2. Sources (benches/noise_sources.sp): .noise of the same path at its crossing bias, the
   reference at mid-supply and vctl at the pass's value, once for each noisy node over a wide
   band (its thermal total) and once over 10 kHz to 1 MHz (its flicker part), keeping only the
   node's own devices: a .noise of a cascade at its trip points carries every earlier stage's
   noise, raised by the stages' gain, and those stages are counted at their own nodes.
3. The budget (kaytap.noise): a node's thermal noise voltage over its slope is the white edge
   error that it adds a cycle, and its flicker voltage density over its slope squared is the
   flicker edge density, as flicker is slow next to a cycle. Each reaches an output and the
   PFD by the weights of the node table, and the loop shapes it on the way to the output.

This is the stationary noise at the crossing over the slope, not an impulse sensitivity: it
counts all of a node's noise bandwidth, while only the noise near the crossing moves an edge,
so for a node faster than its edge it counts more than moves the edge.

With --kicks the bench also reads each kind of node's impulse sensitivity from charge kicks
(benches/noise_kicks.sp), in transients of the path held at the lock pass's vctl, each against
a reference run at the same steps without kicks. S is the kicked node's own thermal current
density referred to a source that injects as the kicks do (narrow-band analyses in the sources
run). The interpolator and buffer kinds move one edge of the output, and their white edge
variance is (S/2) times the integral of g^2. A kick into the line, a dummy stage or a gate node
rings the held path for tens of periods, so those kinds and the converter are read in slots of
30 periods, one kick a slot and one run for each kind, and their sensitivity is every edge that
the kick moves at the output and at the PFD. Their white noise then reaches the output with the
spectrum of that sequence of edges, shaped by the loop (kaytap.noise.KickResponse). Each kind's
ratio of kick-based to stationary white variance at clk_sample1 scales every node of that kind,
and the jitter is printed again with those variances.
Left out, and printed as left out: the reference buffer, the converters' later inverters and
the buffers' CMOS stages (their operating point here sits at a rail), the tails' and the
shared bias's noise (it moves a stage's delay, not its crossing voltage), the PFD and pump,
and the supply.
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kaytap import loop, noise
from kaytap.edges import EdgeError, crossings
from kaytap.ngspice import ROOT, BenchError, own_body, settings, simulate
from kaytap.waveforms import WaveformError, read_wrdata

LOCK_DECK = ROOT / "benches" / "noise_lock.sp"
SOURCES_DECK = ROOT / "benches" / "noise_sources.sp"
POINT_FILE = "noise_point.sp"
LOCK_DATA = "noise_lock.dat"
SOURCES_TABLE = "noise_sources.csv"
PHASE_NOISE_TABLE = "noise_phase.csv"

FREQUENCY = 622e6
BANDS = 4
# The lock pass: 44 periods, the loop on from period 4, read over the last three periods (the
# pi testbench's lock passes, which the line's coupling rings have mostly left by period 40)
LOCK_PERIODS = 44
LOCK_ENABLE_PERIODS = 4
LOCK_START = 0.855
LOCK_TOLERANCE = 10e-12
CLAMP = (0.32, 0.65)
READ_PERIODS = 3
HYSTERESIS = 0.02

# Noise analyses: thermal over a band that every node's own roll-off closes, flicker where
# every node's own devices reach it flat
THERMAL_SWEEP = (1e3, 1e11, 10)
FLICKER_SWEEP = (1e4, 1e6, 5)
FLICKER_COMPONENT = "1overf"
# components of a device's noise in ngspice's integrated plot: the kit's MOS devices split into
# these, res_high_po into _thermal and _1overf
MOS_COMPONENTS = {"id", "rd", "rs", "rg", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "igs", "igd", "igb", "1overf"}
TOTAL_LINES = {side: re.compile(rf"^\s*{side}_total(?:_[a-z])?\.(?:[a-z]\.)?(\S+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
               for side in ("onoise", "inoise")}
MARK = "@@kaytap-noise@@"
ANALYSES = ("thermal", "flicker")


class NoiseBenchError(RuntimeError):
    """A run or a reading that can't give the noise figures."""


@dataclass(frozen=True)
class Output:
    """A sampling output: its interpolator's taps at code 8, and the line position they average."""

    name: str
    taps: tuple
    interpolator: str
    buffer: str

    @property
    def position(self):
        return sum(self.taps) / 2


OUTPUTS = (Output("clk_sample0", (0, 1), "xpi0", "xbuf0"), Output("clk_sample1", (2, 3), "xpi1", "xbuf1"))


@dataclass(frozen=True)
class Node:
    """A noisy node: where its voltage is read, which devices are its own, and how far an edge
    error there moves each output (d_o) and the PFD's reading (d_L)."""

    name: str
    group: str
    plus: str
    minus: str = ""
    devices: tuple = ()
    exclude: tuple = ()
    outputs: dict = field(default_factory=dict)
    detector: float = 0.0

    @property
    def expression(self):
        return f"v({self.plus},{self.minus})" if self.minus else f"v({self.plus})"

    def own(self, path):
        path = path.lower()
        return (any(path.startswith(prefix) for prefix in self.devices)
                and not any(path.startswith(prefix) for prefix in self.exclude))


def stage_weight(stage, output):
    """Share of a line stage's edge error at an output: all of it where the stage lies before
    both of the output's taps, half where it drives the later tap (code 8), none beyond."""
    first, second = output.taps
    if stage <= first:
        return 1.0
    if stage == second:
        return 0.5
    return 0.0


def node_table(outputs=OUTPUTS):
    """Every noisy node that the bench reads, with its devices and weights."""
    nodes = []
    everywhere = {output.name: 1.0 for output in outputs}
    dummy_loads = {1: ("xline.xbankpre1.", "xline.xrl1p.", "xline.xrl1n."),
                   2: ("xline.xbankpre2.", "xline.xrl2p.", "xline.xrl2n."),
                   3: ("xline.xbank0.",)}
    dummy_outputs = {1: ("xline.pre1p", "xline.pre1n"), 2: ("xline.pre2p", "xline.pre2n"), 3: ("tap0p", "tap0n")}
    for dummy in (1, 2, 3):
        cell = f"xline.xdummy{dummy}."
        resistors = (f"{cell}xrbp.", f"{cell}xrbn.")
        plus, minus = dummy_outputs[dummy]
        nodes.append(Node(f"dummy{dummy}", "dummy stages", plus, minus, (cell,) + dummy_loads[dummy], resistors,
                          everywhere))
        nodes.append(Node(f"dummy{dummy}_gate", "gate resistors", f"{cell}gp", f"{cell}gn", resistors, (),
                          everywhere))
    # the dcc reaches the line through the last dummy's gate resistors
    nodes.append(Node("dcc", "dcc", "xline.xdummy3.gp", "xline.xdummy3.gn", ("xdcc.",), (), everywhere))
    for stage in range(1, 5):
        cell = f"xline.xstage{stage}."
        resistors = (f"{cell}xrbp.", f"{cell}xrbn.")
        weights = {output.name: stage_weight(stage, output) for output in outputs}
        nodes.append(Node(f"stage{stage}", "line stages", f"tap{stage}p", f"tap{stage}n",
                          (cell, f"xline.xbank{stage}."), resistors, weights, 1.0))
        nodes.append(Node(f"stage{stage}_gate", "gate resistors", f"{cell}gp", f"{cell}gn", resistors, (),
                          weights, 1.0))
    for output in outputs:
        index = output.name[-1]
        pi, buf = output.interpolator, output.buffer
        gates = (f"{pi}.xrgep.", f"{pi}.xrgen.", f"{pi}.xrglp.", f"{pi}.xrgln.")
        own = {output.name: 1.0}
        half = {output.name: 0.5}
        nodes.append(Node(f"interpolator{index}", "interpolator", f"pi{index}p", f"pi{index}n", (f"{pi}.",), gates,
                          own))
        nodes.append(Node(f"interpolator{index}_early_gate", "interpolator", f"{pi}.gep", f"{pi}.gen", gates[:2], (),
                          half))
        nodes.append(Node(f"interpolator{index}_late_gate", "interpolator", f"{pi}.glp", f"{pi}.gln", gates[2:], (),
                          half))
        nodes.append(Node(f"buffer{index}_first", "buffer", f"{buf}.s0p", f"{buf}.s0n",
                          (f"{buf}.xin1", f"{buf}.xr0", f"{buf}.xtail1."), (), own))
        nodes.append(Node(f"buffer{index}_second", "buffer", f"{buf}.s1p", f"{buf}.s1n",
                          (f"{buf}.xin2", f"{buf}.xcas2", f"{buf}.xr1", f"{buf}.xtail2."), (), own))
        nodes.append(Node(f"buffer{index}_mirror", "buffer", f"{buf}.a", "",
                          (f"{buf}.xina", f"{buf}.xmira", f"{buf}.xtaila."), (), own))
    for converter in (0, 4):
        cell = f"xconv{converter}."
        nodes.append(Node(f"converter{converter}", "converters", f"{cell}s1p", f"{cell}s1n",
                          tuple(f"{cell}{device}" for device in ("xn1", "xp1", "xrp.", "xrn.", "xswp.", "xswn.")),
                          (), {}, 1.0))
    return nodes


LEFT_OUT = ("the reference buffer, the converters' later inverters and output and the buffers' CMOS stages, "
            "whose operating point here sits at a rail",
            "the tails' and the shared bias's noise, which moves a stage's delay rather than its crossing voltage",
            "the PFD and pump", "the supply")


# ---------------------------------------------------------------- readings

def node_slope(time, signal, period, periods=READ_PERIODS, level=None):
    """Mean |dv/dt| (V/s) of a signal at its crossings of level (its mid-range over the read
    span when none is given), both directions, over the last `periods` periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = time >= time[-1] - periods * period
    if np.count_nonzero(span) < 4:
        raise NoiseBenchError("too few points in the read span")
    if level is None:
        level = (signal[span].max() + signal[span].min()) / 2
    swing = np.ptp(signal[span])
    derivative = np.gradient(signal, time)
    slopes = []
    for direction in ("rising", "falling"):
        try:
            edges = crossings(time[span], signal[span], level, direction, min(HYSTERESIS, swing / 4))
        except EdgeError as error:
            raise NoiseBenchError(str(error)) from None
        slopes += list(np.abs(np.interp(edges, time, derivative)))
    if len(slopes) < 2 * periods - 2:
        raise NoiseBenchError(f"{len(slopes)} crossings in the last {periods} periods")
    return float(np.mean(slopes))


def line_error(data, period):
    """Mean of the last three rising and falling (tap 4 - tap 0 - T/2), in seconds."""
    time = data["time"]
    x0 = data["x0"]
    x4 = data["x4"]
    errors = []
    for direction in ("rising", "falling"):
        first = crossings(time, x0, 0.0, direction, HYSTERESIS)
        last = crossings(time, x4, 0.0, direction, HYSTERESIS)
        if first.size < 2 or last.size < 2:
            raise NoiseBenchError("tap 0 or tap 4 has too few edges in the lock pass")
        _, cycle_errors = loop.cycle_errors(first[:-1], last, period)
        errors += list(cycle_errors[-READ_PERIODS:])
    return float(np.mean(errors))


def device_totals(text, side="onoise"):
    """{device path: (thermal variance, flicker variance)} in V^2 from `print all` of an
    integrated noise plot: each device's components, its own totals left out. A part that is
    not a finite non-negative number is kept as nan. With side "inoise" the totals are those
    referred to the analysis's input source (A^2 for a current source)."""
    pattern = TOTAL_LINES[side]
    parts = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            value = float(value)
        except ValueError:
            raise NoiseBenchError(f"unreadable noise total: {line.strip()[:120]}") from None
        # A device whose total is not a finite non-negative number (the kit gives a fully-on
        # switch at -40 C a -nan thermal part) fails only the nodes that own it
        if not math.isfinite(value) or value < 0:
            value = math.nan
        if name.endswith("_thermal") or name.endswith("_1overf"):
            device, component = name.rsplit("_", 1)
        else:
            device, _, component = name.rpartition(".")
            if component not in MOS_COMPONENTS:
                continue
        thermal, flicker = parts.get(device, (0.0, 0.0))
        if component == FLICKER_COMPONENT:
            flicker += value ** 2
        else:
            thermal += value ** 2
        parts[device] = (thermal, flicker)
    return parts


def own_variance(parts, node):
    """The node's own devices' (thermal, flicker) variances, and how many devices they are."""
    mine = [values for device, values in parts.items() if node.own(device)]
    if not mine:
        raise NoiseBenchError(f"no device of {node.name} in the noise totals ({', '.join(node.devices)})")
    bad = sorted(device for device, values in parts.items() if node.own(device) and not all(map(math.isfinite, values)))
    if bad:
        raise NoiseBenchError(f"{node.name}: the noise of {bad[0]} is not a finite non-negative number")
    return sum(values[0] for values in mine), sum(values[1] for values in mine), len(mine)


def sources_for(node, output, white, flicker):
    """The node's Source at one output from its white edge variance (s^2) and flicker edge
    density at 1 Hz (s^2), or None where it reaches neither the output nor the PFD."""
    d_o = node.outputs.get(output.name, 0.0)
    d_l = node.detector
    if d_o == 0 and d_l == 0:
        return None
    return noise.Source(node.name, d_o * d_o * white, d_o * d_l * white, d_l * d_l * white,
                        d_o * d_o * flicker, d_o * d_l * flicker, d_l * d_l * flicker)


# ---------------------------------------------------------------- runs

def write_point(folder, vdd, band, vstart, enable, periods):
    period = 1 / FREQUENCY
    bit1, bit0 = divmod(band, 2)
    (folder / POINT_FILE).write_text(
        "* operating point of the noise bench's run, written by kaytap.noisebench\n"
        f".param per={period:.6e} vstart={vstart:.5f} enable={enable:.6e} b1={bit1} b0={bit0} periods={periods}\n"
        ".csparam per={per}\n.csparam periods={periods}\n")


def write_deck(folder, name, template, header, netlist, replacements):
    text = template.read_text().split("\n", 1)
    body = own_body(text[1], template.parent)
    for key, value in replacements.items():
        if key not in body:
            raise NoiseBenchError(f"{template.name} has no {key}")
        body = body.replace(key, value)
    deck = folder / name
    deck.write_text(f"* kaytap {deck.stem}, from {template.name}\n"
                    f'.include "{Path(header).resolve()}"\n.include "{Path(netlist).resolve()}"\n{body}\n.end\n')
    return deck


def transient(values, folder, name, band, vstart, enable, periods, vectors, timeout):
    """One run of the transient deck: the data of the vectors asked for, and its CPU seconds."""
    vdd = values["SIGNOFF_VDD"]
    period = 1 / FREQUENCY
    write_point(folder, vdd, band, vstart, enable, periods)
    saved = sorted({node for expression in vectors.values() for node in re.findall(r"[\w.]+", expression[2:-1])})
    write_lines = [f"let {key} = {expression}" for key, expression in vectors.items()]
    write_lines.append(f"wrdata {name}.dat " + " ".join(vectors))
    deck = write_deck(folder, f"{name}.sp", LOCK_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      {"@SAVES@": " ".join(f"v({node})" for node in saved), "@WRITE@": "\n".join(write_lines)})
    (folder / f"{name}.dat").unlink(missing_ok=True)
    _, cpu = simulate(deck, timeout)
    try:
        data = read_wrdata(folder / f"{name}.dat", list(vectors), min_rows=periods * 20,
                           end_time=periods * period, end_tolerance=0.01 * period)
    except WaveformError as error:
        raise NoiseBenchError(str(error)) from None
    return data, cpu


def lock_pass(values, folder, band, nodes, timeout, readings=()):
    """One lock pass in a band: (error in s, vctl, data, CPU seconds)."""
    period = 1 / FREQUENCY
    vectors = {"x0": "v(tap0p,tap0n)", "x4": "v(tap4p,tap4n)", "vint": "v(vint)"}
    vectors |= {f"n{index}": node.expression for index, node in enumerate(nodes)}
    vectors |= {reading_key(name): f"v({name})" for name in readings}
    data, cpu = transient(values, folder, f"noise_lock_band{band}", band, LOCK_START * values["SIGNOFF_VDD"] / 1.8,
                          LOCK_ENABLE_PERIODS * period, LOCK_PERIODS, vectors, timeout)
    return line_error(data, period), float(data["vint"][-1]), data, cpu


def find_lock(values, folder, nodes, timeout, readings=(), bench="noisebench"):
    """The first band from band 0 whose lock pass holds half a period inside the clamp, as the
    band search takes the first band that reaches lock: (band, vctl, data, {pass: CPU seconds})."""
    vdd = values["SIGNOFF_VDD"]
    cpu = {}
    for band in range(BANDS):
        error, vint, data, cpu[f"lock_band{band}_cpu_s"] = lock_pass(values, folder, band, nodes, timeout, readings)
        print(f"{bench}: band {band}: line error {error * 1e12:.1f} ps, vctl {vint:.4f} V", file=sys.stderr)
        if abs(error) < LOCK_TOLERANCE and CLAMP[0] * vdd < vint < CLAMP[1] * vdd:
            return band, vint, data, cpu
    raise NoiseBenchError("no band holds half a period inside the clamp")


def analysis_file(index, kind):
    return f"noise_{index}_{kind}.txt"


def noise_analyses(nodes, extra=""):
    """Control lines: for each node a thermal and a flicker noise analysis, each printing its
    totals to a file of its own (ngspice's notes on stderr would break them up in the log), and
    any extra lines before the end mark."""
    lines = []
    for index, node in enumerate(nodes):
        for kind, (start, stop, points) in (("thermal", THERMAL_SWEEP), ("flicker", FLICKER_SWEEP)):
            lines.append(f"noise {node.expression} vref dec {points} {start:g} {stop:g} 1")
            lines.append(f"print all > {analysis_file(index, kind)}")
            lines.append("destroy all")
    if extra:
        lines.append(extra)
    lines.append(f"echo {MARK} end")
    return "\n".join(lines)


def read_analyses(folder, log, count):
    """The printed totals of every analysis, {(index, kind): text}, each file removed once read
    (the totals of one analysis take a few MB)."""
    if f"{MARK} end" not in log:
        raise NoiseBenchError("the noise run did not reach its end mark")
    blocks = {}
    for index in range(count):
        for kind in ANALYSES:
            path = Path(folder) / analysis_file(index, kind)
            if not path.is_file():
                raise NoiseBenchError(f"no {kind} analysis for node {index} ({path.name})")
            blocks[(index, kind)] = path.read_text(errors="replace")
            path.unlink()
    return blocks


# ---------------------------------------------------------------- charge kicks

KICKS_DECK = ROOT / "benches" / "noise_kicks.sp"
KICK_PULSES = "noise_kick_pulses.sp"
KICK_REFERENCE_DATA = "noise_kicks_reference.dat"
KICK_DATA = "noise_kicks.dat"
KICK_TABLE = "noise_kicks.csv"
KICK_DENSITIES = "noise_kick_densities.csv"
KICK_SCHEDULE = "noise_kick_schedule.csv"
KICK_SENSITIVITIES = "noise_kick_sensitivities.csv"
READINGS = ("clk_sample0", "clk_sample1", "ref_c", "fb_c")
KICK_SETTLE_PERIODS = 20
KICK_WIDTH = 4e-12
# Room after a kick's last read edge before the next kick, as the edges of the kicked run at
# the held vctl still drift by up to 30 ps from the lock pass's, which places the kicks
KICK_GAP = 120e-12
KICK_LIMIT = 50e-12
READING_HYSTERESIS = 0.2
# Narrow bands for the node's current density referred to its kick source. The first is used
# and the other shows how white the density is.
DENSITY_FREQUENCIES = (300e6, 3e9)
DENSITY_USED = 0
DENSITY_SPAN = 0.02


def reading_key(name):
    return f"read_{name}"


@dataclass(frozen=True)
class KickKind:
    """A kind of noisy node, read from kicks at one node of the table.

    The kicks come at `offsets` from the node's crossing that leads to a rising edge of the
    first reading, each read at `edges` rising edges of every reading. A node with memory is
    kicked across the whole period and its sensitivity integrated over one period; any other
    over the window of its kicks, taken as zero outside. `repeats` are offsets kicked again at
    twice the charge, to check that the edges move in proportion. The table's nodes whose
    names match `members` take this kind's ratio of kick-based to stationary white variance."""

    name: str
    node: str
    readings: tuple
    charge: float
    offsets: tuple
    members: str
    edges: int = 1
    falling: bool = False
    memory: bool = False
    repeats: tuple = ()
    quiet: tuple = ()

    @property
    def reading(self):
        return self.readings[0]


PS = 1e-12
FC = 1e-15
# The interpolator and buffer nodes drive DC-coupled stages, so no kick of theirs reaches the
# line and one edge of the output reads each. The kinds that ring the line are read in ring
# slots further down.
KICK_KINDS = (
    KickKind("interpolator", "interpolator1", ("clk_sample1",), 0.15 * FC,
             tuple(offset * PS for offset in (-750, -550, -380, -240, -130, -40, 60, 200)), r"interpolator\d",
             repeats=(-130 * PS,), quiet=("ref_c", "fb_c")),
    KickKind("buffer first", "buffer1_first", ("clk_sample1",), 0.05 * FC,
             tuple(offset * PS for offset in (-500, -330, -200, -110, -40, 30, 120, 260)), r"buffer\d_first",
             repeats=(-110 * PS,), quiet=("ref_c", "fb_c")),
    KickKind("buffer second", "buffer1_second", ("clk_sample1",), 0.05 * FC,
             tuple(offset * PS for offset in (-450, -300, -180, -100, -40, 20, 90, 200)), r"buffer\d_second",
             quiet=("ref_c", "fb_c")),
    KickKind("buffer mirror", "buffer1_mirror", ("clk_sample1",), 0.05 * FC,
             tuple(offset * PS for offset in (-400, -250, -140, -70, -20, 40, 130)), r"buffer\d_mirror",
             falling=True, quiet=("ref_c", "fb_c")),
)


@dataclass(frozen=True)
class Kick:
    kind: KickKind
    offset: float
    charge: float
    time: float


def refined_crossings(time, signal, level, direction, hysteresis):
    """Crossings of level, each refined from the linear estimate to the root of the cubic
    through the two samples either side of it, so that two runs whose steps differ after a kick
    read alike."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    try:
        coarse = crossings(time, signal, level, direction, hysteresis)
    except EdgeError as error:
        raise NoiseBenchError(str(error)) from None
    refined = []
    for edge in coarse:
        index = int(np.clip(np.searchsorted(time, edge, side="right") - 1, 1, time.size - 3))
        span = slice(index - 1, index + 3)
        origin, scale = time[index], time[index + 1] - time[index]
        coefficients = np.polyfit((time[span] - origin) / scale, signal[span] - level, 3)
        roots = np.roots(coefficients)
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        refined.append(origin + scale * inside[0] if len(inside) == 1 else edge)
    return np.array(refined)


def node_crossings(time, signal, node, falling, start=0.0):
    """A node's crossings in the direction that leads to the reading's rising edge: at zero for
    a pair, at the middle of its range after start for a single node."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if node.minus:
        level = 0.0
    else:
        after = signal[time >= start]
        level = (after.max() + after.min()) / 2
    swing = np.ptp(signal[time >= start])
    return refined_crossings(time, signal, level, "falling" if falling else "rising", min(HYSTERESIS, swing / 4))


def reading_edges(data, name, vdd):
    return refined_crossings(data["time"], data[reading_key(name)], vdd / 2, "rising", READING_HYSTERESIS * vdd)


def last_phase(edges, period, what):
    if len(edges) < 2:
        raise NoiseBenchError(f"{what} has too few edges in the lock pass")
    return float(edges[-1] % period)


def kick_schedule(kinds, node_phases, reading_phases, period, start):
    """The kicks in time order, each kind after the one before: every kick at its offset from
    its node's crossing, in the first period that leaves the read edges of the kick before it
    behind. Returns the kicks and the time by which all their edges are read."""
    cursor = start
    kicks = []
    for kind in kinds:
        plan = [(offset, kind.charge) for offset in kind.offsets] + [(offset, 2 * kind.charge) for offset in kind.repeats]
        for offset, charge in plan:
            base = node_phases[kind.node] + offset
            time = base + math.ceil((cursor - base) / period) * period
            last = cursor
            for reading in set(kind.readings) | set(kind.quiet):
                phase = reading_phases[reading]
                first = phase + math.floor((time - phase) / period + 1) * period
                last = max(last, first + (kind.edges - 1) * period)
            kicks.append(Kick(kind, offset, charge, time))
            cursor = last + KICK_GAP
    return kicks, cursor


def pulse_lines(kicks, nodes_by_name):
    """The pulse file: for each kicked node a shape voltage of triangles of KICK_WIDTH whose
    area is the charge (1 V s for 1 C), and a transconductance of 1 S that drives it into the
    node, or into the pair as + into the first node and - out of the second."""
    lines = [f"* charge kicks, written by kaytap.noisebench"]
    sources = []
    for index, name in enumerate(dict.fromkeys(kick.kind.node for kick in kicks)):
        node = nodes_by_name[name]
        points = ["0 0"]
        for kick in sorted((kick for kick in kicks if kick.kind.node == name), key=lambda kick: kick.time):
            peak = 2 * kick.charge / KICK_WIDTH
            points += [f"{kick.time - KICK_WIDTH / 2:.6e} 0", f"{kick.time:.6e} {peak:.6e}",
                       f"{kick.time + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"vkickshape{index} kickshape{index} 0 pwl({' '.join(points)})")
        lines.append(f"gkick{index} {node.minus or '0'} {node.plus} kickshape{index} 0 1")
        sources.append(f"gkick{index}")
    return "\n".join(lines) + "\n", sources


def input_lines(kinds, nodes_by_name):
    """The sources run's inputs for the kick kinds: for each kicked node a current source of AC 1
    that injects as its kicks do, which no other analysis uses."""
    lines = ["* kick inputs for the noise analyses, written by kaytap.noisebench"]
    for index, kind in enumerate(kinds):
        node = nodes_by_name[kind.node]
        lines.append(f"ikickin{index} {node.minus or '0'} {node.plus} dc 0 ac 1")
    return "\n".join(lines) + "\n"


def density_file(index, band):
    return f"noise_kick_{index}_{band}.txt"


def density_analyses(kinds, nodes_by_name):
    """Control lines of the sources run for each kind's density: a narrow-band noise analysis at
    each of DENSITY_FREQUENCIES, referred to the kicked node's input source."""
    lines = []
    for index, kind in enumerate(kinds):
        node = nodes_by_name[kind.node]
        for band, frequency in enumerate(DENSITY_FREQUENCIES):
            low, high = frequency * (1 - DENSITY_SPAN / 2), frequency * (1 + DENSITY_SPAN / 2)
            lines.append(f"noise {node.expression} ikickin{index} lin 3 {low:.6g} {high:.6g} 1")
            lines.append(f"print all > {density_file(index, band)}")
            lines.append("destroy all")
    return "\n".join(lines)


def own_density(text, node, bandwidth):
    """The node's own devices' thermal current density (A^2/Hz, one-sided) from the input-referred
    totals of a narrow-band analysis."""
    thermal, _, _ = own_variance(device_totals(text, "inoise"), node)
    return thermal / bandwidth


def read_densities(folder, log, kinds, nodes_by_name):
    """{kind name: the kicked node's own thermal density at each of DENSITY_FREQUENCIES}, each
    analysis file removed once read."""
    if f"{MARK} end" not in log:
        raise NoiseBenchError("the kick density run did not reach its end mark")
    folder = Path(folder)
    densities = {}
    for index, kind in enumerate(kinds):
        row = []
        for band, frequency in enumerate(DENSITY_FREQUENCIES):
            path = folder / density_file(index, band)
            if not path.is_file():
                raise NoiseBenchError(f"no density analysis for {kind.node} at {frequency:g} Hz ({path.name})")
            row.append(own_density(path.read_text(errors="replace"), nodes_by_name[kind.node],
                                   frequency * DENSITY_SPAN))
            path.unlink()
        densities[kind.name] = row
    return densities


def kick_runs(values, folder, kicks, sources, nodes_by_name, vctl, band, periods, timeout):
    """The reference and kicked runs in one ngspice session: (reference data, kicked data, CPU s)."""
    folder = Path(folder)
    period = 1 / FREQUENCY
    write_point(folder, values["SIGNOFF_VDD"], band, vctl, 1.0, periods)
    kicked_nodes = [nodes_by_name[name] for name in dict.fromkeys(kick.kind.node for kick in kicks)]
    vectors = {reading_key(name): f"v({name})" for name in READINGS}
    vectors |= {f"kicked{index}": node.expression for index, node in enumerate(kicked_nodes)}
    runs = [({source: 0 for source in sources}, KICK_REFERENCE_DATA), ({source: 1 for source in sources}, KICK_DATA)]
    deck = kick_deck(values, folder, "noise_kicks.sp", vectors, runs)
    for name in (KICK_REFERENCE_DATA, KICK_DATA):
        (folder / name).unlink(missing_ok=True)
    log, cpu = simulate(deck, timeout)
    reference, kicked = read_kick_data(folder, log, list(vectors), periods)
    return reference, kicked, kicked_nodes, cpu


def kick_deck(values, folder, name, vectors, runs):
    """A kick deck whose runs each set the pulse sources' gains ({source: gain}) and write the
    vectors to a file of their own, one after the other in one ngspice session."""
    saved = sorted({node for expression in vectors.values() for node in re.findall(r"[\w.]+", expression[2:-1])})
    lets = "\n".join(f"let {key} = {expression}" for key, expression in vectors.items())
    blocks = []
    for gains, data in runs:
        alters = "\n".join(f"alter {source} gain={gain:g}" for source, gain in gains.items())
        blocks.append(f"{alters}\ntran 10p $&tstop 0 10p\n{lets}\nwrdata {data} {' '.join(vectors)}")
    return write_deck(folder, name, KICKS_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], {
        "@SAVES@": " ".join(f"v({node})" for node in saved), "@RUNS@": "\n".join(blocks), "@MARK@": MARK})


def read_kick_data(folder, log, names, periods):
    """The reference and kicked runs' data, each of which must reach the last period."""
    if f"{MARK} end" not in log:
        raise NoiseBenchError("the kick run did not reach its end mark")
    period = 1 / FREQUENCY
    runs = []
    for name in (KICK_REFERENCE_DATA, KICK_DATA):
        try:
            runs.append(read_wrdata(Path(folder) / name, names, min_rows=periods * 100,
                                    end_time=periods * period, end_tolerance=0.01 * period))
        except WaveformError as error:
            raise NoiseBenchError(str(error)) from None
    return runs


def reference_crossings(kicks, reference, kicked_nodes, period):
    """{node name: its crossings in the reference run after the settling periods}."""
    crossings_by_node = {}
    for index, node in enumerate(kicked_nodes):
        kind = next(kick.kind for kick in kicks if kick.kind.node == node.name)
        crossings_by_node[node.name] = node_crossings(reference["time"], reference[f"kicked{index}"], node,
                                                      kind.falling, KICK_SETTLE_PERIODS * period)
    return crossings_by_node


def kick_phases(kicks, crossings_by_node, period):
    """Each kick's time from its node's crossing in the reference run: the nearest crossing for a
    window, the last one before it, in [0, period), for a node with memory."""
    phases = []
    for kick in kicks:
        edges = crossings_by_node[kick.kind.node]
        if kick.kind.memory:
            before = edges[edges <= kick.time]
            if before.size == 0:
                raise NoiseBenchError(f"no crossing of {kick.kind.node} before a kick")
            phases.append(kick.time - before[-1])
        else:
            nearest = edges[np.argmin(np.abs(edges - kick.time))]
            phases.append(kick.time - nearest)
    return np.array(phases)


@dataclass
class KindReading:
    """What the kicks gave for one kind at its first reading, per unit of charge."""

    kind: KickKind
    phases: np.ndarray
    sensitivities: np.ndarray
    detector: np.ndarray = None
    repeats: list = field(default_factory=list)

    def variance(self, density, period, values=None):
        values = self.sensitivities if values is None else values
        return noise.white_variance(self.phases, values, period, density, window=not self.kind.memory)

    def integral(self, period, values=None):
        """Integral over the phases of the sum over edges of g^2, s^3/C^2."""
        values = self.sensitivities if values is None else values
        return self.variance(2.0, period, values)

    @property
    def peak(self):
        return float(np.max(np.abs(self.sensitivities)))

    @property
    def end_share(self):
        """Largest |g| at the window's two ends over the peak (a window's edges only)."""
        if self.kind.memory:
            return 0.0
        ends = np.abs(self.sensitivities[[0, -1]]).max()
        return float(ends / self.peak)


def read_kicks(kicks, reference, kicked, kicked_nodes, vdd, period):
    """{kind name: KindReading}, the residual shifts at quiet readings (s) and the edge counts."""
    edges = {}
    for name in READINGS:
        edges[name] = (reading_edges(kicked, name, vdd), reading_edges(reference, name, vdd))
        if edges[name][0].size != edges[name][1].size:
            raise noise.NoiseError(f"{name} has {edges[name][0].size} edges in the kicked run against "
                                   f"{edges[name][1].size} in the reference run, so an edge was lost or added")
    phases = kick_phases(kicks, reference_crossings(kicks, reference, kicked_nodes, period), period)
    times = np.array([kick.time for kick in kicks])
    if np.any(np.diff(times) <= 0):
        raise NoiseBenchError("the kicks are not in time order")
    rows = {}
    for position, kick in enumerate(kicks):
        others = np.delete(times, position)
        for name in kick.kind.readings:
            moved, still = edges[name]
            rows[(position, name)] = noise.reference_shifts([kick.time], [kick.charge], moved, still,
                                                            kick.kind.edges, KICK_LIMIT, others)[0]

    readings = {}
    for kind in dict.fromkeys(kick.kind for kick in kicks):
        base = sorted((position for position, kick in enumerate(kicks)
                       if kick.kind == kind and kick.charge == kind.charge), key=lambda position: phases[position])
        reading = KindReading(kind, phases[base], np.array([rows[(position, kind.reading)] for position in base]))
        if len(kind.readings) > 1:
            reading.detector = np.array([rows[(position, kind.readings[1])] for position in base])
        for offset in kind.repeats:
            once = next(position for position in base if math.isclose(kicks[position].offset, offset))
            twice = next(position for position, kick in enumerate(kicks) if kick.kind == kind
                         and kick.charge != kind.charge and math.isclose(kick.offset, offset))
            reading.repeats.append((offset, float(rows[(once, kind.reading)][0]),
                                    float(rows[(twice, kind.reading)][0])))
        readings[kind.name] = reading

    residual = []
    for position, kick in enumerate(kicks):
        end = times[position + 1] if position + 1 < len(kicks) else math.inf
        for name in kick.kind.quiet:
            moved, still = edges[name]
            span = (still > kick.time) & (still < end)
            residual += list((moved - still)[span])
    counts = {name: len(pair[1]) for name, pair in edges.items()}
    return readings, np.array(residual), counts


def kick_weight(kind, nodes_by_name):
    """How far an edge error of the kicked node moves its first reading, from the node table."""
    node = nodes_by_name[kind.node]
    weight = node.detector if kind.reading in ("ref_c", "fb_c") else node.outputs.get(kind.reading, 0.0)
    if weight == 0:
        raise NoiseBenchError(f"{kind.node} does not reach {kind.reading} in the node table")
    return weight


# ---------------------------------------------------------------- ring slots
#
# A kick into the line, a dummy stage or a gate node rings the held path for 20 periods and
# more (failure note noise-kicks-line-ring). These kinds are read in slots that wait the ring
# out, one kick of a kind a slot, and every edge that moves within the slot counts. All the
# kinds share the slots' times and one pulse file, each kicked run sets its own kinds' gains,
# and a single reference run with every gain at zero serves them all.

# The held path's edges at ss still drift by 13 ps between periods 20 and 30 and by under 1 ps
# after period 50 (run kicks3-ss), so the ring slots start there.
RING_SETTLE_PERIODS = 50
RING_SLOT_PERIODS = 30
RING_EDGES = 28
RING_OUTPUT = "clk_sample1"
RING_REFERENCE_DATA = "noise_ring_reference.dat"
RING_SCHEDULE = "noise_ring_schedule.csv"
RING_SENSITIVITIES = "noise_ring_sensitivities.csv"
RING_TABLE = "noise_ring.csv"
# Share of a kind's peak that an edge must move by to count as moved
RING_MOVED_SHARE = 0.05


@dataclass(frozen=True)
class RingKind:
    """A kind of noisy node, read from one kick a slot at one node of the table.

    The kicks come at `offsets` from the node's crossing that leads to a rising edge of the
    output (the last crossing before the kick for a node with memory, which is kicked across the
    whole period). Each is read at `edges` edges of the output and of the PFD, unless the node
    reaches only one of them. The table's nodes whose names match `members` take this kind's
    ratio of kick-based to stationary jitter."""

    name: str
    node: str
    charge: float
    offsets: tuple
    members: str
    falling: bool = False
    memory: bool = False
    output: bool = True
    detector: bool = True
    edges: int = RING_EDGES


GATE_PHASES = tuple(offset * PS for offset in (60, 330, 600, 870, 1140, 1410))
# A kick into a stage's output moves the output's rising edges from anywhere in the period: 600
# ps before the rising crossing it still moves the next edge by a third of the peak, and one
# near the falling crossing moves the duty, which the coupling capacitors carry to the next
# rising edges. The stages are therefore kicked across the period, densest before the crossing.
STAGE_PHASES = tuple(offset * PS for offset in (-640, -400, -220, -90, 40, 220, 450, 580, 700, 800, 900))
RING_KINDS = (
    RingKind("line stages", "stage2", 0.5 * FC, STAGE_PHASES, r"stage\d", memory=True),
    RingKind("dummy stages", "dummy2", 0.5 * FC, STAGE_PHASES, r"dummy\d", memory=True),
    RingKind("gate resistors", "stage2_gate", 0.25 * FC, GATE_PHASES, r"(stage|dummy)\d_gate|dcc", memory=True),
    RingKind("interpolator gates", "interpolator1_early_gate", 0.25 * FC, GATE_PHASES,
             r"interpolator\d_(early|late)_gate", memory=True, detector=False),
    # The converter's later inverters trip up to 500 ps after its first stage's crossing. It
    # drives its reading through DC-coupled inverters and moves one edge alone (under 0.1 ps/fC
    # on the later edges against 2.2 on the first in the slot of run kicks3-ss without a gate
    # kick), so one edge is read. That keeps the interpolator's gate kicks off its reading, which
    # share its run and reach the line through the gates' coupling capacitors.
    RingKind("converters", "converter0", 0.1 * FC,
             tuple(offset * PS for offset in (-450, -280, -160, -20, 150, 330, 520)), r"converter\d", falling=True,
             output=False, edges=1),
)
# Kicked runs, the gain of each kind's kicks in them, and the readings that none of their
# kicks reaches, which give the residual of the subtraction. The interpolator's gates reach only
# the output and the converter only the PFD, so they share a run. The dummy stages run again at
# twice the charge to check that the edges move in proportion, as theirs is the largest ring
# and they lie ahead of tap 0, whose duty the dcc reads through its limiters.
RING_RUNS = (("stages", {"line stages": 1.0}, ()), ("dummies", {"dummy stages": 1.0}, ()),
             ("gates", {"gate resistors": 1.0}, ()),
             ("downstream", {"interpolator gates": 1.0, "converters": 1.0}, ("clk_sample0",)),
             ("dummies_double", {"dummy stages": 2.0}, ()))

ALL_KINDS = KICK_KINDS + RING_KINDS


def kind_of(node, kinds=ALL_KINDS):
    matches = [kind for kind in kinds if re.fullmatch(kind.members, node.name)]
    if len(matches) != 1:
        raise NoiseBenchError(f"{node.name} belongs to {len(matches)} kick kinds")
    return matches[0]


def ring_data(run):
    return f"noise_ring_{run}.dat"


def ring_schedule(kinds, node_phases, period, start, slot_periods=RING_SLOT_PERIODS):
    """The kicks in time order: in slot s, which starts s slots after start, each kind's kick at
    its s-th offset from its node's crossing, in the first period of the slot. Returns the kicks,
    the slots' start times and the end of the last slot."""
    slots = max(len(kind.offsets) for kind in kinds)
    starts = start + np.arange(slots) * slot_periods * period
    kicks = []
    for slot, slot_start in enumerate(starts):
        for kind in kinds:
            if slot >= len(kind.offsets):
                continue
            base = node_phases[kind.node] + kind.offsets[slot]
            time = base + math.ceil((slot_start - base) / period) * period
            kicks.append(Kick(kind, kind.offsets[slot], kind.charge, time))
    kicks.sort(key=lambda kick: kick.time)
    return kicks, starts, float(starts[-1] + slot_periods * period)


def detector_pairs(reference_ref, reference_fb):
    """Indices (ref_c, fb_c) of the edge pairs that the PFD compares: each fb_c edge with the
    nearest ref_c edge, both taken from the reference run."""
    reference_ref = np.asarray(reference_ref, dtype=float)
    reference_fb = np.asarray(reference_fb, dtype=float)
    if reference_ref.size < 2 or reference_fb.size < 2:
        raise NoiseBenchError("ref_c or fb_c has too few edges to pair")
    nearest = np.clip(np.searchsorted(reference_ref, reference_fb), 1, reference_ref.size - 1)
    nearest = np.where(np.abs(reference_ref[nearest - 1] - reference_fb) < np.abs(reference_ref[nearest] - reference_fb),
                       nearest - 1, nearest)
    if np.any(np.diff(nearest) != 1):
        raise NoiseBenchError("the PFD's pairs of ref_c and fb_c edges skip or repeat an edge")
    return nearest, np.arange(reference_fb.size)


def ring_sequences(kick_times, charges, times, shifts, slot_ends, count, limit):
    """Per kick the shifts (s/C) of the first `count` reading times after it, which must all come
    before its slot ends. `times` are the reading's times in the reference run and `shifts` the
    kicked run's shifts against them; a shift past limit is taken for a lost or added edge."""
    times = np.asarray(times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if times.shape != shifts.shape or times.ndim != 1:
        raise NoiseBenchError("a reading's times and shifts differ in shape")
    rows = []
    for time, charge, end in zip(kick_times, charges, slot_ends):
        first = int(np.searchsorted(times, time, side="right"))
        if first + count > times.size or times[first + count - 1] >= end:
            raise NoiseBenchError(f"the kick at {time * 1e9:.3f} ns has fewer than {count} edges in its slot")
        rows.append(noise.per_charge(shifts[first:first + count], charge, limit, NoiseBenchError))
    return np.array(rows)


def ring_readings(reference, kicked, vdd):
    """Per run the reference times and the kicked run's shifts of the output and of the PFD:
    {"output": (times, shifts), "detector": (times, shifts), name: (times, shifts) of each reading}.
    The runs must have the same edges at every reading."""
    edges = {}
    for name in READINGS:
        moved, still = reading_edges(kicked, name, vdd), reading_edges(reference, name, vdd)
        if moved.size != still.size:
            raise noise.NoiseError(f"{name} has {moved.size} edges in the kicked run against {still.size} in the "
                                   "reference run, so an edge was lost or added")
        edges[name] = (still, moved - still)
    ref_index, fb_index = detector_pairs(edges["ref_c"][0], edges["fb_c"][0])
    pair_times = np.maximum(edges["ref_c"][0][ref_index], edges["fb_c"][0][fb_index])
    pair_shifts = edges["fb_c"][1][fb_index] - edges["ref_c"][1][ref_index]
    return edges | {"output": edges[RING_OUTPUT], "detector": (pair_times, pair_shifts)}


@dataclass
class RingReading:
    """What one kind's kicks gave, per unit of charge: the kick phases, and g[phase, edge] at the
    output and at the PFD (zeros where the kind reaches only one of them)."""

    kind: RingKind
    phases: np.ndarray
    output: np.ndarray
    detector: np.ndarray

    def response(self, density, period):
        return noise.KickResponse(self.phases, self.output, self.detector, density, period,
                                  window=not self.kind.memory)

    @property
    def peak(self):
        return float(max(np.max(np.abs(self.output)), np.max(np.abs(self.detector))))

    def moved_edges(self, values):
        """How many edges any kick moves by more than RING_MOVED_SHARE of the kind's peak."""
        moved = np.any(np.abs(values) > RING_MOVED_SHARE * self.peak, axis=0)
        return int(np.nonzero(moved)[0][-1] + 1) if np.any(moved) else 0

    def tail(self, values):
        """Largest mean |g| of a kick's last three edges, over the peak: what the slot cuts off
        (nan for a kind read at fewer edges than a slot holds)."""
        if values.shape[1] < RING_EDGES:
            return math.nan
        return float(np.max(np.mean(np.abs(values[:, -3:]), axis=1)) / self.peak)


def ring_kind_reading(kind, kicks, readings, phases, gain, bounds):
    """One kind's RingReading from its kicks in one kicked run at that run's gain; bounds are the
    slots' start times and the end of the last slot."""
    own = sorted((position for position, kick in enumerate(kicks) if kick.kind == kind),
                 key=lambda position: phases[position])
    if not own:
        raise NoiseBenchError(f"no kick of {kind.name} in the schedule")
    bounds = np.asarray(bounds, dtype=float)
    kick_times = np.array([kicks[position].time for position in own])
    ends = [bounds[bounds > time][0] if np.any(bounds > time) else -math.inf for time in kick_times]
    charges = np.array([kicks[position].charge * gain for position in own])
    values = {}
    for side, reached in (("output", kind.output), ("detector", kind.detector)):
        if reached:
            values[side] = ring_sequences(kick_times, charges, *readings[side], ends, kind.edges, KICK_LIMIT)
        else:
            values[side] = np.zeros((len(own), kind.edges))
    return RingReading(kind, np.asarray(phases, dtype=float)[own], values["output"], values["detector"])


def ring_vectors(kicked_nodes):
    vectors = {reading_key(name): f"v({name})" for name in READINGS}
    return vectors | {f"kicked{index}": node.expression for index, node in enumerate(kicked_nodes)}


def write_schedule(path, kicks):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["kind", "node", "offset_ps", "charge_fc", "time_s"])
        for kick in kicks:
            writer.writerow([kick.kind.name, kick.kind.node, f"{kick.offset * 1e12:.1f}", f"{kick.charge * 1e15:g}",
                             f"{kick.time:.6e}"])


def ring_prepare(values, folder, kinds, node_phases, nodes_by_name, vctl, band):
    """The ring stage's schedule, pulse file and point file: (kicks, slot bounds, periods, pulse
    sources by node, kicked nodes)."""
    folder = Path(folder)
    period = 1 / FREQUENCY
    kicks, starts, end = ring_schedule(kinds, node_phases, period, RING_SETTLE_PERIODS * period)
    periods = math.ceil(end / period) + 1
    pulses, sources = pulse_lines(kicks, nodes_by_name)
    (folder / KICK_PULSES).write_text(pulses)
    write_schedule(folder / RING_SCHEDULE, kicks)
    write_point(folder, values["SIGNOFF_VDD"], band, vctl, 1.0, periods)
    kicked_nodes = [nodes_by_name[name] for name in dict.fromkeys(kick.kind.node for kick in kicks)]
    by_node = dict(zip((node.name for node in kicked_nodes), sources))
    bounds = np.append(starts, end)
    return kicks, bounds, periods, by_node, kicked_nodes


def ring_run(values, folder, run, gains, kinds, by_node, kicked_nodes, periods, timeout):
    """One run of the ring stage in an ngspice session of its own, the reference (run None) or a
    kicked run with {kind name: gain}: its data and CPU seconds."""
    folder = Path(folder)
    names = {kind.name: kind for kind in kinds}
    unknown = set(gains) - set(names)
    if unknown:
        raise NoiseBenchError(f"no ring kind {sorted(unknown)[0]}")
    settings_by_source = {source: 0.0 for source in by_node.values()}
    for name, gain in gains.items():
        settings_by_source[by_node[names[name].node]] = gain
    data = RING_REFERENCE_DATA if run is None else ring_data(run)
    vectors = ring_vectors(kicked_nodes)
    deck = kick_deck(values, folder, f"noise_ring_{run or 'reference'}.sp", vectors, [(settings_by_source, data)])
    (folder / data).unlink(missing_ok=True)
    log, cpu = simulate(deck, timeout)
    if f"{MARK} end" not in log:
        raise NoiseBenchError(f"the ring run {run or 'reference'} did not reach its end mark")
    try:
        result = read_wrdata(folder / data, list(vectors), min_rows=periods * 100, end_time=periods / FREQUENCY,
                             end_tolerance=0.01 / FREQUENCY)
    except WaveformError as error:
        raise NoiseBenchError(str(error)) from None
    return result, cpu


def load_ring_data(folder, run, kicked_nodes, periods):
    """A finished ring run's data from its file, which must reach the last period."""
    data = RING_REFERENCE_DATA if run is None else ring_data(run)
    try:
        return read_wrdata(Path(folder) / data, list(ring_vectors(kicked_nodes)), min_rows=periods * 100,
                           end_time=periods / FREQUENCY, end_tolerance=0.01 / FREQUENCY)
    except WaveformError as error:
        raise NoiseBenchError(str(error)) from None


def band_white(source, output):
    """A source's white variance (s^2) at the output over the band, at the loop bandwidth limit
    that passes more of it."""
    _, parts = noise.output_jitter([source], FREQUENCY, output.position)
    return parts[source.name][0]


def ring_collect(kicks, bounds, reference, kicked_runs, kicked_nodes, vdd, runs=RING_RUNS, kinds=RING_KINDS):
    """Every run against the reference: ({(run, kind name): RingReading}, the shifts at the runs'
    quiet readings (s), whether each run took the reference's steps up to the first kick)."""
    period = 1 / FREQUENCY
    kinds_by_name = {kind.name: kind for kind in kinds}
    phases = kick_phases(kicks, reference_crossings(kicks, reference, kicked_nodes, period), period)
    first = min(kick.time for kick in kicks)
    before = reference["time"][reference["time"] < first]

    readings, residual, same = {}, [], {}
    for run, gains, quiet in runs:
        data = kicked_runs[run]
        same[run] = bool(before.size <= data["time"].size and np.array_equal(before, data["time"][:before.size]))
        shifts = ring_readings(reference, data, vdd)
        for name, gain in gains.items():
            readings[(run, name)] = ring_kind_reading(kinds_by_name[name], kicks, shifts, phases, gain, bounds)
        for name in quiet:
            times, moved = shifts[name]
            residual += list(moved[times > first])
    return readings, np.array(residual), same


def merged_readings(parts):
    """One RingReading of a kind from readings of it at other phases (in other schedules)."""
    kind = parts[0].kind
    phases = np.concatenate([part.phases for part in parts])
    order = np.argsort(phases)
    return RingReading(kind, phases[order], np.concatenate([part.output for part in parts])[order],
                       np.concatenate([part.detector for part in parts])[order])


def ring_figures(folder, kicks, bounds, reference, kicked_runs, kicked_nodes, nodes, stationary, densities, vdd,
                 runs=RING_RUNS, kinds=RING_KINDS, output=OUTPUTS[1]):
    """The ring stage's figures from the reference run and the kicked runs ({run: data}):
    (kind rows, {kind name: ratio of kick-based to stationary white variance at the output},
    report). Each kind is read from the first run that kicks it at gain 1."""
    readings, residual, same = ring_collect(kicks, bounds, reference, kicked_runs, kicked_nodes, vdd, runs, kinds)
    return ring_rows(folder, readings, residual, same, nodes, stationary, densities, runs, kinds, output)


def ring_rows(folder, readings, residual, same, nodes, stationary, densities, runs=RING_RUNS, kinds=RING_KINDS,
              output=OUTPUTS[1]):
    """The figures of ring_figures from the readings of ring_collect."""
    folder = Path(folder)
    period = 1 / FREQUENCY
    nodes_by_name = {node.name: node for node in nodes}
    if residual.size == 0:
        raise NoiseBenchError("no quiet reading to read the residual from")
    rows, ratios = [], {}
    with open(folder / RING_SENSITIVITIES, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["run", "kind", "node", "side", "phase_ps"] + [f"g{edge}_ps_per_fc" for edge in range(RING_EDGES)])
        for (run, name), reading in readings.items():
            for side in ("output", "detector"):
                for phase, row in zip(reading.phases, getattr(reading, side)):
                    writer.writerow([run, name, reading.kind.node, side, f"{phase * 1e12:.1f}"]
                                    + [f"{value * 1e-3:.5f}" for value in row])
    for kind in kinds:
        run = next(run for run, gains, _ in runs if gains.get(kind.name) == 1.0)
        reading = readings[(run, kind.name)]
        node = nodes_by_name[kind.node]
        density = densities[kind.name][DENSITY_USED]
        response = reading.response(density, period)
        kicked = band_white(noise.Source(kind.node, response=response), output)
        still = band_white(sources_for(node, output, stationary[kind.node], 0.0), output)
        first_edge = noise.KickResponse(reading.phases, reading.output[:, :1], reading.detector[:, :1], density,
                                        period, window=not kind.memory)
        ratios[kind.name] = kicked / still
        row = {"kind": kind.name, "node": kind.node, "run": run, "kicks": len(reading.phases),
               "charge_fc": kind.charge * 1e15, "peak_g_ps_per_fc": reading.peak * 1e-3,
               "output_edges_moved": reading.moved_edges(reading.output),
               "detector_edges_moved": reading.moved_edges(reading.detector),
               "output_integral_g2_ps2_ns_per_fc2": response.variance(reading.output) * 2 / density * 1e3,
               "detector_integral_g2_ps2_ns_per_fc2": response.variance(reading.detector) * 2 / density * 1e3,
               "output_tail_share": reading.tail(reading.output), "detector_tail_share": reading.tail(reading.detector),
               "density_a2_per_hz": density,
               "output_jitter_kicks_ps": math.sqrt(kicked) * 1e12,
               "output_jitter_first_edge_ps": math.sqrt(band_white(noise.Source(kind.node, response=first_edge),
                                                                   output)) * 1e12,
               "output_jitter_stationary_ps": math.sqrt(still) * 1e12,
               "ratio": math.sqrt(ratios[kind.name])}
        for other, gains, _ in runs:
            gain = gains.get(kind.name)
            if other == run or gain is None:
                continue
            again = readings[(other, kind.name)]
            match = [int(np.argmin(np.abs(reading.phases - phase))) for phase in again.phases]
            if np.max(np.abs(reading.phases[match] - again.phases)) > 1e-12:
                raise NoiseBenchError(f"{kind.name} was kicked at other phases in run {other}")
            once = np.concatenate([reading.output[match].ravel(), reading.detector[match].ravel()])
            twice = np.concatenate([again.output.ravel(), again.detector.ravel()])
            row[f"linearity_at_{gain:g}x"] = float(np.dot(once, twice) / np.dot(once, once))
            row[f"linearity_peak_at_{gain:g}x"] = float(twice[np.argmax(np.abs(once))] / once[np.argmax(np.abs(once))])
        rows.append(row)
    with open(folder / RING_TABLE, "w", newline="") as table:
        columns = list(dict.fromkeys(key for row in rows for key in row))
        writer = csv.DictWriter(table, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    report = {"ring_residual_rms_ps": float(np.sqrt(np.mean(residual ** 2))) * 1e12,
              "ring_residual_max_ps": float(np.max(np.abs(residual))) * 1e12, "ring_residual_edges": int(residual.size),
              "ring_same_steps_before_kicks": all(same.values())}
    return rows, ratios, report


def lock_phases(lock_data, nodes, kinds):
    """{node name: phase in [0, T)} of each kind's node's last crossing in the lock pass."""
    period = 1 / FREQUENCY
    nodes_by_name = {node.name: node for node in nodes}
    index_of = {node.name: index for index, node in enumerate(nodes)}
    start = lock_data["time"][-1] - READ_PERIODS * period
    phases = {}
    for kind in kinds:
        signal = lock_data[f"n{index_of[kind.node]}"]
        phases[kind.node] = last_phase(node_crossings(lock_data["time"], signal, nodes_by_name[kind.node],
                                                      kind.falling, start), period, kind.node)
    return phases


def kicks(values, folder, band, vctl, lock_data, nodes, stationary, densities, timeout, kinds=KICK_KINDS):
    """The kick stage: each kind's impulse sensitivity and white edge variance from one edge of
    its kicks, and its ratio to the stationary estimate. Returns (kind rows, {kind name: ratio of
    white variances}, report, CPU by run)."""
    folder = Path(folder)
    vdd = values["SIGNOFF_VDD"]
    period = 1 / FREQUENCY
    nodes_by_name = {node.name: node for node in nodes}

    # placement from the lock pass
    node_phases = lock_phases(lock_data, nodes, kinds)
    reading_phases = {name: last_phase(reading_edges(lock_data, name, vdd), period, name) for name in READINGS}
    schedule, end = kick_schedule(kinds, node_phases, reading_phases, period, KICK_SETTLE_PERIODS * period)
    periods = math.ceil(end / period) + 1
    print(f"noisebench: {len(schedule)} kicks over {periods} periods", file=sys.stderr)

    # runs
    pulses, sources = pulse_lines(schedule, nodes_by_name)
    (folder / KICK_PULSES).write_text(pulses)
    write_schedule(folder / KICK_SCHEDULE, schedule)
    cpu = {}
    reference, kicked, kicked_nodes, cpu["kicks_cpu_s"] = kick_runs(values, folder, schedule, sources,
                                                                    nodes_by_name, vctl, band, periods, 2 * timeout)
    rows, ratios, report = kick_figures(folder, schedule, reference, kicked, kicked_nodes, lock_data, nodes,
                                        stationary, densities, vdd, kinds)
    report["periods"] = periods
    return rows, ratios, report, cpu


def ring_kicks(values, folder, band, vctl, lock_data, nodes, stationary, densities, timeout, kinds=RING_KINDS,
               runs=RING_RUNS):
    """The ring stage: the reference run and each kicked run in an ngspice session of its own,
    and each kind's figures. Returns (kind rows, {kind name: ratio}, report, CPU by run)."""
    folder = Path(folder)
    nodes_by_name = {node.name: node for node in nodes}
    kicks, bounds, periods, by_node, kicked_nodes = ring_prepare(values, folder, kinds,
                                                                 lock_phases(lock_data, nodes, kinds), nodes_by_name,
                                                                 vctl, band)
    print(f"noisebench: {len(kicks)} ring kicks over {periods} periods in {len(runs)} kicked runs", file=sys.stderr)
    cpu = {}
    reference, cpu["ring_reference_cpu_s"] = ring_run(values, folder, None, {}, kinds, by_node, kicked_nodes,
                                                      periods, 2 * timeout)
    kicked_runs = {}
    for run, gains, _ in runs:
        kicked_runs[run], cpu[f"ring_{run}_cpu_s"] = ring_run(values, folder, run, gains, kinds, by_node,
                                                              kicked_nodes, periods, 2 * timeout)
    rows, ratios, report = ring_figures(folder, kicks, bounds, reference, kicked_runs, kicked_nodes, nodes,
                                        stationary, densities, values["SIGNOFF_VDD"], runs, kinds)
    report["ring_periods"] = periods
    return rows, ratios, report, cpu


def kick_figures(folder, schedule, reference, kicked, kicked_nodes, lock_data, nodes, stationary, densities, vdd,
                 kinds=KICK_KINDS):
    """The kick stage's figures from its two runs: (kind rows, {kind name: ratio}, report)."""
    folder = Path(folder)
    period = 1 / FREQUENCY
    nodes_by_name = {node.name: node for node in nodes}
    index_of = {node.name: index for index, node in enumerate(nodes)}

    # sensitivities and variances
    readings, residual, counts = read_kicks(schedule, reference, kicked, kicked_nodes, vdd, period)
    rows, ratios = [], {}
    with open(folder / KICK_SENSITIVITIES, "w", newline="") as table:
        writer = csv.writer(table)
        width = max(reading.sensitivities.shape[1] for reading in readings.values())
        writer.writerow(["kind", "node", "phase_ps", "charge_fc"] + [f"g{edge}_ps_per_fc" for edge in range(width)])
        for kind in kinds:
            reading = readings[kind.name]
            for phase, row in zip(reading.phases, reading.sensitivities):
                writer.writerow([kind.name, kind.node, f"{phase * 1e12:.1f}", f"{kind.charge * 1e15:g}"]
                                + [f"{value * 1e-3:.5f}" for value in row])
    for kind in kinds:
        reading = readings[kind.name]
        density = densities[kind.name][DENSITY_USED]
        weight = kick_weight(kind, nodes_by_name)
        white = reading.variance(density, period) / weight ** 2
        white_stationary = stationary[kind.node]
        ratios[kind.name] = white / white_stationary
        row = {"kind": kind.name, "node": kind.node, "reading": kind.reading, "kicks": len(reading.phases),
               "charge_fc": kind.charge * 1e15, "peak_g_ps_per_fc": reading.peak * 1e-3,
               "integral_g2_ps2_ns_per_fc2": reading.integral(period) * 1e3,
               "end_share": reading.end_share,
               "density_a2_per_hz": density,
               "density_spread": max(densities[kind.name]) / min(densities[kind.name]),
               "white_edge_kicks_ps": math.sqrt(white) * 1e12,
               "white_edge_stationary_ps": math.sqrt(white_stationary) * 1e12,
               "ratio": math.sqrt(ratios[kind.name])}
        if reading.detector is not None:
            row["detector_over_output"] = math.sqrt(reading.integral(period, reading.detector)
                                                    / reading.integral(period))
        for offset, once, twice in reading.repeats:
            row[f"linearity_at_{offset * 1e12:.0f}ps"] = twice / once
        rows.append(row)
    # the held path against the lock pass: each kicked node's slope over the first periods of kicks
    slopes = []
    for index, node in enumerate(kicked_nodes):
        span = reference["time"] <= (KICK_SETTLE_PERIODS + READ_PERIODS) * period
        held = node_slope(reference["time"][span], reference[f"kicked{index}"][span], period,
                          level=0.0 if node.minus else None)
        locked = node_slope(lock_data["time"], lock_data[f"n{index_of[node.name]}"], period,
                            level=0.0 if node.minus else None)
        slopes.append(abs(held / locked - 1))
    first = schedule[0].time
    before = reference["time"][reference["time"] < first]
    same = before.size <= kicked["time"].size and np.array_equal(before, kicked["time"][:before.size])
    report = {"kicks": len(schedule), "edges": counts, "same_steps_before_kicks": same,
              "steps": (reference["time"].size, kicked["time"].size),
              "residual_rms_ps": float(np.sqrt(np.mean(residual ** 2))) * 1e12 if residual.size else math.nan,
              "residual_max_ps": float(np.max(np.abs(residual))) * 1e12 if residual.size else math.nan,
              "residual_edges": int(residual.size), "slope_change_pct": 100 * max(slopes)}
    if residual.size == 0:
        raise NoiseBenchError("no quiet edge to read the residual from")
    return rows, ratios, report


def run(arguments):
    values = settings()
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = values["SIGNOFF_VDD"]
    period = 1 / FREQUENCY
    nodes = node_table()

    # 1. lock passes
    band, vctl, data, cpu = find_lock(values, folder, nodes, arguments.timeout, READINGS if arguments.kicks else ())
    slopes = [node_slope(data["time"], data[f"n{index}"], period, level=0.0 if node.minus else None)
              for index, node in enumerate(nodes)]

    # 2. sources
    write_point(folder, vdd, band, vctl, 1.0, 1)
    nodes_by_name = {node.name: node for node in nodes}
    inputs = input_lines(ALL_KINDS, nodes_by_name) if arguments.kicks else ""
    extra = density_analyses(ALL_KINDS, nodes_by_name) if arguments.kicks else ""
    deck = write_deck(folder, "noise_sources.sp", SOURCES_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      {"@ANALYSES@": noise_analyses(nodes, extra), "@INPUTS@": inputs})
    log, cpu["sources_cpu_s"] = simulate(deck, arguments.timeout)
    blocks = read_analyses(folder, log, len(nodes))
    densities = read_densities(folder, log, ALL_KINDS, nodes_by_name) if arguments.kicks else None
    if densities:
        with open(folder / KICK_DENSITIES, "w", newline="") as table:
            writer = csv.writer(table)
            writer.writerow(["kind", "node"] + [f"a2_per_hz_at_{frequency:g}" for frequency in DENSITY_FREQUENCIES])
            for kind in ALL_KINDS:
                writer.writerow([kind.name, kind.node] + [f"{value:.6e}" for value in densities[kind.name]])

    # 3. the budget
    rows, readings = [], []
    flicker_span = math.log(FLICKER_SWEEP[1] / FLICKER_SWEEP[0])
    for index, node in enumerate(nodes):
        thermal, _, count = own_variance(device_totals(blocks[(index, "thermal")]), node)
        _, flicker_total, _ = own_variance(device_totals(blocks[(index, "flicker")]), node)
        white = thermal / slopes[index] ** 2
        flicker_k = flicker_total / flicker_span / slopes[index] ** 2
        readings.append((node, white, flicker_k))
        rows.append({"node": node.name, "group": node.group, "devices": count,
                     "slope_v_per_ns": slopes[index] * 1e-9, "thermal_uv": math.sqrt(thermal) * 1e6,
                     "white_edge_ps": math.sqrt(white) * 1e12, "flicker_edge_at_1hz_s2": flicker_k})

    jitters, parts_by_output = {}, {}
    for output in OUTPUTS:
        sources = [source for source in (sources_for(node, output, white, flicker)
                                         for node, white, flicker in readings) if source]
        jitters[output.name], parts_by_output[output.name] = noise.output_jitter(sources, FREQUENCY, output.position)
    worst, jitter = noise.worst_output(jitters)
    parts = parts_by_output[worst]

    with open(folder / SOURCES_TABLE, "w", newline="") as table:
        columns = list(rows[0]) + [f"{worst}_thermal_ps2", f"{worst}_flicker_ps2"]
        writer = csv.DictWriter(table, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            thermal_part, flicker_part = parts.get(row["node"], (0.0, 0.0))
            writer.writerow(row | {f"{worst}_thermal_ps2": thermal_part * 1e24,
                                   f"{worst}_flicker_ps2": flicker_part * 1e24})
    write_phase_noise(folder / PHASE_NOISE_TABLE, readings, next(o for o in OUTPUTS if o.name == worst), worst, band)

    print(f"jitter_ps = {jitter * 1e12:.4f}")
    for name, value in jitters.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"thermal_ps = {math.sqrt(sum(part[0] for part in parts.values())) * 1e12:.4f}")
    print(f"flicker_ps = {math.sqrt(sum(part[1] for part in parts.values())) * 1e12:.4f}")
    total = sum(sum(part) for part in parts.values())
    for group in sorted({node.group for node in nodes}):
        share = sum(sum(parts.get(node.name, (0.0, 0.0))) for node in nodes if node.group == group)
        print(f"share_{group.replace(' ', '_')}_pct = {100 * share / total:.2f}")
    if arguments.kicks:
        stationary = {node.name: white for node, white, _ in readings}
        for node in nodes:
            kind_of(node)
        kick_rows, ratios, report, kick_cpu = kicks(values, folder, band, vctl, data, nodes, stationary, densities,
                                                    arguments.timeout)
        cpu |= kick_cpu
        ring_rows, ring_ratios, ring_report, ring_cpu = ring_kicks(values, folder, band, vctl, data, nodes, stationary,
                                                                   densities, arguments.timeout)
        cpu |= ring_cpu
        print_kicks(folder, kick_rows, ring_rows, ratios | ring_ratios, report | ring_report, readings)
    print(f"band = {band}")
    print(f"vctl_v = {vctl:.4f}")
    for name, value in cpu.items():
        print(f"{name} = {value:.2f}")
    print(f"total_cpu_s = {sum(cpu.values()):.2f}")
    print(f"noisebench: an estimate from .noise at the crossing bias over each node's slope; left out: "
          f"{'; '.join(LEFT_OUT)}", file=sys.stderr)


def kick_jitters(readings, ratios):
    """{output name: (jitter, parts)} with each node's white edge variance scaled by its kind's
    ratio of kick-based to stationary white variance, and its flicker left as it is."""
    jitters = {}
    for output in OUTPUTS:
        sources = [source for source in (sources_for(node, output, white * ratios[kind_of(node).name], flicker)
                                         for node, white, flicker in readings) if source]
        jitters[output.name] = noise.output_jitter(sources, FREQUENCY, output.position)
    return jitters


def print_kicks(folder, rows, ring_rows, ratios, report, readings):
    """The kick stage's table, and the jitter with each node's white edge variance from its kind's
    kicks in place of its stationary one."""
    columns = list(dict.fromkeys(key for row in rows for key in row))
    with open(Path(folder) / KICK_TABLE, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    jitters = kick_jitters(readings, ratios)
    worst, jitter = noise.worst_output({name: value for name, (value, _) in jitters.items()})
    parts = jitters[worst][1]
    print(f"kicks_jitter_ps = {jitter * 1e12:.4f}")
    for name, (value, _) in jitters.items():
        print(f"kicks_jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"kicks_thermal_ps = {math.sqrt(sum(part[0] for part in parts.values())) * 1e12:.4f}")
    print(f"kicks_flicker_ps = {math.sqrt(sum(part[1] for part in parts.values())) * 1e12:.4f}")
    for row in rows + ring_rows:
        key = row["kind"].replace(" ", "_")
        print(f"kicks_ratio_{key} = {row['ratio']:.4f}")
    for key, value in report.items():
        if isinstance(value, (dict, tuple)):
            continue
        print(f"kicks_{key} = {value:.4g}" if isinstance(value, float) else f"kicks_{key} = {value}")


def write_phase_noise(path, readings, output, name, band):
    """Phase noise by group at the worst output, each source at the loop bandwidth limit that
    passes more of it, for the plot."""
    frequencies = noise.frequency_grid(points_per_decade=20)
    fractions = [noise.loop_fraction(bandwidth, FREQUENCY) for bandwidth in noise.BANDWIDTH_LIMITS]
    groups = {}
    for node, white, flicker in readings:
        source = sources_for(node, output, white, flicker)
        if source is None:
            continue
        densities = noise.worse_density(source, frequencies, fractions, FREQUENCY, output.position)
        groups[node.group] = groups.get(node.group, 0.0) + sum(densities)
    with open(path, "w", newline="") as table:
        table.write(f"# phase noise by source at {name}, band {band}, dBc/Hz (estimate, kaytap.noisebench)\n")
        writer = csv.writer(table)
        writer.writerow(["frequency_hz"] + sorted(groups))
        levels = {group: noise.phase_noise_dbc(density, FREQUENCY) for group, density in groups.items()}
        for index, frequency in enumerate(frequencies):
            writer.writerow([f"{frequency:.6g}"] + [f"{levels[group][index]:.3f}" for group in sorted(groups)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.noisebench")
    parser.add_argument("--timeout", type=float, default=1500, help="seconds a single ngspice run may take")
    parser.add_argument("--kicks", action="store_true",
                        help="also read each kind of node's impulse sensitivity from charge kicks")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (BenchError, NoiseBenchError, noise.NoiseError, loop.LoopError, EdgeError) as error:
        print(f"noisebench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
