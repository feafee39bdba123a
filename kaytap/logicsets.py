"""Parameter sets of the logic bench, written from recorded runs of bench model and bench sampler."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from kaytap import model
from kaytap.modelbench import NUMBER, BenchError, make_band, printed_figures

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "tests" / "cases" / "logic_parameters.toml"
CORNERS = ("tt", "ss", "ff")
BANDS = 4
RECORD_COMMAND = "KAYTAP_MODEL_RECORD=1 signoff sim signoff/kaytap.toml model --corner {corner} --at temp={temp} -j 1"
SAMPLER_COMMAND = "signoff sim signoff/kaytap.toml sampler --corner {corner} -j 1"
HEADER_LINES = (re.compile(r"\A\* (\w+) "), re.compile(rf"^\.param vdd=({NUMBER})\s*$", re.MULTILINE),
                re.compile(rf"^\.temp ({NUMBER})\s*$", re.MULTILINE))

MODEL_FIGURES = ("trip_low_v", "trip_high_v", "search_low_v", "search_high_v", "reset_ps", "pump_gain_ua",
                 "filter_pf", "line_tau_ns", "droop_mv", "dcc_step_ps", "dcc_tau_ns", "bandwidth_mhz",
                 "relock_ns") + tuple(f"pump_{side}_ua_{code}" for side in ("up", "dn") for code in range(4))


class SetError(ValueError):
    """A run folder that does not give a whole parameter set."""


def figures(text, names):
    """`name = number` lines of a bench's output; every name must be there exactly once and finite."""
    try:
        return printed_figures(text, names)
    except BenchError as error:
        raise SetError(str(error)) from None


def readings(text):
    """{band: {role: [(vctl, delay)]}} of the sound readings in a model_curves.txt."""
    bands = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) < 5:
            raise SetError(f"model_curves.txt:{number}: {len(words)} fields")
        if words[4] == "-":
            continue
        if len(words) != 9:
            raise SetError(f"model_curves.txt:{number}: {len(words)} fields of a reading, not 9")
        try:
            band, vctl, delay = int(words[0]), float(words[4]), float(words[5]) * 1e-12
        except ValueError:
            raise SetError(f"model_curves.txt:{number}: not a reading: {line[:80]}") from None
        bands.setdefault(band, {}).setdefault(words[2], []).append((vctl, delay))
    return bands


def band_curves(curves):
    """A Band for each of the four bands: the readings at the fixed levels where the band has
    two or more, else those of the fit's curve."""
    result = []
    for band in range(BANDS):
        roles = curves.get(band, {})
        points = roles.get("fixed") if len(roles.get("fixed", ())) >= 2 else roles.get("curve", [])
        try:
            curve = make_band([(vctl, delay, 0.0) for vctl, delay in points], band)
        except BenchError as error:
            raise SetError(str(error)) from None
        if curve is None:
            raise SetError(f"band {band} has {len(points)} sound readings, too few for a curve")
        result.append(curve)
    return result


def model_run(folder):
    """(corner, vdd, temperature, figures, bands) of one recorded run of bench model."""
    folder = Path(folder)
    runs = sorted(folder.glob("spec/model/*/command.log"))
    if len(runs) != 1:
        raise SetError(f"{folder} holds {len(runs)} runs of bench model, not one")
    where = runs[0].parent
    text = (where / "header.spice").read_text() if (where / "header.spice").is_file() else ""
    header = [pattern.search(text) for pattern in HEADER_LINES]
    if not all(header):
        raise SetError(f"{where} has no header naming its corner, supply and temperature")
    corner, vdd, temperature = header[0].group(1), float(header[1].group(1)), float(header[2].group(1))
    curves = where / "model_curves.txt"
    if not curves.is_file():
        raise SetError(f"{where} has no model_curves.txt")
    values = figures(runs[0].read_text(errors="replace"), MODEL_FIGURES)
    bands = band_curves(readings(curves.read_text()))
    return corner, vdd, temperature, values, bands


def sampler_run(folder):
    """(corner, t_w in ps) of one recorded run of bench sampler."""
    runs = sorted(Path(folder).glob("spec/sampler/*/run.log"))
    if len(runs) != 1:
        raise SetError(f"{folder} holds {len(runs)} runs of bench sampler, not one")
    return runs[0].parent.name, figures(runs[0].read_text(errors="replace"), ("t_w_ps",))["t_w_ps"]


def format_list(values, digits):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"


def set_text(corner, vdd, temperature, values, bands, window_ps, model_name, sampler_name):
    """One corner's table of the cases file."""
    lines = [f"[{corner}]",
             "source = [",
             f'  "model: run {model_name}, {RECORD_COMMAND.format(corner=corner, temp=f"{temperature:g}")}'
             f' (schematic, {vdd:g} V, {temperature:g} C), bandwidth_mhz {values["bandwidth_mhz"]:.2f}, '
             f'relock_ns {values["relock_ns"]:.1f}",',
             f'  "window: run {sampler_name}, {SAMPLER_COMMAND.format(corner=corner)} (schematic)",',
             "]",
             f"temperature_c = {temperature:.1f}",
             f"vdd = {vdd:g}"]
    for name in ("trip_low_v", "trip_high_v", "search_low_v", "search_high_v"):
        lines.append(f"{name} = {values[name]:.4f}")
    lines += [f"pump_up_ua = {format_list([values[f'pump_up_ua_{code}'] for code in range(4)], 2)}",
              f"pump_dn_ua = {format_list([values[f'pump_dn_ua_{code}'] for code in range(4)], 2)}",
              f"pump_gain_ua = {values['pump_gain_ua']:.2f}",
              f"reset_ps = {values['reset_ps']:.2f}",
              f"capacitance_pf = {values['filter_pf']:.4f}",
              f"line_tau_ns = {values['line_tau_ns']:.3f}",
              f"droop_mv = {values['droop_mv']:.4f}",
              f"dcc_step_ps = {values['dcc_step_ps']:.2f}",
              f"dcc_tau_ns = {values['dcc_tau_ns']:.2f}",
              f"window_ps = {window_ps:.1f}"]
    for band, curve in enumerate(bands):
        lines.append(f"band{band}_vctl_v = {format_list(curve.vctl_v, 4)}")
        lines.append(f"band{band}_delay_ps = {format_list([delay * 1e12 for delay in curve.delay_s], 2)}")
    return "\n".join(lines) + "\n"


def write_sets(model_folders, sampler_folders, output=OUTPUT):
    """Write the cases file from one model run and one sampler run at each corner; returns its text."""
    models, samplers = {}, {}
    for folder in model_folders:
        corner, *rest = model_run(folder)
        if corner in models:
            raise SetError(f"two model runs at {corner}")
        models[corner] = (Path(folder).name, *rest)
    for folder in sampler_folders:
        corner, window = sampler_run(folder)
        if corner in samplers:
            raise SetError(f"two sampler runs at {corner}")
        samplers[corner] = (Path(folder).name, window)
    for what, runs in (("model", models), ("sampler", samplers)):
        if sorted(runs) != sorted(CORNERS):
            raise SetError(f"{what} runs at {', '.join(sorted(runs)) or 'no corner'}, not at {', '.join(CORNERS)}")

    names = ", ".join(models[corner][0] for corner in CORNERS) + ", " + ", ".join(
        samplers[corner][0] for corner in CORNERS)
    header = ["# Parameter sets of the sampled loop model for the logic bench, one a corner.",
              f"# Generated by python3 -m kaytap.logicsets from runs {names}; write it again rather than edit it.",
              "#",
              "# Each set is bench model's run at the corner and its own temperature (schematic), with every",
              "# band also read at the fixed levels, and bench sampler's window at the corner. Bands 0 and 1",
              "# are read at 622 MHz and bands 2 and 3 at 320 and 240 MHz, and the model holds the delay at",
              "# a band's end values outside its readings."]
    parts = ["\n".join(header) + "\n"]
    for corner in CORNERS:
        name, vdd, temperature, values, bands = models[corner]
        parts.append(set_text(corner, vdd, temperature, values, bands, samplers[corner][1], name, samplers[corner][0]))
    text = "\n".join(parts)
    read_sets_text(text)
    Path(output).write_text(text)
    return text


def read_sets_text(text):
    """model.Parameters of each corner of a cases file's text, at 622 MHz."""
    data = tomllib.loads(text)
    sets = {}
    for corner, values in data.items():
        if not values.get("source"):
            raise SetError(f"parameter set {corner} names no source")
        try:
            bands = tuple(model.Band(vctl_v=tuple(values[f"band{band}_vctl_v"]),
                                     delay_s=tuple(delay * 1e-12 for delay in values[f"band{band}_delay_ps"]))
                          for band in range(BANDS))
            capacitance = values["capacitance_pf"] * 1e-12
            droop = values["droop_mv"] * 1e-3
            sets[corner] = model.Parameters(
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
                dcc_step_s=values["dcc_step_ps"] * 1e-12,
                dcc_tau_s=values["dcc_tau_ns"] * 1e-9,
                window_s=values["window_ps"] * 1e-12,
            )
        except KeyError as error:
            raise SetError(f"parameter set {corner} has no {error.args[0]}") from None
        except model.ModelError as error:
            raise SetError(f"parameter set {corner}: {error}") from None
        if len(sets[corner].pump_up_a) != 4 or len(sets[corner].pump_dn_a) != 4:
            raise SetError(f"parameter set {corner} needs four pump currents a side")
    if not sets:
        raise SetError("the cases file holds no parameter set")
    return sets


def read_sets(path=OUTPUT):
    return read_sets_text(Path(path).read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.logicsets", description=__doc__)
    parser.add_argument("--model", nargs="+", required=True, help="run folders of bench model, one a corner")
    parser.add_argument("--sampler", nargs="+", required=True, help="run folders of bench sampler, one a corner")
    parser.add_argument("--out", default=str(OUTPUT), help="cases file to write (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        write_sets(arguments.model, arguments.sampler, arguments.out)
    except (SetError, OSError) as error:
        print(f"logicsets: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
