"""Tone amplitude and gain from transient waveforms."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.spice_data import DataError, read_wrdata, report

TONE_HZ = 35e9


def phasor(time, wave, frequency=TONE_HZ, periods=10, end=None):
    """Complex amplitude of `frequency` in the last whole `periods` before `end`."""
    period = 1.0 / frequency
    end = time[-1] if end is None else end
    start = end - periods * period
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise DataError(f"waveform shorter than {periods} periods before {end:.4g} s")
    mask = (time >= start) & (time <= end)
    if mask.sum() < 8 * periods:
        raise DataError("too few points a period for the fit")
    phase = 2 * np.pi * frequency * time[mask]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, wave[mask], rcond=None)
    return complex(cosine, -sine)


def transducer_gain_db(path, periods=10):
    """Gain from the source EMF (column 2) to the output pair (column 1).

    The source is 50 ohm and the pair drives 2 x 50 ohm, so the available
    input power is |Es|^2 / 400 and the output power |Vd|^2 / 200.
    """
    time, (output, source) = read_wrdata(path, 2, complex_values=False)
    out = phasor(time, output, periods=periods)
    src = phasor(time, source, periods=periods)
    if abs(src) == 0:
        raise DataError(f"{path}: no source tone")
    return 10 * math.log10(2 * abs(out) ** 2 / abs(src) ** 2), out / src


def available_dbm(path, periods=10):
    """Available power of the 50 ohm source in dBm."""
    time, (_, source) = read_wrdata(path, 2, complex_values=False)
    return 10 * math.log10(abs(phasor(time, source, periods=periods)) ** 2 / 400 / 1e-3)


def receive(folder, periods=10):
    """Gain of both signs from one run whose sign bits switch part-way.

    The file holds the output pair, the source EMF and the sign drive. The
    positive sign is fitted just before the drive crosses half its swing, the
    negative sign at the end of the run.
    """
    path = Path(folder) / "recv.txt"
    time, (output, source, sign) = read_wrdata(path, 3, complex_values=False)
    swing = sign.max() - sign.min()
    if swing <= 0:
        raise DataError(f"{path}: the sign drive never switches")
    # the positive window ends at the last point before the drive crosses half its swing
    switch = time[max(np.argmax(sign > sign.min() + swing / 2) - 1, 0)]
    gains = {}
    for name, end in (("pos", switch), ("neg", time[-1])):
        out = phasor(time, output, periods=periods, end=end)
        src = phasor(time, source, periods=periods, end=end)
        if abs(src) == 0:
            raise DataError(f"{path}: no source tone")
        gains[name] = (10 * math.log10(2 * abs(out) ** 2 / abs(src) ** 2), out / src)
    flipped = gains["neg"][1] / gains["pos"][1]
    return {"gain_db": min(gains["pos"][0], gains["neg"][0]), "gain_pos_db": gains["pos"][0],
            "gain_neg_db": gains["neg"][0], "sign_phase_deg": abs(math.degrees(np.angle(flipped)))}


def compression(folder, count, dwell):
    """Input 1 dB compression point from one run whose source steps up every `dwell`.

    Each level is fitted over the last periods of its own dwell.
    """
    path = Path(folder) / "comp.txt"
    time, (output, source) = read_wrdata(path, 2, complex_values=False)
    if time[-1] < count * dwell * (1 - 1e-6):
        raise DataError(f"{path}: run ends before level {count}")
    levels = []
    for index in range(count):
        # stop a tenth of a period short of the next step
        end = (index + 1) * dwell - 0.1 / TONE_HZ
        out = phasor(time, output, end=min(end, time[-1]))
        src = phasor(time, source, end=min(end, time[-1]))
        if abs(src) == 0:
            raise DataError(f"{path}: no source tone at level {index}")
        levels.append((10 * math.log10(abs(src) ** 2 / 400 / 1e-3),
                       10 * math.log10(2 * abs(out) ** 2 / abs(src) ** 2)))
    levels.sort()
    power = np.array([level for level, _ in levels])
    gain = np.array([value for _, value in levels])
    small_signal = gain[0]
    drop = small_signal - gain
    above = np.nonzero(drop >= 1.0)[0]
    if len(above) == 0:
        raise DataError(f"gain did not compress by 1 dB up to {power[-1]:.1f} dBm")
    index = above[0]
    if index == 0:
        raise DataError("the lowest level is already compressed")
    # interpolate the crossing between the last point under 1 dB and the first over
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return {"ip1db_dbm": float(power[index - 1] + fraction * (power[index] - power[index - 1])),
            "small_signal_gain_db": float(small_signal)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["receive", "compression"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--levels", type=int, default=0, help="compression levels")
    parser.add_argument("--dwell", type=float, default=0.0, help="seconds a compression level")
    args = parser.parse_args(argv)

    def compute():
        if args.kind == "receive":
            return receive(args.folder)
        if args.levels < 3 or args.dwell <= 0:
            raise DataError("compression needs --levels of 3 or more and a --dwell")
        return compression(args.folder, args.levels, args.dwell)

    return report(args.kind, compute)


if __name__ == "__main__":
    sys.exit(main())
