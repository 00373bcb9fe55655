"""SFDR against input frequency in both modes: the model's sweeps as lines, the sfdr bench as points"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

MODEL_COLUMNS = ("freq_hz", "sfdr_dbc", "hd3_dbc")
TRANSISTOR_COLUMNS = ("freq_hz", "sfdr_dbc", "run")
TOP_HZ = 40e6
BASE_TOP_HZ = 10e6


class InputError(Exception):
    pass


def read_rows(path, columns, numbers):
    """Rows of a CSV file whose header is exactly columns, each checked line by line.

    The names in numbers must be finite numbers, the others non-empty text."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise InputError(f"{path}: empty file, expected the header {','.join(columns)}")
    header = [name.strip() for name in lines[0]]
    if tuple(header) != columns:
        raise InputError(f"{path}: line 1: header is {','.join(header)}, expected {','.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise InputError(f"{path}: line {number}: {len(fields)} fields, expected {len(columns)}")
        row = {}
        for name, field in zip(columns, fields):
            field = field.strip()
            if name in numbers:
                try:
                    value = float(field)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise InputError(f"{path}: line {number}: {name} is {field!r}, not a finite number")
                row[name] = value
            elif not field:
                raise InputError(f"{path}: line {number}: {name} is empty")
            else:
                row[name] = field
        rows.append(row)
    if not rows:
        raise InputError(f"{path}: no points after the header")
    return rows


def read_points(path, columns, numbers):
    """Rows of read_rows inside the plot's band, one a frequency, sorted by frequency."""
    rows = read_rows(path, columns, numbers)
    for number, row in enumerate(rows, start=2):
        if not 0 < row["freq_hz"] <= TOP_HZ:
            raise InputError(f"{path}: line {number}: freq_hz {row['freq_hz']:g} lies outside "
                             f"0 to {TOP_HZ:g} Hz, the range of the plot")
    frequencies = [row["freq_hz"] for row in rows]
    if len(set(frequencies)) != len(frequencies):
        raise InputError(f"{path}: a frequency appears twice")
    return sorted(rows, key=lambda row: row["freq_hz"])


def model_file(text):
    name, equals, path = text.partition("=")
    if not equals or not name or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text}")
    return name, Path(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", type=Path)
    parser.add_argument("--model", type=model_file, action="append", required=True,
                        metavar="CORNER=PATH",
                        help="base-mode model sweep CSV (freq_hz,sfdr_dbc,hd3_dbc) of one corner; repeat for more")
    parser.add_argument("--model-hf", type=model_file, action="append", default=[],
                        metavar="CORNER=PATH", help="high-frequency-mode model sweep CSV of one corner")
    parser.add_argument("--transistor", type=Path, required=True,
                        help="base-mode transistor points CSV (freq_hz,sfdr_dbc,run)")
    parser.add_argument("--transistor-hf", type=Path,
                        help="high-frequency-mode transistor points CSV (freq_hz,sfdr_dbc,run)")
    parser.add_argument("--limit", type=float, default=64.0, help="specification limit in dBc")
    parser.add_argument("--stretch", type=float, default=66.0,
                        help="stretch line in dBc, drawn up to 10 MHz")
    parser.add_argument("--title", default="SFDR against input frequency, 20 MS/s, full scale")
    args = parser.parse_args()
    for option, entries in (("--model", args.model), ("--model-hf", args.model_hf)):
        corners = [name for name, _ in entries]
        if len(set(corners)) != len(corners):
            parser.error(f"each {option} needs its own corner name")

    # Read every input before drawing anything
    try:
        models = [("base", name, read_points(path, MODEL_COLUMNS, {"freq_hz", "sfdr_dbc", "hd3_dbc"}))
                  for name, path in args.model]
        models += [("high-frequency", name, read_points(path, MODEL_COLUMNS,
                                                        {"freq_hz", "sfdr_dbc", "hd3_dbc"}))
                   for name, path in args.model_hf]
        transistors = [("base", read_points(args.transistor, TRANSISTOR_COLUMNS, {"freq_hz", "sfdr_dbc"}))]
        if args.transistor_hf:
            transistors.append(("high-frequency", read_points(args.transistor_hf, TRANSISTOR_COLUMNS,
                                                              {"freq_hz", "sfdr_dbc"})))
    except (InputError, OSError, UnicodeDecodeError, csv.Error) as error:
        print(f"sweep_png: error: {error}", file=sys.stderr)
        return 1

    # Plain table of all points
    print(f"{'source':<12} {'mode':<15} {'freq_MHz':>9} {'sfdr_dBc':>9} {'hd3_dBc':>9}  run")
    for mode, name, rows in models:
        for row in rows:
            print(f"{'model ' + name:<12} {mode:<15} {row['freq_hz'] / 1e6:>9.4f} "
                  f"{row['sfdr_dbc']:>9.2f} {row['hd3_dbc']:>9.2f}")
    for mode, rows in transistors:
        for row in rows:
            print(f"{'transistor':<12} {mode:<15} {row['freq_hz'] / 1e6:>9.4f} "
                  f"{row['sfdr_dbc']:>9.2f} {'':>9}  {row['run']}")

    # Model curves, transistor points, limit and stretch line
    figure, axes = plt.subplots(figsize=(7.2, 4.2), dpi=100)
    # Draw the high-frequency points hollow, so that a base point at the same tone shows.
    styles = {"base": ("-", "o", "black", "black"), "high-frequency": ("--", "s", "tab:purple", "none")}
    for mode, name, rows in models:
        axes.plot([row["freq_hz"] / 1e6 for row in rows], [row["sfdr_dbc"] for row in rows],
                  styles[mode][0], linewidth=1.2, label=f"model, {mode} mode, {name}")
    for mode, rows in transistors:
        _, marker, color, face = styles[mode]
        axes.plot([row["freq_hz"] / 1e6 for row in rows], [row["sfdr_dbc"] for row in rows],
                  marker, linestyle="none", color=color, markerfacecolor=face, markersize=7,
                  label=f"transistors (sfdr bench), {mode} mode, tt")
    axes.axhline(args.limit, color="tab:red", linewidth=1.0, linestyle="--")
    axes.hlines(args.stretch, 0, BASE_TOP_HZ / 1e6, color="tab:red", linewidth=1.0, linestyle=":")
    axes.text(0.2, args.limit, f"limit {args.limit:g} dBc", color="tab:red", fontsize=8, va="top")
    axes.text(0.2, args.stretch, f"stretch {args.stretch:g} dBc", color="tab:red", fontsize=8,
              va="bottom")
    values = [row["sfdr_dbc"] for _, _, rows in models for row in rows]
    values += [row["sfdr_dbc"] for _, rows in transistors for row in rows] + [args.limit, args.stretch]
    axes.set_ylim(5 * math.floor(min(values) / 5 - 0.5), 5 * math.ceil(max(values) / 5 + 0.5))
    axes.set_xlim(0, TOP_HZ / 1e6 + 1)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    plt.close(figure)
    print(f"sweep_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
