"""Figures for the documents, drawn from the data files that the benches write."""

import argparse
import math
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"
CYCLES_DATA = "loop_cycles.csv"
TUNING_DATA = "line_tuning.csv"
TUNING_COLUMNS = ("band", "vctl", "delay_ps")
NOISE_DATA = "noise_phase.csv"
SIZE_INCHES = (6, 4)
START_CYCLES_CLIPPED = 5
DOTS_PER_INCH = 100


class PlotError(ValueError):
    """A data file that cannot be plotted."""


def read_table(path, columns, optional=()):
    """Rows of a CSV or whitespace-separated file as a dict of float arrays.

    Lines starting with # are comments, the first of which is returned as the caption. A
    first row of names picks the columns by name, otherwise they are taken in the order given.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such data file")
    caption, rows, header = "", [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            caption = caption or line.lstrip("# ")
            continue
        # an empty CSV field is a figure the bench could not give in that row
        if "," in line:
            fields = [field.strip() for field in line.split(",")]
        else:
            fields = line.split()
        if header is None and not rows and not _numeric(fields[0]):
            header = fields
            continue
        try:
            rows.append([float(field) if field else math.nan for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: non-numeric field in {line[:80]}") from None
        if len(rows[-1]) != len(rows[0]):
            raise PlotError(f"{path}:{number}: {len(rows[-1])} fields where the first row has {len(rows[0])}")
    if not rows:
        raise PlotError(f"{path}: no data rows")

    table = np.array(rows)
    header = header or list(columns)
    missing = [name for name in columns if name not in header]
    if missing or len(header) != table.shape[1]:
        raise PlotError(f"{path}: columns {' '.join(header)} do not hold {' '.join(columns)}")
    if np.isnan(table[:, [header.index(name) for name in columns]]).any():
        raise PlotError(f"{path}: an empty field in {' '.join(columns)}")
    names = list(columns) + [name for name in optional if name in header]
    return {name: table[:, header.index(name)] for name in names}, caption


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=DOTS_PER_INCH, metadata={"Software": "python3 -m kaytap.plots", "Source": source})
    plt.close(figure)


def lock_transient(source, target):
    data, caption = read_table(source, ("cycle", "error_ps"), optional=("delay_error_ps",))
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(data["cycle"], data["error_ps"], lw=1, label="rising edges (PFD)")
    axes.axhline(0, color="gray", lw=0.5)

    # The first cycles, while the line's coupling capacitors charge and before the PFD is
    # armed, would set the scale, so it is taken from where the mean delay is read
    shown = data["error_ps"][data["cycle"] >= START_CYCLES_CLIPPED]
    mean = data.get("delay_error_ps")
    if mean is not None and np.isfinite(mean).any():
        axes.plot(data["cycle"], mean, lw=1, label="mean of rising and falling delay")
        axes.legend(fontsize=8)
        read = np.isfinite(mean)
        shown = np.concatenate([data["error_ps"][read], mean[read]])
    if shown.size:
        margin = max(10.0, 0.1 * float(np.ptp(shown)))
        axes.set_ylim(float(shown.min()) - margin, float(shown.max()) + margin)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("tap 4 - tap 0 - T/2 (ps)")
    axes.set_title(f"Lock transient\n{caption.split(', written by')[0] or Path(source).name}", fontsize=9)
    axes.grid(alpha=0.3)
    _save(figure, target, Path(source).name)


def tuning_curves(source, target):
    data, caption = read_table(source, TUNING_COLUMNS)
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for band in np.unique(data["band"]):
        rows = data["band"] == band
        order = np.argsort(data["vctl"][rows])
        axes.plot(data["vctl"][rows][order], data["delay_ps"][rows][order], marker=".", label=f"band {band:g}")
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("line delay (ps)")
    axes.set_title(f"Delay line tuning\n{caption or Path(source).name}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    _save(figure, target, Path(source).name)


def phase_noise(source, target):
    """Phase noise by source group, dBc/Hz against offset, with their power sum."""
    path = Path(source)
    if not path.is_file():
        raise PlotError(f"{path}: no such data file")
    header = next((line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")), "")
    groups = [name.strip() for name in header.split(",")[1:]]
    if not groups:
        raise PlotError(f"{path}: no source columns after frequency_hz")
    data, caption = read_table(path, ("frequency_hz",) + tuple(groups))
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    total = np.zeros_like(data["frequency_hz"])
    for group in groups:
        axes.semilogx(data["frequency_hz"], data[group], lw=1, label=group)
        total += 10 ** (data[group] / 10)
    axes.semilogx(data["frequency_hz"], 10 * np.log10(total), lw=2, color="black", label="sum")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    where = caption.split(" (estimate")[0].removeprefix("phase noise by source").strip() or path.name
    axes.set_title(f"Phase noise by source, an estimate\n{where}", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    _save(figure, target, path.name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaytap.plots")
    parser.add_argument("--cycles", help=f"a {CYCLES_DATA} from a loop bench run, copied into the output folder")
    parser.add_argument("--tuning", help="band, vctl, delay_ps table from a line bench run, copied likewise")
    parser.add_argument("--noise", help=f"a {NOISE_DATA} from a noise bench run, copied likewise")
    parser.add_argument("--out", default=str(PLOTS), help="folder of the data and figures")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = ((arguments.cycles, CYCLES_DATA, "lock_transient.png", lock_transient),
            (arguments.tuning, TUNING_DATA, "line_tuning.png", tuning_curves),
            (arguments.noise, NOISE_DATA, "phase_noise.png", phase_noise))
    try:
        for given, name, figure, draw in jobs:
            data = folder / name
            draw(given or data, folder / figure)
            if given and Path(given).resolve() != data.resolve():
                shutil.copyfile(given, data)
            print(f"wrote {folder / figure} from {given or data}")
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
