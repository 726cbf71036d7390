"""Readers for ngspice wrdata files."""

import math
import sys
from pathlib import Path

import numpy as np


class DataError(Exception):
    """A simulator output file that is missing, empty or malformed."""


def read_wrdata(path, vectors, complex_values=True):
    """Read a wrdata file of `vectors` vectors against one scale.

    ngspice writes each vector as its own scale column followed by the value
    (real) or the real and imaginary parts (complex).  Returns the scale and a
    list of arrays, one a vector.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    width = 3 if complex_values else 2
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != width * vectors:
                raise DataError(f"{path}:{number}: {len(fields)} columns, expected {width * vectors}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number in {text!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise DataError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if not rows:
        raise DataError(f"{path}: no data")
    table = np.array(rows)
    scale = table[:, 0]
    for index in range(1, vectors):
        if not np.allclose(table[:, index * width], scale, rtol=1e-9, atol=0):
            raise DataError(f"{path}: vector {index + 1} has a different scale")
    columns = []
    for index in range(vectors):
        base = index * width
        if complex_values:
            columns.append(table[:, base + 1] + 1j * table[:, base + 2])
        else:
            columns.append(table[:, base + 1])
    return scale, columns


def band(scale, values, low, high):
    """Values whose scale point lies in [low, high]; fails when none does."""
    mask = (scale >= low * (1 - 1e-9)) & (scale <= high * (1 + 1e-9))
    if not mask.any():
        raise DataError(f"no point between {low:g} and {high:g}")
    return scale[mask], values[mask]


def print_figure(name, value, digits=4):
    """Print one figure in the form that sign-off reads."""
    if not math.isfinite(value):
        raise DataError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def report(bench, compute):
    """Print the figures that `compute` returns; 1 with a message when its data is bad."""
    try:
        results = compute()
        lines = []
        for name, value in results.items():
            if not math.isfinite(value):
                raise DataError(f"{name} is not finite")
            lines.append(f"{name} = {value:.4g}")
    except DataError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
