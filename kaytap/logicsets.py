"""Parameter sets of the logic bench, written from the recorded runs in tests/cases/logic_runs.toml."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from kaytap import model

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "tests" / "cases" / "logic_runs.toml"
OUTPUT = ROOT / "tests" / "cases" / "logic_parameters.toml"
CORNERS = ("tt", "ss", "ff")
BANDS = 4
PUMP_CODES = 4
LOCK_HZ = 622e6
WINDOW_INSET_V = 0.02
SCALE_LIMITS = (0.8, 1.25)

MODEL_FIGURES = ("vdd", "temperature_c", "trip_low_v", "trip_high_v", "search_low_v", "search_high_v",
                 "pump_gain_ua", "reset_ps", "filter_pf", "line_tau_ns", "droop_mv", "bandwidth_mhz")
LINE_FIGURES = ("vctl_low_trip_v", "vctl_high_trip_v", "vctl_622_v", "k_dl_ns_per_v")


class SetError(ValueError):
    """Records that do not give a whole parameter set."""


def _table(data, key, where):
    table = data.get(key)
    if not isinstance(table, dict):
        raise SetError(f"{where} has no table {key}")
    if not isinstance(table.get("run"), str) or not table["run"].strip():
        raise SetError(f"{where}.{key} names no run")
    return table


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SetError(f"{where} has no finite {key}")
    return float(value)


def _numbers(table, key, count, where):
    values = table.get(key)
    if not isinstance(values, list) or (count is not None and len(values) != count):
        raise SetError(f"{where}.{key} is not a list of {count if count is not None else 'some'} numbers")
    return [_number({key: value}, key, where) for value in values]


def read_runs(path=RUNS):
    """{corner: (model, line, sampler, temperature)} of the records, every figure checked."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetError(f"{path}: {error}") from None
    temperature = _table(data, "temperature", "the records")
    temperatures = _numbers(temperature, "temperature_c", None, "temperature")
    drift = _numbers(temperature, "delay_ps", len(temperatures), "temperature")
    if len(temperatures) < 2 or any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise SetError("temperature needs two or more rising temperatures")

    runs = {}
    for corner in CORNERS:
        tables = data.get(corner)
        if not isinstance(tables, dict):
            raise SetError(f"the records have no corner {corner}")
        model_run = _table(tables, "model", corner)
        line_run = _table(tables, "line", corner)
        sampler_run = _table(tables, "sampler", corner)
        where = f"{corner}.model"
        if model_run.get("corner") != corner:
            raise SetError(f"{where} was run at {model_run.get('corner')}, not {corner}")
        figures = {name: _number(model_run, name, where) for name in MODEL_FIGURES}
        for side in ("up", "dn"):
            figures[f"pump_{side}_ua"] = _numbers(model_run, f"pump_{side}_ua", PUMP_CODES, where)
        frequencies = _numbers(model_run, "band_frequency_mhz", BANDS, where)
        readings = []
        for band in range(BANDS):
            vctl = _numbers(model_run, f"band{band}_vctl_v", None, where)
            delay = _numbers(model_run, f"band{band}_delay_ps", len(vctl), where)
            readings.append((vctl, delay, 1e-6 / frequencies[band]))
        figures["bands"] = readings

        where = f"{corner}.line"
        line = {name: _number(line_run, name, where) for name in LINE_FIGURES}
        line["band_min_ps"] = _numbers(line_run, "band_min_ps", BANDS, where)
        line["band_max_ps"] = _numbers(line_run, "band_max_ps", BANDS, where)
        band = line_run.get("band_622")
        if band not in range(BANDS) or isinstance(band, bool):
            raise SetError(f"{where} has no band_622 from 0 to {BANDS - 1}")
        line["band_622"] = band
        window = _number(sampler_run, "t_w_ps", f"{corner}.sampler")
        runs[corner] = (dict(figures, run=model_run["run"], command=model_run.get("command", "")),
                        dict(line, run=line_run["run"], command=line_run.get("command", "")),
                        dict(window_ps=window, run=sampler_run["run"], command=sampler_run.get("command", "")),
                        dict(temperature_c=temperatures, delay_ps=drift, run=temperature["run"]))
    return runs


def fit_band(vctl, delay, period, ends):
    """The model run's band readings fitted through the line bench's window ends.

    vctl, delay: the readings (V, s) at the read period (s). ends: ((vctl, delay) at the slow
    end, (vctl, delay) at the fast end) of the line bench, each delay read at a period of twice
    itself. The present line's delay at vctl and period T is taken as a D(v) + s (T - period),
    with D the readings, s the band's period slope and a a scale that absorbs what changed
    since the model run. Returns the scaled delays, s and a. A slope outside 0 to 0.5 or a
    scale outside SCALE_LIMITS means the runs do not describe one line, and fails.
    """
    curve = model.Band(tuple(vctl), tuple(delay))
    (slow_v, slow), (fast_v, fast) = ends
    if not (slow_v < fast_v and slow > fast > 0):
        raise SetError("the slow end must lie at the lower vctl with the longer delay")
    if any(not vctl[0] <= v <= vctl[-1] for v, _ in ends):
        raise SetError(f"a window end lies outside the readings from {vctl[0]} to {vctl[-1]} V")
    rows = [[curve.delay(v), 2 * d - period] for v, d in ends]
    scale, slope = np.linalg.solve(np.array(rows), np.array([d for _, d in ends]))
    if not -1e-9 < slope < 0.5:
        raise SetError(f"period slope {slope:.3f}, outside 0 to 0.5")
    slope = max(slope, 0.0)
    if not SCALE_LIMITS[0] <= scale <= SCALE_LIMITS[1]:
        raise SetError(f"scale {scale:.3f}, outside {SCALE_LIMITS[0]} to {SCALE_LIMITS[1]}")
    return [scale * d for d in delay], float(slope), float(scale)


def corner_values(corner, runs):
    """The cases file's values of one corner, with the fit's checks."""
    figures, line, sampler, temperature = runs
    window = (line["vctl_low_trip_v"] + WINDOW_INSET_V, line["vctl_high_trip_v"] - WINDOW_INSET_V)
    bands, checks = [], []
    for band, (vctl, delay, period) in enumerate(figures["bands"]):
        ends = ((window[0], line["band_max_ps"][band] * 1e-12), (window[1], line["band_min_ps"][band] * 1e-12))
        try:
            fitted, slope, scale = fit_band(vctl, [value * 1e-12 for value in delay], period, ends)
        except (SetError, model.ModelError, np.linalg.LinAlgError) as error:
            raise SetError(f"{corner} band {band}: {error}") from None
        bands.append((vctl, fitted, period, slope))
        checks.append(f"band {band} read at {1e-6 / period:.0f} MHz: period slope {slope:.3f}, scale {scale:.3f}")
    values = dict(figures, window_ps=sampler["window_ps"], bands=bands,
                  drift_c=temperature["temperature_c"], drift_ps=temperature["delay_ps"])
    parameters = parameters_from(values)
    lock_band, vctl = line["band_622"], line["vctl_622_v"]
    delay = parameters.bands[lock_band].delay(vctl, 1 / LOCK_HZ) * 1e12
    gain = parameters.bands[lock_band].gain(vctl) * 1e9
    checks.append(f"band {lock_band} at the line bench's 622 MHz point {vctl:.3f} V: {delay:.1f} ps against "
                  f"{0.5e12 / LOCK_HZ:.1f} ps, K_DL {gain:.2f} ns/V against {line['k_dl_ns_per_v']:.2f} ns/V")
    checks.append(f"bandwidth at 622 MHz {model.bandwidth_mhz(parameters):.2f} MHz, model run "
                  f"{figures['bandwidth_mhz']:.2f} MHz")
    return values, checks


def parameters_from(values):
    """model.Parameters of one corner's values."""
    capacitance = values["filter_pf"] * 1e-12
    droop = values["droop_mv"] * 1e-3
    bands = tuple(model.Band(vctl_v=tuple(vctl), delay_s=tuple(delay), period_s=period, period_slope=slope)
                  for vctl, delay, period, slope in values["bands"])
    return model.Parameters(
        bands=bands,
        temperature_c=values["temperature_c"],
        trip_low_v=values["trip_low_v"],
        trip_high_v=values["trip_high_v"],
        search_low_v=values["search_low_v"],
        search_high_v=values["search_high_v"],
        preset_v=0.62 * values["vdd"],
        pump_up_a=tuple(current * 1e-6 for current in values["pump_up_ua"]),
        pump_dn_a=tuple(current * 1e-6 for current in values["pump_dn_ua"]),
        pump_gain_a=values["pump_gain_ua"] * 1e-6,
        reset_s=values["reset_ps"] * 1e-12,
        line_tau_s=values["line_tau_ns"] * 1e-9,
        capacitance_f=capacitance,
        droop_v=droop,
        leakage_a=-droop * capacitance / 1e-3,
        window_s=values["window_ps"] * 1e-12,
        drift_points=tuple((temperature, delay * 1e-12) for temperature, delay in zip(values["drift_c"],
                                                                                   values["drift_ps"])),
    )


def _list(values, digits):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"


def set_text(corner, runs, values, checks):
    figures, line, sampler, temperature = runs
    lines = [f"[{corner}]",
             "source = [",
             f'  "model: run {figures["run"]}, {figures["command"]} (schematic, {figures["vdd"]:g} V, '
             f'{figures["temperature_c"]:g} C)",',
             f'  "bands fitted through: run {line["run"]}, {line["command"]} (schematic, line of commit 1fc0d18)",',
             f'  "window: run {sampler["run"]}, {sampler["command"]} (schematic)",',
             f'  "drift: {temperature["run"]} (schematic, tt)",',
             "]",
             "checks = ["] + [f'  "{check}",' for check in checks] + ["]"]
    lines += [f"temperature_c = {values['temperature_c']:.1f}", f"vdd = {values['vdd']:g}"]
    lines += [f"{name} = {values[name]:.4f}" for name in ("trip_low_v", "trip_high_v", "search_low_v", "search_high_v")]
    lines += [f"pump_up_ua = {_list(values['pump_up_ua'], 2)}",
              f"pump_dn_ua = {_list(values['pump_dn_ua'], 2)}",
              f"pump_gain_ua = {values['pump_gain_ua']:.2f}",
              f"reset_ps = {values['reset_ps']:.2f}",
              f"filter_pf = {values['filter_pf']:.4f}",
              f"line_tau_ns = {values['line_tau_ns']:.3f}",
              f"droop_mv = {values['droop_mv']:.4f}",
              f"window_ps = {values['window_ps']:.1f}",
              f"drift_c = {_list(values['drift_c'], 1)}",
              f"drift_ps = {_list(values['drift_ps'], 1)}"]
    for band, (vctl, delay, period, slope) in enumerate(values["bands"]):
        lines += [f"band{band}_vctl_v = {_list(vctl, 4)}",
                  f"band{band}_delay_ps = {_list([value * 1e12 for value in delay], 3)}",
                  f"band{band}_period_ps = {period * 1e12:.3f}",
                  f"band{band}_period_slope = {slope:.6f}"]
    return "\n".join(lines) + "\n"


def sets_text(runs_path=RUNS):
    """The whole cases file, written from the records."""
    runs = read_runs(runs_path)
    names = [runs[corner][part]["run"] for part in (0, 1, 2) for corner in CORNERS]
    header = ["# Parameter sets of the sampled loop model for the logic bench, one a corner.",
              f"# Written by python3 -m kaytap.logicsets from runs {', '.join(names)} and the line's drift;",
              "# write it again rather than edit it.",
              "#",
              "# Each band is the model run's readings at their read period, scaled and given a period slope",
              "# so that it passes through the line bench's window ends, each at a period of twice its delay.",
              "# The checks compare the set with the line bench's 622 MHz point and the model run's bandwidth.",
              "# The dcc's step and time constant are the model's typical figures, and the low search",
              "# trip is from the monitor runs that the records file names."]
    parts = ["\n".join(header) + "\n"]
    for corner in CORNERS:
        values, checks = corner_values(corner, runs[corner])
        parts.append(set_text(corner, runs[corner], values, checks))
    text = "\n".join(parts)
    read_sets_text(text)
    return text


def read_sets_text(text):
    """model.Parameters of each corner of a cases file's text."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SetError(f"the cases file: {error}") from None
    sets = {}
    for corner, values in data.items():
        if not values.get("source"):
            raise SetError(f"parameter set {corner} names no source")
        try:
            bands = [(values[f"band{band}_vctl_v"], [delay * 1e-12 for delay in values[f"band{band}_delay_ps"]],
                      values[f"band{band}_period_ps"] * 1e-12, values[f"band{band}_period_slope"])
                     for band in range(BANDS)]
            sets[corner] = parameters_from(dict(values, bands=bands))
        except KeyError as error:
            raise SetError(f"parameter set {corner} has no {error.args[0]}") from None
        except (model.ModelError, TypeError) as error:
            raise SetError(f"parameter set {corner}: {error}") from None
        if len(sets[corner].pump_up_a) != PUMP_CODES or len(sets[corner].pump_dn_a) != PUMP_CODES:
            raise SetError(f"parameter set {corner} needs {PUMP_CODES} pump currents a side")
    if sorted(sets) != sorted(CORNERS):
        raise SetError(f"the cases file has sets {', '.join(sorted(sets)) or 'none'}, not {', '.join(CORNERS)}")
    return sets


def read_sets(path=OUTPUT):
    return read_sets_text(Path(path).read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.logicsets", description=__doc__)
    parser.add_argument("--runs", default=str(RUNS), help="records to read (default %(default)s)")
    parser.add_argument("--out", default=str(OUTPUT), help="cases file to write (default %(default)s)")
    parser.add_argument("--check", action="store_true", help="only compare the cases file with what the records give")
    arguments = parser.parse_args(argv)
    try:
        text = sets_text(arguments.runs)
        if arguments.check:
            if Path(arguments.out).read_text() != text:
                print(f"logicsets: {arguments.out} differs from what {arguments.runs} gives", file=sys.stderr)
                return 1
            print(f"{arguments.out} agrees with {arguments.runs}")
            return 0
        Path(arguments.out).write_text(text)
    except (SetError, OSError) as error:
        print(f"logicsets: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
