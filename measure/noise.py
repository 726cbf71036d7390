"""Noise figure from an ngspice .noise run with a noiseless 50 ohm source."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.rawfile import read_ascii_raw
from measure.spice_data import DataError, band, print_figure, read_wrdata

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0
BAND_HZ = (26e9, 43e9)


def noise_figure_db(input_noise):
    """Noise figure in dB from the input-referred noise (V^2/Hz) added by the circuit.

    The source resistor is noiseless in the deck, so F = 1 + Sn / (4 k T0 Rs)
    refers the figure to 290 K whatever the simulated temperature.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if (input_noise < 0).any():
        raise DataError("negative noise density")
    return 10.0 * np.log10(1.0 + input_noise / (4.0 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM))


def contributions(vectors):
    """Share of output noise of each device, largest first."""
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_")]
    names = [name for name in names if name != "spectrum"]
    devices = [name for name in names if any(other.startswith(name + "_") for other in names)]
    total = float(np.real(vectors["onoise_spectrum"][0]))
    if total <= 0:
        raise DataError("no output noise")
    shares = {name: float(np.real(vectors["onoise_" + name][0])) / total for name in devices}
    return sorted(shares.items(), key=lambda item: -item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--top", type=int, default=8, help="devices to list")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        frequency, (density,) = read_wrdata(folder / "noise_in.txt", 1, complex_values=False)
        figure = noise_figure_db(density)
        _, in_band = band(frequency, figure, *BAND_HZ)
        near = np.argmin(np.abs(frequency - 35e9))
        results = {"nf_max_db": float(in_band.max()), "nf_min_db": float(in_band.min()),
                   "nf_35g_db": float(figure[near])}
        shares = contributions(read_ascii_raw(folder / "noise_35g.raw"))
    except DataError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print_figure(name, value)
    print("output noise at 35 GHz by device:")
    for name, share in shares[:args.top]:
        print(f"  {name:48s} {100 * share:5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
