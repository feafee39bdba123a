"""Standby bench: the top level parked with the reference running, its supply current block by block."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from kaytap import edges
from kaytap.ngspice import REFERENCE_FILE, ROOT, BenchError, Reference, settings, simulate
from kaytap.waveforms import WaveformError, read_wrdata

TOP = ROOT / "spice" / "kaytap.sp"
DRIVERS = ROOT / "benches" / "drivers.sp"
LOGIC_POWER = ROOT / "flow" / "logic_power.toml"
SPLIT_FILE = "standby_top.sp"
DECK_FILE = "standby.sp"
DATA_FILE = "standby.dat"
SPLIT_NAME = "kaytap_standby"
SUPPLY_NET = "vdd"

# Timeline in reference periods. The operating point is taken with the line running, hold high
# and pfd_en low, as the sequencer leaves them one and two clk_div cycles into its entry. The
# pin rises first, line_en falls, and the sequencer's parked state reaches the bench's copy of
# the logic's clock_stop flop, which takes it on the next clk_div rising edge. Every supply is
# averaged over whole periods once the gated dividers and the parked nodes have settled. The
# pin then falls at an odd phase of the period, and the divider's restart is timed.
PIN_RISE = 2.3
LINE_OFF = 8.45
PARKED = 9.45
MEASURE_FROM = 30
MEASURE_TO = 50
PIN_FALL = 52.3
CYCLES = 70
STEPS_PER_PERIOD = 40
MAX_STEP = 40e-12

# A block whose average comes out below this is taken as a sign error. Parked blocks can
# return a little current through their supply pin, since current reaches them through their
# signal pins from their neighbours: 0.27 uA from an interpolator at ss and 105 C (run
# main-standby-ss). A flipped sign on a smaller block is left to the sum check below, which
# at about 38 uA in all catches one on any block of more than about 0.1 uA.
NEGATIVE_LIMIT = -2e-6
# The blocks' currents must add up to the supply's
SUM_TOLERANCE = 0.005
CLOCK_HYSTERESIS = 0.1
MIN_POINTS_PER_CYCLE = 10


class Instance:
    def __init__(self, name, nodes, cell, parameters):
        self.name, self.nodes, self.cell, self.parameters = name, nodes, cell, parameters


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the text")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text):
    """Ports of every subcircuit defined in a SPICE text, by lower-case name."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def parse_instance(line):
    words = line.split()
    nodes_and_cell = [word for word in words[1:] if "=" not in word]
    if len(nodes_and_cell) < 2:
        raise BenchError(f"instance line with no nodes: {line}")
    return Instance(words[0], nodes_and_cell[:-1], nodes_and_cell[-1], [word for word in words[1:] if "=" in word])


def split_top(top_text, cell_text, top="kaytap"):
    """The top level with each instance's supply pin on a node of its own.

    Returns the text of subcircuit SPLIT_NAME, whose ports are the top's followed by one sense
    node a supply pin, and the list of (label, node). An instance with one supply pin is
    labelled by its name, one with several by its name and the port (xline_vddr).
    """
    lines = logical_lines(top_text)
    opening = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", top]]
    if len(opening) != 1:
        raise BenchError(f"the top level holds {len(opening)} subcircuits named {top}")
    start = opening[0]
    closing = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if closing is None:
        raise BenchError(f"subcircuit {top} has no .ends")
    top_ports = lines[start].split()[2:]
    if SUPPLY_NET not in top_ports:
        raise BenchError(f"subcircuit {top} has no {SUPPLY_NET} port")

    ports = subckt_ports(cell_text)
    ports.update(subckt_ports(top_text))
    body, supplies = [], []
    for line in lines[start + 1:closing]:
        if not line.lower().startswith("x") or SUPPLY_NET not in line.split():
            if line.lower().startswith((".subckt", ".include", ".lib")):
                raise BenchError(f"{top} holds a line the bench can't split: {line}")
            if not line.lower().startswith("x") and SUPPLY_NET in line.split()[1:3]:
                raise BenchError(f"{top} feeds a bare element from {SUPPLY_NET}: {line}")
            body.append(line)
            continue
        instance = parse_instance(line)
        names = ports.get(instance.cell.lower())
        if names is not None and len(names) != len(instance.nodes):
            raise BenchError(f"{instance.name} gives {len(instance.nodes)} nodes to {instance.cell}, "
                             f"which has {len(names)} ports")
        pins = [index for index, node in enumerate(instance.nodes) if node == SUPPLY_NET]
        nodes = list(instance.nodes)
        for index in pins:
            label = instance.name.lower()
            if len(pins) > 1:
                label += "_" + (names[index].lower() if names else str(index))
            node = f"sense_{label}"
            nodes[index] = node
            supplies.append((label, node))
        body.append(" ".join([instance.name, *nodes, instance.cell, *instance.parameters]))
    if not supplies:
        raise BenchError(f"no instance of {top} takes {SUPPLY_NET}")
    labels = [label for label, _ in supplies]
    if len(set(labels)) != len(labels):
        raise BenchError(f"two supply pins of {top} share a label")

    text = [f"* {top} with a supply node a block, written by kaytap.standbybench",
            f".subckt {SPLIT_NAME} {' '.join(top_ports)} {' '.join(node for _, node in supplies)}",
            *body, f".ends {SPLIT_NAME}"]
    return "\n".join(text) + "\n", top_ports, supplies


def logic_power(path=LOGIC_POWER):
    """standby_uw and run from the logic flow's power file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no logic power file {path}")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    missing = [key for key in ("standby_uw", "run") if key not in values]
    if missing:
        raise BenchError(f"{path} has no {' or '.join(missing)}")
    power, run = values["standby_uw"], values["run"]
    if isinstance(power, bool) or not isinstance(power, (int, float)) or not np.isfinite(power) or power < 0:
        raise BenchError(f"{path}: standby_uw is not a power: {power!r}")
    if not isinstance(run, str) or not run.strip():
        raise BenchError(f"{path}: run names no run")
    return float(power), run.strip()


def instance_line(top_ports, supplies):
    """The DUT on the bench's nets, in the top's port order."""
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "band1": "band1", "band0": "band0", "pump1": "logic_low",
            "pump0": "logic_high", "preset": "logic_low", "hold": "logic_high", "pfd_en": "logic_low",
            "line_en": "line_en", "outside_clear": "logic_low", "search": "logic_low", "standby": "standby",
            "clock_stop": "clock_stop"}
    for index in range(4):
        for bit in range(4):
            nets[f"pi{index}_c{bit}"] = "logic_high" if bit == 3 else "logic_low"
    for name in ("clk_sample0", "clk_sample1", "clk_sample2", "clk_sample3", "clk_div", "vctl_high", "vctl_low",
                 "early", "outside", "harmonic"):
        nets[name] = name
    unknown = [port for port in top_ports if port.lower() not in nets]
    if unknown:
        raise BenchError(f"the top level has ports the bench does not know: {' '.join(unknown)}")
    words = ["xdut", *(nets[port.lower()] for port in top_ports), *(node for _, node in supplies), SPLIT_NAME]
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


BENCH_FLOP = """* the logic's clock_stop flop, on clk_div's rising edge, cleared at the start
.subckt bench_flop d clk clear q vdd vss
xckb clk ckb vdd vss bench_inv_min
xck ckb ck vdd vss bench_inv_min
xmn d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmp d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm2 m1 m2 vdd vss bench_inv_min
xmf m2 mf vdd vss bench_inv_min
xmfn mf ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmfp mf ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xsn m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsp m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xq1 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq2 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xq3 qx s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xq4 q clear qx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xsf q sf vdd vss bench_inv_min
xsfn sf ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsfp sf ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends bench_flop

.subckt bench_inv_min in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends bench_inv_min
"""


def write_deck(folder, values, reference, start_vctl=0.85):
    """The bench deck, the split top level and the reference; returns the deck's path and the supplies."""
    netlist = Path(values["SIGNOFF_NETLIST"])
    for path in (TOP, DRIVERS):
        if not path.is_file():
            raise BenchError(f"no {path}")
    split, top_ports, supplies = split_top(TOP.read_text(), netlist.read_text(errors="replace"))
    (folder / SPLIT_FILE).write_text(split)
    (folder / REFERENCE_FILE).write_text(reference.source(values["SIGNOFF_VDD"]))
    period = reference.period

    def step(cycles, before, after):
        """PWL text of a level that moves from before to after at a number of periods, in 20 ps."""
        time = cycles * period
        return f"{time:.6e} {before} {time + 20e-12:.6e} {after}"

    sense = [f"vsense_{label} vdd {node} 0" for label, node in supplies]
    currents = [f"let i_{label} = i(vsense_{label})" for label, _ in supplies]
    vectors = " ".join(["idd", "clk_div", "clock_stop", "standby"] + [f"i_{label}" for label, _ in supplies])
    deck = f"""* kaytap standby at {values['SIGNOFF_CORNER']}, written by kaytap.standbybench
.include "{Path(values['SIGNOFF_HEADER']).resolve()}"
.include "{netlist.resolve()}"
.include "{DRIVERS}"
.include {SPLIT_FILE}
.include {REFERENCE_FILE}

{BENCH_FLOP}
* supplies: the IP through one sense source a block, the bench apart
vsupply vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
{chr(10).join(sense)}

* reference through 50 ohm and a CMOS buffer
xclock ref_source ref vddb 0 bench_clock

* logic outputs held at their standby values: band 1, pump code 1, interpolator codes 8
vband1 band1_level 0 0
vband0 band0_level 0 {{vdd}}
vlow low_level 0 0
vhigh high_level 0 {{vdd}}
xband1 band1_level band1 vddb 0 bench_level
xband0 band0_level band0 vddb 0 bench_level
xlow low_level logic_low vddb 0 bench_level
xhigh high_level logic_high vddb 0 bench_level

* standby pin, line_en and the sequencer's parked state
vpin pin_level 0 pwl(0 0 {step(PIN_RISE, 0, "{vdd}")} {step(PIN_FALL, "{vdd}", 0)})
vline line_level 0 pwl(0 {{vdd}} {step(LINE_OFF, "{vdd}", 0)})
vparked parked_level 0 pwl(0 0 {step(PARKED, 0, "{vdd}")})
vclear clear_level 0 pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
xpin pin_level standby vddb 0 bench_level
xline line_level line_en vddb 0 bench_level
xparked parked_level parked vddb 0 bench_level
xclear clear_level clear vddb 0 bench_level
xstop parked clk_div clear clock_stop vddb 0 bench_flop

{instance_line(top_ports, supplies)}

* sampling switches and logic inputs as loads
xload0 clk_sample0 0 bench_sampler
xload1 clk_sample1 0 bench_sampler
xload2 clk_sample2 0 bench_sampler
xload3 clk_sample3 0 bench_sampler
xloaddiv clk_div load_div vddb 0 bench_inv
xloadhigh vctl_high load_high vddb 0 bench_inv
xloadlow vctl_low load_low vddb 0 bench_inv
xloadearly early load_early vddb 0 bench_inv
xloadoutside outside load_outside vddb 0 bench_inv
xloadharmonic harmonic load_harmonic vddb 0 bench_inv

.ic v(xdut.vctl)={start_vctl}

.control
set num_threads=1
option method=trap
* Sparse, not KLU: with KLU this deck ran past 17 CPU minutes unfinished
* (failure note standby-klu-stall).
tran $&loop_tstep $&loop_tstop 0 $&loop_max_step
let idd = -i(vsupply)
let clk_div = v(clk_div)
let clock_stop = v(clock_stop)
let standby = v(standby)
{chr(10).join(currents)}
set wr_singlescale
set wr_vecnames
wrdata {DATA_FILE} {vectors}
.endc
.end
"""
    path = folder / DECK_FILE
    path.write_text(deck)
    return path, supplies


def window_mean(time, values, start, stop):
    """Time average from start to stop by the trapezoid rule over the samples."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.4e} to {stop:.4e} s lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, np.asarray(values, dtype=float))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def measure(data, supplies, reference, vdd):
    """Average current of every block and of the supply over the window, and the clock's stop and restart."""
    period = reference.period
    start, stop = MEASURE_FROM * period, MEASURE_TO * period
    currents = {}
    for label, _ in supplies:
        column = f"i_{label}"
        if column not in data:
            raise BenchError(f"no current for block {label}")
        currents[label] = window_mean(data["time"], data[column], start, stop)
        if currents[label] < NEGATIVE_LIMIT:
            raise BenchError(f"block {label} draws {currents[label] * 1e6:.3f} uA, a negative current")
    total = window_mean(data["time"], data["idd"], start, stop)
    if total <= 0:
        raise BenchError(f"the supply delivers {total * 1e6:.3f} uA, not a positive current")
    summed = sum(currents.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise BenchError(f"the blocks draw {summed * 1e6:.3f} uA but the supply {total * 1e6:.3f} uA")

    time = data["time"]
    threshold = vdd / 2
    hysteresis = CLOCK_HYSTERESIS * vdd
    rising = edges.crossings(time, data["clk_div"], threshold, "rising", hysteresis)
    falling = edges.crossings(time, data["clk_div"], threshold, "falling", hysteresis)
    stop_rise = edges.crossings(time, data["clock_stop"], threshold, "rising", hysteresis)
    pin_fall = edges.crossings(time, data["standby"], threshold, "falling", hysteresis)
    if stop_rise.size != 1 or pin_fall.size != 1:
        raise BenchError(f"clock_stop rose {stop_rise.size} times and the pin fell {pin_fall.size} times, not once each")
    stopped = stop_rise[0]
    released = pin_fall[0]
    before = rising[rising < stopped]
    if before.size < 2:
        raise BenchError("clk_div had fewer than two rising edges before clock_stop rose")
    last_high = falling[falling > before[-1]]
    if np.any((rising > stopped) & (rising < released)) or not last_high.size or last_high[0] < released:
        raise BenchError("clk_div did not stop high while clock_stop and the pin were high")
    after_rise = rising[rising > released]
    after_fall = falling[falling > released]
    if after_rise.size < 2 or after_fall.size < 1:
        raise BenchError("clk_div gave fewer than two rising edges after the pin fell")
    return {
        "currents": currents,
        "current_ua": total * 1e6,
        "ip_power_uw": total * vdd * 1e6,
        "stop_after_rise_ns": (stopped - before[-1]) * 1e9,
        "restart_ns": (after_rise[0] - released) * 1e9,
        "restart_low_ns": (after_rise[0] - after_fall[0]) * 1e9,
        "restart_period_ns": (after_rise[1] - after_rise[0]) * 1e9,
        "last_period_ns": (before[-1] - before[-2]) * 1e9,
    }


def read_data(path, supplies, reference):
    """The run's waveforms, with every block's current, through to the end of the run."""
    names = ["idd", "clk_div", "clock_stop", "standby"] + [f"i_{label}" for label, _ in supplies]
    return read_wrdata(path, names, min_rows=MIN_POINTS_PER_CYCLE * reference.cycles, end_time=reference.stop_time,
                       end_tolerance=reference.end_tolerance)


def run(arguments):
    values = settings()
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = values["SIGNOFF_VDD"]
    logic_uw, logic_run = logic_power(arguments.logic_power)
    reference = Reference(frequency=arguments.frequency, cycles=CYCLES, steps_per_period=STEPS_PER_PERIOD,
                          step_ceiling=MAX_STEP)
    deck, supplies = write_deck(folder, values, reference)
    (folder / DATA_FILE).unlink(missing_ok=True)
    _, cpu = simulate(deck, arguments.timeout)
    figures = measure(read_data(folder / DATA_FILE, supplies, reference), supplies, reference, vdd)

    for label, current in figures["currents"].items():
        print(f"{label}_ua = {current * 1e6:.4f}")
    print(f"current_ua = {figures['current_ua']:.4f}")
    print(f"ip_power_uw = {figures['ip_power_uw']:.4f}")
    print(f"standbybench: logic share {logic_uw:g} uW from flow/logic_power.toml, run {logic_run}")
    print(f"logic_power_uw = {logic_uw:.4f}")
    print(f"power_uw = {figures['ip_power_uw'] + logic_uw:.4f}")
    for name in ("last_period_ns", "stop_after_rise_ns", "restart_ns", "restart_low_ns", "restart_period_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"cpu_s = {cpu:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.standbybench")
    parser.add_argument("--frequency", type=float, default=Reference.frequency, help="reference frequency in Hz")
    parser.add_argument("--logic-power", default=str(LOGIC_POWER), help="the logic flow's power file")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds before ngspice is stopped")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (BenchError, WaveformError, edges.EdgeError, ValueError, OSError) as error:
        print(f"standbybench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
