"""S-parameters of the receive element from three port-excited .ac runs."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from measure.spice_data import DataError, band, read_wrdata, report

REFERENCE_OHM = 50.0
BAND_HZ = (26e9, 43e9)
STABILITY_HZ = (1e9, 100e9)


def single_ended(folder, stem="sp_port", emf=1.0):
    """Three-port S-matrix (RFIN, OUTP, OUTN) from the voltages of each excitation.

    With every port behind its own 50 ohm source and only port k driven by an
    EMF E, S_jk = 2 V_j / E for j != k and S_kk = 2 V_k / E - 1.
    """
    scale = None
    matrix = None
    for column in range(3):
        frequency, voltages = read_wrdata(Path(folder) / f"{stem}{column + 1}.txt", 3)
        if scale is None:
            scale = frequency
            matrix = np.zeros((len(scale), 3, 3), dtype=complex)
        elif len(frequency) != len(scale) or not np.allclose(frequency, scale):
            raise DataError(f"{stem}{column + 1}.txt: frequencies differ from port 1")
        for row in range(3):
            matrix[:, row, column] = 2.0 * voltages[row] / emf
        matrix[:, column, column] -= 1.0
    return skrf.Network(frequency=skrf.Frequency.from_f(scale, unit="Hz"), s=matrix,
                        z0=REFERENCE_OHM, name="oshbeam")


def mixed_mode(network):
    """Two-port of RFIN (single-ended, 50 ohm) and the output pair (differential, 100 ohm)."""
    mixed = network.copy()
    mixed.renumber([0, 1, 2], [2, 0, 1])
    mixed.se2gmm(p=1)
    # after se2gmm the ports are: differential, common, single-ended RFIN
    s = mixed.s
    two_port = np.empty((len(mixed.f), 2, 2), dtype=complex)
    two_port[:, 0, 0] = s[:, 2, 2]
    two_port[:, 0, 1] = s[:, 2, 0]
    two_port[:, 1, 0] = s[:, 0, 2]
    two_port[:, 1, 1] = s[:, 0, 0]
    return mixed.f, two_port


def mu_factor(s):
    """Edwards-Sinsky stability factor of a two-port, one value a frequency."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(values):
    return 20.0 * np.log10(np.abs(values))


def figures(frequency, s):
    """Figures of the sparam bench, as a dict."""
    _, s21 = band(frequency, s[:, 1, 0], *BAND_HZ)
    _, s11 = band(frequency, s[:, 0, 0], *BAND_HZ)
    _, s22 = band(frequency, s[:, 1, 1], *BAND_HZ)
    _, mu = band(frequency, mu_factor(s), *STABILITY_HZ)
    _, s22_wide = band(frequency, s[:, 1, 1], *STABILITY_HZ)
    near = np.argmin(np.abs(frequency - 35e9))
    return {
        "s21_min_db": float(db(s21).min()),
        "s21_max_db": float(db(s21).max()),
        "s21_35g_db": float(db(s[near, 1, 0])),
        "s21_ripple_db": float(db(s21).max() - db(s21).min()),
        "s11_max_db": float(db(s11).max()),
        "s22_max_db": float(db(s22).max()),
        "s22_mag_max": float(np.abs(s22_wide).max()),
        "mu_min": float(mu.min()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    def compute():
        network = single_ended(args.folder)
        network.write_touchstone(str(Path(args.folder) / "oshbeam"))
        return figures(*mixed_mode(network))

    return report("sparam", compute)


if __name__ == "__main__":
    sys.exit(main())
