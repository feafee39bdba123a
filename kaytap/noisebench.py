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
so for a node faster than its edge it counts more than moves the edge. The charge kicks that
would give each node's impulse sensitivity were tried and are not run (doc Noise budget).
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
TOTAL_LINE = re.compile(r"^\s*onoise_total(?:_[a-z])?\.(?:[a-z]\.)?(\S+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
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


def device_totals(text):
    """{device path: (thermal variance, flicker variance)} in V^2 from `print all` of an
    integrated noise plot: each device's components, its own totals left out. A part that is
    not a finite non-negative number is kept as nan."""
    parts = {}
    for line in text.splitlines():
        match = TOTAL_LINE.match(line)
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


def lock_pass(values, folder, band, nodes, timeout):
    """One lock pass in a band: (error in s, vctl, data, CPU seconds)."""
    period = 1 / FREQUENCY
    vectors = {"x0": "v(tap0p,tap0n)", "x4": "v(tap4p,tap4n)", "vint": "v(vint)"}
    vectors |= {f"n{index}": node.expression for index, node in enumerate(nodes)}
    data, cpu = transient(values, folder, f"noise_lock_band{band}", band, LOCK_START * values["SIGNOFF_VDD"] / 1.8,
                          LOCK_ENABLE_PERIODS * period, LOCK_PERIODS, vectors, timeout)
    return line_error(data, period), float(data["vint"][-1]), data, cpu


def analysis_file(index, kind):
    return f"noise_{index}_{kind}.txt"


def noise_analyses(nodes):
    """Control lines: for each node a thermal and a flicker noise analysis, each printing its
    totals to a file of its own (ngspice's notes on stderr would break them up in the log)."""
    lines = []
    for index, node in enumerate(nodes):
        for kind, (start, stop, points) in (("thermal", THERMAL_SWEEP), ("flicker", FLICKER_SWEEP)):
            lines.append(f"noise {node.expression} vref dec {points} {start:g} {stop:g} 1")
            lines.append(f"print all > {analysis_file(index, kind)}")
            lines.append("destroy all")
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


def run(arguments):
    values = settings()
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = values["SIGNOFF_VDD"]
    period = 1 / FREQUENCY
    nodes = node_table()
    cpu = {}

    # 1. lock passes
    found = None
    for band in range(BANDS):
        error, vint, data, cpu[f"lock_band{band}_cpu_s"] = lock_pass(values, folder, band, nodes, arguments.timeout)
        print(f"noisebench: band {band}: line error {error * 1e12:.1f} ps, vctl {vint:.4f} V", file=sys.stderr)
        if abs(error) < LOCK_TOLERANCE and CLAMP[0] * vdd < vint < CLAMP[1] * vdd:
            found = (band, vint, data)
            break
    if found is None:
        raise NoiseBenchError("no band holds half a period inside the clamp")
    band, vctl, data = found
    slopes = [node_slope(data["time"], data[f"n{index}"], period, level=0.0 if node.minus else None)
              for index, node in enumerate(nodes)]

    # 2. sources
    write_point(folder, vdd, band, vctl, 1.0, 1)
    deck = write_deck(folder, "noise_sources.sp", SOURCES_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      {"@ANALYSES@": noise_analyses(nodes)})
    log, cpu["sources_cpu_s"] = simulate(deck, arguments.timeout)
    blocks = read_analyses(folder, log, len(nodes))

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
    print(f"band = {band}")
    print(f"vctl_v = {vctl:.4f}")
    for name, value in cpu.items():
        print(f"{name} = {value:.2f}")
    print(f"total_cpu_s = {sum(cpu.values()):.2f}")
    print(f"noisebench: an estimate from .noise at the crossing bias over each node's slope; left out: "
          f"{'; '.join(LEFT_OUT)}", file=sys.stderr)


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
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (BenchError, NoiseBenchError, noise.NoiseError, loop.LoopError, EdgeError) as error:
        print(f"noisebench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
