"""Spectrum plot of the sfdr bench"""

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
from measure.spectrum import Spectrum
from measure.waves import read_table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--freq", type=float, default=9.6875e6)
    parser.add_argument("--fs", type=float, default=20e6)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--skip", type=int, default=4)
    parser.add_argument("--title", default="sfdr bench, tt, extracted core")
    args = parser.parse_args()

    # Take the held record
    try:
        waves = read_table(args.wave)
        clock = Clock(waves, "v(clk_src)", 0.9)
        clock.require(args.skip + args.samples, waves.source)
        held = differential(waves, "v(outp)", "v(outn)")
        indices = np.arange(args.skip, args.skip + args.samples)
        samples = held_at_edges(waves, clock, held, indices, 1e-9)
        spectrum = Spectrum(samples, args.freq, args.fs)
        sfdr, spur = spectrum.spur()
    except (MeasureError, OSError) as error:
        print(f"spectrum_png: error: {error}", file=sys.stderr)
        return 1
    print(f"spectrum_png: {args.samples} samples, SFDR {sfdr:.1f} dBc at bin {spur}")

    # Plot power per bin against the carrier
    level = 10 * np.log10(np.maximum(spectrum.power, 1e-30) / spectrum.power[spectrum.carrier])
    bins = np.arange(len(level))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(bins[1:], -160, level[1:], color="tab:blue", linewidth=1.2)
    axes.plot(bins[1:], level[1:], "o", color="tab:blue", markersize=3)
    axes.annotate(f"SFDR {sfdr:.1f} dBc", (spur, level[spur]), textcoords="offset points",
                  xytext=(-10, 10), ha="right")
    axes.set_xlim(0, spectrum.last + 0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel(f"bin ({args.fs / args.samples / 1e3:.1f} kHz)")
    axes.set_ylabel("dBc")
    axes.set_title(args.title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"spectrum_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
