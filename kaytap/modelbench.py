"""Model bench: measures the loop's blocks at the corner, fits the sampled model and prints its figures."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kaytap import edges, model
from kaytap.loopbench import ROOT, BenchError, Reference, settings, simulate, write_deck
from kaytap.waveforms import read_wrdata

LINE_DECK = ROOT / "benches" / "model_line.sp"
PUMP_DECK = ROOT / "benches" / "model_pump.sp"
HOLD_DECK = ROOT / "benches" / "hold.sp"
BANDS = 4
TAPS = ("tap0p", "tap0n", "tap4p", "tap4n")

# Line runs: vctl levels held long enough for the replica bias (about 4 ns) to settle
FIRST_LEVEL_CYCLES = 14
LEVEL_CYCLES = 10
READ_CYCLES = 3
COARSE_LEVELS = (0.59, 0.36)
FINE_OFFSETS = (-0.04, 0.04)
MIN_POINTS_PER_CYCLE = 10
RUNS_MARK = "* RUNS"

PUMP_FIGURES = tuple(f"pump_{side}_ua_{code}" for side in ("up", "dn") for code in range(4)) + (
    "reset_ps", "filter_pf", "filter_step_mv")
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


def level_schedule(levels, period, edge=0.2e-9):
    """(start, stop) time of each vctl level; the first is held longer as the run starts from its op."""
    spans, time = [], 0.0
    for index, _ in enumerate(levels):
        length = (FIRST_LEVEL_CYCLES if index == 0 else LEVEL_CYCLES) * period
        spans.append((time, time + length))
        time += length
    return spans


def vctl_source(levels, spans, edge=0.2e-9):
    points = []
    for level, (begin, end) in zip(levels, spans):
        points += [(begin + (edge if begin > 0 else 0.0), level), (end, level)]
    return "vctl vctl 0 pwl(" + " ".join(f"{time:.6e} {value:.5f}" for time, value in points) + ")\n"


def control_block(bands):
    lines = []
    for band in bands:
        lines += [f"* band {band}",
                  f"alter vband1 dc = {'$&high' if band // 2 else '0'}",
                  f"alter vband0 dc = {'$&high' if band % 2 else '0'}",
                  "tran $&step $&loop_tstop",
                  *(f"let {name} = v({name})" for name in TAPS),
                  "let control = v(vctl)",
                  f"wrdata model_band{band}.dat {' '.join(TAPS)} control"]
    return "\n".join(lines)


def level_delays(data, spans, period, hysteresis=0.02):
    """(vctl, delay, settling) at the end of each level, or None where the line gave no sound pair.

    The delay is the mean over the level's last READ_CYCLES tap 0 edges whose next tap 4 edge
    still falls within the level; settling is the change between those cycles. A delay near a period or
    more can't be told from a wrong pair, so that level gives no point.
    """
    time = data["time"]
    tap0 = edges.differential_crossings(time, data["tap0p"], data["tap0n"], hysteresis=hysteresis)
    tap4 = edges.differential_crossings(time, data["tap4p"], data["tap4n"], hysteresis=hysteresis)
    points = []
    for begin, end in spans:
        starts = tap0[(tap0 >= begin) & (tap0 < end)]
        following = np.searchsorted(tap4, starts, side="right")
        starts, following = starts[following < tap4.size], following[following < tap4.size]
        finished = tap4[following] <= end
        starts, following = starts[finished][-READ_CYCLES:], following[finished][-READ_CYCLES:]
        if starts.size < READ_CYCLES:
            points.append(None)
            continue
        delays = tap4[following] - starts
        if np.any(delays > 0.9 * period):
            points.append(None)
            continue
        points.append((float(np.interp(starts[-1], time, data["control"])), float(delays.mean()),
                       float(np.ptp(delays))))
    return points


def run_levels(values, folder, bands, levels, name, timeout):
    """Delays at the vctl levels in each band: {band: [point or None per level]}, and the CPU time."""
    vdd = values["SIGNOFF_VDD"]
    period = Reference().period
    spans = level_schedule(levels, period)
    cycles = round(spans[-1][1] / period)
    reference = Reference(step=0.0, cycles=cycles, step_cycle=cycles - 1)
    (folder / "model_vctl.sp").write_text("* vctl levels, written by kaytap.modelbench\n" + vctl_source(levels, spans))
    body = LINE_DECK.read_text()
    if RUNS_MARK not in body:
        raise BenchError(f"{LINE_DECK} has no '{RUNS_MARK}' line for the runs")
    filled = folder / f"{name}_body.sp"
    filled.write_text(body.replace(RUNS_MARK, control_block(bands)))
    deck = write_deck(folder, filled, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      values["SIGNOFF_CORNER"], reference, vdd, name=f"{name}.sp")
    for band in bands:
        (folder / f"model_band{band}.dat").unlink(missing_ok=True)
    _, cpu = simulate(deck, timeout)
    results = {}
    for band in bands:
        data = read_wrdata(folder / f"model_band{band}.dat", TAPS + ("control",),
                           min_rows=MIN_POINTS_PER_CYCLE * cycles, end_time=reference.stop_time)
        results[band] = level_delays(data, spans, period)
    return results, cpu


def make_band(points):
    """Band from (vctl, delay, settling) points, or None with fewer than two."""
    sound = sorted({round(point[0], 4): point for point in points if point is not None}.values())
    if len(sound) < 2:
        return None
    return model.Band(tuple(point[0] for point in sound), tuple(point[1] for point in sound))


def measure_line(values, folder, timeout):
    """Band curves: levels just outside the nominal trips in every band, then two levels
    either side of the lock point in the band that takes it. A fine level without a sound
    delay is left out, and the curve falls back on the coarse points there.

    Returns (bands, largest settling, CPU seconds).
    """
    vdd = values["SIGNOFF_VDD"]
    coarse, coarse_cpu = run_levels(values, folder, range(BANDS), [fraction * vdd for fraction in COARSE_LEVELS],
                                    "model_line", timeout)
    bands = tuple(make_band(coarse[band]) for band in range(BANDS))
    guess = model.Parameters(bands=bands, trip_low_v=0.37 * vdd, trip_high_v=0.58 * vdd,
                             search_low_v=0.37 * vdd, search_high_v=0.58 * vdd)
    try:
        band, vctl = model.lock_point(guess)
    except model.ModelError as error:
        raise BenchError(f"coarse curves: {error}") from None

    # The fine run starts at the fast end, where the line starts cleanly from its operating point
    levels = [COARSE_LEVELS[0] * vdd] + [vctl + offset for offset in FINE_OFFSETS]
    fine, fine_cpu = run_levels(values, folder, [band], levels, "model_line_lock", timeout)
    points = coarse[band] + fine[band]
    bands = tuple(make_band(points) if index == band else curve for index, curve in enumerate(bands))
    settling = max(point[2] for run in (coarse, fine) for levels in run.values() for point in levels if point)
    return bands, settling, coarse_cpu + fine_cpu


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
                "vctl_high": f"high_{name}", "vctl_low": f"low_{name}"}
        unknown = [port for port in ports if port.lower() not in nets]
        if unknown:
            raise BenchError(f"vctl_monitor has ports the bench does not know: {' '.join(unknown)}")
        lines.append(f"xmonitor_{name} {' '.join(nets[port.lower()] for port in ports)} vctl_monitor")
    return "\n".join(lines) + "\n", "search" in (port.lower() for port in ports)


def reset_clocks(vdd, period, cycles=16, delay=2e-9, edge=40e-12):
    """Two equal PWL clocks (ref_source and fb_source) of cycles pulses, then low."""
    points = [(0.0, 0.0)]
    for index in range(cycles):
        rise = delay + index * period
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd), (rise + period / 2 + edge, 0.0)]
    wave = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vref ref_source 0 pwl({wave})\nvfb fb_source 0 pwl({wave})\n"


def measure_blocks(values, folder, lock_vctl, timeout):
    """Pump currents per code, reset time, filter capacitance and monitor trips."""
    instances, has_search = monitor_instances(values["SIGNOFF_NETLIST"])
    (folder / "model_monitor.sp").write_text(f"* monitor instances, written by kaytap.modelbench\n{instances}")
    (folder / "model_point.sp").write_text(f"* lock point, written by kaytap.modelbench\n.param lock_vctl={lock_vctl:.5f}\n")
    (folder / "model_clocks.sp").write_text("* reset clocks, written by kaytap.modelbench\n"
                                            + reset_clocks(values["SIGNOFF_VDD"], Reference().period))
    deck = write_deck(folder, PUMP_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      values["SIGNOFF_CORNER"], Reference(), values["SIGNOFF_VDD"], name="model_pump.sp")
    text, cpu = simulate(deck, timeout)
    return printed_figures(text, PUMP_FIGURES + TRIP_FIGURES), has_search, cpu


def measure_hold(values, folder, timeout):
    deck = write_deck(folder, HOLD_DECK, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      values["SIGNOFF_CORNER"], Reference(), values["SIGNOFF_VDD"], name="hold.sp")
    text, cpu = simulate(deck, timeout)
    return printed_figures(text, HOLD_FIGURES), cpu


def fit(bands, blocks, hold, temperature, vdd):
    """Parameters from the measured figures. Checks that each is physical before it is used."""
    for side in ("up", "dn"):
        for code in range(4):
            if not blocks[f"pump_{side}_ua_{code}"] > 0:
                raise BenchError(f"pump_{side}_ua_{code} = {blocks[f'pump_{side}_ua_{code}']:g}, not a current")
    if not blocks["filter_pf"] > 0:
        raise BenchError(f"filter_pf = {blocks['filter_pf']:g}, the filter took no charge")
    if not blocks["reset_ps"] > 0:
        raise BenchError(f"reset_ps = {blocks['reset_ps']:g}, up and dn never overlapped")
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
        capacitance_f=capacitance,
        leakage_a=-droop * capacitance / HOLD_TIME,
        droop_v=droop,
        droop_time_s=HOLD_TIME,
    )


def measure_and_fit(values, folder, timeout=1800):
    """Run the model's block decks at the corner in values (from loopbench.settings) and fit the Parameters.

    Returns (parameters, figures), figures being the measured and fitted values to print.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = values["SIGNOFF_VDD"]
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a number") from None

    bands, settling, line_cpu = measure_line(values, folder, timeout)
    target = Reference().period / 2
    first_guess = model.Parameters(bands=bands, temperature_c=temperature, trip_low_v=0.37 * vdd,
                                   trip_high_v=0.58 * vdd, search_low_v=0.37 * vdd, search_high_v=0.58 * vdd)
    try:
        _, lock_vctl = model.lock_point(first_guess)
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    blocks, has_search, pump_cpu = measure_blocks(values, folder, lock_vctl, timeout)
    hold, hold_cpu = measure_hold(values, folder, timeout)
    parameters = fit(bands, blocks, hold, temperature, vdd)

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
        **{name: blocks[name] for name in PUMP_FIGURES},
        "filter_pf": blocks["filter_pf"],
        "droop_mv": hold["droop_mv"],
        "leak_na": parameters.leakage_a * 1e9,
        "trip_low_v": parameters.trip_low_v,
        "trip_high_v": parameters.trip_high_v,
        "search_low_v": parameters.search_low_v,
        "search_high_v": parameters.search_high_v,
        "search_trips_measured": int(has_search),
        "line_settling_ps": settling * 1e12,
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


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.modelbench")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds before an ngspice run is stopped")
    arguments = parser.parse_args(argv)
    try:
        values = settings()
        _, figures = measure_and_fit(values, values["SIGNOFF_DIR"], arguments.timeout)
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
