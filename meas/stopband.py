#!/usr/bin/env python3
"""Least attenuation of an AC magnitude record over a band: the filter's stopband, or the supply
rejection of a net when the record is the response to ac 1 on vdd, read against 0 dB."""

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.sweep import SweepError, read_sweep

# The passband reference must sit well below the cutoff, and the band needs enough points
# that a narrow bump between them is not missed.
REFERENCE_MAX_HZ = 10e3
BAND_POINTS = 20


def attenuation_db(frequency, gain_db, low=50e6, high=1e9, reference_db=None):
    """Least attenuation from low to high against the gain at the record's first frequency,
    or against reference_db where it is given (0 for a net's level against the source).

    Returns the attenuation in dB and the frequency where it occurs."""
    if reference_db is None and frequency[0] > REFERENCE_MAX_HZ:
        raise SweepError(f"record starts at {frequency[0]:g} Hz, above the passband reference of {REFERENCE_MAX_HZ:g} Hz")
    if frequency[0] > low or frequency[-1] < high * (1 - 1e-9):
        raise SweepError(f"record spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < BAND_POINTS:
        raise SweepError(f"only {np.count_nonzero(inside)} points from {low:g} to {high:g} Hz, at least {BAND_POINTS} needed")

    # the band edges, interpolated on a log frequency scale, and the points between them
    edges = np.interp(np.log10([low, high]), np.log10(frequency), gain_db)
    band_f = np.concatenate(([low], frequency[inside], [high]))
    band_g = np.concatenate(([edges[0]], gain_db[inside], [edges[1]]))
    worst = np.argmax(band_g)
    reference = gain_db[0] if reference_db is None else reference_db
    return float(reference - band_g[worst]), float(band_f[worst])


def main(argv=None):
    parser = argparse.ArgumentParser(description="least attenuation over a band of a wrdata record of vdb against frequency")
    parser.add_argument("file", help="wrdata file with frequency and one vector in dB")
    parser.add_argument("--low", type=float, default=50e6, help="lower edge of the band in Hz")
    parser.add_argument("--high", type=float, default=1e9, help="upper edge of the band in Hz")
    parser.add_argument("--name", default="attenuation", help="figure name to print, before _db and _mhz")
    parser.add_argument("--reference-db", type=float, help="reference level in dB, in place of the first point's")
    args = parser.parse_args(argv)
    try:
        frequency, gain = read_sweep(args.file)
        attenuation, where = attenuation_db(frequency, gain, args.low, args.high, args.reference_db)
    except SweepError as error:
        print(f"stopband: {args.name}: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}_db = {attenuation:.3f}")
    print(f"{args.name}_mhz = {where / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
