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
COLUMNS = TAPS + ("control", "bias")

# Line runs. Each band runs at a reference frequency of its own, where its slow end stays
# below 0.75 T at every corner, and the band that takes 622 MHz runs again at 622 MHz. The
# line's delay follows the period through its stages' coupling (band 1 at ff and 105 C reads
# 855 ps at 450 MHz and 742 ps at 622 MHz at the same vctl), so bands 0 and 1, which hold the
# 622 MHz point, run at 622 MHz from the start.
# Every band gets the same four levels, the outer two just outside the nominal trips. The
# steps shrink towards the slow end, because at ss a single step of 200 mV there left the
# line's rising and falling delays 600 ps apart, and at low swing they don't come back.
BAND_FREQUENCIES = (622e6, 622e6, 320e6, 240e6)

# Bands 0 and 1 hold the 622 MHz point at every corner (line bench), so the rows and the loop
# bench fit those two alone. The slow bands cost most of the line runs' time and serve only
# the logic's parameter sets, which are typed from a run with every band (--bands 0,1,2,3).
FIT_BANDS = (0, 1)
LOCK_FREQUENCY = 622e6
LEVELS = (0.60, 0.475, 0.41, 0.36)
FINE_OFFSETS = (0.04, -0.04)

# vbn follows a vctl step with a time constant of 5 to 7 ns (the replica's output into the
# gates of nine tails), so a level is held 28 ns before its read cycles, 34 ns after a step
# of more than 150 mV. The first level starts from the operating point at the fast end, where
# the line's first edges still settle, and at ff and 105 C band 1 still moved 5 ps after 16 ns.
SETTLE_TIME = 28e-9
LARGE_STEP = 0.15
LARGE_STEP_SETTLE_TIME = 34e-9
FIRST_SETTLE_TIME = 28e-9
READ_CYCLES = 5
SETTLE_LIMIT = 5e-12
PAIR_LIMIT = 0.85
DUTY_LIMIT = 0.25
PERIOD_TOLERANCE = 0.1
MIN_SWING = 0.04
LEVEL_TOLERANCE = 2e-3
MONOTONIC_SLACK = 2e-12
HYSTERESIS = 0.02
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


def level_schedule(levels, period):
    """(start, stop) time of each vctl level, each a whole number of periods long."""
    spans, time = [], 0.0
    for index, level in enumerate(levels):
        if index == 0:
            settle = FIRST_SETTLE_TIME
        else:
            settle = LARGE_STEP_SETTLE_TIME if abs(level - levels[index - 1]) > LARGE_STEP else SETTLE_TIME
        length = (math.ceil(settle / period) + READ_CYCLES + 1) * period
        spans.append((time, time + length))
        time += length
    return spans


def vctl_source(levels, spans, edge=0.2e-9):
    points = []
    for level, (begin, end) in zip(levels, spans):
        points += [(begin + (edge if begin > 0 else 0.0), level), (end, level)]
    return "vctl vctl 0 pwl(" + " ".join(f"{time:.6e} {value:.5f}" for time, value in points) + ")\n"


def control_block(band, name):
    return "\n".join([f"* band {band}",
                      f"alter vband1 dc = {'$&high' if band // 2 else '0'}",
                      f"alter vband0 dc = {'$&high' if band % 2 else '0'}",
                      "tran $&step $&loop_tstop",
                      *(f"let {tap} = v({tap})" for tap in TAPS),
                      "let control = v(vctl)",
                      "let bias = v(vbn)",
                      f"wrdata {name}.dat {' '.join(COLUMNS)}"])


def _next(edges_after, times):
    """For each time, the first edge after it, or nan."""
    index = np.searchsorted(edges_after, times, side="right")
    found = index < edges_after.size
    result = np.full(times.shape, np.nan)
    result[found] = edges_after[index[found]]
    return result


def level_delays(data, spans, period):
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
    SETTLE_LIMIT of its first two, or within half the spread of its read cycles, and the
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
        falls = _next(fall0, starts)
        rises4 = _next(rise4, starts)
        falls4 = _next(fall4, falls)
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
        if drift > SETTLE_LIMIT and drift > np.ptp(delays) / 2:
            results.append((None, f"delay still moves {drift * 1e12:.1f} ps over the read cycles "
                                  f"(cycle to cycle {np.ptp(delays) * 1e12:.1f} ps)"))
            continue
        duty = float(np.mean(falls - starts) - period / 2)
        results.append(((float(control.mean()), float(delays.mean()), drift, duty, float(np.ptp(delays))), ""))
    return results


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


def run_band(values, folder, band, levels, frequency, name, timeout):
    """Readings at the vctl levels in one band with the reference at frequency, and the CPU time."""
    reference = Reference(frequency=frequency)
    period = reference.period
    spans = level_schedule(levels, period)
    cycles = round(spans[-1][1] / period)
    reference = Reference(frequency=frequency, step=0.0, cycles=cycles, step_cycle=cycles - 1)
    (folder / "model_vctl.sp").write_text("* vctl levels, written by kaytap.modelbench\n" + vctl_source(levels, spans))
    body = LINE_DECK.read_text()
    if RUNS_MARK not in body:
        raise BenchError(f"{LINE_DECK} has no '{RUNS_MARK}' line for the runs")
    filled = folder / f"{name}_body.sp"
    filled.write_text(body.replace(RUNS_MARK, control_block(band, name)))
    deck = write_deck(folder, filled, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                      values["SIGNOFF_CORNER"], reference, values["SIGNOFF_VDD"], name=f"{name}.sp")
    (folder / f"{name}.dat").unlink(missing_ok=True)
    _, cpu = simulate(deck, timeout)
    print(f"modelbench: {name} ran {cycles} cycles in {cpu:.1f} s of CPU", file=sys.stderr)
    data = read_wrdata(folder / f"{name}.dat", COLUMNS, min_rows=MIN_POINTS_PER_CYCLE * cycles,
                       end_time=reference.stop_time, end_tolerance=reference.end_tolerance)
    return [(level, point, reason) for level, (point, reason) in zip(levels, level_delays(data, spans, period))], cpu


def measure_line(values, folder, timeout, fit_bands=FIT_BANDS):
    """Band curves and the lock band's slope at 622 MHz.

    Every band runs through its levels (just outside the nominal trips and between them)
    at its own reference frequency. The band that takes 622 MHz then runs at 622 MHz
    with two more levels 40 mV either side of its lock point, and its curve is taken from
    622 MHz readings alone. A level without a sound reading is left out and listed.

    Returns (bands, readings, CPU seconds), readings being {(run, band): [(level, point, reason)]}.
    """
    vdd = values["SIGNOFF_VDD"]
    readings, cpu = {}, 0.0
    for band in fit_bands:
        levels = [fraction * vdd for fraction in LEVELS]
        readings[("coarse", band)], used = run_band(values, folder, band, levels, BAND_FREQUENCIES[band],
                                                    f"model_band{band}", timeout)
        cpu += used
    bands = tuple(make_band([point for _, point, _ in readings[("coarse", band)]], band) if band in fit_bands
                  else None for band in range(BANDS))
    guess = model.Parameters(bands=bands, trip_low_v=0.37 * vdd, trip_high_v=0.58 * vdd,
                             search_low_v=0.37 * vdd, search_high_v=0.58 * vdd)
    try:
        band, vctl = model.lock_point(guess)
    except model.ModelError as error:
        raise BenchError(f"coarse curves: {error}") from None

    # The lock run starts from the operating point at the band's nearest level above the fine
    # pair, because a single step of 300 mV is still settling after 30 ns.
    fine = [vctl + offset for offset in FINE_OFFSETS]
    own = [fraction * vdd for fraction in LEVELS]
    if BAND_FREQUENCIES[band] == LOCK_FREQUENCY:
        levels = [level for level in own if level > max(fine) + 0.05][-1:] + fine
    else:
        levels = sorted(own + fine, reverse=True)
    readings[("lock", band)], used = run_band(values, folder, band, levels, LOCK_FREQUENCY, "model_lock", timeout)
    cpu += used
    missing = [f"{level:.3f} V ({reason})" for level, point, reason in readings[("lock", band)]
               if level in fine and point is None]
    # A fine level that never settles (the line wanders most at ff) is left out, and the slope
    # there falls back on the neighbouring levels of the same band at 622 MHz.
    if missing:
        print(f"modelbench: band {band} at 622 MHz gave no delay at {', '.join(missing)}; "
              "the curve falls back on its other levels there", file=sys.stderr)
    points = [point for _, point, _ in readings[("lock", band)]]
    if BAND_FREQUENCIES[band] == LOCK_FREQUENCY:
        points += [point for _, point, _ in readings[("coarse", band)]]
    bands = tuple(make_band(points, index) if index == band else curve for index, curve in enumerate(bands))
    return bands, readings, cpu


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
    # write_deck gives way the hold bench's own kit, cell and supply lines to the run's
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


def measure_and_fit(values, folder, timeout=1800, fit_bands=FIT_BANDS):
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

    bands, readings, line_cpu = measure_line(values, folder, timeout, fit_bands)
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
        **line_figures(readings),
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
    lines = ["# line readings of bench model, written by kaytap.modelbench",
             "# run band frequency_mhz level_v vctl_v delay_ps drift_ps tap0_duty_error_ps spread_ps, or the reason"]
    for (run, band), results in readings.items():
        frequency = (LOCK_FREQUENCY if run == "lock" else BAND_FREQUENCIES[band]) / 1e6
        for level, point, reason in results:
            if point is None:
                lines.append(f"{run} {band} {frequency:g} {level:.4f} - - - {reason}")
            else:
                lines.append(f"{run} {band} {frequency:g} {level:.4f} {point[0]:.4f} {point[1] * 1e12:.2f} "
                             f"{point[2] * 1e12:.2f} {point[3] * 1e12:.1f} {point[4] * 1e12:.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def line_figures(readings):
    """Largest drift, tap 0 duty error and cycle-to-cycle spread of a sound level, the count of
    levels without a reading, and every coarse delay."""
    points = [point for results in readings.values() for _, point, _ in results if point is not None]
    figures = {"line_settling_ps": max(point[2] for point in points) * 1e12,
               "line_tap0_duty_error_ps": max(abs(point[3]) for point in points) * 1e12,
               "line_wander_ps": max(point[4] for point in points) * 1e12,
               "line_levels_rejected": sum(point is None for results in readings.values() for _, point, _ in results)}
    for (run, band), results in readings.items():
        if run != "coarse":
            continue
        for index, (_, point, _) in enumerate(results):
            if point is not None:
                figures[f"band{band}_level{index}_ps"] = point[1] * 1e12
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.modelbench")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds before an ngspice run is stopped")
    parser.add_argument("--bands", default=",".join(str(band) for band in FIT_BANDS),
                        help="bands whose curves are measured, with commas between them (default %(default)s)")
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
