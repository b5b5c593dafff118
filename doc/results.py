#!/usr/bin/env python3
"""Datasheet results tables"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from sizing import simlog  # noqa: E402

# Netlist behind each bench's figures
TRANSISTORS = "bias, OTA, CMFB and network extracted, top-level wiring as estimated loads"
SOURCES = {
    "model": "model against the transistors (" + TRANSISTORS + ")",
    "logic": "RTL in Icarus and ngspice",
    "flow": "routed layout (OpenROAD)",
    "tone": TRANSISTORS + ", gain control as kit cells",
    "power": TRANSISTORS + ", gain control as kit cells",
    "corecm": "OTA and CMFB extracted",
    "bias": "bias extracted",
    "ratio": "network extracted",
}

# Configurations after the amplifier's own: title, configuration and the source of every row
SECTIONS = [
    ("Drawn core", "illa_core", None),
    ("Bias and network alone", "illa_blocks", None),
    ("Whole amplifier drawn", "illa_top", "whole amplifier extracted with its top-level wiring"),
]

MODEL_PARAMETERS = [
    ("a0", "OTA DC gain", 1, "{:.0f}"),
    ("gbw", "OTA unity-gain frequency (MHz)", 1e-6, "{:.1f}"),
    ("fp2", "OTA second pole (MHz)", 1e-6, "{:.1f}"),
    ("c3", "OTA cubic error (V/V^3)", 1, "{:.2e}"),
    ("rp1", "String segment 1 (ohm)", 1, "{:.0f}"),
    ("rp2", "String segment 2 (ohm)", 1, "{:.0f}"),
    ("rp3", "String segment 3 (ohm)", 1, "{:.0f}"),
    ("rp4", "String segment 4 (ohm)", 1, "{:.0f}"),
    ("ron", "Tap switch (ohm)", 1, "{:.0f}"),
    ("dvcm", "Output common mode error (mV)", 1e3, "{:.2f}"),
    ("vhigh", "Highest output (V)", 1, "{:.3f}"),
    ("vlow", "Lowest output (V)", 1, "{:.3f}"),
    ("en", "OTA input noise (nV/rtHz)", 1e9, "{:.2f}"),
    ("idd", "Supply current (mA)", 1e3, "{:.3f}"),
]


class ResultsError(Exception):
    pass


def progress(message):
    print(f"results: {message}", file=sys.stderr, flush=True)


def read_rows(config):
    """Specification rows of a configuration and the files it includes, by name, and its corners."""
    try:
        corners, rows = simlog.load_config(Path(config).relative_to(ROOT), ROOT)
    except simlog.SimLogError as error:
        raise ResultsError(str(error)) from None
    return {row["name"]: row for row in rows}, [corner["name"] for corner in corners]


def read_values(path):
    """Figures of a values.csv as {row: [(where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise ResultsError(f"{path}: header {header}, expected row,where,value,...")
        for number, fields in enumerate(reader, 2):
            if len(fields) < 3:
                raise ResultsError(f"{path}:{number}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise ResultsError(f"{path}:{number}: not a number: {fields[2]!r}") from None
            values.setdefault(fields[0], []).append((fields[1], value))
    if not values:
        raise ResultsError(f"{path}: no figures")
    return values


def corner_of(where, corners):
    """The corner that a values.csv place names."""
    name = where.replace(",", " ").split()[0]
    if name not in corners:
        raise ResultsError(f"place {where!r} names no corner of {corners}")
    return name


def worst_by_corner(row, entries, corners):
    """Each corner's worst figure of a row, judged by the row's limit."""
    worst = {}
    for where, value in entries:
        corner = corner_of(where, corners)
        if corner not in worst:
            worst[corner] = value
        elif "max" in row and "min" not in row:
            worst[corner] = max(worst[corner], value)
        elif "min" in row and "max" not in row:
            worst[corner] = min(worst[corner], value)
        else:
            # A window: the figure furthest outside or nearest an edge
            def margin(figure):
                return min(figure - row["min"], row["max"] - figure)

            worst[corner] = min(worst[corner], value, key=margin)
    return worst


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def rst_table(header, lines):
    """A list-table, which keeps long cells readable."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append("   * - " + str(cells[0]))
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def figure_text(value):
    return f"{value:.4g}"


def row_table(rows, values, corners, source=None):
    lines = []
    for name, row in rows.items():
        if name not in values:
            continue
        bench = row["figure"].split(".")[0]
        worst = worst_by_corner(row, values[name], corners)
        cells = [row["about"] + (" (stretch)" if row.get("stretch") else ""), limit_text(row), row.get("unit", "")]
        cells += [figure_text(worst[corner]) if corner in worst else "" for corner in corners]
        cells.append(source or SOURCES.get(bench, TRANSISTORS))
        lines.append(cells)
    missing = [name for name in rows if name not in values]
    return rst_table(["Row", "Limit", "Unit"] + corners + ["Netlist"], lines), missing


def read_card(path):
    """Parameters of a model card that the model bench wrote."""
    try:
        return fit.parse_card(Path(path).read_text())
    except (OSError, fit.FitError) as error:
        raise ResultsError(f"{path}: {error}") from None


def model_table(folder, corners):
    cards = {}
    for corner in corners:
        path = Path(folder) / corner / "illa_model.card"
        if not path.is_file():
            raise ResultsError(f"{path}: no such file")
        cards[corner] = read_card(path)
    lines = []
    for key, label, scale, form in MODEL_PARAMETERS:
        lines.append([label] + [form.format(cards[corner][key] * scale) for corner in corners])
    return rst_table(["Parameter"] + corners, lines)


def build_parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff", help="signoff's output folder of the whole run")
    parser.add_argument("--out", default="doc/datasheet_results.rst")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    run = Path(args.run)
    rows, corners = read_rows(ROOT / "signoff/illa.toml")

    # Collect the figures
    progress(f"reading {run}")
    amplifier, missing = row_table(rows, read_values(run / "illa/spec/values.csv"), corners)
    sections = []
    for title, name, source in SECTIONS:
        part_rows, part_corners = read_rows(ROOT / f"signoff/{name}.toml")
        table, part_missing = row_table(part_rows, read_values(run / f"{name}/spec/values.csv"), part_corners, source)
        sections.append((f"{title} (signoff/{name}.toml)", table, part_missing))
    model = model_table(run / "illa/spec/model", corners)

    # Write the generated include
    text = [
        ".. Generated by doc/results.py from the spec/values.csv files and model cards",
        "   of a whole `make signoff` run. Do not edit by hand.",
        "",
        "Amplifier rows (signoff/illa.toml)",
        "----------------------------------",
        "",
        amplifier,
    ]
    if missing:
        text += ["Rows with no figure in this run: " + ", ".join(missing) + ".", ""]
    for title, table, part_missing in sections:
        text += [title, "-" * len(title), "", table]
        if part_missing:
            text += ["Rows with no figure in this run: " + ", ".join(part_missing) + ".", ""]
    text += ["Model parameters fitted by the model bench", "------------------------------------------", "", model]
    Path(args.out).write_text("\n".join(text))
    progress(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
