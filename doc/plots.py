#!/usr/bin/env python3
"""Datasheet plots of the ILLA amplifier"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "doc/runs"
GAIN_TABLE = RUNS / "model_spectrum_gain.csv"
DISTORTION_TABLE = RUNS / "model_spectrum_distortion.csv"
NOISE_RECORD = RUNS / "noise_density.txt"
NOISE_BEFORE = RUNS / "noise_density_before.txt"

STEPS = ("gain0", "gain6", "gain12")
LABELS = {"gain0": "0 dB", "gain6": "6 dB", "gain12": "12 dB"}
COLOURS = {"gain0": "tab:blue", "gain6": "tab:orange", "gain12": "tab:green"}
STYLES = ("-", "--")
GAIN_COLUMN = re.compile(r"^(?P<corner>\w+)_(?P<step>gain(?:0|6|12))_db$")
NOISE_HEADER = "frequency (Hz)  density (nV/rtHz)"
MIN_ROWS = 10


class RecordError(Exception):
    pass


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record (make model-spectrum or make noise-density)")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: can't be read ({error})") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}:{line}: not a number {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}:{line}: {text!r} is not finite")
    return value


def table_rows(path):
    """Line numbers and rows of a CSV record, its # lines left out."""
    lines = [(index, line) for index, line in enumerate(read_text(path).splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path}: no table")
    rows = list(csv.reader(line for _, line in lines))
    return [index for index, _ in lines], rows


# Record readers

def read_gain(path=GAIN_TABLE):
    """Frequency axis, and the gain in dB of each (corner, step), in the table's corner order."""
    numbers, rows = table_rows(path)
    header = rows[0]
    if header[0] != "frequency_hz":
        raise RecordError(f"{path}: first column is {header[0]!r}, expected frequency_hz")
    keys = []
    for name in header[1:]:
        match = GAIN_COLUMN.match(name)
        if not match:
            raise RecordError(f"{path}: unknown column {name!r}")
        keys.append((match["corner"], match["step"]))
    if len(rows) - 1 < MIN_ROWS:
        raise RecordError(f"{path}: {len(rows) - 1} rows, at least {MIN_ROWS} expected")

    frequency, gains = [], {key: [] for key in keys}
    for line, row in zip(numbers[1:], rows[1:]):
        if len(row) != len(header):
            raise RecordError(f"{path}:{line}: {len(row)} columns, expected {len(header)}")
        frequency.append(number(row[0], path, line))
        for key, text in zip(keys, row[1:]):
            gains[key].append(number(text, path, line))
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise RecordError(f"{path}: frequencies are not positive and rising")
    corners = list(dict.fromkeys(corner for corner, _ in keys))
    for corner in corners:
        missing = [step for step in STEPS if (corner, step) not in gains]
        if missing:
            raise RecordError(f"{path}: no {', '.join(missing)} at {corner}")
    return frequency, gains, corners


DISTORTION_COLUMNS = ["corner", "step", "sweep", "frequency_hz", "target_vppd", "output_vppd", "thd_db",
                      "sfdr_db", "status"]


def read_distortion(path=DISTORTION_TABLE):
    """Measured rows of the distortion table; rows written as failed are left out."""
    numbers, rows = table_rows(path)
    if rows[0] != DISTORTION_COLUMNS:
        raise RecordError(f"{path}: header {rows[0]}, expected {DISTORTION_COLUMNS}")
    found = []
    for line, row in zip(numbers[1:], rows[1:]):
        if len(row) != len(DISTORTION_COLUMNS):
            raise RecordError(f"{path}:{line}: {len(row)} columns, expected {len(DISTORTION_COLUMNS)}")
        entry = dict(zip(DISTORTION_COLUMNS, row))
        if entry["step"] not in STEPS or entry["sweep"] not in ("amplitude", "frequency"):
            raise RecordError(f"{path}:{line}: unknown step or sweep")
        if entry["status"] == "failed":
            continue
        if entry["status"] != "ok":
            raise RecordError(f"{path}:{line}: status {entry['status']!r}, expected ok or failed")
        for name in DISTORTION_COLUMNS[3:8]:
            entry[name] = number(entry[name], path, line)
        found.append(entry)
    if not found:
        raise RecordError(f"{path}: no measured row")
    return found


def read_noise(path=NOISE_RECORD):
    """Frequencies and densities in nV/rtHz from the table of the noise record."""
    lines = read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == NOISE_HEADER]
    if len(starts) != 1:
        raise RecordError(f"{path}: {len(starts)} tables headed {NOISE_HEADER!r}, expected one")
    frequency, density = [], []
    for index in range(starts[0] + 1, len(lines)):
        fields = lines[index].split()
        if not fields:
            break
        if len(fields) != 2:
            raise RecordError(f"{path}:{index + 1}: {len(fields)} fields, expected 2")
        frequency.append(number(fields[0], path, index + 1))
        density.append(number(fields[1], path, index + 1))
    if len(frequency) < MIN_ROWS:
        raise RecordError(f"{path}: {len(frequency)} rows, at least {MIN_ROWS} expected")
    if min(density) <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise RecordError(f"{path}: densities must be positive and frequencies rising")
    if "extracted" not in "\n".join(lines[: starts[0]]):
        raise RecordError(f"{path}: does not say which cells were extracted")
    return frequency, density


# Plots
#
# The PNGs gain_vs_frequency.png, thd_vs_amplitude.png and noise_density.png in doc/plots
# are generated by this script from the records in doc/runs alone; run make plots after
# a new record instead of editing them.

def new_figure(plt):
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py"})
    size = Path(path).stat().st_size
    progress(f"wrote {path} ({size // 1024} kB)")


def corner_styles(corners):
    if len(corners) > len(STYLES):
        raise RecordError(f"{len(corners)} corners, at most {len(STYLES)} can be drawn")
    return dict(zip(corners, STYLES))


def plot_gain(plt, path):
    frequency, gains, corners = read_gain()
    styles = corner_styles(corners)
    figure, axes = new_figure(plt)
    for (corner, step), values in gains.items():
        axes.semilogx(frequency, values, styles[corner], color=COLOURS[step], linewidth=1.2,
                      label=f"{LABELS[step]}, {corner}")
    axes.set_ylim(-20, 16)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"Gain, Verilog-A model fitted at {' and '.join(corners)}", fontsize=10)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    save(figure, path)


def plot_thd(plt, path):
    rows = [row for row in read_distortion() if row["sweep"] == "amplitude"]
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    styles = corner_styles(corners)
    figure, axes = new_figure(plt)
    for corner in corners:
        for step in STEPS:
            points = sorted((row["output_vppd"], row["thd_db"]) for row in rows
                            if row["corner"] == corner and row["step"] == step)
            if points:
                axes.plot(*zip(*points), styles[corner], marker="o", markersize=3, color=COLOURS[step],
                          linewidth=1.2, label=f"{LABELS[step]}, {corner}")
    axes.set_xlabel("output amplitude (Vppd)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(f"THD at 1 MHz, Verilog-A model fitted at {' and '.join(corners)}", fontsize=10)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    save(figure, path)


def plot_noise(plt, path):
    from matplotlib import ticker

    frequency, density = read_noise()
    before_frequency, before = read_noise(NOISE_BEFORE)
    figure, axes = new_figure(plt)
    axes.loglog(before_frequency, before, color="tab:grey", linestyle="--", linewidth=1.2,
                label="before the noise work (two pair units a side)")
    axes.loglog(frequency, density, color="tab:blue", linewidth=1.2, label="as drawn (four pair units a side)")
    axes.legend(fontsize=7, loc="upper right")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (nV/rtHz)")
    axes.set_title("Input noise at 12 dB, transistors from extracted layouts (typical)", fontsize=10)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from doc/runs.")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain(plt, out / "gain_vs_frequency.png")
        plot_thd(plt, out / "thd_vs_amplitude.png")
        plot_noise(plt, out / "noise_density.png")
    except RecordError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
