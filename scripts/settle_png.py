"""Settling plot of the settle bench: the held output after each full-scale step"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError
from measure.sampling import Clock, differential, held_at_edges
from measure.waves import read_table


def steps(text):
    try:
        edges = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected two rising edges like 4,8, got {text}") from None
    if len(edges) != 2 or min(edges) < 1:
        raise argparse.ArgumentTypeError(f"expected two rising edges counted from 1, got {text}")
    return edges


def trace(waves, clock, held, step, sign, settled_after, before, margin):
    """Times from the step in ns, output and error in mV, for one step.

    The output is multiplied by sign, so that a down step reads like an up step."""
    if len(clock.rises) < step + settled_after + 1:
        raise MeasureError(f"{waves.source}: clock has {len(clock.rises)} rising edges, "
                           f"{step + settled_after + 1} are needed")
    start = clock.rises[step - 1]
    sample = clock.rises[step] - before
    first, final = sign * held_at_edges(waves, clock, held, [step, step + settled_after], before)
    inside = (waves.time >= start - margin) & (waves.time <= clock.rises[step])
    time = (waves.time[inside] - start) * 1e9
    output = sign * held[inside] * 1e3
    hold = clock.falls[(clock.falls > start) & (clock.falls < clock.rises[step])]
    if len(hold) != 1:
        raise MeasureError(f"{waves.source}: no single falling edge between rising edges "
                           f"{step} and {step + 1}")
    return {
        "time": time,
        "output": output,
        "error": np.abs(output - final * 1e3),
        "final": final * 1e3,
        "sample": (sample - start) * 1e9,
        "sample_error": abs(first - final) * 1e3,
        "hold": ((hold[0] - start) * 1e9, (clock.rises[step] - start) * 1e9),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", type=Path, help="wave.txt of a settle bench run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--steps", type=steps, default=[4, 8],
                        help="rising edges of the up and the down step, counted from 1")
    parser.add_argument("--settled-after", type=int, default=3,
                        help="held value this many periods later is the final value")
    parser.add_argument("--before-ns", type=float, default=1.0,
                        help="read the held value this long before a rising edge")
    parser.add_argument("--limit-mv", type=float, default=0.25)
    parser.add_argument("--zoom-mv", type=float, default=15.0,
                        help="the upper panel shows this far below the final value")
    parser.add_argument("--title", default="settle bench, tt, extracted core")
    args = parser.parse_args()
    if args.settled_after < 1:
        parser.error("--settled-after counts from 1")

    # Cut both steps out of the run
    try:
        waves = read_table(args.wave)
        clock = Clock(waves, "v(clk_src)", 0.9)
        held = differential(waves, "v(outp)", "v(outn)")
        up, down = (trace(waves, clock, held, step, sign, args.settled_after,
                          args.before_ns * 1e-9, 3e-9)
                    for step, sign in zip(args.steps, (1, -1)))
    except (MeasureError, OSError) as error:
        print(f"settle_png: error: {error}", file=sys.stderr)
        return 1
    if up["final"] <= 0 or down["final"] <= 0:
        print(f"settle_png: error: the steps at rising edges {args.steps[0]} and {args.steps[1]} "
              f"do not go up then down (final values {up['final']:.3f} mV and "
              f"{-down['final']:.3f} mV)", file=sys.stderr)
        return 1
    for name, step, one in (("up", args.steps[0], up), ("down", args.steps[1], down)):
        print(f"settle_png: {name} step at rising edge {step}: final {one['final'] * (1 if name == 'up' else -1):.3f} mV, "
              f"error {one['sample_error']:.4f} mV at {one['sample']:.1f} ns")

    # Output near its final value, and the error on a log scale
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    curves = ((up, f"up step, window {args.steps[0]}", "tab:blue", "-"),
              (down, f"down step, window {args.steps[1]}, sign flipped", "tab:orange", "--"))
    for axes in (top, bottom):
        axes.axvspan(*up["hold"], color="0.9", linewidth=0)
        axes.grid(alpha=0.3)
    for one, label, color, style in curves:
        top.plot(one["time"], one["output"], color=color, linestyle=style, linewidth=1.2, label=label)
        bottom.semilogy(one["time"], np.maximum(one["error"], 1e-4), color=color, linestyle=style,
                        linewidth=1.2)
        bottom.plot(one["sample"], one["sample_error"], "o", color=color, markersize=4)
    final = up["final"]
    top.axhline(final, color="0.3", linewidth=0.8, linestyle="--")
    top.set_ylim(final - args.zoom_mv, final + args.zoom_mv / 2)
    top.set_ylabel("outp - outn (mV)")
    top.text(up["hold"][0] + 1, final - args.zoom_mv * 0.9, "hold", fontsize=8)
    top.legend(loc="lower right", fontsize=8)
    top.set_title(args.title, fontsize=10)
    bottom.axhline(args.limit_mv, color="tab:red", linewidth=1.0, linestyle="--")
    bottom.text(1, args.limit_mv * 1.3, f"limit {args.limit_mv:g} mV", color="tab:red", fontsize=8)
    worst = max(up["sample_error"], down["sample_error"])
    bottom.annotate(f"{worst:.3f} mV at the sample", (up["sample"], worst), textcoords="offset points",
                    xytext=(-8, -14), ha="right", fontsize=8)
    bottom.set_ylim(1e-3, 2e3)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("time from the step (ns)")
    bottom.set_xlim(up["time"][0], up["time"][-1])
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    plt.close(figure)
    print(f"settle_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
