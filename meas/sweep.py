"""Reading of ngspice wrdata files from AC and noise sweeps."""

import math

import numpy as np


class SweepError(ValueError):
    pass


def read_sweep(path):
    """Return (frequency, value) arrays from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: cannot read sweep ({error.strerror})") from error

    rows = [line for line in lines if line.strip()]
    if not rows:
        raise SweepError(f"{path}: empty sweep file")

    # a complex vector would bring a third column, so only real ones are taken
    header = rows[0].split()
    if len(header) != 2 or header[0] != "frequency":
        raise SweepError(f"{path}: expected a header 'frequency <vector>', got {rows[0].strip()!r}")

    frequency = []
    value = []
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise SweepError(f"{path}:{number}: expected two columns, got {line.strip()!r}")
        try:
            f, v = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: not a number in {line.strip()!r}") from error
        if not (math.isfinite(f) and math.isfinite(v)):
            raise SweepError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        frequency.append(f)
        value.append(v)

    frequency = np.array(frequency)
    value = np.array(value)
    if frequency.size < 2:
        raise SweepError(f"{path}: fewer than two points")
    if frequency[0] <= 0:
        raise SweepError(f"{path}: frequency must be positive, got {frequency[0]:g}")
    if np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{path}: frequency does not increase strictly")
    return frequency, value
