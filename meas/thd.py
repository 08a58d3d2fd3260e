#!/usr/bin/env python3
"""Total harmonic distortion of a transient record."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.waveform import WaveformError, read_wrdata

SAMPLES_PER_PERIOD = 512
POINTS_PER_HARMONIC_PERIOD = 8


def harmonics(time, value, f0, count=10):
    """Amplitudes of harmonics 1..count of f0 over the last whole periods of the record.

    The record may be sampled unevenly, as ngspice writes it. It is resampled evenly
    over an integer number of periods, so no window is needed.
    """
    if f0 <= 0:
        raise WaveformError("fundamental frequency must be positive")
    periods = math.floor((time[-1] - time[0]) * f0 + 1e-9)
    if periods < 2:
        raise WaveformError(
            f"record spans {(time[-1] - time[0]) * f0:.2f} periods of {f0:g} Hz, at least 2 are needed")

    points = periods * SAMPLES_PER_PERIOD
    start = time[-1] - periods / f0

    # A record coarser than this loses the highest harmonic in the resampling.
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    largest_step = float(np.max(np.diff(time[first:])))
    step_limit = 1 / (POINTS_PER_HARMONIC_PERIOD * count * f0)
    if largest_step > step_limit * (1 + 1e-6):
        raise WaveformError(
            f"time step of {largest_step * 1e9:.4g} ns is too coarse for harmonic {count} of {f0:g} Hz "
            f"(at most {step_limit * 1e9:.4g} ns)")

    grid = start + np.arange(points) * (periods / f0) / points
    even = np.interp(grid, time, value)

    spectrum = np.abs(np.fft.rfft(even)) * 2 / points
    bins = [k * periods for k in range(1, count + 1) if k * periods < points // 2]
    return spectrum[bins]


def thd_db(time, value, f0, count=10):
    """THD in dBc: the harmonics 2..count against the fundamental."""
    amplitude = harmonics(time, value, f0, count)
    fundamental = amplitude[0]
    if fundamental < 1e-6:
        raise WaveformError(f"no tone at {f0:g} Hz (fundamental {fundamental:.3g} V)")
    distortion = math.sqrt(float(np.sum(amplitude[1:] ** 2)))
    return 20 * math.log10(distortion / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of a wrdata record")
    parser.add_argument("file", help="wrdata file with time and one vector")
    parser.add_argument("--f0", type=float, default=100e3, help="fundamental in Hz")
    parser.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted")
    parser.add_argument("--name", default="thd_db", help="figure name to print")
    args = parser.parse_args(argv)
    try:
        time, value = read_wrdata(args.file)
        result = thd_db(time, value, args.f0, args.harmonics)
    except WaveformError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
