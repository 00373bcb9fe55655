"""SFDR against amplitude in both modes: the model's records as lines, the sfdr deck as points"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sweep_png import InputError, read_rows

MODEL_COLUMNS = ("level_dbfs", "freq_hz", "sfdr_dbc", "hd3_dbc")
TRANSISTOR_COLUMNS = ("hf", "amp_v", "freq_hz", "sfdr_dbc", "run")
MODES = {0: "base", 1: "high-frequency"}


def curves(rows, level):
    """Points by tone, each as (level in dBFS, SFDR), sorted by level."""
    found = {}
    for row in rows:
        found.setdefault(row["freq_hz"], []).append((level(row), row["sfdr_dbc"]))
    for freq, points in found.items():
        levels = [point[0] for point in points]
        if len(set(round(value, 3) for value in levels)) != len(levels):
            raise InputError(f"an amplitude appears twice at {freq / 1e6:g} MHz")
        points.sort()
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", type=Path)
    parser.add_argument("--model", type=Path, required=True,
                        help="base-mode model records CSV (level_dbfs,freq_hz,sfdr_dbc,hd3_dbc)")
    parser.add_argument("--model-hf", type=Path, required=True,
                        help="high-frequency-mode model records CSV, same columns")
    parser.add_argument("--transistor", type=Path, required=True,
                        help="sfdr deck points CSV (hf,amp_v,freq_hz,sfdr_dbc,run) of both modes")
    parser.add_argument("--full-scale", type=float, default=0.25, help="full-scale amplitude per pin in volts")
    parser.add_argument("--limit", type=float, default=64.0, help="specification limit in dBc")
    parser.add_argument("--title", default="SFDR against amplitude at tt, 20 MS/s")
    args = parser.parse_args()

    # Read every input before drawing anything
    try:
        model = {0: curves(read_rows(args.model, MODEL_COLUMNS, {"level_dbfs", "freq_hz", "sfdr_dbc", "hd3_dbc"}),
                           lambda row: row["level_dbfs"]),
                 1: curves(read_rows(args.model_hf, MODEL_COLUMNS, {"level_dbfs", "freq_hz", "sfdr_dbc", "hd3_dbc"}),
                           lambda row: row["level_dbfs"])}
        points = read_rows(args.transistor, TRANSISTOR_COLUMNS, {"hf", "amp_v", "freq_hz", "sfdr_dbc"})
        if any(row["amp_v"] <= 0 or row["hf"] not in MODES for row in points):
            raise InputError(f"{args.transistor}: hf must be 0 or 1 and amp_v positive")
        transistors = {hf: curves([row for row in points if row["hf"] == hf],
                                  lambda row: 20 * math.log10(row["amp_v"] / args.full_scale))
                       for hf in MODES}
        for hf in MODES:
            if set(transistors[hf]) != set(model[hf]):
                raise InputError(f"the {MODES[hf]}-mode transistor points and model records "
                                 "are not at the same tones")
    except (InputError, OSError, UnicodeDecodeError, csv.Error) as error:
        print(f"amplitude_png: error: {error}", file=sys.stderr)
        return 1

    # Plain table of all points
    print(f"{'mode':<15} {'freq_MHz':>9} {'level_dBFS':>10} {'model_dBc':>10} {'transistor_dBc':>14} {'diff_dB':>8}")
    for hf in MODES:
        for freq in sorted(model[hf]):
            measured = dict((round(level, 1), value) for level, value in transistors[hf][freq])
            for level, value in model[hf][freq]:
                reference = measured.get(round(level, 1))
                compared = f"{reference:>14.2f} {value - reference:>+8.2f}" if reference is not None else ""
                print(f"{MODES[hf]:<15} {freq / 1e6:>9.4f} {level:>10.1f} {value:>10.2f} {compared}")

    # Model curves and transistor points, one color a tone and one style a mode
    figure, axes = plt.subplots(figsize=(7.2, 4.2), dpi=100)
    colors = ["black", "tab:blue"]
    styles = {0: ("-", "o", None), 1: ("--", "s", "none")}
    values = [args.limit]
    for hf in MODES:
        line, marker, face = styles[hf]
        for color, freq in zip(colors, sorted(model[hf])):
            levels, sfdr = zip(*model[hf][freq])
            axes.plot(levels, sfdr, line, color=color, linewidth=1.2,
                      label=f"model, {MODES[hf]} mode, {freq / 1e6:g} MHz")
            levels, measured = zip(*transistors[hf][freq])
            axes.plot(levels, measured, marker, linestyle="none", color=color, markersize=7,
                      markerfacecolor=face or color,
                      label=f"transistors (sfdr deck), {MODES[hf]} mode, {freq / 1e6:g} MHz")
            values += list(sfdr) + list(measured)
    axes.axhline(args.limit, color="tab:red", linewidth=1.0, linestyle="--")
    axes.text(-7.5, args.limit, f"limit {args.limit:g} dBc", color="tab:red", fontsize=8, va="bottom")
    axes.set_ylim(5 * math.floor(min(values) / 5 - 2), 5 * math.ceil(max(values) / 5 + 0.5))
    axes.set_xlim(-13, 0.5)
    axes.set_xlabel("amplitude (dBFS, 0.25 V per pin at full scale)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=6, ncol=2)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    plt.close(figure)
    print(f"amplitude_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
