"""Datasheet plots from the sign-off values, the error model's tables and the trim sweep."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# sign-off rows of the ratio against Cx/Cref, and the Cx each one runs at
RATIO_ROWS = {"ratio_2p": 2.0, "ratio_5p": 5.0, "ratio_30p": 30.0}

TRIM_UNITS = 144
TRIM_CENTRE = 16
SIZE = (6.0, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def table(path, columns, comments=False):
    """Rows of a CSV file as dictionaries, holding at least the given columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    lines = path.read_text().splitlines()
    notes = [line[1:].strip() for line in lines if comments and line.startswith("#")]
    body = [line for line in lines if line.strip() and not (comments and line.startswith("#"))]
    if not body:
        raise PlotError(f"{path} is empty")
    reader = csv.reader(body)
    header = [name.strip() for name in next(reader)]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise PlotError(f"{path}, data line {number}: {len(fields)} fields against {len(header)} in the header")
        rows.append({name: value.strip() for name, value in zip(header, fields)})
    if not rows:
        raise PlotError(f"{path} has a header and no data")
    return rows, notes


def number(row, name, path):
    try:
        value = float(row[name])
    except ValueError:
        raise PlotError(f"{path}: {name} reads {row[name]!r}, not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} reads {row[name]!r}")
    return value


def signoff_points(path):
    """Ratio errors per corner from signoff's spec/values.csv, with the netlist each came from."""
    rows, _ = table(path, ("row", "where", "value", "unit", "netlist"))
    points = {corner: [] for corner in CORNERS}
    for row in rows:
        if row["row"] not in RATIO_ROWS or row["where"] not in points:
            continue
        if row["unit"] != "%":
            raise PlotError(f"{path}: {row['row']} at {row['where']} is in {row['unit']!r}, not %")
        if row["netlist"] not in ("schematic", "extracted"):
            raise PlotError(f"{path}: {row['row']} at {row['where']} names no netlist ({row['netlist']!r})")
        points[row["where"]].append((RATIO_ROWS[row["row"]], number(row, "value", path), row["netlist"]))
    for corner, found in points.items():
        if not found:
            raise PlotError(f"{path} holds no ratio figure at {corner}")
    return points


def model_lines(path):
    rows, _ = table(path, ("corner", "cx_pf", "error_pct"), comments=True)
    lines = {corner: [] for corner in CORNERS}
    for row in rows:
        if row["corner"] not in lines:
            raise PlotError(f"{path}: unknown corner {row['corner']!r}")
        cx = number(row, "cx_pf", path)
        if cx <= 0:
            raise PlotError(f"{path}: cx_pf reads {cx}")
        lines[row["corner"]].append((cx, number(row, "error_pct", path)))
    for corner, found in lines.items():
        if len(found) < 2:
            raise PlotError(f"{path} holds fewer than two points at {corner}")
        found.sort()
    return lines


def spectrum(path):
    rows, _ = table(path, ("corner", "bin", "power_db"), comments=True)
    spectra = {}
    for row in rows:
        if row["corner"] not in CORNERS:
            raise PlotError(f"{path}: unknown corner {row['corner']!r}")
        index = number(row, "bin", path)
        if index < 0 or index != int(index):
            raise PlotError(f"{path}: bin reads {row['bin']!r}")
        spectra.setdefault(row["corner"], []).append((int(index), number(row, "power_db", path)))
    for corner, found in spectra.items():
        if len(found) < 8:
            raise PlotError(f"{path} holds fewer than eight bins at {corner}")
        if len({index for index, _ in found}) != len(found):
            raise PlotError(f"{path} repeats a bin at {corner}")
        found.sort()
    return spectra


def trim_seeds(path):
    rows, notes = table(path, ("seed", "best_code", "residual_pct", "in_range"), comments=True)
    source = next((word for word in ("extracted", "schematic") if notes and word in notes[0]), None)
    if source is None:
        raise PlotError(f"{path} does not say whether it comes from the schematic or an extracted layout")
    corner = next((name for name in CORNERS if f" {name}," in notes[0]), None)
    if corner is None:
        raise PlotError(f"{path} does not name its corner")
    seeds = []
    for row in rows:
        code = number(row, "best_code", path)
        if not 0 <= code <= 31 or code != int(code):
            raise PlotError(f"{path}: best_code reads {row['best_code']!r}")
        seeds.append((int(code), number(row, "residual_pct", path), number(row, "in_range", path) == 1))
    if len(seeds) < 2:
        raise PlotError(f"{path} holds fewer than two seeds")
    return seeds, source, corner


def save(figure, out):
    """Write through a temporary file, so a failed plot leaves no picture behind."""
    out = Path(out)
    partial = out.with_name(out.name + ".partial.png")
    figure.tight_layout()
    figure.savefig(partial, dpi=DPI)
    plt.close(figure)
    os.replace(partial, out)


def plot_ratio(values, linearity, out):
    points = signoff_points(values)
    lines = model_lines(linearity)

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        colour = COLOURS[corner]
        cx, error = zip(*lines[corner])
        axes.plot(cx, error, color=colour, linewidth=1.2, label=f"{corner}, model, calibrated read")
        netlists = sorted({netlist for _, _, netlist in points[corner]})
        for netlist in netlists:
            chosen = [(x, y) for x, y, kind in points[corner] if kind == netlist]
            marker = "o" if netlist == "schematic" else "s"
            axes.plot(*zip(*chosen), linestyle="none", marker=marker, color=colour,
                      label=f"{corner}, Tx/Tref at code 16 ({netlist})")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xticks([2, 5, 10, 20, 30])
    axes.set_xticklabels(["2", "5", "10", "20", "30"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Cx (pF)")
    axes.set_ylabel("error against Cx/Cref (%)")
    axes.set_title("Read and ratio error against Cx")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out)


def plot_trim(sweep, out):
    seeds, source, corner = trim_seeds(sweep)

    # B against A for a matched pair, from the unit counts alone
    codes = range(32)
    nominal = [100 * ((TRIM_UNITS + TRIM_CENTRE) / (TRIM_UNITS + code) - 1) for code in codes]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, nominal, color="grey", linewidth=1.0, label="matched pair, nominal steps")
    inside = [(code, residual) for code, residual, ok in seeds if ok]
    outside = [(code, residual) for code, residual, ok in seeds if not ok]
    if inside:
        axes.plot(*zip(*inside), linestyle="none", marker="o", color="tab:blue",
                  label=f"best code of each seed ({len(inside)} in range)")
    if outside:
        axes.plot(*zip(*outside), linestyle="none", marker="x", color="tab:red",
                  label=f"seeds out of range ({len(outside)})")
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.6)
    axes.set_xlim(-0.5, 31.5)
    axes.set_xlabel("trim code of B")
    axes.set_ylabel("period of B over A, minus one (%)")
    axes.set_title(f"Trim transfer, {len(seeds)} seeds at {corner} ({source})")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def plot_spectrum(table_path, out):
    spectra = spectrum(table_path)

    figure, axes = plt.subplots(figsize=SIZE)
    floor = None
    for corner in CORNERS:
        if corner in spectra:
            # bin 0 holds the removed DC, written as a floor far below the noise; it is left out
            bins, power = zip(*[(index, value) for index, value in spectra[corner] if index > 0])
            axes.plot(bins, power, color=COLOURS[corner], linewidth=0.8, label=f"{corner}, model")
            floor = min(power) if floor is None else min(floor, min(power))
    if floor is not None:
        axes.set_ylim(bottom=floor - 10)
    axes.set_xlabel("bin")
    axes.set_ylabel("power (dB)")
    axes.set_title("Code spectrum of the SNDR record")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    ratio = commands.add_parser("ratio")
    ratio.add_argument("values")
    ratio.add_argument("linearity")
    ratio.add_argument("out")
    trim = commands.add_parser("trim")
    trim.add_argument("sweep")
    trim.add_argument("out")
    code = commands.add_parser("spectrum")
    code.add_argument("spectrum")
    code.add_argument("out")
    args = parser.parse_args()

    if args.plot == "ratio":
        plot_ratio(args.values, args.linearity, args.out)
    elif args.plot == "trim":
        plot_trim(args.sweep, args.out)
    else:
        plot_spectrum(args.spectrum, args.out)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
