#!/usr/bin/env python3
"""Datasheet plots from the benches' run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import noise, sparam, steps  # noqa: E402
from measure.spice_data import read_wrdata  # noqa: E402


def band_shade(axis):
    axis.axvspan(26, 43, color="0.92", zorder=0)


def plot_sparam(folder, output, label):
    frequency, s = sparam.mixed_mode(sparam.single_ended(folder))
    ghz = frequency / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.6))
    band_shade(axis)
    axis.plot(ghz, sparam.db(s[:, 1, 0]), label="S21 (RFIN to OUTP-OUTN)")
    axis.plot(ghz, sparam.db(s[:, 0, 0]), label="S11")
    axis.plot(ghz, sparam.db(s[:, 1, 1]), label="S22 differential")
    axis.axhline(10, color="k", lw=0.8, ls="--")
    axis.axhline(-7, color="k", lw=0.8, ls=":")
    axis.set_xlim(1, 100)
    axis.set_ylim(-40, 45)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"S-parameters, w = 12 ({label})", fontsize=9)
    axis.grid(alpha=0.4)
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: {output}")


def plot_noise(folder, output, label):
    frequency, (density,) = read_wrdata(Path(folder) / "noise_in.txt", 1, complex_values=False)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency / 1e9, noise.noise_figure_db(density))
    axis.axhline(6.5, color="k", lw=0.8, ls="--")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_title(f"Noise figure, 290 K source ({label})", fontsize=9)
    axis.grid(alpha=0.4)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: {output}")


def plot_steps(folder, output, label):
    gains = steps.read_codes(Path(folder) / "steps.txt")
    magnitudes = np.arange(1, steps.MAXIMUM + 1)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for sign, marker, size in ((1, "o", 10), (-1, "s", 5)):
        relative = [20 * np.log10(abs(gains[sign * w] / gains[sign * steps.MAXIMUM])) for w in magnitudes]
        axis.plot(magnitudes, relative, marker, markersize=size, markerfacecolor="none",
                  label="positive" if sign > 0 else "negative")
    axis.plot(magnitudes, 20 * np.log10(magnitudes / steps.MAXIMUM), "k-", lw=0.8, label="20log10(w/12)")
    axis.set_xlabel("Weight magnitude w")
    axis.set_ylabel("Gain relative to w = 12 (dB)")
    axis.set_title(f"Gain steps at 35 GHz ({label})", fontsize=9)
    axis.grid(alpha=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with one run folder a bench, as signoff leaves it (spec/)")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--label", default="schematic, typical")
    parser.add_argument("--output", default="doc/plots")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    plot_sparam(runs / "sparam" / args.corner, output / "sparam.png", args.label)
    plot_noise(runs / "noise" / args.corner, output / "noise.png", args.label)
    plot_steps(runs / "steps" / args.corner, output / "steps.png", args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
