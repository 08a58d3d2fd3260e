#!/usr/bin/env python3
"""Writes the stopband test records of tests/cases: an ideal 4 MHz Butterworth as wrdata would hold it."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def rows(start=1e3, stop=1e9, per_decade=100):
    frequency = np.logspace(math.log10(start), math.log10(stop), int(round(math.log10(stop / start) * per_decade)) + 1)
    s = 1j * frequency / 4e6
    gain = 20 * np.log10(np.abs(1 / (s * s + s * math.sqrt(2) + 1)))
    return [" frequency         vdb(vout)"] + [f" {f:.10e}  {g:.10e}" for f, g in zip(frequency, gain)]


def main():
    whole = rows()
    (HERE / "datasheet_stopband_4mhz.txt").write_text("\n".join(whole) + "\n")
    (HERE / "stopband_short.txt").write_text("\n".join(rows(stop=1e8)) + "\n")
    garbled = rows(per_decade=100)[:400]
    garbled[300] = " 1.0000000000e+06  -3.0l00000000e+00"
    (HERE / "stopband_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
