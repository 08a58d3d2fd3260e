"""Reading of ngspice wrdata files."""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, scale="time"):
    """Return (scale, value) arrays from a wrdata file written with wr_singlescale and wr_vecnames.

    The scale is time for a transient and frequency for an AC or noise sweep. Only a real vector
    is taken, since a complex one brings a third column.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveform ({error.strerror})") from error

    rows = [line for line in lines if line.strip()]
    if not rows:
        raise WaveformError(f"{path}: empty {'waveform' if scale == 'time' else 'sweep'} file")

    header = rows[0].split()
    if len(header) != 2 or header[0] != scale:
        raise WaveformError(f"{path}: expected a header '{scale} <vector>', got {rows[0].strip()!r}")

    time = []
    value = []
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise WaveformError(f"{path}:{number}: expected two columns, got {line.strip()!r}")
        try:
            t, v = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from error
        if not (math.isfinite(t) and math.isfinite(v)):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        time.append(t)
        value.append(v)

    time = np.array(time)
    value = np.array(value)
    if time.size < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase strictly")
    return time, value
