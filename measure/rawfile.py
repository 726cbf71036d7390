"""Reader for ngspice ASCII raw files."""

from pathlib import Path

import numpy as np

from measure.spice_data import DataError


def read_ascii_raw(path):
    """Return {vector name: array} of the first plot in an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = next(int(line.split(":", 1)[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":", 1)[1]) for line in lines if line.startswith("No. Points:"))
        flags = next(line.split(":", 1)[1].strip() for line in lines if line.startswith("Flags:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise DataError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise DataError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    complex_values = "complex" in flags
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        # the first line of each point carries its index
        if len(numbers) % count == 0:
            fields = fields[1:]
        for field in fields:
            try:
                if complex_values:
                    real, imaginary = field.split(",")
                    numbers.append(complex(float(real), float(imaginary)))
                else:
                    numbers.append(float(field))
            except ValueError:
                raise DataError(f"{path}: not a number {field!r}") from None
    if len(numbers) != count * points or points == 0:
        raise DataError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
