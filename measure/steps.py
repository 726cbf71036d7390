"""Gain steps at 35 GHz against 20log10(|w|/12), both signs."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.spice_data import DataError, report

MAXIMUM = 12
WEIGHTS = [sign * magnitude for sign in (1, -1) for magnitude in range(1, MAXIMUM + 1)]


def read_codes(path):
    """{signed weight: complex gain} from lines 'w re im'; every weight exactly once."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    gains = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise DataError(f"{path}:{number}: expected 'w re im', got {line!r}")
        try:
            weight = int(float(fields[0]))
            gain = complex(float(fields[1]), float(fields[2]))
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line!r}") from None
        if weight != float(fields[0]) or weight not in WEIGHTS:
            raise DataError(f"{path}:{number}: weight {fields[0]} is not one of ±1..±12")
        if weight in gains:
            raise DataError(f"{path}:{number}: weight {weight} twice")
        if not (math.isfinite(gain.real) and math.isfinite(gain.imag)):
            raise DataError(f"{path}:{number}: gain is not finite")
        gains[weight] = gain
    missing = [weight for weight in WEIGHTS if weight not in gains]
    if missing:
        raise DataError(f"{path}: weights missing: {missing}")
    if abs(gains[MAXIMUM]) == 0 or abs(gains[-MAXIMUM]) == 0:
        raise DataError(f"{path}: zero gain at maximum magnitude")
    return gains


def figures(gains):
    """error_db (|w| 2..12), error_w1_db, phase_spread_deg and sign_errors."""
    reference = gains[MAXIMUM]
    errors = {}
    phases = {1: [], -1: []}
    sign_errors = 0
    for weight in WEIGHTS:
        sign = 1 if weight > 0 else -1
        relative = gains[weight] / gains[sign * MAXIMUM]
        errors[weight] = abs(20 * math.log10(abs(relative)) - 20 * math.log10(abs(weight) / MAXIMUM))
        # the sign must follow the code, judged against the positive maximum
        rotated = gains[weight] * sign / reference
        if rotated.real <= 0:
            sign_errors += 1
        phases[sign].append(math.degrees(np.angle(rotated)))
    spread = max(max(values) - min(values) for values in phases.values())
    return {
        "error_db": max(error for weight, error in errors.items() if abs(weight) >= 2),
        "error_w1_db": max(errors[1], errors[-1]),
        "phase_spread_deg": spread,
        "sign_errors": sign_errors,
        "gain_ratio_db": 20 * math.log10(abs(gains[MAXIMUM] / gains[-MAXIMUM])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    return report("steps", lambda: figures(read_codes(Path(args.folder) / "steps.txt")))


if __name__ == "__main__":
    sys.exit(main())
