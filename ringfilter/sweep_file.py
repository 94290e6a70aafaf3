"""Reader of the sweep files that the benches write with ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np

COUNT_WORDS = {3: "three", 5: "five", 7: "seven", 9: "nine"}


class SweepFileError(ValueError):
    pass


def read_columns(path, header, least_rows=1, finite=False, rising=False):
    """Frequency and the complex columns of a wrdata file whose first line is header. A file that cannot
    be read, a wrong header, a row of the wrong length or too few rows is an error naming the file;
    finite and rising also turn NaN and a frequency that does not rise into errors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepFileError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != header:
        raise SweepFileError(f"{path}: the first line must be the header '{' '.join(header)}'")

    width = len(header)
    rows, previous = [], None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != width:
            raise SweepFileError(f"{path}: line {number} is not {COUNT_WORDS.get(width, width)} numbers: "
                                 f"{line.strip()[:80]!r}")
        if finite and not all(math.isfinite(value) for value in values):
            raise SweepFileError(f"{path}: line {number} holds NaN or an infinite value: {line.strip()[:80]!r}")
        if rising and previous is not None and values[0] <= previous:
            raise SweepFileError(f"{path}: line {number}: the frequency {values[0]:.6e} Hz does not rise "
                                 f"above the one before it ({previous:.6e} Hz)")
        previous = values[0]
        rows.append(values)
    if len(rows) < least_rows:
        raise SweepFileError(f"{path}: no data rows after the header" if least_rows == 1 else
                             f"{path}: fewer than {COUNT_WORDS.get(least_rows, least_rows)} data rows after the header")

    table = np.array(rows)
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]
